"""Size floor study: points of one size, the mark, the floor fit, the stability scratch builds and the report."""

import time
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from muster_card import cli, devices, extract, floor
from muster_card.bsim3 import card as cards
from muster_card.bsim3 import iv, params
from muster_card.checks import regions

DEVICE_LIST = SimpleNamespace(kit="sky130", supply=1.8, vds_linear=0.05, temperature=25.0, gmin=1e-15)
BOUNDS = (5.0, 0.03)
TRUE_CARD = params.complete({"vth0": 0.45, "u0": 0.03, "tox": 4.1e-9}, 1)
W, L = 1.0, 0.5


def _family():
    geometries = [devices.Geometry(5.0, 2.0, "large"), devices.Geometry(W, L, "between"),
                  devices.Geometry(0.65, 0.15, "cell")]
    return devices.Family("test", "testdevice", 1, geometries, [], [], (5.0, 2.0))


def _frame(w=W, l=L):
    """Both plans and all four sweeps of one size, with the kit current from TRUE_CARD."""
    rows = []
    drain = np.round(np.arange(0.1, 1.8001, 0.1), 6)
    for plan, bodies, gates, output_gates in (("train", (0.0, -0.9), np.arange(0.0, 1.8001, 0.1), (0.9, 1.8)),
                                              ("heldout", (0.0, -0.45), np.arange(0.05, 1.8, 0.1), (1.05, 1.65))):
        biases = [(1, vgs, 0.05, vbs) for vbs in bodies for vgs in gates]
        biases += [(3, vgs, 1.8, vbs) for vbs in bodies for vgs in gates]
        # the output sweeps share the training plan's body biases, as the kit decks do
        biases += [(sweep, vgs, vds, vbs) for sweep, vbs in ((2, 0.0), (4, -0.9)) for vgs in output_gates
                   for vds in drain]
        for sweep, vgs, vds, vbs in biases:
            rows.append({"w": w, "l": l, "role": "between", "plan": plan, "sweep": sweep,
                         "vgs": round(float(vgs), 6), "vds": vds, "vbs": vbs})
    frame = pd.DataFrame(rows)
    current = iv.evaluate(TRUE_CARD, 1, frame["w"].to_numpy() * 1e-6, frame["l"].to_numpy() * 1e-6,
                          frame["vds"].to_numpy(), frame["vgs"].to_numpy(), 0.0, frame["vbs"].to_numpy(),
                          temp=25.0, gmin=1e-15).ids
    frame["id"] = current
    frame["ids"] = current
    frame["non_channel"] = 0.0
    frame["heldout"] = True
    frame["set"] = "heldout"
    return frame


# points of one size

def test_size_points_hold_both_plans_and_both_regions():
    points = floor.size_points(DEVICE_LIST, _family(), _frame(), W, L)
    assert set(points["plan"]) == {"train", "heldout"}
    assert set(points["sweep"]) == {1, 2, 3, 4}
    assert set(points["region"]) == {"subthreshold", "above"}
    assert (points["ids"].abs() > extract.CURRENT_FLOOR).all()


def test_size_without_points_fails_naming_family_and_size():
    with pytest.raises(floor.FloorError, match=r"sky130 test 0\.65/0\.15 um: the measured frame holds no point"):
        floor.size_points(DEVICE_LIST, _family(), _frame(), 0.65, 0.15)


def test_size_without_usable_points_fails_naming_family_and_size():
    frame = _frame()
    frame["non_channel"] = frame["ids"].abs()
    with pytest.raises(floor.FloorError, match=r"sky130 test 1/0\.5 um: no usable point"):
        floor.size_points(DEVICE_LIST, _family(), frame, W, L)


def _above(frame):
    table = regions.thresholds(frame, DEVICE_LIST.supply, DEVICE_LIST.vds_linear)
    return frame["vgs"].abs() > regions.point_threshold(frame, table)


def test_size_whose_usable_points_all_lie_below_threshold_fails_naming_family_and_size():
    frame = _frame()
    swamped = _above(frame)
    frame.loc[swamped, "non_channel"] = frame.loc[swamped, "ids"].abs()
    with pytest.raises(floor.FloorError, match=r"sky130 test 1/0\.5 um: every usable point lies below threshold"):
        floor.size_points(DEVICE_LIST, _family(), frame, W, L)


