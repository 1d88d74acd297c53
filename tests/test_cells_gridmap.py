"""The grid command's starting points and its report against the committed grid."""

import pandas as pd
import pytest

from muster_card.cells import characterise, gridmap

CELL = "sky130_fd_sc_hd__nand2_1"

pytestmark = pytest.mark.kit


def test_log_start_spans_the_cell_table_range():
    slews, loads = gridmap.log_start("sky130", CELL)
    cell = characterise.cell_of("sky130", CELL)
    assert len(slews) == len(loads) == 7
    assert slews[0] == cell.slews[0] and slews[-1] == cell.slews[-1]
    assert loads[0] == cell.loads[0] and loads[-1] == cell.loads[-1]
    assert slews[3] == pytest.approx((cell.slews[0] * cell.slews[-1]) ** 0.5, rel=1e-4)


def _characterisation(path, slews, loads, worst):
    meta = {"corner": "tt", "slews": [s * 1e-9 for s in slews], "loads": [l * 1e-12 for l in loads],
            "passes": [{"pass": 0, "slews": len(slews), "loads": len(loads), "runs": 10, "worst_share": worst,
                        "seconds": 1.0}],
            "worst_midpoint_share": worst,
            "worst_midpoints": [{"pin": "A", "output": "Y", "edge": "fall", "sense": "negative",
                                 "quantity": "delay", "kind": "centre", "i": 0, "j": 1, "share": worst}]}
    characterise.write_frame(pd.DataFrame({"value": [0.0]}), meta, path)
    return path


def test_report_of_the_committed_grid(tmp_path):
    cell = characterise.cell_of("sky130", CELL)
    path = _characterisation(tmp_path / "a.parquet", cell.slews, cell.loads, 0.27)
    report, changed = gridmap.report("sky130", {CELL: (path, 5.0, (cell.slews, cell.loads))}, None, tmp_path)
    text = report.read_text()
    assert changed == []
    assert "meets the share of 0.4 (worst 0.270). It is the committed grid." in text
    assert "| A-Y | fall | negative | delay | centre | 0 | 1 | 0.270 |" in text


def test_report_of_a_grid_that_grew_just_past_the_share(tmp_path):
    cell = characterise.cell_of("sky130", CELL)
    slews = sorted(cell.slews + [0.7])
    path = _characterisation(tmp_path / "a.parquet", slews, cell.loads, 0.401)
    report, changed = gridmap.report("sky130", {CELL: (path, 5.0, (cell.slews, cell.loads))}, None, tmp_path)
    text = report.read_text()
    assert changed == [CELL]
    assert "misses the share of 0.4 (worst 0.401)" in text and "which must take it" in text
    assert "slews = [0.01, " in text and ", 0.7, " in text


def test_report_of_a_missing_characterisation_fails(tmp_path):
    cell = characterise.cell_of("sky130", CELL)
    with pytest.raises(characterise.CharacteriseError, match="is missing"):
        gridmap.report("sky130", {CELL: (tmp_path / "none.parquet", 5.0, (cell.slews, cell.loads))}, None, tmp_path)
