import pandas as pd

from muster_card import report
from muster_card.bsim3 import params as table
from muster_card.bsim3 import terms

RANGES = {"lmin": 0.15e-6, "lmax": 2e-6, "wmin": 0.42e-6, "wmax": 5e-6}


def _targets(meets=True):
    return pd.DataFrame([{"w_um": 0.65, "l_um": 0.15, "kit_on_uA": 100.0, "card_on_uA": 97.9, "on_error_pct": -2.1,
                          "kit_mid_uA": 50.0, "card_mid_uA": 50.95, "mid_error_pct": 1.9, "kit_cgg_fF": 2.0,
                          "card_cgg_fF": 2.019, "cgg_error_pct": 0.95, "on_meets": False, "mid_meets": meets,
                          "cgg_meets": True}])


def _threshold():
    sizes = pd.DataFrame([{"w_um": 0.42, "l_um": 0.15, "role": "corner", "points": "training",
                           "body 0 V, drain 0.05 V (mV)": 12.34, "body 0 V, drain 1.8 V (mV)": -3.0,
                           "body 1.8 V, drain 0.05 V (mV)": 0.04, "body 1.8 V, drain 1.8 V (mV)": -21.0}])
    series = pd.DataFrame([{"series": "lengths at W = 0.42 um", "sizes": 7, "vds_V": 0.05, "worst_mV": -18.96,
                            "at": "0.42/0.25", "vbs_V": 0.0},
                           {"series": "lengths at W = 5 um", "sizes": 7, "vds_V": 1.8, "worst_mV": 9.11,
                            "at": "5/0.25", "vbs_V": -1.8}])
    summary = {"low": {"median_mV": 4.2, "worst_mV": 12.34, "vds_V": 0.05, "at": "0.42/0.15", "vbs_V": 0.0,
                       "count": 434},
               "full": {"median_mV": 5.1, "worst_mV": -21.0, "vds_V": 1.8, "at": "0.42/0.15", "vbs_V": -1.8,
                        "count": 434},
               "departure": {"worst_mV": -18.96, "series": "lengths at W = 0.42 um", "at": "0.42/0.25",
                             "vbs_V": 0.0, "vds_V": 0.05}}
    return {"sizes": sizes, "series": series, "summary": summary}


def _record(used_by_cells=True):
    values = table.complete({"vth0": 0.45, "lvth0": 0.01, "wk1": -0.02}, 1)
    return {"design_targets": {"on": 2.0, "mid": 2.0, "cgg": 1.0}, "supply": 1.8, "used_by_cells": used_by_cells,
            "targets": _targets(), "threshold": _threshold(), "ranges": RANGES,
            "corners": terms.corner_table(values, RANGES)}


def test_design_target_section_states_the_targets_and_the_misses():
    text = "\n".join(report._targets(_record()))
    assert "target 2%" in text and "target 1%" in text and "2.5%" not in text and "1.5%" not in text
    assert "|Vgs| = |Vds| = Vdd/2 = 0.9 V" in text
    assert ("| 0.65/0.15 | 100 | 97.9 | -2.10 | 50 | 50.95 | +1.90 | 2.000 | 2.019 | +0.95 | "
            "on-current |") in text
    assert "No proof cell" not in text

    unused = _record(used_by_cells=False)
    unused["targets"] = _targets(meets=False)
    text = "\n".join(report._targets(unused))
    assert text.startswith("No proof cell uses this family")
    assert "| on-current, mid-swing current |" in text


def test_threshold_section_gives_the_summary_and_one_row_per_size():
    text = "\n".join(report._threshold(_record()))
    assert "## Threshold error" in text
    assert "median magnitude over 434 thresholds is 4.2 mV and the worst is +12.3 mV at 0.42/0.15 um" in text
    assert "at full drain bias (|Vds| = 1.8 V)" in text and "-21.0 mV at 0.42/0.15 um and Vbs = -1.8 V" in text
    assert "| 0.42 | 0.15 | corner | training | +12.3 | -3.0 | +0.0 | -21.0 |" in text
    table_lines = [line for line in text.split("\n") if line.startswith("|")]
    assert table_lines[0] == ("| w_um | l_um | role | points | body 0 V, drain 0.05 V (mV) | body 0 V, drain 1.8 V (mV) | "
                              "body 1.8 V, drain 0.05 V (mV) | body 1.8 V, drain 1.8 V (mV) |")
    # no cell holds a bar of its own, so every line has as many cells as the header
    assert {line.count("|") for line in table_lines} == {9}


def test_departure_section_gives_the_worst_per_series():
    text = "\n".join(report._departure(_record()))
    assert "The largest is -19.0 mV (lengths at W = 0.42 um, 0.42/0.25 um, |Vds| = 0.05 V, Vbs = 0 V)" in text
    assert "| lengths at W = 0.42 um | 7 | 0.05 | -19.0 | 0.42/0.25 | 0 |" in text
    assert "| lengths at W = 5 um | 7 | 1.8 | +9.1 | 5/0.25 | 1.8 |" in text
    assert {line.count("|") for line in text.split("\n") if line.startswith("|")} == {7}


def test_terms_section_lists_every_binned_parameter_with_its_corners():
    lines = report._terms(_record())
    header = next(line for line in lines if line.startswith("| parameter"))
    assert header.endswith("| at 0.42/0.15 | at 5/0.15 | at 0.42/2 | at 5/2 |")
    rows = {line.split(" | ")[0].lstrip("| "): line for line in lines if line.startswith("| ") and "---" not in line}
    assert set(table.TERM_PARAMETERS) <= set(rows)
    # a parameter whose terms are all zero is listed with one value at every corner
    cells = [cell.strip() for cell in rows["k3"].strip("|").split("|")]
    assert cells[3:6] == ["0", "0", "0"] and len(set(cells[6:])) == 1
    # lvth0 = 0.01 um V moves VTH0 most at the shortest length
    cells = [cell.strip() for cell in rows["vth0"].strip("|").split("|")]
    assert cells[1] == "V" and cells[3] == "0.01"
    assert float(cells[6]) > float(cells[8]) > 0.45
    cells = [cell.strip() for cell in rows["k1"].strip("|").split("|")]
    assert cells[4] == "-0.02" and float(cells[6]) < float(cells[7])
