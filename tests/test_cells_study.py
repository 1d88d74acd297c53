"""The study of the fitted cards in the cells: its cards, its differences from the kit, and one delay rerun."""

import re
import shutil
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from muster_card import cli, kits, ngspice
from muster_card.cells import characterise, liberty, report, wrapper

CELL = "sky130_fd_sc_hd__inv_4"
FAMILIES = ["nfet_01v8", "pfet_01v8_hvt"]


# fitted cards and their release state

def _release(folder, entries):
    lines = ['kit = "sky130"', ""]
    for family, (device, sha, released) in entries.items():
        lines += [f"[family.{family}]", f'device = "{device}"', f'card = "models/sky130/{family}.lib"',
                  f'sha256 = "{sha}"', f"released = {'true' if released else 'false'}", ""]
    path = folder / "release.toml"
    path.write_text("\n".join(lines))
    return path


@pytest.fixture
def fitted(tmp_path):
    from test_cells_wrapper import CARDS
    folder = tmp_path / "cards"
    (folder / "sky130").mkdir(parents=True)
    entries = {}
    for family, (device, path) in CARDS.items():
        shutil.copy(path, folder / "sky130" / f"{family}.lib")
        entries[family] = (device, wrapper.sha256(path), family == "nfet_01v8")
    return folder, entries, tmp_path


def test_fitted_cards_carry_their_release_state(fitted):
    folder, entries, tmp_path = fitted
    cards, released = wrapper.fitted_cards("sky130", FAMILIES, _release(tmp_path, entries), folder)
    assert sorted(cards) == FAMILIES
    assert released == {"nfet_01v8": True, "pfet_01v8_hvt": False}
    assert cards["pfet_01v8_hvt"].path == folder / "sky130" / "pfet_01v8_hvt.lib"


def test_fitted_card_of_another_release_list_fails(fitted):
    folder, entries, tmp_path = fitted
    entries["pfet_01v8_hvt"] = (entries["pfet_01v8_hvt"][0], "0" * 64, False)
    with pytest.raises(wrapper.ReleaseError, match="was written for 0000"):
        wrapper.fitted_cards("sky130", FAMILIES, _release(tmp_path, entries), folder)


def test_fitted_cards_missing_or_garbled_fail(fitted):
    folder, entries, tmp_path = fitted
    with pytest.raises(wrapper.ReleaseError, match="is missing"):
        wrapper.fitted_cards("sky130", FAMILIES, tmp_path / "none.toml", folder)
    with pytest.raises(wrapper.ReleaseError, match="no family pfet_01v8_hvt"):
        wrapper.fitted_cards("sky130", FAMILIES, _release(tmp_path, {"nfet_01v8": entries["nfet_01v8"]}), folder)
    broken = tmp_path / "broken.toml"
    broken.write_text("kit = sky130\n")
    with pytest.raises(wrapper.ReleaseError, match="does not read"):
        wrapper.fitted_cards("sky130", FAMILIES, broken, folder)
    with pytest.raises(wrapper.ReleaseError, match="not nokit"):
        wrapper.fitted_cards("nokit", FAMILIES, _release(tmp_path, entries), folder)
    (folder / "sky130" / "nfet_01v8.lib").unlink()
    with pytest.raises(wrapper.ReleaseError, match="missing"):
        wrapper.fitted_cards("sky130", FAMILIES, _release(tmp_path, entries), folder)


def test_the_study_writes_no_liberty(tmp_path, capsys):
    with pytest.raises(liberty.LibertyError, match="study"):
        liberty.write_liberty("sky130", "study", "tt", [CELL], build=tmp_path)
    cli._liberty(type("Arguments", (), {"kit": "sky130", "model": ["study"]})())
    assert "study: not written" in capsys.readouterr().out


def test_the_study_needs_the_kit_grid(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="kit variant first"):
        characterise.kit_grid("sky130", "tt", CELL, tmp_path)


