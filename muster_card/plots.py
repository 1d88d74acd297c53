"""Error histograms and I-V overlays of a fitted card, written as PNG for the fit report."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

REGIONS = ("subthreshold", "linear", "saturation")
SETS = ("training", "tuning", "heldout")


class PlotError(ValueError):
    pass


def error_histograms(table, path, title):
    """One panel per region: the error of every judged point, by point set (percent, or decades below threshold)."""
    judged = table[table["judged"] != ""]
    if judged.empty:
        raise PlotError(f"{title}: no judged point to draw")
    figure, axes = plt.subplots(1, len(REGIONS), figsize=(12, 3.6))
    for axis, region in zip(axes, REGIONS):
        part = judged[judged["region"] == region]
        below = region == "subthreshold"
        for point_set in SETS:
            values = part.loc[part["set"] == point_set, "error"].to_numpy(dtype=float)
            if values.size:
                axis.hist(values if below else values * 100, bins=40, histtype="step", label=point_set)
        axis.set_title(region)
        axis.set_xlabel("error (decades)" if below else "error (%)")
        axis.legend(fontsize=7)
    figure.suptitle(title)
    figure.tight_layout()
    return _save(figure, path)


def overlays(kit_frame, card_frame, sizes, polarity, path, title):
    """Ids against Vgs (sweep 1, low Vds, zero body bias) and Ids against Vds (sweep 2) of kit and card
    at each size, on the training biases."""
    if not sizes:
        raise PlotError(f"{title}: no size to draw")
    figure, axes = plt.subplots(2, len(sizes), figsize=(3.6 * len(sizes), 6.4), squeeze=False)
    for column, (w, l) in enumerate(sizes):
        chosen = ((kit_frame["w"] == w) & (kit_frame["l"] == l) & (kit_frame["plan"] == "train")).to_numpy()
        if not chosen.any():
            raise PlotError(f"{title}: no training-bias point at {w:g}/{l:g} um")
        kit, card = kit_frame[chosen], card_frame[chosen]
        transfer = ((kit["sweep"] == 1) & (kit["vbs"] == 0)).to_numpy()
        axis = axes[0][column]
        axis.semilogy(np.abs(kit["vgs"][transfer]), np.abs(kit["ids"][transfer]), "k.", markersize=3, label="kit")
        axis.semilogy(np.abs(card["vgs"][transfer]), np.abs(card["id"][transfer]), "r-", label="card")
        axis.set_title(f"{w:g}/{l:g} um")
        axis.set_xlabel("|Vgs| (V)")
        axis.legend(fontsize=7)
        output = (kit["sweep"] == 2).to_numpy()
        axis = axes[1][column]
        for vgs in np.unique(kit["vgs"][output]):
            step = output & (kit["vgs"] == vgs).to_numpy()
            axis.plot(np.abs(kit["vds"][step]), np.abs(kit["ids"][step]) * 1e6, "k.", markersize=3)
            axis.plot(np.abs(card["vds"][step]), np.abs(card["id"][step]) * 1e6, "r-")
        axis.set_xlabel("|Vds| (V)")
        axis.set_ylabel("|Ids| (uA)")
    figure.suptitle(title)
    figure.tight_layout()
    return _save(figure, path)


def _save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path
