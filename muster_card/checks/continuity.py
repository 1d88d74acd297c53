"""Kinks and jumps in Ids, gm and gds of a card, judged on dense bias grids."""

from dataclasses import dataclass

import numpy as np

from ..bsim3 import iv

# The criterion. At each sample the second difference of the quantity may not exceed LIMIT times
# the larger of the second differences two samples away on either side, plus FLOOR times the
# largest magnitude of the quantity on the grid. On a smooth curve the second difference is
# h^2 times the curvature, which moves little over 2h, so the ratio stays near one. A kink of
# slope step s puts s h into one or two second differences (two where it falls between samples,
# the larger holding at least s h / 2), and a jump of J puts J and -J into two of them. Each
# stands out against its neighbours by a factor that grows as the grid gets finer. The
# neighbours are taken two samples away, because one sample away would be the other half of a
# kink or jump that falls between two samples.
#
# LIMIT. On the grids of card_ratios (1 mV steps) the five fitted cards and the two test cards
# give at most 1.04. With Vdseff replaced by a hard min(Vds, Vdsat) the same grids give at least
# 10.8 on every card (the least on sky130 nfet_01v8) and up to 1.5e4.
# A limit of 3 stands well clear of both.
#
# FLOOR. On a flat stretch the second differences are rounding noise, and the ratio of two noise
# values is anything. The noise of the central differences in gm and gds reaches a few 1e-9 of
# the grid's largest value (with a floor of 1e-9 the test card's gds at full Vds still shows 7.5),
# so the floor is 1e-7 of that value. The hard min figures above are taken with this floor.
LIMIT = 3.0
FLOOR = 1e-7

# the shortest grid on which one sample has two judged neighbours each side
MINIMUM_POINTS = 7
SPACING_TOLERANCE = 1e-6

GRID_STEP = 1e-3
DERIVATIVE_STEP = 1e-5
# the crossing (Vth or Vdsat) must lie this many samples inside the grid
CROSSING_MARGIN = 10
OUTPUT_GATE_FRACTIONS = (0.5, 0.75, 1.0)
QUANTITIES = ("ids", "gm", "gds")


class ContinuityError(ValueError):
    pass


@dataclass(frozen=True)
class Kink:
    ratio: float
    where: float