def test_size_with_no_usable_point_below_threshold_fails_naming_family_and_size():
    frame = _frame()
    swamped = ~_above(frame)
    frame.loc[swamped, "non_channel"] = frame.loc[swamped, "ids"].abs()
    with pytest.raises(floor.FloorError, match=r"sky130 test 1/0\.5 um: no usable point lies below threshold"):
        floor.size_points(DEVICE_LIST, _family(), frame, W, L)


def test_garbled_frame_fails_naming_family_size_and_column():
    with pytest.raises(floor.FloorError, match=r"sky130 test 1/0\.5 um: .*no column non_channel"):
        floor.size_points(DEVICE_LIST, _family(), _frame().drop(columns="non_channel"), W, L)


def test_sweep_that_never_reaches_the_threshold_current_fails_naming_family_and_size():
    frame = _frame()
    frame["ids"] = frame["ids"] * 1e-9
    frame["id"] = frame["ids"]
    with pytest.raises(floor.FloorError, match=r"sky130 test 1/0\.5 um: .*does not cross"):
        floor.size_points(DEVICE_LIST, _family(), frame, W, L)


# the mark

@pytest.mark.parametrize("card, floor_figures, expected", [
    ((4.99, 0.0299), (9.0, 0.5), floor.MEETS),
    ((5.0, 0.03), (1.0, 0.01), floor.MEETS),
    ((5.01, 0.01), (4.99, 0.01), floor.SCALING_MISS),
    ((4.0, 0.0301), (4.99, 0.0299), floor.SCALING_MISS),
    ((5.01, 0.01), (5.01, 0.01), floor.FORM_MISS),
    ((9.0, 0.2), (4.99, 0.0301), floor.FORM_MISS),
    ((9.0, 0.2), (5.01, 0.0299), floor.FORM_MISS),
])
def test_mark_just_past_each_bound(card, floor_figures, expected):
    assert floor.mark(card, floor_figures, BOUNDS) == expected


def test_mark_does_not_depend_on_which_figure_misses():
    # the same pair of unequal figures, above and below swapped into each other's place
    assert floor.mark((20.0, 0.01), (4.0, 0.02), BOUNDS) == floor.mark((1.0, 0.5), (4.0, 0.02), BOUNDS)
    assert floor.mark((20.0, 0.01), (6.0, 0.02), BOUNDS) == floor.mark((1.0, 0.5), (4.0, 0.04), BOUNDS)


def test_mark_refuses_a_figure_that_is_not_finite():
    with pytest.raises(floor.FloorError, match="not finite"):
        floor.mark((float("nan"), 0.01), (1.0, 0.01), BOUNDS)
    with pytest.raises(floor.FloorError, match="not finite"):
        floor.mark((1.0, 0.01), (1.0, float("nan")), BOUNDS)


def test_lowest_candidate_in_either_order_and_first_of_equals():
    good = {"above_worst_pct": 4.0, "below_worst_decades": 0.02}
    bad = {"above_worst_pct": 3.0, "below_worst_decades": 0.05}
    assert floor.lowest([good, bad], BOUNDS) == 0
    assert floor.lowest([bad, good], BOUNDS) == 1
    twin = dict(good)
    assert floor.lowest([good, twin], BOUNDS) == 0
    with pytest.raises(floor.FloorError):
        floor.lowest([], BOUNDS)


def test_passes_are_stage_4a_powers_with_at_least_ten_thousand_evaluations():
    assert [power for power, _ in floor.PASSES] == [2, 4, 8]
    assert sum(count for _, count in floor.PASSES) >= floor.LEAST_EVALUATIONS == 10_000


