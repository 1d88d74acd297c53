import numpy as np
import pandas as pd
import pytest

from muster_card import report
from muster_card.checks import heldout, release

TARGETS = pd.DataFrame([{"w_um": 0.65, "l_um": 0.15, "on_error_pct": -2.1, "mid_error_pct": 1.9,
                         "cgg_error_pct": 0.95}])
BEFORE = {"sha256": "ab" * 32, "run": "a local run of commit 1234567",
          "above_threshold_worst_pct": 61.5, "above_threshold_median_pct": 3.7,
          "below_threshold_worst_decades": 0.698, "below_threshold_median_decades": 0.065,
          "tuning_above_threshold_worst_pct": 18.0, "tuning_below_threshold_worst_decades": 0.289,
          "targets": [{"size": "0.65/0.15", "on_pct": -0.26, "mid_pct": 5.52, "cgg_pct": 0.84}]}


class Worst:
    def __init__(self, value):
        self.value = value


def record(before=BEFORE):
    found = {"kit": "sky130", "before": before, "worst_above": Worst(55.0), "worst_below": Worst(0.5),
             "medians": (4.0, 0.05), "tuning_above": Worst(20.0), "tuning_below": Worst(0.3), "targets": TARGETS}
    return dict(found, figures=release.cost_figures(found))


def test_cost_table_sets_each_figure_beside_the_one_before():
    text = "\n".join(report._rules_cost(record()))
    assert "SHA-256 " + "ab" * 32 in text and "a local run of commit 1234567" in text
    assert "| held-out worst above threshold (%) | 61.50 | 55.00 |" in text
    assert "| held-out median below threshold (decades) | 0.0650 | 0.0500 |" in text
    assert "| tuning worst below threshold (decades) | 0.289 | 0.300 |" in text
    assert "| mid-swing current error at 0.65/0.15 um (%) | +5.52 | +1.90 |" in text
    assert "| on-current error at 0.65/0.15 um (%) | -0.26 | -2.10 |" in text


def test_cost_table_refuses_a_list_without_a_figure_or_a_size():
    short = {key: value for key, value in BEFORE.items() if key != "below_threshold_median_decades"}
    with pytest.raises(ValueError, match="below_threshold_median_decades"):
        report._rules_cost(record(short))
    other = dict(BEFORE, targets=[dict(BEFORE["targets"][0], size="0.52/0.15")])
    with pytest.raises(ValueError, match="no target row at 0.65/0.15"):
        report._rules_cost(record(other))


def test_rules_before_refuses_a_missing_or_garbled_list(tmp_path, monkeypatch):
    monkeypatch.setattr(release, "RULES_BEFORE", str(tmp_path / "{kit}.toml"))
    with pytest.raises(release.ReleaseCheckError, match="does not read"):
        release.rules_before("nokit")
    (tmp_path / "nokit.toml").write_text("kit = \n")
    with pytest.raises(release.ReleaseCheckError, match="does not read"):
        release.rules_before("nokit")
    (tmp_path / "nokit.toml").write_text('kit = "nokit"\n[family.x]\nsha256 = "00"\n')
    with pytest.raises(release.ReleaseCheckError, match="gives no run"):
        release.rules_before("nokit")


@pytest.mark.parametrize("order", [1, -1])
def test_medians_are_of_magnitudes_in_either_order(order):
    table = pd.DataFrame({"judged": ["relative", "relative", "relative", "decades", "decades", ""],
                          "error": [-0.04, 0.01, 0.02, -0.3, 0.1, np.nan]}).iloc[::order]
    assert heldout.medians(table) == pytest.approx((2.0, 0.2), rel=1e-12)
    with pytest.raises(heldout.HeldoutError, match="no judged point"):
        heldout.medians(table[table["judged"] != "decades"])


def test_every_fitted_parameter_has_a_meaning():
    from muster_card.bsim3 import params as table
    fitted = [parameter.name for parameter in table.TABLE if parameter.stage is not None]
    assert [name for name in fitted if name not in table.MEANINGS] == []
    assert sorted(table.MEANINGS) == sorted(fitted)


def test_parameters_at_a_bound_carry_a_meaning_and_a_judgement():
    found = [{"parameter": "wr", "value": 2.0, "side": "upper", "bound": 2.0},
             {"parameter": "ub at lmin, wmin", "value": 1e-27, "side": "lower", "bound": 0.0},
             {"parameter": "k3b", "value": 9.99, "side": "upper", "bound": 10.0}]
    lines = report._at_bounds(found)
    assert lines[2] == "| parameter | meaning | value | bound | physical? |"
    assert lines[4].startswith("| wr | width exponent of the series resistance | 2 | upper (2) | The series "
                               "resistance then falls as 1/W^2")
    assert lines[5].endswith("| At or next to zero this effect is all but off here, which a device may lack, and the "
                             "kit's data gave the fit no use for it. |")
    assert "only as physical as that range" in lines[6]
    with pytest.raises(ValueError, match="no meaning for notaparameter"):
        report._at_bounds([{"parameter": "notaparameter", "value": 1.0, "side": "upper", "bound": 1.0}])


def test_a_length_scale_at_zero_is_not_said_to_switch_its_effect_off():
    # DSUB of zero keeps the DIBL length factor at its largest at every length
    for name in ("dsub", "drout", "cle"):
        note = report.at_bound_note(name, "lower", 0.0)
        assert "effect is all but off" not in note and "Not physical" in note