def test_the_study_takes_every_other_point_of_the_kit_grid(tmp_path):
    folder = tmp_path / "char" / "sky130" / "kit" / "tt"
    folder.mkdir(parents=True)
    slews = [0.01e-9, 0.02e-9, 0.05e-9, 0.2e-9, 1.5e-9]
    loads = [0.5e-15, 1e-15, 4e-15, 20e-15, 80e-15, 560e-15]
    characterise.write_frame(_variant(KIT), {"model": "kit", "slews": slews, "loads": loads},
                             folder / f"{CELL}.parquet")
    chosen_slews, chosen_loads = characterise.study_grid("sky130", "tt", CELL, tmp_path)
    assert chosen_slews == pytest.approx([0.01, 0.05, 1.5], rel=1e-9)
    assert chosen_loads == pytest.approx([0.0005, 0.004, 0.08, 0.56], rel=1e-9)


# differences against the kit variant

def _variant(values, leakage=None, switching=0.79):
    """A characterisation frame of one arc: {(slew, load): delay}, the transition the same."""
    rows = [{"quantity": "switching_voltage", "pin": "Y", "related_pin": "A", "edge": "", "input_edge": "",
             "when": "", "slew": np.nan, "load": np.nan, "where": "dc", "value": switching}]
    for (slew, load), value in values.items():
        for quantity in ("delay", "transition"):
            rows.append({"quantity": quantity, "pin": "Y", "related_pin": "A", "edge": "fall", "input_edge": "rise",
                         "when": "", "slew": slew, "load": load, "where": "grid", "value": value})
    for state, watts in (leakage or {"A": 10e-12, "!A": 1e-12}).items():
        rows.append({"quantity": "leakage", "pin": "", "related_pin": "", "edge": "", "when": state,
                     "slew": np.nan, "load": np.nan, "where": "state", "value": watts})
    return pd.DataFrame(rows)


KIT = {(1e-11, 1e-15): 100e-12, (1e-11, 2e-15): 200e-12, (1e-10, 1e-15): 300e-12, (1e-10, 2e-15): 400e-12}


@pytest.mark.parametrize("order", [1, -1])
def test_study_differences_by_hand_in_either_order(order):
    # +6 ps at a fast slew; -4 ps and +2 ps at the slowest slew, so the slowest-slew figure is -4 ps
    study = {(1e-11, 1e-15): 106e-12, (1e-11, 2e-15): 200e-12, (1e-10, 1e-15): 296e-12, (1e-10, 2e-15): 402e-12}
    kit, ours = _variant(KIT), _variant(study)
    if order < 0:
        kit, ours = kit.iloc[::-1], ours.iloc[::-1]
    table = report.study_differences(ours, kit)
    delay = table[table["quantity"] == "delay"].iloc[0]
    assert delay["points"] == 4
    assert delay["worst_ps"] == pytest.approx(6.0)
    assert delay["worst_share"] == pytest.approx(6.0 / 5.0)
    assert delay["median_abs_ps"] == pytest.approx(3.0)
    assert delay["median_abs_pct"] == pytest.approx(np.median([6.0, 0.0, 4 / 3, 0.5]))
    assert delay["slowest_slew_ns"] == pytest.approx(0.1)
    assert delay["at_slowest_ps"] == pytest.approx(-4.0)
    assert delay["at_slowest_pct"] == pytest.approx(-4 / 3)
    assert delay["at_slowest_load_pf"] == pytest.approx(1e-3)


def test_the_largest_of_equal_magnitudes_is_the_first():
    assert report.largest([-3.0, 3.0]) == 0
    assert report.largest([3.0, -3.0]) == 0
    assert report.largest([1.0, -3.0]) == 1
    with pytest.raises(report.CellsReportError, match="finite"):
        report.largest([1.0, np.nan])
    with pytest.raises(report.CellsReportError, match="no difference"):
        report.largest([])


def test_study_of_fewer_points_than_the_kit_takes_only_its_own():
    study = dict(KIT)
    study.pop((1e-10, 2e-15))
    table = report.study_differences(_variant(study), _variant(KIT))
    assert set(table["points"]) == {3}


def test_variants_of_other_points_fail():
    study = dict(KIT)
    study[(1e-10, 3e-15)] = study.pop((1e-10, 2e-15))
    with pytest.raises(report.CellsReportError, match="that the kit variant lacks"):
        report.study_differences(_variant(study), _variant(KIT))
    twice = _variant(KIT)
    with pytest.raises(report.CellsReportError, match="stands twice"):
        report.study_differences(pd.concat([twice, twice[twice["quantity"] == "delay"].iloc[:1]]), _variant(KIT))


