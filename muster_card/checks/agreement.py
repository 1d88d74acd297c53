"""Python against ngspice on a written card, point by point.

The plan's Checks on the card asks the Python evaluation of the card and ngspice's own BSIM3 to
agree on every held-out point: the signed terminal current from the 0 V drain source within
1e-4 relative (1e-3 of a decade below threshold), and Vth and Vdsat within 1e-4 relative. This
module judges every point of the check step's card decks, training and tuning points as well as
the held-out ones, against those bounds. The bounds are the plan's; the specification's limits
file holds none for this check.
"""

import numpy as np
import pandas as pd

from ..bsim3 import iv
from ..cells import wrapper
from .heldout import Worst

CURRENT_RELATIVE = 1e-4
SUBTHRESHOLD_DECADES = 1e-3
VOLTAGE_RELATIVE = 1e-4

KEYS = ["w", "l", "plan", "sweep", "vgs", "vds", "vbs"]
QUANTITIES = ("current_above", "current_below", "vth", "vdsat")
BOUNDS = {"current_above": CURRENT_RELATIVE, "current_below": SUBTHRESHOLD_DECADES,
          "vth": VOLTAGE_RELATIVE, "vdsat": VOLTAGE_RELATIVE}
UNITS = {"current_above": " relative", "current_below": " decades", "vth": " relative", "vdsat": " relative"}


class AgreementError(ValueError):
    pass


def terminal_sign(values, polarity):
    """The one polarity conversion: a device-frame voltage (as BSIM3 works and as ngspice reports
    an instance's vth and vdsat, positive for a working PMOS) into the sign of the terminal
    voltages, negative for a PMOS."""
    if polarity not in (1, -1):
        raise AgreementError(f"polarity must be +1 or -1, not {polarity!r}")
    return polarity * np.asarray(values, dtype=float)


def python_values(values, polarity, kit, frame, temperature, gmin, junction_length=None):
    """The Python model on the instances of the card decks: signed terminal current, and Vth and
    Vdsat in the terminal sign.

    frame gives w, l and the terminal voltages with the source at 0 V, sizes in um. The areas and
    perimeters are those that the card wrapper hands its BSIM3 instance from the decks' instance
    parameters: ad = as = w x junction_length and pd = ps = 2 (w + junction_length) where the
    family has a junction length, none otherwise.
    """
    w = frame["w"].to_numpy(dtype=float)
    if junction_length is None:
        area, perimeter = 0.0, 0.0
    else:
        area, perimeter = w * junction_length, 2.0 * (w + junction_length)
    sizes = wrapper.bsim3_geometry(kit, w, ad=area, as_=area, pd=perimeter, ps=perimeter)
    micron = 1e-6
    result = iv.evaluate(values, polarity, sizes["w"] * micron, frame["l"].to_numpy(dtype=float) * micron,
                         frame["vds"].to_numpy(dtype=float), frame["vgs"].to_numpy(dtype=float), 0.0,
                         frame["vbs"].to_numpy(dtype=float), temp=temperature,
                         ad=sizes["ad"] * micron ** 2, as_=sizes["as_"] * micron ** 2,
                         pd=sizes["pd"] * micron, ps=sizes["ps"] * micron, gmin=gmin)
    return {"id": result.id, "vth": terminal_sign(result.vth, polarity),
            "vdsat": terminal_sign(result.vdsat, polarity)}


def _finite(name, values):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise AgreementError(f"{name} is not a finite number at every point") from None
    if not np.all(np.isfinite(values)):
        raise AgreementError(f"{name} is not a finite number at every point")
    return values


