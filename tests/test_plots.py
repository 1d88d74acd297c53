import numpy as np
import pandas as pd
import pytest

from muster_card import plots


def _table():
    rows = []
    for region, judged in (("subthreshold", "decades"), ("linear", "relative"), ("saturation", "relative")):
        for point_set in ("training", "tuning", "heldout"):
            for error in (-0.02, 0.01, 0.03):
                rows.append({"region": region, "judged": judged, "set": point_set, "error": error})
    rows.append({"region": "linear", "judged": "", "set": "heldout", "error": np.nan})
    return pd.DataFrame(rows)


def _frames():
    rows = []
    for vgs in np.linspace(0.0, 1.8, 10):
        rows.append({"w": 5.0, "l": 2.0, "plan": "train", "sweep": 1, "vgs": vgs, "vds": 0.05, "vbs": 0.0,
                     "ids": 1e-9 * np.exp(vgs)})
    for vgs in (0.9, 1.8):
        for vds in np.linspace(0.0, 1.8, 10):
            rows.append({"w": 5.0, "l": 2.0, "plan": "train", "sweep": 2, "vgs": vgs, "vds": vds, "vbs": 0.0,
                         "ids": 1e-5 * vgs * np.tanh(vds)})
    kit = pd.DataFrame(rows)
    return kit, kit.assign(id=kit["ids"] * 1.02)


def test_histograms_and_overlays_are_written_as_png(tmp_path):
    kit, card = _frames()
    for path in (plots.error_histograms(_table(), tmp_path / "errors.png", "test"),
                 plots.overlays(kit, card, [(5.0, 2.0)], 1, tmp_path / "iv.png", "test")):
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_nothing_to_draw_fails(tmp_path):
    kit, card = _frames()
    with pytest.raises(plots.PlotError, match="no judged point"):
        plots.error_histograms(_table().assign(judged=""), tmp_path / "errors.png", "test")
    with pytest.raises(plots.PlotError, match="no size"):
        plots.overlays(kit, card, [], 1, tmp_path / "iv.png", "test")
    with pytest.raises(plots.PlotError, match="0.42/0.15"):
        plots.overlays(kit, card, [(0.42, 0.15)], 1, tmp_path / "iv.png", "test")
