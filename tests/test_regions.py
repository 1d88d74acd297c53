import numpy as np
import pandas as pd
import pytest

from muster_card import devices, measure
from muster_card.checks import regions


def test_crossing_interpolates_in_log():
    vgs = np.array([0.0, 0.1, 0.2, 0.3])
    current = np.array([1e-9, 1e-8, 1e-7, 1e-6])
    assert regions.crossing(vgs, current, 1e-7) == pytest.approx(0.2)
    assert regions.crossing(vgs, current, 10 ** -7.5) == pytest.approx(0.15)
    # PMOS sweeps arrive negative; magnitudes are used
    assert regions.crossing(-vgs, -current, 1e-7) == pytest.approx(0.2)


def test_crossing_just_past_either_end_fails():
    vgs = np.array([0.0, 0.1, 0.2])
    current = np.array([1e-9, 1e-8, 1e-7])
    assert regions.crossing(vgs, current, 1e-7) == pytest.approx(0.2)
    with pytest.raises(regions.RegionError):
        regions.crossing(vgs, current, 1.0001e-7)
    with pytest.raises(regions.RegionError):
        regions.crossing(vgs, current, 0.9999e-9)


def test_crossing_garbled_sweep_fails():
    with pytest.raises(regions.RegionError):
        regions.crossing([0.0, 0.1], [1e-9, np.nan], 1e-10)
    with pytest.raises(regions.RegionError):
        regions.crossing([0.0, 0.1, 0.2], [1e-9, 1e-8], 1e-10)


def _square_law(vgs, vth=0.5, beta=1e-3, vds=0.05):
    on = np.clip(vgs - vth, 0, None)
    return beta * (on - vds / 2) * vds * (on > vds / 2) + 1e-12 * np.exp((vgs - vth) / 0.04) * (vgs < vth + 0.1)


def test_max_gm_threshold_of_a_square_law_sweep():
    vgs = np.linspace(0.0, 1.8, 37)
    current = 1e-4 * np.tanh(np.clip(vgs - 0.5, 0, None) / 0.4) * 0.05
    value = regions.max_gm_threshold(vgs, current, 0.05)
    assert 0.4 < value < 0.6


def test_gm_peak_on_the_last_point_fails():
    vgs = np.linspace(0.0, 1.8, 37)
    current = np.exp(vgs * 5) * 1e-9
    with pytest.raises(regions.RegionError, match="within two points"):
        regions.max_gm_threshold(vgs, current, 0.05)


def test_gm_peak_two_points_from_the_end_fails_and_three_passes():
    vgs = np.linspace(0.0, 1.0, 11)
    for peak, fails in ((9, True), (8, False), (1, True), (2, False)):
        steps = np.full(10, 1e-3)
        steps[peak - 1], steps[peak] = (1.0, 0.6) if peak > 5 else (0.6, 1.0)
        current = np.concatenate([[0.0], np.cumsum(steps)]) * 1e-5
        assert int(np.argmax(np.gradient(current, vgs))) == peak
        if fails:
            with pytest.raises(regions.RegionError):
                regions.max_gm_threshold(vgs, current, 0.05)
        else:
            regions.max_gm_threshold(vgs, current, 0.05)


def _frame(vth_linear=0.5, vth_saturation=0.4):
    rows = []
    for sweep, vds, vth in ((1, 0.05, vth_linear), (3, 1.8, vth_saturation)):
        for vgs in np.linspace(0, 1.8, 37):
            ids = 1e-7 * 10 ** ((vgs - vth) / 0.08) if vgs < vth else 1e-7 * (1 + 10 * (vgs - vth))
            rows.append({"w": 1.0, "l": 1.0, "plan": "train", "sweep": sweep, "vgs": vgs, "vds": vds, "vbs": 0.0,
                         "ids": ids})
    return pd.DataFrame(rows)


def test_threshold_is_taken_at_each_point_own_vds():
    frame = _frame()
    table = regions.thresholds(frame, 1.8, 0.05)
    point = pd.DataFrame([{"w": 1.0, "l": 1.0, "plan": "train", "sweep": 2, "vgs": 0.45, "vds": 1.8, "vbs": 0.0},
                          {"w": 1.0, "l": 1.0, "plan": "train", "sweep": 2, "vgs": 0.45, "vds": 0.05, "vbs": 0.0}])
    assert list(regions.classify(point, table)) == ["above", "subthreshold"]
    halfway = point.assign(vds=0.925)
    assert regions.point_threshold(halfway, table) == pytest.approx([0.45, 0.45], abs=1e-6)


def test_missing_threshold_sweep_fails():
    frame = _frame()
    table = regions.thresholds(frame, 1.8, 0.05)
    point = pd.DataFrame([{"w": 2.0, "l": 1.0, "plan": "train", "sweep": 2, "vgs": 0.45, "vds": 1.8, "vbs": 0.0}])
    with pytest.raises(regions.RegionError, match="no threshold sweep"):
        regions.classify(point, table)


@pytest.mark.kit
def test_dibl_point_of_the_cell_nmos_is_above_threshold():
    """0.65/0.15 um NMOS, Vgs 0.70 V, Vds 1.8 V: DIBL lowers the threshold below 0.70 V."""
    device_list = devices.load("sky130")
    frame, _ = measure.load("sky130", "nfet_01v8")
    table = regions.thresholds(frame, device_list.supply, device_list.vds_linear)
    point = frame[(frame["w"] == 0.65) & (frame["l"] == 0.15) & (frame["sweep"] == 3) & (frame["plan"] == "train")
                  & (frame["vbs"] == 0) & np.isclose(frame["vgs"], 0.70)]
    assert len(point) == 1
    assert list(regions.classify(point, table)) == ["above"]
    low = frame[(frame["w"] == 0.65) & (frame["l"] == 0.15) & (frame["sweep"] == 1) & (frame["plan"] == "train")
                & (frame["vbs"] == 0) & np.isclose(frame["vgs"], 0.70)]
    assert list(regions.classify(low, table)) == ["above"]

    # 0.65 V lies between the two thresholds: above at full Vds, below at 0.05 V
    between = frame[(frame["w"] == 0.65) & (frame["l"] == 0.15) & frame["sweep"].isin([1, 3])
                    & (frame["plan"] == "train") & (frame["vbs"] == 0) & np.isclose(frame["vgs"], 0.65)]
    assert list(regions.classify(between.sort_values("sweep"), table)) == ["subthreshold", "above"]