def test_pass_weights_follow_the_joint_pass():
    points = floor.size_points(DEVICE_LIST, _family(), _frame(), W, L)
    below = (points["region"] == "subthreshold").to_numpy()
    plain, powered = floor.pass_weights(points, BOUNDS, 2), floor.pass_weights(points, BOUNDS, 4)
    assert set(plain[below]) == {extract.SUBTHRESHOLD_WEIGHT} and set(plain[~below]) == {1.0}
    # a point at either bound has an ln residual of one in the Lp passes
    assert powered[~below] * np.log1p(BOUNDS[0] / 100) == pytest.approx(1.0)
    assert powered[below] * BOUNDS[1] * np.log(10) == pytest.approx(1.0)


# the floor fit

def test_floor_fit_recovers_a_size_that_the_card_misses():
    start = dict(TRUE_CARD, vth0=0.47, u0=0.028)
    geometry = devices.Geometry(W, L, "between")
    row = floor.study_size((DEVICE_LIST, _family(), _frame(), start, BOUNDS, geometry, ((2, 1000), (4, 200))))
    assert row["card_above_pct"] > 5.0
    assert row["floor_above_pct"] < 1.0 and row["floor_below_decades"] < 0.01
    assert row["mark"] == floor.SCALING_MISS
    assert row["kept"] in ("plain", "p = 4")
    assert [record["power"] for record in row["passes"]] == [2, 4]
    assert all(record["evaluations"] <= record["limit"] + 1 for record in row["passes"])
    assert row["evaluations"] == sum(record["evaluations"] for record in row["passes"])
    assert row["set"] == "held-out"


def test_rows_are_ordered_by_set_then_size_whatever_order_they_finish_in():
    rows = [{"set": "held-out", "w": 0.5, "l": 0.7}, {"set": "training", "w": 5.0, "l": 0.15},
            {"set": "tuning", "w": 0.52, "l": 0.15}, {"set": "training", "w": 0.42, "l": 2.0}]
    expected = [("training", 0.42), ("training", 5.0), ("tuning", 0.52), ("held-out", 0.5)]
    for order in (rows, list(reversed(rows))):
        assert [(row["set"], row["w"]) for row in floor.ordered(order)] == expected


def _sleep_then_return(task):
    pause, value = task
    time.sleep(pause)
    return value


def test_workers_hand_back_results_in_the_order_given_whatever_order_they_finish_in(monkeypatch):
    monkeypatch.setattr(floor.ngspice, "workers", lambda: 2)
    tasks = [(_sleep_then_return, (0.4, "first")), (_sleep_then_return, (0.0, "second")),
             (_sleep_then_return, (0.1, "third"))]
    assert floor.run(tasks) == ["first", "second", "third"]


def _fail(task):
    raise floor.FloorError(f"size {task} failed")


def test_a_failing_worker_fails_the_study_by_its_message(monkeypatch):
    monkeypatch.setattr(floor.ngspice, "workers", lambda: 2)
    with pytest.raises(floor.FloorError, match="size 0.65/0.15 failed"):
        floor.run([(_sleep_then_return, (0.0, "first")), (_fail, "0.65/0.15")])


def test_unknown_size_is_refused_by_name():
    with pytest.raises(floor.FloorError, match=r"test has no size 3/3 um"):
        floor.chosen_sizes(_family(), [(3.0, 3.0)])
    assert [g.label for g in floor.chosen_sizes(_family(), [(0.65, 0.15), (5.0, 2.0)])] == ["0.65/0.15", "5/2"]


def test_card_of_the_wrong_polarity_is_refused(build):
    path = build / "cards" / "sky130" / "test.lib"
    path.parent.mkdir(parents=True)
    cards.write_card(path, "test", -1, params.complete({}, -1), lengths=(0.15e-6, 2e-6), widths=(0.42e-6, 5e-6),
                     tnom=25.0)
    with pytest.raises(floor.FloorError, match="pmos card, but test is a nmos"):
        floor.family_card(DEVICE_LIST, _family(), build)


def test_missing_card_is_named(build):
    with pytest.raises(floor.FloorError, match=r"cards/sky130/test\.lib is missing"):
        floor.family_card(DEVICE_LIST, _family(), build)


# stability

def _main_build(build):
    for relative, text in (("data/sky130/test.parquet", "frame"), ("cards/sky130/test.lib", "card"),
                           ("fit/sky130/test.json", "{}"), ("cache/key.raw", "raw")):
        path = build / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return sorted((path.relative_to(build), path.read_text()) for path in build.rglob("*") if path.is_file())


