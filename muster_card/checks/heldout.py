"""Held-out accuracy of a card: ngspice on the card against the kit instance's channel current."""

from dataclasses import dataclass

import numpy as np
import pandas as pd

from .. import measure


class HeldoutError(ValueError):
    pass


@dataclass
class Worst:
    value: float
    row: dict

    def describe(self, unit):
        row = self.row
        return (f"{self.value:.3g}{unit} at {row['w']:g}/{row['l']:g} um, sweep {row['sweep']}, "
                f"Vgs {row['vgs']:g} V, Vds {row['vds']:g} V, Vbs {row['vbs']:g} V")


def worst(values, frame):
    """Largest magnitude and the row where it stands; the first of equal values wins."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise HeldoutError("no point to judge")
    if not np.all(np.isfinite(values)):
        raise HeldoutError("an error value is not finite")
    index = int(np.argmax(np.abs(values)))
    return Worst(float(np.abs(values[index])), frame.iloc[index].to_dict())


def relative_error(card, kit):
    card, kit = np.asarray(card, dtype=float), np.asarray(kit, dtype=float)
    if np.any(kit == 0):
        raise HeldoutError("a kit current of zero cannot carry a relative error")
    return card / kit - 1.0


def decade_error(card, kit):
    card, kit = np.asarray(card, dtype=float), np.asarray(kit, dtype=float)
    if np.any(card * kit <= 0):
        raise HeldoutError("card and kit currents differ in sign or one is zero")
    return np.log10(card / kit)


def compare(kit_frame, card_frame, region):
    """Per-point errors of the card on the kit's held-out points.

    kit_frame holds the kit's channel current (ids) and the terminal current (id); card_frame
    the card's terminal current (id) at the same rows. region is 'subthreshold' or another label.
    Points whose non-channel current reaches a tenth of the channel current are left out.
    """
    keys = ["w", "l", "plan", "sweep", "vgs", "vds", "vbs"]
    if len(kit_frame) != len(card_frame) or not (kit_frame[keys].to_numpy() == card_frame[keys].to_numpy()).all():
        raise HeldoutError("card and kit frames do not hold the same points")
    chosen = kit_frame["heldout"].to_numpy() & measure.usable(kit_frame).to_numpy()
    above = chosen & (np.asarray(region) != "subthreshold")
    below = chosen & (np.asarray(region) == "subthreshold")
    table = kit_frame[keys].copy()
    table["region"] = region
    table["kit_ids"] = kit_frame["ids"].to_numpy()
    table["card_id"] = card_frame["id"].to_numpy()
    table["judged"] = np.where(above, "relative", np.where(below, "decades", ""))
    table["error"] = np.nan
    table.loc[above, "error"] = relative_error(table.loc[above, "card_id"], table.loc[above, "kit_ids"])
    table.loc[below, "error"] = decade_error(table.loc[below, "card_id"], table.loc[below, "kit_ids"])
    return table


def summary(table):
    """Worst relative error (percent) above threshold and worst decade error below it."""
    above = table[table["judged"] == "relative"]
    below = table[table["judged"] == "decades"]
    worst_above = worst(above["error"] * 100, above)
    worst_below = worst(below["error"], below)
    return worst_above, worst_below


def medians(table):
    """Median relative error (percent) above threshold and median decade error below it, as magnitudes."""
    above = table.loc[table["judged"] == "relative", "error"].abs() * 100
    below = table.loc[table["judged"] == "decades", "error"].abs()
    if above.empty or below.empty:
        raise HeldoutError("no judged point above or below threshold")
    return float(above.median()), float(below.median())


def floor(kit_frame):
    """Smallest channel current that a held-out point may carry: the family's measurement floor."""
    chosen = kit_frame[(kit_frame["set"] == "heldout") & measure.usable(kit_frame)]
    if chosen.empty:
        raise HeldoutError("no usable held-out point")
    return float(chosen["ids"].abs().min())


LIST_COLUMNS = ["family", "w_um", "l_um", "role", "plan", "vbs_values", "vgs_min", "vgs_max", "points"]


def heldout_list(kit_frame):
    """Geometries and biases that the fit never saw and no target looks at, one row per geometry and plan."""
    chosen = kit_frame[kit_frame["set"] == "heldout"]
    if chosen.empty:
        raise HeldoutError("the frame holds no held-out point")
    rows = []
    for (w, l, role, plan), group in chosen.groupby(["w", "l", "role", "plan"], sort=True):
        rows.append({"w_um": w, "l_um": l, "role": role, "plan": plan,
                     "vbs_values": " ".join(f"{value:g}" for value in sorted(group["vbs"].unique())),
                     "vgs_min": group["vgs"].min(), "vgs_max": group["vgs"].max(), "points": len(group)})
    return pd.DataFrame(rows)


def kit_list(lists):
    """One table of a kit's held-out lists, {family: heldout_list()}, in the columns of LIST_COLUMNS."""
    if not lists:
        raise HeldoutError("no family to list")
    listing = pd.concat([frame.assign(family=family) for family, frame in lists.items()], ignore_index=True)
    listing = listing[["family"] + [column for column in listing.columns if column != "family"]]
    if list(listing.columns) != LIST_COLUMNS:
        raise HeldoutError(f"held-out list has columns {list(listing.columns)}, expected {LIST_COLUMNS}")
    return listing


def list_text(listing):
    return listing.to_csv(index=False, float_format="%g")
