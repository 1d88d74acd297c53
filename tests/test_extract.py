"""Staged extraction: start values, stage bookkeeping, residuals, C-V rows and input frames."""

from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from muster_card import devices, extract
from muster_card.bsim3 import iv, params

VDS_LINEAR = 0.05
PHIS = 0.85


def _family(polarity=1, geometries=None):
    geometries = geometries or [devices.Geometry(5.0, 2.0, "large"), devices.Geometry(5.0, 0.15, "length"),
                                devices.Geometry(0.42, 2.0, "width"), devices.Geometry(0.42, 0.15, "corner"),
                                devices.Geometry(0.52, 0.15, "cell")]
    return devices.Family("test", "testdevice", polarity, geometries, [], [], (5.0, 2.0))


def _square_law_frame(polarity, vt0, gamma, beta=2e-4, body=(0.0, 0.45, 0.9, 1.35, 1.8), theta=0.1):
    """Low-Vds gate sweeps of a square-law device, signed as the kit frames are.

    A small mobility reduction (theta) puts the gm peak just above threshold, as in a real sweep.
    """
    rows = []
    vgs = np.round(np.arange(0.0, 1.8001, 0.05), 6)
    for magnitude in body:
        vt = vt0 + gamma * (np.sqrt(PHIS + magnitude) - np.sqrt(PHIS))
        overdrive = np.maximum(vgs - vt, 0.0)
        current = np.where(overdrive >= VDS_LINEAR, beta * (overdrive - VDS_LINEAR / 2) * VDS_LINEAR,
                           beta / 2 * overdrive ** 2) / (1 + theta * overdrive) + 1e-12
        for gate, ids in zip(vgs, current):
            rows.append({"w": 5.0, "l": 2.0, "role": "large", "plan": "train", "sweep": 1,
                         "vgs": polarity * gate, "vds": polarity * VDS_LINEAR, "vbs": -polarity * magnitude,
                         "id": polarity * ids, "ids": polarity * ids, "heldout": False})
    return pd.DataFrame(rows)


DEVICE_LIST = SimpleNamespace(vds_linear=VDS_LINEAR)


# start values taken from data

@pytest.mark.parametrize("polarity", [1, -1])
def test_vth0_start_is_the_max_gm_threshold_of_a_square_law_sweep(polarity):
    frame = _square_law_frame(polarity, vt0=0.52, gamma=0.6)
    values = extract.start_values(DEVICE_LIST, _family(polarity), frame, 4.1e-9)
    assert values["vth0"] == pytest.approx(polarity * 0.52, abs=1.5e-3)
    assert values["k1"] == pytest.approx(0.6, abs=1.5e-3)


def test_vth0_start_takes_the_zero_bias_sweep_in_either_row_order():
    frame = _square_law_frame(1, vt0=0.45, gamma=0.5)
    forward = extract.start_values(DEVICE_LIST, _family(), frame, 4.1e-9)
    backward = extract.start_values(DEVICE_LIST, _family(), frame.iloc[::-1].reset_index(drop=True), 4.1e-9)
    assert forward["vth0"] == backward["vth0"] == pytest.approx(0.45, abs=1.5e-3)


def test_start_values_refuse_a_frame_without_zero_body_bias():
    frame = _square_law_frame(1, vt0=0.45, gamma=0.5, body=(0.45, 0.9))
    with pytest.raises(extract.FitError, match="zero body bias"):
        extract.start_values(DEVICE_LIST, _family(), frame, 4.1e-9)


# stages and their end states

def _synthetic_stage(vth0=0.5, u0=0.03):
    card = params.complete({"vth0": vth0, "u0": u0}, 1)
    vgs = np.linspace(0.6, 1.8, 13)
    w, l = np.full_like(vgs, 5e-6), np.full_like(vgs, 2e-6)
    ids = iv.evaluate(card, 1, w, l, VDS_LINEAR, vgs, 0.0, 0.0, temp=25.0, gmin=1e-15).ids
    return {"w": w, "l": l, "vd": np.full_like(vgs, VDS_LINEAR), "vg": vgs, "vb": np.zeros_like(vgs),
            "ids": ids, "weight": np.ones_like(vgs)}