def test_stability_scratch_builds_copy_the_frames_and_leave_the_main_build_alone(build):
    before = _main_build(build)
    scratch = build / "floor" / "sky130" / "scratch" / "test"
    unmoved, nudged = floor.prepare_stability(DEVICE_LIST, _family(), build, scratch)
    assert (unmoved / "cards" / "sky130" / "test.lib").read_text() == "card"
    assert (unmoved / "fit" / "sky130" / "test.json").read_text() == "{}"
    assert not (nudged / "cards").exists()
    for folder in (unmoved, nudged):
        assert (folder / "data" / "sky130" / "test.parquet").read_text() == "frame"
        assert not (folder / "data").is_symlink()
        assert (folder / "cache").resolve() == (build / "cache").resolve()
    after = sorted((path.relative_to(build), path.read_text()) for path in build.rglob("*")
                   if path.is_file() and "floor" not in path.relative_to(build).parts)
    assert after == before


def test_stability_without_a_card_or_frames_names_what_is_missing(build):
    _main_build(build)
    (build / "cards" / "sky130" / "test.lib").unlink()
    with pytest.raises(floor.FloorError, match=r"cards/sky130/test\.lib is missing"):
        floor.prepare_stability(DEVICE_LIST, _family(), build, build / "scratch")
    with pytest.raises(floor.FloorError, match=r"data/sky130 is missing"):
        floor.scratch_build(build / "empty", build / "scratch", "sky130")


def test_stability_moves_in_either_direction():
    low = {"above_worst_pct": 40.0, "below_worst_decades": 0.10}
    high = {"above_worst_pct": 45.5, "below_worst_decades": 0.12}
    up, down = floor.moved(low, high), floor.moved(high, low)
    assert up["above_pct"] == pytest.approx(5.5) and down["above_pct"] == pytest.approx(-5.5)
    assert up["below_decades"] == pytest.approx(0.02) and down["below_decades"] == pytest.approx(-0.02)
    with pytest.raises(floor.FloorError, match="below_worst_decades"):
        floor.moved(low, {"above_worst_pct": 1.0})


# the report

def _row(w, l, role, card, floor_figures, mark):
    return {"w": w, "l": l, "role": role, "set": floor.point_set(role), "points_above": 700, "points_below": 300,
            "card_above_pct": card[0], "card_below_decades": card[1], "floor_above_pct": floor_figures[0],
            "floor_below_decades": floor_figures[1], "kept": "p = 8", "evaluations": 18000,
            "passes": [{"power": power, "limit": 6000, "evaluations": 6000, "state": extract.STOPPED}
                       for power in (2, 4, 8)], "mark": mark}


def _result(stability=True):
    figure = {"nudge": 1e-9, "unmoved": {"above_worst_pct": 61.9, "below_worst_decades": 0.212},
              "nudged": {"above_worst_pct": 58.4, "below_worst_decades": 0.2151},
              "moved": {"above_pct": -3.5, "below_decades": 0.0031}, "same_card": False}
    return {"kit": "sky130", "command": "muster-card floor sky130 --family nfet_01v8",
            "run": "the CI run of commit abc1234", "date": "2031-01-02", "stability_run": stability, "parameters": 50,
            "passes": [{"power": power, "evaluations": 6000} for power in (2, 4, 8)],
            "families": [{"family": "nfet_01v8", "card": "build/cards/sky130/nfet_01v8.lib",
                          "card_sha256": "0123456789abcdef" * 4, "bounds": {"above_pct": 5.0, "below_decades": 0.03},
                          "sizes_in_list": 31, "stability": figure if stability else None,
                          "sizes": [_row(5.0, 2.0, "large", (4.2, 0.011), (1.1, 0.004), floor.MEETS),
                                    _row(0.65, 0.15, "cell", (51.2, 0.44), (2.7, 0.012), floor.SCALING_MISS),
                                    _row(0.6, 0.18, "blind", (30.0, 0.1), (7.2, 0.046), floor.FORM_MISS)]}]}


