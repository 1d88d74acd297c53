import pandas as pd
import pytest

from muster_card.cells import report


def _report(items):
    return {"checks": {"arcs": {"items": items}}}


def test_characteriser_error_by_hand():
    rows = report.characteriser_rows(_report([
        {"name": "c/tt/delay/A-Y/fall", "status": "pass", "table_ps": 101.0, "ngspice_ps": [100.0, 100.0]},
        {"name": "c/tt/leakage/A", "status": "pass", "text": "no table value"},
        {"name": "c/tt/slew/A-Y/rise", "status": "pass", "table_ps": 49.0, "ngspice_ps": [50.0]}]))
    assert list(rows["error_pct"]) == pytest.approx([1.0, -2.0])


def test_missing_arcs_section_or_rerun_fails():
    with pytest.raises(report.CellsReportError, match="no arcs"):
        report.characteriser_rows({"checks": {}})
    with pytest.raises(report.CellsReportError, match="no ngspice"):
        report.characteriser_rows(_report([{"name": "x", "status": "pass", "table_ps": 1.0}]))
    with pytest.raises(report.CellsReportError, match="no delay or slew"):
        report.characteriser_rows(_report([]))


def _char(values):
    rows = []
    for (slew, load), value in values.items():
        rows.append({"quantity": "delay", "pin": "Y", "related_pin": "A", "edge": "fall", "input_edge": "rise",
                     "when": "", "slew": slew, "load": load, "where": "grid", "value": value})
        rows.append({"quantity": "transition", "pin": "Y", "related_pin": "A", "edge": "fall", "input_edge": "rise",
                     "when": "", "slew": slew, "load": load, "where": "grid", "value": value})
    return pd.DataFrame(rows)


@pytest.mark.parametrize("order", [1, -1])
def test_variant_difference_takes_the_worst_share_in_either_order(order):
    kit = _char({(1e-11, 1e-15): 100e-12, (2e-11, 1e-15): 20e-12})
    # 4 ps on 100 ps is 0.8 of the bound; 3 ps on 20 ps is 1.5 of the 2 ps floor
    card = _char({(1e-11, 1e-15): 104e-12, (2e-11, 1e-15): 23e-12})
    if order < 0:
        kit, card = kit.iloc[::-1], card.iloc[::-1]
    table = report.variant_differences(card, kit)
    delay = table[table["quantity"] == "delay"].iloc[0]
    assert delay["worst_ps"] == pytest.approx(3.0)
    assert delay["worst_share_of_bound"] == pytest.approx(1.5)
    assert delay["median_abs_ps"] == pytest.approx(3.5)


def test_variants_with_no_common_point_fail():
    with pytest.raises(report.CellsReportError, match="share no"):
        report.variant_differences(_char({(1e-11, 1e-15): 1e-11}), _char({(2e-11, 1e-15): 1e-11}))