def test_stage_that_reaches_its_count_is_reported_as_stopped():
    start = params.complete({"vth0": 0.42, "u0": 0.02}, 1)
    _, record = extract.run_stage(start, ["vth0", "u0"], _synthetic_stage(), 1, 25.0, 1e-15, 1, "threshold", 1,
                                  max_evaluations=3)
    assert record.state == extract.STOPPED == "stopped at its count"
    assert record.evaluations <= 3


def test_stage_given_room_converges_on_its_own_data():
    start = params.complete({"vth0": 0.42, "u0": 0.02}, 1)
    fitted, record = extract.run_stage(start, ["vth0", "u0"], _synthetic_stage(), 1, 25.0, 1e-15, 1, "threshold",
                                       1, max_evaluations=500)
    assert record.state == extract.CONVERGED
    assert record.evaluations < 500
    assert fitted["vth0"] == pytest.approx(0.5, abs=1e-6)
    assert fitted["u0"] == pytest.approx(0.03, rel=1e-5)


def test_scaling_maps_log_and_linear_parameters_back():
    values = params.complete({"pscbe1": 4.0e8, "vth0": 0.45}, 1)
    scaling = extract.Scaling(["pscbe1", "vth0"], values, 1)
    assert scaling.kinds["pscbe1"] is None
    back = scaling.values(scaling.vector(scaling.parameters))
    assert back["pscbe1"] == pytest.approx(4.0e8, rel=1e-12)
    assert back["vth0"] == pytest.approx(0.45, rel=1e-12)


# residuals

def test_ln_residual_sign_follows_the_magnitude_for_either_polarity():
    assert extract.log_ratio(2e-6, 1e-6) == pytest.approx(np.log(2))
    assert extract.log_ratio(0.5e-6, 1e-6) == pytest.approx(-np.log(2))
    assert extract.log_ratio(-2e-6, -1e-6) == pytest.approx(np.log(2))
    assert extract.log_ratio(-0.5e-6, -1e-6) == pytest.approx(-np.log(2))


def test_wrong_sign_or_missing_current_carries_the_penalty():
    residual = extract.log_ratio(np.array([-1e-6, 0.0, 1e-6]), np.array([1e-6, 1e-6, -1e-6]))
    assert list(residual) == [extract.WRONG_SIGN_PENALTY] * 3
    assert extract.WRONG_SIGN_PENALTY > abs(np.log(1e-3))


# worst and least, in both orders

def test_worst_residual_in_either_order():
    assert extract.worst([0.1, -0.3, 0.2]) == extract.worst([0.2, -0.3, 0.1]) == pytest.approx(0.3)
    assert extract.worst([-0.31, 0.3]) == extract.worst([0.3, -0.31]) == pytest.approx(0.31)
    with pytest.raises(extract.FitError):
        extract.worst([])


def test_best_point_keeps_the_least_sum_whenever_it_comes():
    for order in ([np.array([0.3]), np.array([0.1])], [np.array([0.1]), np.array([0.3])]):
        best = extract.BestPoint()
        for index, residual in enumerate(order):
            best.offer([float(index)], residual)
        assert best.cost == pytest.approx(0.01)
        assert best.residual[0] == 0.1


def test_best_point_keeps_the_first_of_equal_sums():
    best = extract.BestPoint()
    best.offer([1.0], np.array([0.2]))
    best.offer([2.0], np.array([-0.2]))
    assert best.vector[0] == 1.0


def test_shortest_wide_device_in_either_order():
    geometries = _family().geometries
    assert extract.shortest_wide(_family(geometries=geometries)) == 0.15
    assert extract.shortest_wide(_family(geometries=list(reversed(geometries)))) == 0.15


def _stage_points():
    rows = []
    for w, l, role in ((5.0, 2.0, "large"), (5.0, 0.15, "length"), (0.42, 2.0, "width"), (0.42, 0.15, "corner")):
        for sweep in (1, 2, 3, 4):
            for region in ("subthreshold", "above"):
                rows.append({"w": w, "l": l, "role": role, "sweep": sweep, "region": region})
    return pd.DataFrame(rows)


