"""Threshold of each measured point, taken at its own drain and body bias, and its region."""

import numpy as np
import pandas as pd

# constant-current threshold criterion, scaled by W/L
THRESHOLD_CURRENT = 1e-7


class RegionError(ValueError):
    pass


def crossing(vgs, current, level):
    """Gate voltage magnitude where the current magnitude first reaches level (log interpolation)."""
    vgs = np.abs(np.asarray(vgs, dtype=float))
    current = np.abs(np.asarray(current, dtype=float))
    if vgs.size < 2 or vgs.size != current.size or not np.all(np.isfinite(current)):
        raise RegionError("threshold sweep is empty, ragged or holds a non-finite current")
    order = np.argsort(vgs)
    vgs, current = vgs[order], current[order]
    above = np.nonzero(current >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise RegionError(f"sweep does not cross {level:.3g} A from below between {vgs[0]:g} and {vgs[-1]:g} V")
    index = above[0]
    low, high = np.log(max(current[index - 1], 1e-30)), np.log(current[index])
    fraction = (np.log(level) - low) / (high - low)
    return vgs[index - 1] + fraction * (vgs[index] - vgs[index - 1])


def max_gm_threshold(vgs, current, vds):
    """Linear-extrapolated threshold at the gm peak of a low-Vds sweep (magnitudes)."""
    vgs = np.abs(np.asarray(vgs, dtype=float))
    current = np.abs(np.asarray(current, dtype=float))
    order = np.argsort(vgs)
    vgs, current = vgs[order], current[order]
    gm = np.gradient(current, vgs)
    peak = int(np.argmax(gm))
    if peak < 2 or peak > vgs.size - 3:
        raise RegionError(f"gm peaks at {vgs[peak]:g} V, within two points of the sweep's end")
    return vgs[peak] - current[peak] / gm[peak] - abs(vds) / 2


def thresholds(frame, supply, vds_linear):
    """Constant-current threshold per geometry and body bias, at low and at full drain bias."""
    rows = []
    data = frame[frame["sweep"].isin([1, 3])]
    for (w, l, plan, vbs), group in data.groupby(["w", "l", "plan", "vbs"]):
        level = THRESHOLD_CURRENT * w / l
        linear = group[group["sweep"] == 1]
        saturated = group[group["sweep"] == 3]
        rows.append({"w": w, "l": l, "plan": plan, "vbs": vbs,
                     "vth_linear": crossing(linear["vgs"], linear["ids"], level),
                     "vth_saturation": crossing(saturated["vgs"], saturated["ids"], level)})
    table = pd.DataFrame(rows)
    table["vds_linear"] = abs(vds_linear)
    table["vds_saturation"] = abs(supply)
    return table


def point_threshold(frame, table):
    """Threshold magnitude at each point's own Vds, interpolated linearly between the two sweeps.

    Sweeps 2 and 4 take the thresholds of the training-bias sweeps, which share their body bias.
    """
    keys = frame[["w", "l", "plan", "vbs"]].copy()
    keys.loc[frame["sweep"].isin([2, 4]), "plan"] = "train"
    merged = keys.merge(table, on=["w", "l", "plan", "vbs"], how="left")
    if merged["vth_linear"].isna().any():
        missing = merged[merged["vth_linear"].isna()].iloc[0]
        raise RegionError(f"no threshold sweep for {missing['w']}/{missing['l']} um at Vbs = {missing['vbs']} V")
    fraction = (frame["vds"].abs().to_numpy() - merged["vds_linear"].to_numpy()) / (
        merged["vds_saturation"].to_numpy() - merged["vds_linear"].to_numpy())
    fraction = np.clip(fraction, 0.0, 1.0)
    return merged["vth_linear"].to_numpy() + fraction * (
        merged["vth_saturation"].to_numpy() - merged["vth_linear"].to_numpy())


def classify(frame, table, vdsat=None):
    """Region of each point: subthreshold, linear or saturation (saturation needs the card's Vdsat)."""
    above = frame["vgs"].abs().to_numpy() > point_threshold(frame, table)
    region = np.where(above, "above", "subthreshold").astype(object)
    if vdsat is not None:
        saturated = frame["vds"].abs().to_numpy() >= np.abs(vdsat)
        region[above & saturated] = "saturation"
        region[above & ~saturated] = "linear"
    return region
