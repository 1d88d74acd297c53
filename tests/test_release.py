import math

import pandas as pd
import pytest

from muster_card import devices, measure
from muster_card.checks import release


def test_subthreshold_rule_takes_twice_the_largest_jump_in_either_order():
    assert release.subthreshold_rule(pd.DataFrame({"decades": [0.011, 0.031]})) == pytest.approx(0.07)
    assert release.subthreshold_rule(pd.DataFrame({"decades": [0.031, 0.011]})) == pytest.approx(0.07)


def test_subthreshold_rule_never_falls_below_five_percent():
    floor = math.log10(1.05)
    assert release.subthreshold_rule(pd.DataFrame({"decades": [0.0]})) == pytest.approx(0.03)
    # just past the floor and just under it
    assert release.subthreshold_rule(pd.DataFrame({"decades": [floor / 2 + 0.0045]})) == pytest.approx(0.04)
    assert release.subthreshold_rule(pd.DataFrame({"decades": [0.0149]})) == pytest.approx(0.03)


def test_subthreshold_rule_needs_a_measurement():
    with pytest.raises(release.ReleaseCheckError, match="no bin-edge"):
        release.subthreshold_rule(pd.DataFrame({"decades": []}))


@pytest.mark.kit
def test_stated_bounds_follow_the_rule_on_the_measured_edges():
    device_list = devices.load("sky130")
    for name in device_list.families:
        stated = release.family_bound(device_list, name)
        assert stated == pytest.approx(release.subthreshold_rule(measure.load_edges("sky130", name)))


def test_a_family_without_a_stated_bound_fails(tmp_path):
    text = (devices.DEVICES / "sky130.toml").read_text().replace("subthreshold_decades_bound = 0.03\n", "", 1)
    (tmp_path / "sky130.toml").write_text(text)
    device_list = devices.load("sky130", tmp_path)
    with pytest.raises(release.ReleaseCheckError, match="states no subthreshold_decades_bound"):
        release.family_bound(device_list, "nfet_01v8")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(release.ReleaseCheckError, match="missing"):
        release.specification_limits(tmp_path / "absent.toml")
    (tmp_path / "bad.toml").write_text("[heldout]\n")
    with pytest.raises(release.ReleaseCheckError, match="has no"):
        release.specification_limits(tmp_path / "bad.toml")