def test_earlier_stage_devices_weigh_more_by_stage_number():
    points = _stage_points()
    chosen, weight = extract.stage_data(_family(), points, 2)
    large = (chosen["role"] == "large").to_numpy()
    above = (chosen["region"] == "above").to_numpy()
    assert set(weight[large & above]) == {extract.ANCHOR_WEIGHT}
    assert set(weight[~large & above]) == {1.0}
    assert set(weight[~large & ~above]) == {extract.SUBTHRESHOLD_WEIGHT}

    chosen, weight = extract.stage_data(_family(), points, 3)
    anchored = ((chosen["role"] == "large") | (chosen["role"] == "length")).to_numpy()
    assert set(weight[anchored & (chosen["region"] == "above").to_numpy()]) == {extract.ANCHOR_WEIGHT}
    assert set(chosen["role"]) == {"large", "length", "width", "corner"}


def test_output_resistance_stage_takes_sweep_3_above_threshold_only():
    chosen, weight = extract.stage_data(_family(), _stage_points(), 4)
    assert set(chosen["sweep"]) == {2, 3, 4}
    assert set(chosen.loc[chosen["sweep"] == 3, "region"]) == {"above"}
    assert set(weight) <= {1.0, extract.SUBTHRESHOLD_WEIGHT}


# C-V rows of the charge fit

def _cv_frame():
    rows = []
    for w, l in ((5.0, 2.0), (0.52, 0.15)):
        for vg in (-1.8, -0.2, 0.0, 0.6, 1.8):
            for vd in (0.0, 1.8):
                rows.append({"w": w, "l": l, "vgs": vg, "vds": vd, "vbs": 0.0, "drive": "g",
                             "cgg": 1e-14, "cgd": np.nan, "cbd": np.nan})
                cgd = -1.5e-15 if (vg == 0.0 and vd == 0.0) else 1.2e-15
                rows.append({"w": w, "l": l, "vgs": vg, "vds": vd, "vbs": 0.0, "drive": "d",
                             "cgg": np.nan, "cgd": cgd, "cbd": -2e-17 if cgd < 0 else 1e-15})
    return pd.DataFrame(rows)


def test_cv_rows_keep_strong_inversion_accumulation_and_junction():
    frame = _cv_frame()
    rows = extract.cv_rows(frame, _family(), threshold=0.5)
    chosen = frame.iloc[rows["position"]].assign(quantity=rows["quantity"].to_numpy())
    assert set(zip(chosen["w"], chosen["l"])) == {(5.0, 2.0)}
    assert (rows["measured"] > 0).all()
    gate = chosen[chosen["quantity"] == "cgg"]
    assert set(gate["vgs"]) == {1.8}
    overlap = chosen[chosen["quantity"] == "cgd"]
    assert set(overlap["vgs"]) == {-1.8, 1.8}
    junction = chosen[chosen["quantity"] == "cbd"]
    assert set(zip(junction["vgs"], junction["vds"])) == {(-1.8, 0.0), (-1.8, 1.8), (0.0, 1.8)}
    assert not ((chosen["vgs"] == 0.0) & (chosen["vds"] == 0.0)).any()


def test_cv_rows_take_the_off_state_overlap_where_the_cells_give_areas():
    import dataclasses
    frame = _cv_frame()
    family = dataclasses.replace(_family(), junction_length=0.34)
    rows = extract.cv_rows(frame, family, threshold=0.5)
    chosen = frame.iloc[rows["position"]].assign(quantity=rows["quantity"].to_numpy())
    overlap = chosen[chosen["quantity"] == "cgd"]
    assert set(zip(overlap["vgs"], overlap["vds"])) == {(-1.8, 0.0), (-1.8, 1.8), (1.8, 0.0), (1.8, 1.8),
                                                         (0.0, 1.8)}
    assert extract.charge_parameters(family)[-3:] == ("cgsl", "cgdl", "ckappa")
    assert "cj" not in extract.charge_parameters(_family())
    for name in extract.charge_parameters(family):
        params.bounds(name, 1)


@pytest.mark.parametrize("vgs, expected", [(0.9, {"cgg", "cgd"}), (0.89, set()), (-1.0, {"cgd", "cbd"}),
                                           (-0.99, set())])