def test_arcs_of_both_input_edges_stay_apart():
    kit = _variant(KIT)
    other = kit.assign(input_edge="fall", value=kit["value"] * 2)
    study = pd.concat([kit, other.assign(value=other["value"] + 1e-12)])
    table = report.study_differences(study, pd.concat([kit, other]))
    delay = table[table["quantity"] == "delay"].set_index("arc")
    assert delay.loc["A rise-Y fall", "worst_ps"] == 0.0
    assert delay.loc["A fall-Y fall", "worst_ps"] == pytest.approx(1.0)


def test_leakage_factor_by_hand():
    table = report.leakage_factors(_variant(KIT, {"A": 0.13e-12, "!A": 1.4e-12}),
                                   _variant(KIT, {"A": 10.9e-12, "!A": 0.9e-12}))
    factors = dict(zip(table["state"], table["factor"]))
    assert factors["A"] == pytest.approx(0.13 / 10.9) and factors["!A"] == pytest.approx(1.4 / 0.9)
    with pytest.raises(report.CellsReportError, match="same leakage states"):
        report.leakage_factors(_variant(KIT, {"A": 1e-12}), _variant(KIT))
    with pytest.raises(report.CellsReportError, match="not positive"):
        report.leakage_factors(_variant(KIT), _variant(KIT, {"A": 0.0, "!A": 1e-12}))


def test_switching_difference_by_hand():
    table = report.switching_differences(_variant(KIT, switching=0.7930), _variant(KIT, switching=0.7915))
    assert table["difference_mV"].iloc[0] == pytest.approx(1.5)
    assert table["arc"].iloc[0] == "A-Y"
    with pytest.raises(report.CellsReportError, match="switching"):
        report.switching_differences(_variant(KIT).iloc[1:], _variant(KIT))


@pytest.mark.parametrize("sense, vout", [("negative", [1.8, 1.5, 0.3, 0.0]), ("positive", [0.0, 0.3, 1.5, 1.8])])
def test_switching_voltage_by_hand(sense, vout):
    # half the swing lies halfway between the middle two steps: 0.8 V + 0.5 x 0.1 V
    assert characterise.switching_voltage([0.7, 0.8, 0.9, 1.0], vout, 1.8, sense) == pytest.approx(0.85)


def test_switching_voltage_refuses_what_is_not_one_crossing():
    with pytest.raises(characterise.CharacteriseError, match="0 times"):
        characterise.switching_voltage([0.0, 1.0], [1.8, 1.7], 1.8, "negative")
    with pytest.raises(characterise.CharacteriseError, match="2 times"):
        characterise.switching_voltage([0.0, 0.5, 1.0], [1.8, 0.0, 1.8], 1.8, "negative")
    with pytest.raises(characterise.CharacteriseError, match="does not rise"):
        characterise.switching_voltage([0.0, 1.0], [1.8, 0.0], 1.8, "positive")
    with pytest.raises(characterise.CharacteriseError, match="not a number"):
        characterise.switching_voltage([0.0, 1.0], [1.8, np.nan], 1.8, "negative")
    with pytest.raises(characterise.CharacteriseError, match="uneven"):
        characterise.switching_voltage([0.0, 1.0, 2.0], [1.8, 0.0], 1.8, "negative")


@pytest.mark.kit
@pytest.mark.ngspice
def test_switching_voltage_against_an_operating_point(tmp_path):
    """The kit's inv_4 at the input voltage that its DC sweep found: the output must sit at half the
    supply, where the gain is about -20, so 20 mV covers the 0.5 mV step and catches a swapped sense."""
    corner = characterise.corner_of("sky130", "tt")
    cell = characterise.cell_of("sky130", CELL)
    lines, _ = characterise.model_lines("sky130", "kit", corner, [CELL])
    supplies = [("VGND", 0.0), ("VNB", 0.0), ("VPB", 1.8), ("VPWR", 1.8)]
    found = characterise.measure_switching("sky130", "kit", corner, cell, lines, supplies, tmp_path, "dc-kit")
    volts = found[("A", "Y", "")]
    deck = "\n".join([
        "* inv_4 at its switching voltage", lines, f".include {kits.get('sky130').cell_spice()}", ".temp 25",
        *(f"v{pin} {pin} 0 {level}" for pin, level in supplies), f"vin A 0 {volts!r}",
        f"xdut {' '.join(cell.ports)} {CELL}", ".op", ".end"]) + "\n"
    result = ngspice.run_deck(deck, "switching-op", build=tmp_path, kit="sky130")
    output = float(result.plot("Operating Point")["v(y)"][0])
    print(f"switching voltage {volts * 1e3:.2f} mV, output there {output * 1e3:.2f} mV")
    assert 0.5 < volts < 1.2
    assert output == pytest.approx(0.9, abs=0.02)


