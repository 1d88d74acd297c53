"""Threshold error of the card against the kit, and the kit's own departure from a cubic in size."""

from dataclasses import dataclass

import numpy as np
import pandas as pd

from ..bsim3 import iv
from . import regions

# sweep and drain bias name of each threshold
SWEEPS = ((1, "low"), (3, "full"))

# four coefficients of a cubic and one point to spare
MINIMUM_SERIES = 5

COLUMNS = ("w", "l", "role", "set", "plan", "sweep", "vgs", "vds", "vbs")


class ThresholdError(ValueError):
    pass


@dataclass(frozen=True)
class Series:
    name: str
    axis: str
    sizes: tuple


def _where(w, l, plan, vbs):
    # adding zero turns a body bias of -0 into 0
    return f"{w:g}/{l:g} um, {plan} plan, Vbs = {vbs + 0.0:g} V"


def crossings(frame, column, side):
    """Threshold magnitude of every size, bias plan, body bias and drain bias of one frame."""
    missing = [name for name in COLUMNS + (column,) if name not in frame.columns]
    if missing:
        raise ThresholdError(f"the {side} frame has no column {', '.join(missing)}")

    rows = []
    swept = frame[frame["sweep"].isin([1, 3])]
    for (w, l, plan), size in frame.groupby(["w", "l", "plan"], sort=True):
        if not size["sweep"].isin([1, 3]).any():
            raise ThresholdError(f"{side}: {w:g}/{l:g} um has no sweep 1 or 3 in the {plan} plan")
    for (w, l, plan, vbs), group in swept.groupby(["w", "l", "plan", "vbs"], sort=True):
        level = regions.THRESHOLD_CURRENT * w / l
        for sweep, drain in SWEEPS:
            points = group[group["sweep"] == sweep]
            if points.empty:
                raise ThresholdError(f"{side}: no sweep {sweep} ({drain} drain bias) at {_where(w, l, plan, vbs)}")
            vds = float(points["vds"].abs().iloc[0])
            try:
                value = regions.crossing(points["vgs"], points[column], level)
            except regions.RegionError as error:
                raise ThresholdError(f"{side} threshold at {_where(w, l, plan, vbs)}, sweep {sweep} "
                                     f"(|Vds| = {vds:g} V): {error}") from None
            first = points.iloc[0]
            rows.append({"w": w, "l": l, "role": first["role"], "set": first["set"], "plan": plan, "vbs": vbs,
                         "drain": drain, "vds": vds, "vth": float(value)})
    if not rows:
        raise ThresholdError(f"the {side} frame holds no point of sweep 1 or 3")
    return pd.DataFrame(rows)


def threshold_errors(kit_frame, card_frame, kit_column="ids", card_column="id"):
    """The card's threshold less the kit's, in mV, at every size, bias plan, body bias and drain bias.

    The kit's threshold is read from its channel current, the card's from its terminal current.
    """
    kit = crossings(kit_frame, kit_column, "kit")
    card = crossings(card_frame, card_column, "card")
    keys = ["w", "l", "plan", "vbs", "drain"]
    merged = kit.merge(card[keys + ["vth"]], on=keys, how="outer", suffixes=("_kit", "_card"), indicator=True)
    lonely = merged[merged["_merge"] != "both"]
    if not lonely.empty:
        row = lonely.iloc[0]
        side = "card" if row["_merge"] == "left_only" else "kit"
        raise ThresholdError(f"the {side} frame has no {row['drain']} drain bias sweep at "
                             f"{_where(row['w'], row['l'], row['plan'], row['vbs'])}")
    merged = merged.sort_values(["w", "l", "plan", "vbs", "drain"], kind="stable").reset_index(drop=True)
    return pd.DataFrame({"w_um": merged["w"], "l_um": merged["l"], "role": merged["role"],
                         "points": merged["set"], "plan": merged["plan"], "vbs_V": merged["vbs"],
                         "drain": merged["drain"], "vds_V": merged["vds"], "kit_vth_V": merged["vth_kit"],
                         "card_vth_V": merged["vth_card"],
                         "error_mV": (merged["vth_card"] - merged["vth_kit"]) * 1e3})