def test_cv_rows_at_each_limit(vgs, expected):
    frame = pd.DataFrame([{"w": 5.0, "l": 2.0, "vgs": vgs, "vds": 0.0, "vbs": 0.0, "drive": drive,
                           "cgg": 1e-14, "cgd": 1e-15, "cbd": 1e-15} for drive in ("g", "d")])
    rows = extract.cv_rows(frame, _family(), threshold=0.5)
    assert set(rows["quantity"]) == expected


def test_cv_rows_follow_the_polarity():
    frame = _cv_frame()
    frame["vgs"] = -frame["vgs"]
    frame["vds"] = -frame["vds"]
    rows = extract.cv_rows(frame, _family(-1), threshold=0.5)
    gate = frame.iloc[rows.loc[rows["quantity"] == "cgg", "position"]]
    assert set(gate["vgs"]) == {-1.8}


def test_cv_values_map_each_row_to_its_quantity():
    rows = pd.DataFrame({"position": [3, 3, 7], "quantity": ["cgd", "cbd", "cgg"], "measured": [1.0, 1.0, 1.0]})
    run = pd.DataFrame({"cgg": [np.nan, 5.0], "cgd": [1.0, np.nan], "cbd": [2.0, np.nan]})
    assert list(extract.cv_values(run, rows)) == [1.0, 2.0, 5.0]
    with pytest.raises(extract.FitError, match="rows"):
        extract.cv_values(run.iloc[:1], rows)


# input frames

def test_missing_iv_column_fails_by_name():
    frame = _square_law_frame(1, 0.5, 0.5).drop(columns=["ids"])
    with pytest.raises(extract.FitError, match="no column ids"):
        extract.check_iv_frame(frame, "sky130 test")


@pytest.mark.parametrize("change, message", [
    (lambda frame: frame.assign(ids=np.where(frame.index == 3, np.nan, frame["ids"])), "not finite"),
    (lambda frame: frame.assign(vgs="high"), "not numeric"),
    (lambda frame: frame.assign(sweep=7), "sweep 7"),
    (lambda frame: frame.assign(heldout=True), "no training point"),
    (lambda frame: frame.assign(heldout="no"), "true/false"),
])
def test_garbled_iv_frame_fails(change, message):
    with pytest.raises(extract.FitError, match=message):
        extract.check_iv_frame(change(_square_law_frame(1, 0.5, 0.5)), "sky130 test")


def test_garbled_cv_frame_fails():
    with pytest.raises(extract.FitError, match="no column cbd"):
        extract.check_cv_frame(_cv_frame().drop(columns=["cbd"]), "sky130 test")
    with pytest.raises(extract.FitError, match="drive"):
        extract.check_cv_frame(_cv_frame().assign(drive="s"), "sky130 test")
    with pytest.raises(extract.FitError, match="empty"):
        extract.check_cv_frame(_cv_frame().iloc[:0], "sky130 test")


def test_missing_measurement_names_the_command(build):
    with pytest.raises(extract.FitError, match="muster-card measure sky130"):
        extract.load_frames("sky130", "nfet_01v8", build)


def test_unreadable_measurement_fails(build):
    folder = build / "data" / "sky130"
    folder.mkdir(parents=True)
    (folder / "test.parquet").write_bytes(b"not a frame")
    (folder / "test.cv.parquet").write_bytes(b"not a frame")
    with pytest.raises(extract.FitError, match="do not read"):
        extract.load_frames("sky130", "test", build)


# stage 0 through ngspice

@pytest.mark.ngspice
@pytest.mark.kit
def test_oxide_stage_finds_the_oxide_of_a_card_made_target(build, tmp_path):
    device_list = devices.load("sky130")
    family = device_list.families["nfet_01v8"]
    runner = extract.CardRunner(device_list, family, tmp_path / "work", build)
    values = params.complete({}, 1)
    points = [{"w": 5.0, "l": length, "vg": 1.8, "vd": 0.0, "vb": 0.0, "drive": "g"} for length in (2.0, 0.15)]
    made = runner.capacitances(dict(values, tox=4.3e-9, toxm=4.3e-9), points)
    target = pd.DataFrame({"w": made["w"], "l": made["l"], "drive": "g", "vds": 0.0, "vgs": 1.8,
                           "cgg": made["cgg"]})
    tox, record = extract.fit_oxide(device_list, family, target, runner, values)
    assert record.state == extract.CONVERGED
    assert tox == pytest.approx(4.3e-9, rel=1e-3)