def worst_kink(x, y):
    """Largest ratio of the criterion on one grid and the x where it stands."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ContinuityError(f"{x.size} grid points against {y.size} values")
    if x.size < MINIMUM_POINTS:
        raise ContinuityError(f"{x.size} grid points, the criterion needs {MINIMUM_POINTS}")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise ContinuityError("a grid point or a value is not finite")
    steps = np.diff(x)
    step = steps.mean()
    if step <= 0 or np.any(np.abs(steps - step) > SPACING_TOLERANCE * abs(step)):
        raise ContinuityError(f"grid is not evenly spaced and rising (steps {steps.min():g} to {steps.max():g})")
    scale = np.abs(y).max()
    if scale == 0:
        raise ContinuityError("the quantity is zero throughout")

    second = np.abs(y[:-2] - 2 * y[1:-1] + y[2:])
    neighbours = np.maximum(second[:-4], second[4:])
    ratios = second[2:-2] / (neighbours + FLOOR * scale)
    index = int(np.argmax(ratios))
    # second[k] belongs to x[k + 1], and ratios[i] to second[i + 2]
    return Kink(float(ratios[index]), float(x[index + 3]))


def check(x, y, name="quantity"):
    """Raise ContinuityError naming the place where the criterion fails; return the worst kink."""
    kink = worst_kink(x, y)
    if kink.ratio > LIMIT:
        raise ContinuityError(f"{name} has a kink or jump at {kink.where:.6g}: ratio {kink.ratio:.3g} "
                              f"against a limit of {LIMIT:g}")
    return kink


def sweep_values(params, polarity, w, l, vds, vgs, vbs, temp=25.0):
    """Ids, gm and gds along one sweep, with Vth and Vdsat at each point. Voltages are in the
    device frame, and gm and gds are taken against them."""
    def ids(vd, vg):
        return iv.evaluate(params, polarity, w, l, polarity * vd, polarity * vg, 0.0, polarity * vbs,
                           temp=temp).ids

    centre = iv.evaluate(params, polarity, w, l, polarity * vds, polarity * vgs, 0.0, polarity * vbs, temp=temp)
    half = DERIVATIVE_STEP / 2
    values = {
        "ids": centre.ids,
        "gm": (ids(vds, vgs + half) - ids(vds, vgs - half)) / DERIVATIVE_STEP,
        "gds": (ids(vds + half, vgs) - ids(vds - half, vgs)) / DERIVATIVE_STEP,
    }
    return values, centre.vth, centre.vdsat


def _crossing(x, difference, what, label):
    inside = np.sign(difference[CROSSING_MARGIN:-CROSSING_MARGIN])
    if not (np.any(inside < 0) and np.any(inside > 0)):
        raise ContinuityError(f"{label}: the grid does not cross {what} at least {CROSSING_MARGIN} points "
                              f"inside its ends ({x[0]:g} to {x[-1]:g} V)")


def sweeps(supply, vds_linear):
    """The grids of card_ratios: (name, swept, fixed biases), voltages in the device frame."""
    grid = np.arange(1, int(round(supply / GRID_STEP)) + 1) * GRID_STEP
    rows = []
    for vbs in (0.0, -supply):
        for vds in (vds_linear, supply):
            rows.append((f"Vgs at Vds={vds:g} Vbs={vbs:g}", "vgs", grid - GRID_STEP, {"vds": vds, "vbs": vbs}))
    for fraction in OUTPUT_GATE_FRACTIONS:
        vgs = fraction * supply
        rows.append((f"Vds at Vgs={vgs:g} Vbs=0", "vds", grid, {"vgs": vgs, "vbs": 0.0}))
    return rows


def card_ratios(params, polarity, supply, vds_linear, sizes, temp=25.0):
    """Worst ratio of the criterion for each size (w, l in metres), sweep and quantity.

    The Vgs sweeps run from 0 to the supply through Vth, the Vds sweeps from one step to the
    supply through Vdsat. A grid that does not cross Vth or Vdsat raises ContinuityError.
    """
    rows = []
    for w, l in sizes:
        for name, swept, grid, fixed in sweeps(supply, vds_linear):
            bias = dict(fixed, **{swept: grid})
            values, vth, vdsat = sweep_values(params, polarity, w, l, bias["vds"], bias["vgs"], bias["vbs"], temp)
            label = f"{w * 1e6:g}/{l * 1e6:g} um, {name}"
            if swept == "vgs":
                _crossing(grid, grid - vth, "Vth", label)
            else:
                _crossing(grid, grid - vdsat, "Vdsat", label)
            for quantity in QUANTITIES:
                try:
                    kink = worst_kink(grid, np.broadcast_to(values[quantity], grid.shape))
                except ContinuityError as error:
                    raise ContinuityError(f"{label}, {quantity}: {error}") from None
                rows.append({"w": w, "l": l, "sweep": name, "quantity": quantity, "ratio": kink.ratio,
                             "where": kink.where})
    return rows


def family_sizes(fitted_range, tuning=()):
    """The four corners and the geometric middle of a fitted range (lmin, lmax, wmin, wmax) in um, and
    the cells' sizes (w, l in um), all as (w, l) in metres."""
    lmin, lmax, wmin, wmax = fitted_range
    sizes = [(wmin, lmin), (wmax, lmin), (np.sqrt(wmin * wmax), np.sqrt(lmin * lmax)), (wmin, lmax), (wmax, lmax)]
    sizes += [(w, l) for w, l in tuning if (w, l) not in sizes]
    return [(w * 1e-6, l * 1e-6) for w, l in sizes]