def test_a_missing_study_file_fails(tmp_path):
    kit_folder = tmp_path / "char" / "sky130" / "kit" / "tt"
    kit_folder.mkdir(parents=True)
    characterise.write_frame(_variant(KIT), {"model": "kit"}, kit_folder / f"{CELL}.parquet")
    with pytest.raises(characterise.CharacteriseError, match="study.*is missing"):
        report.study_section("sky130", "tt", tmp_path)
    with pytest.raises(report.CellsReportError, match="no kit-variant"):
        report.study_section("sky130", "tt", tmp_path / "none")


# one study delay against a second simulation

def _crossing(log, name):
    found = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, flags=re.M)
    if not found:
        raise AssertionError(f"ngspice printed no {name}")
    return float(found[1])


@pytest.mark.kit
@pytest.mark.ngspice
def test_one_study_delay_against_a_second_simulation(tmp_path):
    """A -> Y fall of inv_4 at 0.1 ns and 0.01 pF, characterised with the fitted cards, against a plain
    transient of the same wrapped cell whose crossings ngspice measures itself."""
    release = Path("build/release/sky130.toml")
    if not release.is_file():
        pytest.fail(f"{release} is missing; run 'muster-card check sky130' first")
    path = characterise.characterise_cell("sky130", "study", "tt", CELL, build=tmp_path / "build", passes=1,
                                          start=([0.05, 0.1], [0.005, 0.01]))
    frame, meta = characterise.read_frame(path)
    assert sorted(meta["sources"]["cards"]) == FAMILIES
    chosen = frame[(frame["quantity"] == "delay") & (frame["edge"] == "fall") & (frame["where"] == "grid")
                   & np.isclose(frame["slew"], 0.1e-9, rtol=1e-9, atol=0)
                   & np.isclose(frame["load"], 0.01e-12, rtol=1e-9, atol=0)]
    assert len(chosen) == 1
    study = float(chosen["value"].iloc[0])

    cards, _ = wrapper.fitted_cards("sky130", FAMILIES)
    cell = characterise.cell_of("sky130", CELL)
    head = liberty.liberty_header.read_header(kits.get("sky130").liberty("tt_025C_1v80"))
    times, volts = characterise.edge_points(head, 0.1e-9, "rise", 0.0, 1.8)
    ramp = " ".join(f"{100e-12 + t:.6e} {v:.6g}" for t, v in zip(times, volts))
    rails = {"VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}
    deck = "\n".join([
        "* inv_4 with the fitted cards: one falling output edge",
        wrapper.card_lines("sky130", cards),
        f".include {kits.get('sky130').cell_spice()}",
        ".temp 25",
        *(f"v{pin} {pin} 0 {volts_}" for pin, volts_ in rails.items()),
        f"vin A 0 pwl(0 0 {ramp})",
        "cload Y 0 10f",
        f"xdut {' '.join(cell.ports)} {CELL}",
        # ngspice -b -r refuses .measure lines, so the crossings are measured in a control block
        ".control",
        "tran 0.05p 1.5n 0 0.5p",
        "meas tran tin when v(a)=0.9 rise=1",
        "meas tran tout when v(y)=0.9 fall=1",
        "write out.raw v(a) v(y)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    result = ngspice.run_deck(deck, "study-second-simulation", build=tmp_path / "second", kit="sky130")
    second = _crossing(result.log, "tout") - _crossing(result.log, "tin")
    print(f"study {study * 1e12:.3f} ps, second simulation {second * 1e12:.3f} ps")
    assert study == pytest.approx(second, rel=0.01, abs=0)