# stage 4a, the joint pass

def _joint_data(card, polarity=1):
    """Low- and high-Vds gate sweeps of three sizes, made by the card itself."""
    rows = []
    for w, l in ((5e-6, 2e-6), (5e-6, 0.15e-6), (0.42e-6, 0.15e-6)):
        for vds in (0.05, 1.8):
            for vgs in np.linspace(0.2, 1.8, 9):
                rows.append((w, l, vds, vgs))
    w, l, vd, vg = (np.array(column) * polarity if index >= 2 else np.array(column)
                    for index, column in enumerate(zip(*rows)))
    ids = iv.evaluate(card, polarity, w, l, vd, vg, 0.0, 0.0, temp=25.0, gmin=1e-15).ids
    return {"w": w, "l": l, "vd": vd, "vg": vg, "vb": np.zeros_like(vd), "ids": ids, "weight": np.ones_like(vd)}


def _points_of(card):
    """The joint-pass sweeps as a frame of points in um, with a plain region split at 0.45 V."""
    data = _joint_data(card)
    frame = pd.DataFrame({"w": data["w"] * 1e6, "l": data["l"] * 1e6, "vds": data["vd"], "vgs": data["vg"],
                          "vbs": data["vb"], "ids": data["ids"]})
    frame["region"] = np.where(frame["vgs"] < 0.45, "subthreshold", "above")
    return frame


@pytest.mark.parametrize("power", extract.JOINT_POWERS)
def test_joint_pass_started_at_the_optimum_returns_it_unchanged(power):
    card = params.complete({"vth0": 0.48, "u0": 0.032, "nch": 4.1e17, "xj": 1.3e-7, "cdscb": -2e-4}, 1)
    fitted, record = extract.joint_pass(card, _joint_data(card), 1, 25.0, 1e-15, 200, power=power)
    assert fitted is card
    assert record.number == extract.JOINT and record.rms == 0.0
    assert record.name.endswith("keeps its start")
    assert len(record.parameters) == sum(len(params.stage_parameters(number)) for number in (1, 2, 3, 4))


def test_joint_pass_moves_off_a_start_that_is_not_the_optimum():
    card = params.complete({"vth0": 0.48, "u0": 0.032}, 1)
    start = dict(card, vth0=0.45)
    data = _joint_data(card)
    start_rms = np.sqrt(np.mean(extract.log_ratio(extract.model_current(start, 1, data, 25.0, 1e-15),
                                                  data["ids"]) ** 2))
    fitted, record = extract.joint_pass(start, data, 1, 25.0, 1e-15, 300)
    assert record.name.endswith("keeps its end")
    assert record.rms < 0.5 * start_rms
    assert abs(fitted["vth0"] - 0.48) < abs(start["vth0"] - 0.48)


def test_powered_residual_squares_to_the_power_and_keeps_its_sign():
    residual = np.array([0.5, -2.0, 0.0, -0.1])
    for power in (2, 4, 8):
        powered = extract.powered(residual, power)
        assert np.sum(powered ** 2) == pytest.approx(np.sum(np.abs(residual) ** power), rel=1e-12)
        assert list(np.sign(powered)) == list(np.sign(residual))
    assert extract.powered(residual, 4)[1] == pytest.approx(-4.0)
    with pytest.raises(extract.FitError, match="power of 2 or more"):
        extract.joint_pass(params.complete({}, 1), _joint_data(params.complete({}, 1)), 1, 25.0, 1e-15, 10, power=1)


def test_weighting_score_is_the_worse_of_the_two_over_their_bounds():
    bounds = (5.0, 0.03)
    above = {"above_worst_pct": 6.0, "below_worst_decades": 0.03}
    below = {"above_worst_pct": 5.0, "below_worst_decades": 0.0351}
    assert extract.weighting_score(above, bounds) == pytest.approx(1.2)
    assert extract.weighting_score(below, bounds) == pytest.approx(1.17)
    assert extract.weighting_score(below, bounds) < extract.weighting_score(above, bounds)