def compare(card_frame, python, region, polarity):
    """Per-point differences of Python from ngspice.

    card_frame is the check step's card frame with ngspice's signed terminal current (id) and its
    instance's vth and vdsat (device frame); python is python_values() at the same rows; region
    gives 'subthreshold' where the current is judged in decades. A point where ngspice's current is
    exactly zero agrees only if Python's is exactly zero too.
    """
    for column in KEYS + ["id", "vth", "vdsat"]:
        if column not in card_frame.columns:
            raise AgreementError(f"the card frame has no column {column}")
    count = len(card_frame)
    if count == 0:
        raise AgreementError("the card frame holds no point")
    region = np.asarray(region, dtype=object)
    if len(region) != count or any(len(np.ravel(python.get(key, []))) != count for key in ("id", "vth", "vdsat")):
        raise AgreementError("the card frame, the regions and the Python values do not hold the same points")

    ngspice_id = _finite("ngspice's drain current", card_frame["id"])
    ngspice_vth = terminal_sign(_finite("ngspice's vth", card_frame["vth"]), polarity)
    ngspice_vdsat = terminal_sign(_finite("ngspice's vdsat", card_frame["vdsat"]), polarity)
    python_id = _finite("the Python drain current", python["id"])
    python_vth = _finite("the Python vth", python["vth"])
    python_vdsat = _finite("the Python vdsat", python["vdsat"])

    below = region == "subthreshold"
    zero = ngspice_id == 0
    with np.errstate(divide="ignore", invalid="ignore"):
        relative = np.where(zero, np.where(python_id == 0, 0.0, np.inf), np.abs(python_id / ngspice_id - 1.0))
        same_sign = python_id * ngspice_id > 0
        decades = np.where(zero, np.where(python_id == 0, 0.0, np.inf),
                           np.where(same_sign, np.abs(np.log10(np.abs(python_id) / np.abs(ngspice_id))), np.inf))
        vth = np.where(python_vth == ngspice_vth, 0.0, np.abs(python_vth / ngspice_vth - 1.0))
        vdsat = np.where(python_vdsat == ngspice_vdsat, 0.0, np.abs(python_vdsat / ngspice_vdsat - 1.0))

    table = card_frame[KEYS].reset_index(drop=True).copy()
    table["region"] = region
    table["ngspice_id"], table["python_id"] = ngspice_id, python_id
    table["ngspice_vth"], table["python_vth"] = ngspice_vth, python_vth
    table["ngspice_vdsat"], table["python_vdsat"] = ngspice_vdsat, python_vdsat
    table["current_above"] = np.where(below, np.nan, relative)
    table["current_below"] = np.where(below, decades, np.nan)
    table["vth"], table["vdsat"] = vth, vdsat
    return table


def worst(values, frame):
    """Largest value and its row; the first of equal values wins, and infinity (a sign or zero
    that differs) counts as the largest. A value that is not a number fails."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise AgreementError("no point to judge")
    if np.any(np.isnan(values)):
        raise AgreementError("a difference is not a number")
    index = int(np.argmax(values))
    return Worst(float(values[index]), frame.iloc[index].to_dict())


def summary(table):
    """Worst of each quantity over the points it is judged on."""
    for quantity in QUANTITIES:
        if quantity not in table.columns:
            raise AgreementError(f"the agreement table has no column {quantity}")
    found = {}
    for quantity in QUANTITIES:
        judged = table[table[quantity].notna()]
        if judged.empty:
            raise AgreementError(f"no point to judge {quantity} on")
        found[quantity] = worst(judged[quantity], judged)
    return found


def failures(found):
    """One line per quantity whose worst difference is past its bound."""
    lines = []
    for quantity in QUANTITIES:
        if quantity not in found:
            raise AgreementError(f"the summary has no figure for {quantity}")
        figure = found[quantity]
        if not figure.value <= BOUNDS[quantity]:
            lines.append(f"{quantity} {figure.describe(UNITS[quantity])}, bound {BOUNDS[quantity]:g}")
    return lines


def summary_table(found):
    """The summary as rows for the family report."""
    return pd.DataFrame([{"quantity": quantity, "worst": found[quantity].value, "bound": BOUNDS[quantity],
                          "where": found[quantity].describe("").split(" at ", 1)[1]} for quantity in QUANTITIES])