def worst_index(values):
    """Position of the largest magnitude; the first of equal ones wins."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ThresholdError("nothing to pick a worst from")
    if not np.all(np.isfinite(values)):
        raise ThresholdError("a value to pick the worst from is not finite")
    return int(np.argmax(np.abs(values)))


def bias_columns(supply, vds_linear):
    """Column names of the per-size table: zero and full body bias, each at low and full drain bias, as
    magnitudes (a markdown table cell cannot hold |Vbs|)."""
    return {(body, drain): f"body {body_value:g} V, drain {drain_value:g} V (mV)"
            for body, body_value in (("zero", 0.0), ("full", abs(supply)))
            for drain, drain_value in (("low", abs(vds_linear)), ("full", abs(supply)))}


def size_table(errors, supply, vds_linear):
    """One row per size: its threshold error at zero and full body bias, low and full drain bias, on the
    training plan."""
    columns = bias_columns(supply, vds_linear)
    trained = errors[errors["plan"] == "train"]
    rows = []
    for (w, l), group in errors.groupby(["w_um", "l_um"], sort=True):
        chosen = trained[(trained["w_um"] == w) & (trained["l_um"] == l)]
        if chosen.empty:
            raise ThresholdError(f"{w:g}/{l:g} um has no threshold on the training plan")
        row = {"w_um": w, "l_um": l, "role": chosen["role"].iloc[0], "points": chosen["points"].iloc[0]}
        for (body, drain), name in columns.items():
            magnitude = 0.0 if body == "zero" else abs(supply)
            found = chosen[np.isclose(chosen["vbs_V"].abs(), magnitude) & (chosen["drain"] == drain)]
            if len(found) != 1:
                raise ThresholdError(f"{w:g}/{l:g} um has {len(found)} thresholds at |Vbs| = {magnitude:g} V and "
                                     f"{drain} drain bias, expected one")
            row[name] = float(found["error_mV"].iloc[0])
        rows.append(row)
    return pd.DataFrame(rows)


def size_series(family):
    """The device list's series among the training sizes: lengths at the large and at the narrowest
    width, widths at the large and at the shortest length."""
    training = family.training_geometries()
    narrowest = min(geometry.w for geometry in training)
    shortest = min(geometry.l for geometry in training)
    series = []
    for w in dict.fromkeys((family.large[0], narrowest)):
        sizes = sorted((geometry for geometry in training if geometry.w == w), key=lambda geometry: geometry.l)
        series.append(Series(f"lengths at W = {w:g} um", "length", tuple(sizes)))
    for l in dict.fromkeys((family.large[1], shortest)):
        sizes = sorted((geometry for geometry in training if geometry.l == l), key=lambda geometry: geometry.w)
        series.append(Series(f"widths at L = {l:g} um", "width", tuple(sizes)))
    return series


def cubic_residuals(x, y, name):
    """Residuals of y from its least-squares cubic in x.

    x is centred and scaled to [-1/2, 1/2] before the Vandermonde matrix is built, because 1/Leff in
    1/m runs to 1e7 and its cube would leave the matrix singular to working precision.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ThresholdError(f"series {name}: {x.size} sizes against {y.size} thresholds")
    if x.size < MINIMUM_SERIES:
        raise ThresholdError(f"series {name} has {x.size} sizes, a departure from a cubic needs {MINIMUM_SERIES}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ThresholdError(f"series {name} holds a size or threshold that is not finite")
    if np.unique(x).size != x.size:
        raise ThresholdError(f"series {name} holds one size twice")
    scaled = (x - x.mean()) / (x.max() - x.min())
    matrix = np.vander(scaled, 4, increasing=True)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, y, rcond=None)
    if rank < 4:
        raise ThresholdError(f"series {name}: the cubic is not determined by its sizes")
    return y - matrix @ coefficients