def _with_mid_swing(frame, card):
    """frame with one point per size at Vgs = Vds = 0.9 V, half the 1.8 V supply, made by the card."""
    sizes = frame[["w", "l"]].drop_duplicates().to_numpy()
    ids = iv.evaluate(card, 1, sizes[:, 0] * 1e-6, sizes[:, 1] * 1e-6, 0.9, 0.9, 0.0, 0.0, temp=25.0, gmin=1e-15).ids
    middle = pd.DataFrame({"w": sizes[:, 0], "l": sizes[:, 1], "vds": 0.9, "vgs": 0.9, "vbs": 0.0, "ids": ids,
                           "region": "above"})
    return pd.concat([frame, middle], ignore_index=True)


def test_tuning_errors_pick_the_worst_in_either_order():
    card = params.complete({"vth0": 0.48, "u0": 0.032}, 1)
    frame = _with_mid_swing(_points_of(card), card)
    frame.loc[5, "ids"] *= 1.10
    frame.loc[40, "ids"] *= 1.04
    frame.loc[0, "ids"] *= 2.0
    # on-current points (Vgs = Vds = 1.8 V): the 5/2 um device's 2% low, the corner device's 1% high
    frame.loc[17, "ids"] *= 1 / 0.98
    frame.loc[53, "ids"] *= 1 / 1.01
    # mid-swing points (Vgs = Vds = 0.9 V): one 1.5% low, one 3% high
    frame.loc[54, "ids"] *= 1 / 0.985
    frame.loc[56, "ids"] *= 1 / 1.03
    forward = extract.tuning_errors(_family(), frame, card, 25.0, 1e-15, 1.8)
    backward = extract.tuning_errors(_family(), frame.iloc[::-1].reset_index(drop=True), card, 25.0, 1e-15, 1.8)
    assert forward == backward
    assert forward["above_worst_pct"] == pytest.approx(100 * (1 - 1 / 1.10), rel=1e-9)
    assert forward["below_worst_decades"] == pytest.approx(np.log10(2.0), rel=1e-9)
    assert forward["on_worst_pct"] == pytest.approx(2.0, rel=1e-9)
    assert forward["mid_worst_pct"] == pytest.approx(3.0, rel=1e-9)
    with pytest.raises(extract.FitError, match="no tuning point"):
        extract.tuning_errors(_family(), frame.iloc[:0], card, 25.0, 1e-15, 1.8)
    with pytest.raises(extract.FitError, match=r"no point at \|Vgs\| = \|Vds\| = 1.2 V"):
        extract.tuning_errors(_family(), frame, card, 25.0, 1e-15, 1.2)
    with pytest.raises(extract.FitError, match=r"no point at \|Vgs\| = \|Vds\| = 0.9 V"):
        extract.tuning_errors(_family(), frame.iloc[:54], card, 25.0, 1e-15, 1.8)


def test_minimum_width_lengths_are_fitted_in_the_width_stage():
    geometries = [devices.Geometry(5.0, 2.0, "large"), devices.Geometry(5.0, 0.15, "length"),
                  devices.Geometry(0.42, 2.0, "width"), devices.Geometry(0.42, 0.15, "corner"),
                  devices.Geometry(0.42, 0.25, "minimum_width")]
    rows = [{"w": g.w, "l": g.l, "role": g.role, "sweep": sweep, "region": "above"}
            for g in geometries for sweep in (1, 2, 3, 4)]
    chosen, _ = extract.stage_data(_family(geometries=geometries), pd.DataFrame(rows), 3)
    assert "minimum_width" in set(chosen["role"])
    chosen, _ = extract.stage_data(_family(geometries=geometries), pd.DataFrame(rows), 2)
    assert "minimum_width" not in set(chosen["role"])
    chosen, weight = extract.stage_data(_family(geometries=geometries), pd.DataFrame(rows), extract.JOINT)
    assert len(chosen) == len(rows)
    assert set(weight[(chosen["role"] == "large").to_numpy()]) == {extract.ANCHOR_WEIGHT}
    assert set(weight[(chosen["role"] != "large").to_numpy()]) == {1.0}


