"""Delay, slew and charge on sampled waveforms."""

import numpy as np
import pytest

from muster_card.cells import waveform

THRESHOLDS = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
              "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
              "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
              "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80}
PS = 1e-12


def ramps():
    """Input rises 0 to 1.8 V over 100 to 200 ps; output falls 1.8 to 0 V over 150 to 450 ps."""
    time = np.linspace(0, 600 * PS, 601)
    source = np.interp(time, [100 * PS, 200 * PS], [0.0, 1.8])
    target = np.interp(time, [150 * PS, 450 * PS], [1.8, 0.0])
    return time, source, target


def test_delay_and_slew_on_a_ramp_match_the_hand_calculation():
    time, source, target = ramps()
    # input at 0.9 V at 150 ps, output at 0.9 V at 300 ps
    assert waveform.delay(time, source, target, "rise", "fall", 0.0, 1.8, THRESHOLDS) == pytest.approx(150 * PS, abs=1e-15)
    # output passes 80% at 210 ps and 20% at 390 ps
    assert waveform.slew(time, target, "fall", 0.0, 1.8, THRESHOLDS, 1.0) == pytest.approx(180 * PS, abs=1e-15)
    assert waveform.slew(time, target, "fall", 0.0, 1.8, THRESHOLDS, 0.5) == pytest.approx(360 * PS, abs=1e-15)
    assert waveform.slew(time, source, "rise", 0.0, 1.8, THRESHOLDS, 1.0) == pytest.approx(60 * PS, abs=1e-15)


def test_unequal_thresholds_take_the_right_edge():
    time, source, target = ramps()
    thresholds = dict(THRESHOLDS, input_threshold_pct_rise=40, output_threshold_pct_fall=70)
    # input at 40% at 140 ps, output at 70% (1.26 V) at 240 ps
    assert waveform.delay(time, source, target, "rise", "fall", 0.0, 1.8, thresholds) == pytest.approx(100 * PS, abs=1e-15)


def test_swapped_edge_fails():
    time, source, target = ramps()
    with pytest.raises(waveform.MeasureError, match="never crosses"):
        waveform.delay(time, source, target, "rise", "rise", 0.0, 1.8, THRESHOLDS)


def test_missing_crossing_fails():
    time, source, _ = ramps()
    stuck = np.interp(time, [150 * PS, 450 * PS], [1.8, 1.0])
    with pytest.raises(waveform.MeasureError, match="never crosses 0.9"):
        waveform.delay(time, source, stuck, "rise", "fall", 0.0, 1.8, THRESHOLDS)
    with pytest.raises(waveform.MeasureError, match="never crosses 0.36"):
        waveform.slew(time, stuck, "fall", 0.0, 1.8, THRESHOLDS, 1.0)


def test_last_crossing_passes_over_an_early_glitch():
    time, source, target = ramps()
    glitch = target.copy()
    glitch[(time > 20 * PS) & (time < 30 * PS)] = 0.5
    assert waveform.delay(time, source, glitch, "rise", "fall", 0.0, 1.8, THRESHOLDS) == pytest.approx(150 * PS, abs=1e-15)


def test_charge_of_a_triangle():
    time = np.linspace(0, 10e-9, 11)
    current = np.interp(time, [0, 5e-9, 10e-9], [0, 2e-3, 0])
    assert waveform.charge(time, current) == pytest.approx(10e-12, rel=1e-12, abs=0)
    assert waveform.charge(time, current, 0, 5e-9) == pytest.approx(5e-12, rel=1e-12, abs=0)
    with pytest.raises(waveform.MeasureError):
        waveform.charge(time, current, 0, 11e-9)


def test_settled():
    values = np.array([1.8, 0.9, 0.017])
    assert waveform.settled(values, 0.0, 1.8)
    assert not waveform.settled(values[:-1], 0.0, 1.8)