def test_report_names_its_run_its_sizes_its_counts_and_its_marks():
    text = floor.report_text(_result())
    assert text.startswith("# sky130 size floor\n")
    assert "`muster-card floor sky130 --family nfet_01v8` in the CI run of commit abc1234 on 2031-01-02" in text
    assert "plain least squares (6,000 evaluations), Lp at p = 4 (6,000 evaluations), Lp at p = 8 " in text
    assert "at most 18,000 evaluations in all" in text
    assert "all 50 stage 1 to 4 parameters" in text
    assert "3 of the 31 sizes of the device list: 1 meet, 1 are scaling misses and 1 form misses" in text
    assert ("| 0.65/0.15 | tuning | 700/300 | 51.20 | 0.440 | 2.70 | 0.012 | p = 8 | 18000 | "
            "stopped, stopped, stopped | scaling miss |") in text
    assert "| 5/2 | training |" in text and "| 0.6/0.18 | held-out |" in text
    assert text.index("| 5/2 |") < text.index("| 0.65/0.15 |") < text.index("| 0.6/0.18 |")
    assert "moved by 1e-9 of itself" in text
    assert "| nfet_01v8 | 61.90 | 58.40 | -3.5 | 0.2120 | 0.2151 | +0.0031 | no |" in text


def test_report_says_when_the_stability_figure_was_left_out():
    text = floor.report_text(_result(stability=False))
    assert "left the stability figure out (`--no-stability`)" in text
    assert "| nfet_01v8 | 61.90" not in text


def test_report_refuses_a_garbled_result_by_name():
    result = _result()
    del result["families"][0]["sizes"][1]["mark"]
    with pytest.raises(floor.FloorError, match="size row has no mark"):
        floor.report_text(result)
    result = _result()
    result["families"][0]["stability"] = None
    with pytest.raises(floor.FloorError, match="nfet_01v8 holds no stability figure"):
        floor.report_text(result)
    result = _result()
    del result["run"]
    with pytest.raises(floor.FloorError, match="result has no run"):
        floor.report_text(result)


def test_write_puts_the_record_under_build_and_the_report_under_reports(tmp_path):
    json_path, report_path = floor.write(_result(), tmp_path / "build", tmp_path / "reports")
    assert json_path == tmp_path / "build" / "floor" / "sky130" / "floor.json"
    assert report_path.read_text() == floor.report_text(_result())


def test_a_garbled_result_writes_nothing(tmp_path):
    result = _result()
    del result["families"][0]["sizes"][0]["kept"]
    with pytest.raises(floor.FloorError):
        floor.write(result, tmp_path / "build", tmp_path / "reports")
    assert not any(tmp_path.rglob("*.json")) and not any(tmp_path.rglob("*.md"))


# command line

def test_command_line_names_the_options_given():
    assert floor.command_line("sky130") == "muster-card floor sky130"
    assert floor.command_line("sg13g2", ["lv_nmos", "lv_pmos"], stability=False) == (
        "muster-card floor sg13g2 --family lv_nmos --family lv_pmos --no-stability")


def test_floor_command_refuses_an_unknown_family_by_name(capsys):
    assert cli.main(["floor", "sky130", "--family", "nofamily", "--no-stability"]) == 1
    assert "kit sky130 has no family nofamily" in capsys.readouterr().err


def test_floor_command_refuses_an_unknown_kit(capsys):
    assert cli.main(["floor", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_floor_command_passes_its_options_on(monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(floor, "floor_kit", lambda kit, families, stability: calls.append((kit, families, stability))
                        or ("build/floor/sky130/floor.json", "reports/sky130/floor.md"))
    assert cli.main(["floor", "sky130"]) == 0
    assert cli.main(["floor", "sky130", "--family", "nfet_01v8", "--family", "pfet_01v8", "--no-stability"]) == 0
    assert calls == [("sky130", None, True), ("sky130", ["nfet_01v8", "pfet_01v8"], False)]
    assert "floor sky130: build/floor/sky130/floor.json, reports/sky130/floor.md" in capsys.readouterr().out