def test_large_device_error_is_that_of_its_own_points_only():
    card = params.complete({"vth0": 0.48, "u0": 0.032}, 1)
    frame = _points_of(card)
    large = ((frame["w"] == 5.0) & (frame["l"] == 2.0)).to_numpy()
    frame.loc[np.nonzero(large & (frame["region"] == "above").to_numpy())[0][3], "ids"] *= 0.8
    frame.loc[np.nonzero(large & (frame["region"] == "subthreshold").to_numpy())[0][0], "ids"] *= 10 ** 0.25
    # a worse point on another size leaves the large device's figures alone
    frame.loc[np.nonzero(~large)[0][5], "ids"] *= 0.5
    above, below = extract.large_errors(_family(), frame, card, 25.0, 1e-15)
    assert above == pytest.approx(25.0, rel=1e-9)
    assert below == pytest.approx(0.25, rel=1e-9)
    with pytest.raises(extract.FitError, match="large device"):
        extract.large_errors(_family(), frame[~large], card, 25.0, 1e-15)


TARGETS = {"on_worst_pct": 2.0, "mid_worst_pct": 2.0}


def test_the_better_pass_is_picked_in_either_order_and_a_tie_keeps_the_first():
    bounds = (5.0, 0.03)
    plain = {"above_worst_pct": 10.0, "below_worst_decades": 0.05, "on_worst_pct": 1.0, "mid_worst_pct": 1.0}
    worst = {"above_worst_pct": 9.0, "below_worst_decades": 0.03, "on_worst_pct": 2.0, "mid_worst_pct": 1.5}
    for targets in (None, TARGETS):
        assert extract.better_pass([plain, worst], bounds, targets) == 1
        assert extract.better_pass([worst, plain], bounds, targets) == 0
        assert extract.better_pass([worst, dict(worst)], bounds, targets) == 0
    with pytest.raises(extract.FitError, match="no joint pass"):
        extract.better_pass([], bounds)


@pytest.mark.parametrize("figure", ["on_worst_pct", "mid_worst_pct"])
def test_a_pass_that_meets_both_current_targets_comes_first(figure):
    bounds = (5.0, 0.03)
    meets = {"above_worst_pct": 40.0, "below_worst_decades": 0.4, "on_worst_pct": 2.0, "mid_worst_pct": 2.0}
    misses = dict(meets, above_worst_pct=8.0, below_worst_decades=0.05, **{figure: 2.01})
    assert extract.better_pass([misses, meets], bounds, TARGETS) == 1
    assert extract.better_pass([meets, misses], bounds, TARGETS) == 0
    # none meets them: the least figure over its target
    further = dict(misses, **{figure: 7.0})
    assert extract.better_pass([further, misses], bounds, TARGETS) == 1
    assert extract.better_pass([misses, further], bounds, TARGETS) == 0
    assert extract.better_pass([misses, dict(misses)], bounds, TARGETS) == 0
    # a family no proof cell uses has no target, and the score alone decides
    assert extract.better_pass([misses, meets], bounds) == 0
    assert extract.better_pass([meets, misses], bounds) == 1


def test_a_pass_within_the_bounds_comes_before_the_current_targets():
    bounds = (5.0, 0.03)
    within = {"above_worst_pct": 5.0, "below_worst_decades": 0.025, "on_worst_pct": 2.8, "mid_worst_pct": 3.0}
    outside = {"above_worst_pct": 4.0, "below_worst_decades": 0.0301, "on_worst_pct": 0.1, "mid_worst_pct": 0.1}
    assert extract.better_pass([outside, within], bounds, TARGETS) == 1
    assert extract.better_pass([within, outside], bounds, TARGETS) == 0


def test_design_targets_are_the_plans():
    assert extract.CURRENT_TARGETS == {"on_worst_pct": 2.0, "mid_worst_pct": 2.0}
    assert extract.CGG_TARGET == 1.0


def test_bound_equal_weight_makes_both_bounds_cost_alike():
    # ln(1.05) / (0.03 ln 10) = 0.048790 / 0.069078
    assert extract.bound_equal_weight((5.0, 0.03)) == pytest.approx(0.70631, abs=1e-5)
    weight = extract.bound_equal_weight((5.0, 0.0212))
    assert weight * 0.0212 * np.log(10) == pytest.approx(np.log(1.05), rel=1e-12)
    for bad in ((0.0, 0.03), (5.0, 0.0), (5.0, -0.03)):
        with pytest.raises(extract.FitError, match="positive"):
            extract.bound_equal_weight(bad)