def kit_departures(errors, values, family):
    """Worst residual of the kit's threshold from its least-squares cubic in 1/Leff or 1/Weff, per series,
    bias plan, body bias and drain bias, with the card's Leff and Weff.

    No card whose terms are smooth in size can follow the kit closer than this, and it costs no run.
    """
    rows = []
    for series in size_series(family):
        if len(series.sizes) < MINIMUM_SERIES:
            raise ThresholdError(f"{family.name}: series {series.name} has {len(series.sizes)} sizes, a "
                                 f"departure from a cubic needs {MINIMUM_SERIES}")
        widths = np.array([geometry.w for geometry in series.sizes])
        lengths = np.array([geometry.l for geometry in series.sizes])
        leff, weff = iv.geometry(values, widths * 1e-6, lengths * 1e-6)
        x = 1 / np.asarray(leff if series.axis == "length" else weff, dtype=float)
        if not np.all(x > 0):
            raise ThresholdError(f"{family.name}: the card's Leff or Weff is not positive along {series.name}")

        index = pd.MultiIndex.from_arrays([widths, lengths])
        chosen = errors.set_index(["w_um", "l_um"]).index.isin(index)
        for (plan, vbs, drain), group in errors[chosen].groupby(["plan", "vbs_V", "drain"], sort=True):
            thresholds = group.set_index(["w_um", "l_um"])["kit_vth_V"]
            absent = [f"{w:g}/{l:g}" for w, l in zip(widths, lengths) if (w, l) not in thresholds.index]
            if absent:
                raise ThresholdError(f"{family.name}: series {series.name} has no threshold at {', '.join(absent)} um "
                                     f"({plan} plan, Vbs = {vbs:g} V, {drain} drain bias)")
            residual = cubic_residuals(x, thresholds.loc[list(zip(widths, lengths))].to_numpy(),
                                       f"{series.name}, {plan} plan, Vbs = {vbs:g} V, {drain} drain bias")
            worst = worst_index(residual)
            rows.append({"series": series.name, "axis": series.axis, "sizes": len(widths), "plan": plan,
                         "vbs_V": vbs, "drain": drain, "vds_V": float(group["vds_V"].iloc[0]),
                         "worst_mV": float(residual[worst] * 1e3),
                         "at": f"{widths[worst]:g}/{lengths[worst]:g}"})
    return pd.DataFrame(rows)


def series_table(departures):
    """Per series and drain bias, the worst departure over every body bias and where it stands."""
    rows = []
    order = {name: position for position, name in enumerate(dict.fromkeys(departures["series"]))}
    for (series, drain), group in departures.groupby(["series", "drain"], sort=False):
        worst = group.iloc[worst_index(group["worst_mV"])]
        rows.append({"series": series, "sizes": int(worst["sizes"]), "vds_V": worst["vds_V"],
                     "worst_mV": worst["worst_mV"], "at": worst["at"], "vbs_V": worst["vbs_V"],
                     "order": (order[series], drain != "low")})
    frame = pd.DataFrame(rows).sort_values("order", kind="stable").drop(columns="order")
    return frame.reset_index(drop=True)


def summary(errors, departures):
    """Median and worst threshold error at low and at full drain bias, and the worst kit departure."""
    result = {}
    for drain in ("low", "full"):
        chosen = errors[errors["drain"] == drain].reset_index(drop=True)
        if chosen.empty:
            raise ThresholdError(f"no threshold error at {drain} drain bias")
        worst = chosen.iloc[worst_index(chosen["error_mV"])]
        result[drain] = {"median_mV": float(chosen["error_mV"].abs().median()), "worst_mV": float(worst["error_mV"]),
                         "vds_V": float(worst["vds_V"]), "at": f"{worst['w_um']:g}/{worst['l_um']:g}",
                         "vbs_V": float(worst["vbs_V"]), "count": len(chosen)}
    if departures.empty:
        raise ThresholdError("no kit departure to summarise")
    worst = departures.iloc[worst_index(departures["worst_mV"])]
    result["departure"] = {"worst_mV": float(worst["worst_mV"]), "series": worst["series"], "at": worst["at"],
                           "vbs_V": float(worst["vbs_V"]), "vds_V": float(worst["vds_V"])}
    return result
