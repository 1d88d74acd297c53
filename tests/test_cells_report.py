import numpy as np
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
    assert list(rows["where"]) == ["grid", "grid"] and list(rows["quantity"]) == ["delay", "slew"]


@pytest.mark.parametrize("reruns", [[47.6, 67.4], [67.4, 47.6]])
def test_characteriser_error_is_taken_against_the_slowest_state(reruns):
    rows = report.characteriser_rows(_report([
        {"name": "c/tt/delay/B1-Y/fall/between", "status": "pass", "table_ps": 68.0, "ngspice_ps": reruns}]))
    assert rows["error_pct"].iloc[0] == pytest.approx((68.0 - 67.4) / 67.4 * 100)
    assert rows["where"].iloc[0] == "between" and rows["states"].iloc[0] == 2


@pytest.mark.parametrize("reruns", [[111.3, 123.0], [123.0, 111.3]])
def test_slew_is_taken_against_the_nearest_state(reruns):
    rows = report.characteriser_rows(_report([
        {"name": "c/tt/slew/A1-Y/rise", "status": "pass", "table_ps": 111.2, "ngspice_ps": reruns}]))
    assert rows["error_pct"].iloc[0] == pytest.approx((111.2 - 111.3) / 111.3 * 100)


@pytest.mark.parametrize("name", ["c/tt/delay/A-Y", "c/tt/power/A-Y/fall", "c/tt/delay/A-Y/up", "c/tt/delay/A-Y/fall/off"])
def test_garbled_item_name_fails(name):
    with pytest.raises(report.CellsReportError, match="is not named"):
        report.characteriser_rows(_report([{"name": name, "status": "pass", "table_ps": 1.0, "ngspice_ps": [1.0]}]))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_per_arc_at_grid_and_between_in_either_order(order):
    items = [
        {"name": "c/tt/delay/S-Y@A0&!A1/fall", "status": "pass", "table_ps": 100.5, "ngspice_ps": [100.0]},
        {"name": "c/tt/slew/S-Y@A0&!A1/fall", "status": "pass", "table_ps": 99.7, "ngspice_ps": [100.0]},
        {"name": "c/tt/delay/S-Y@A0&!A1/fall/between", "status": "fail", "table_ps": 90.0, "ngspice_ps": [100.0]},
        {"name": "c/tt/delay/A0-Y/rise", "status": "pass", "table_ps": 100.2, "ngspice_ps": [100.0]},
    ][::order]
    arcs = report.characteriser_arcs(report.characteriser_rows(_report(items))).set_index("arc")
    assert arcs.loc["S-Y@A0&!A1", "worst_grid_pct"] == pytest.approx(0.5)
    assert arcs.loc["S-Y@A0&!A1", "worst_between_pct"] == pytest.approx(-10.0)
    assert arcs.loc["S-Y@A0&!A1", "worst_item"] == "delay/S-Y@A0&!A1/fall/between"
    assert arcs.loc["S-Y@A0&!A1", "failed"] == 1 and arcs.loc["S-Y@A0&!A1", "items"] == 3
    assert arcs.loc["A0-Y", "worst_grid_pct"] == pytest.approx(0.2)
    assert np.isnan(arcs.loc["A0-Y", "worst_between_pct"])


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
