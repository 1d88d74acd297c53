from dataclasses import dataclass

import numpy as np
import pandas as pd

from .. import measure

# two neighbours on each side of one judged size
MINIMUM_SIZES = 5
UNITS = {"on": "percent", "linear": "percent", "subthreshold": "decades"}

# The trend at each size is the cubic through its four nearest neighbours in 1/(size - 2 offset),
# two on each side, so it follows a smooth roll-off of any shape, such as the threshold's in the
# subthreshold current, where one cubic over the whole series would report its own misfit.
#
# A step of s in y between two neighbouring sizes shows at each of them as s times the summed
# weights of its two neighbours across the step: the size on the upper side of the step stands
# that far above its trend, the other that far below. For evenly spaced x the weights at offsets
# -2, -1, +1, +2 are -1/6, 2/3, 2/3, -1/6, so the step shows as s/2 beside it and s/6, the other
# way, one size further out. Where the sizes bunch inside a bin and leave a wide gap across its
# edge, the trend beside the edge leans on its own side and the share falls well below a half.
OFFSETS = (-2, -1, 1, 2)

# The trend is drawn through the current times Leff along a length series and over Weff along
# a width series. ln(1/Leff) is no cubic in 1/Leff, and where neighbouring sizes stand far apart
# a local cubic misses it by up to about a percent, which it would report as the kit's.
DENSITY = {"l": 1, "w": -1}


class SmoothnessError(ValueError):
    pass


@dataclass(frozen=True)
class Departure:
    figure: float
    where: float


def _lagrange_weights(nodes, at):
    """Weights on the values at nodes (a row of four per point of at) that give the cubic through
    them at that point."""
    weights = np.ones_like(nodes)
    for j in range(nodes.shape[1]):
        for k in range(nodes.shape[1]):
            if k != j:
                weights[:, j] *= (at - nodes[:, k]) / (nodes[:, j] - nodes[:, k])
    return weights


def departure(sizes, currents, offset, unit, power=0):
    """Largest departure of y = ln(current (size - 2 offset)^power) from the cubic in
    x = 1/(size - 2 offset) through the two nearest other sizes on each side: percent or decades,
    and the size (um) where it stands. The two sizes at each end are not judged. offset is in um."""
    sizes = np.asarray(sizes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if unit not in ("percent", "decades"):
        raise SmoothnessError(f"unknown unit {unit!r}")
    if sizes.ndim != 1 or sizes.shape != currents.shape:
        raise SmoothnessError(f"{sizes.size} sizes against {currents.size} currents")
    if sizes.size < MINIMUM_SIZES:
        raise SmoothnessError(f"{sizes.size} sizes, a trend needs {MINIMUM_SIZES}")
    if not np.all(np.isfinite(sizes)) or not np.isfinite(offset):
        raise SmoothnessError("a size or the offset is not finite")
    if np.unique(sizes).size != sizes.size:
        raise SmoothnessError("a size stands twice")
    if np.any(sizes <= 2 * offset):
        raise SmoothnessError(f"size {sizes.min():g} um is not above twice the offset ({2 * offset:g} um)")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise SmoothnessError("a current is zero, negative or not finite")
    order = np.argsort(1 / (sizes - 2 * offset))
    sizes, currents = sizes[order], currents[order]
    x = 1 / (sizes - 2 * offset)
    y = np.log(currents) + power * np.log(sizes - 2 * offset)
    judged = np.arange(2, sizes.size - 2)
    neighbours = judged[:, None] + np.array(OFFSETS)
    trend = np.sum(_lagrange_weights(x[neighbours], x[judged]) * y[neighbours], axis=1)
    residual = y[judged] - trend
    values = 100 * np.abs(np.expm1(residual)) if unit == "percent" else np.abs(residual) / np.log(10)
    index = int(np.argmax(values))
    return Departure(float(values[index]), float(sizes[judged[index]]))


def smoothness_table(scan_frame, family, lint, wint):
    """One row per scan series and current: its departure from the trend and the size where it
    stands. lint and wint are in metres."""
    needed = ["w", "l", "current", "ids"]
    missing = [column for column in needed if column not in scan_frame.columns]
    if missing:
        raise SmoothnessError(f"{family.name}: the size scan has no column {', '.join(missing)}")
    for column in ("w", "l", "ids"):
        if not pd.api.types.is_numeric_dtype(scan_frame[column]):
            raise SmoothnessError(f"{family.name}: column {column} of the size scan is not numeric")
    offsets = {"l": lint * 1e6, "w": wint * 1e6}
    rows = []
    for series, swept, fixed in measure.scan_lines(family):
        held = "w" if swept == "l" else "l"
        on_line = np.isclose(scan_frame[held], fixed, rtol=0, atol=1e-9)
        for current, unit in UNITS.items():
            part = scan_frame[on_line & (scan_frame["current"] == current)]
            ids = part["ids"].to_numpy(dtype=float)
            if np.any(family.polarity * ids <= 0):
                raise SmoothnessError(f"{family.name} {series}: a {current} current of the wrong sign for "
                                      f"{family.kind}")
            try:
                found = departure(part[swept], np.abs(ids), offsets[swept], unit, DENSITY[swept])
            except SmoothnessError as error:
                raise SmoothnessError(f"{family.name} {series}, {current} current: {error}") from None
            rows.append({"series": series, "current": current, "figure": found.figure, "unit": unit,
                         "where": found.where, "sizes": len(part)})
    return pd.DataFrame(rows)
