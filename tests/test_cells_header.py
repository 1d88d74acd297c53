"""Shipped-Liberty header reader."""

from pathlib import Path

import numpy as np
import pytest

from muster_card import kits
from muster_card.cells import header

CASE = Path(__file__).parent / "cases" / "cells_header.lib"


def test_case_header_reads_thresholds_units_and_waveform():
    head = header.read_header(CASE)
    assert head.thresholds["input_threshold_pct_rise"] == 60
    assert head.thresholds["input_threshold_pct_fall"] == 40
    assert head.thresholds["output_threshold_pct_rise"] == 55
    assert head.thresholds["slew_upper_threshold_pct_fall"] == 90
    assert head.slew_derate == 0.5
    assert head.scale("time_unit") == pytest.approx(1e-9, rel=1e-12, abs=0)
    assert head.scale("capacitive_load") == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert head.scale("leakage_power_unit") == pytest.approx(1e-9, rel=1e-12, abs=0)
    assert head.operating_conditions == {"name": "tt_025C_1v80", "voltage": 1.8, "process": 1.0,
                                         "temperature": 25.0, "tree_type": "balanced_tree"}
    assert head.voltage_map == [("VGND", 0.0), ("VPWR", 1.8)]
    assert head.waveform.name == "bent"
    assert head.template_for("lu_table_template", ["input_net_transition", "total_output_net_capacitance"]).name == "del_1_3_3"


def test_driver_waveform_is_interpolated_along_the_slew_index():
    times, shares = header.read_header(CASE).waveform.edge(0.055)
    # halfway between the rows for 0.01 and 0.1 ns
    assert times == pytest.approx([0.0, 0.055, 0.06875])
    assert list(shares) == [0.0, 0.5, 1.0]


def test_driver_waveform_refuses_a_slew_outside_its_index():
    with pytest.raises(header.HeaderError, match="outside the driver waveform"):
        header.read_header(CASE).waveform.edge(1.01)


@pytest.mark.parametrize("old, new, named", [
    ("slew_derate_from_library : 0.5000000000;", "slew_derate_from_library : half;", "slew_derate_from_library"),
    ("    slew_lower_threshold_pct_rise : 10.000000000;\n", "", "slew_lower_threshold_pct_rise"),
    ('time_unit : "1ns";', 'time_unit : "1 fortnight";', "time_unit"),
    ("input_threshold_pct_rise : 60.000000000;", "input_threshold_pct_rise : 160.0;", "input_threshold_pct_rise"),
    ('    voltage_map("VGND", 0.0000000000);\n    voltage_map("VPWR", 1.8000000000);\n', "", "voltage_map"),
    ('capacitive_load_unit(1.0000000000, "pf");', 'capacitive_load_unit(1.0000000000, "furlong");', "capacitive_load_unit"),
    ('default_operating_conditions : "tt_025C_1v80";', 'default_operating_conditions : "ss_100C_1v60";', "ss_100C_1v60"),
    ('"0.0000000000, 0.1000000000, 0.1250000000"', '"0.0000000000, 0.1000000000"', "normalized_driver_waveform"),
])
def test_garbled_or_missing_attribute_fails_naming_it(tmp_path, old, new, named):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "header.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(header.HeaderError, match=named):
        header.read_header(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(header.HeaderError, match="missing"):
        header.read_header(tmp_path / "none.lib")


@pytest.mark.kit
def test_shipped_sky130_header():
    head = header.read_header(kits.get("sky130").liberty("tt_025C_1v80"))
    assert [head.thresholds[f"slew_{side}_threshold_pct_{edge}"] for side in ("lower", "upper") for edge in ("rise", "fall")] == [20, 20, 80, 80]
    assert head.thresholds["input_threshold_pct_rise"] == head.thresholds["output_threshold_pct_fall"] == 50
    assert head.slew_derate == 1.0
    assert head.waveform.name == "ramp"
    # the ramp runs its whole swing in slew / 0.6, which is 20 to 80% in one slew
    times, _ = head.waveform.edge(0.1)
    assert times[-1] == pytest.approx(0.1 / 0.6, rel=1e-6)
    assert np.all(np.diff(times) > 0)
