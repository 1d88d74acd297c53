"""Slew and load grids: table interpolation, the midpoint error map, and where to add points."""

import numpy as np


def bilinear(slews, loads, table, slew, load):
    """Table value at (slew, load), bilinear in the index values as STA tools read NLDM tables.

    Outside the grid the end intervals are extended.
    """
    slews, loads, table = np.asarray(slews, float), np.asarray(loads, float), np.asarray(table, float)
    if table.shape != (len(slews), len(loads)):
        raise ValueError(f"table is {table.shape}, indices are {len(slews)} by {len(loads)}")
    if len(slews) < 2 or len(loads) < 2:
        raise ValueError("a table needs two or more points on each axis")
    i = int(np.clip(np.searchsorted(slews, slew, side="right") - 1, 0, len(slews) - 2))
    j = int(np.clip(np.searchsorted(loads, load, side="right") - 1, 0, len(loads) - 2))
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def bound(value, percent, floor):
    """The allowed error at a value: percent of it or floor, whichever is larger."""
    return max(abs(value) * percent / 100.0, floor)


KINDS = ("slew", "load", "centre")
# which midpoints a run takes: the full map, the centres alone (CI), or none (the study)
MIDPOINTS = {"all": KINDS, "centre": ("centre",), "none": ()}


def midpoints(slews, loads, kinds=KINDS):
    """Points between grid points: (kind, i, j, slew, load) with kind 'slew', 'load' or 'centre'.

    A 'slew' point lies halfway along slew interval i at load j, a 'load' point halfway along load
    interval j at slew i, and a 'centre' point in the middle of cell (i, j).
    """
    unknown = set(kinds) - set(KINDS)
    if unknown:
        raise ValueError(f"midpoint kinds {', '.join(sorted(unknown))} are not among {', '.join(KINDS)}")
    found = []
    if "slew" in kinds:
        for i in range(len(slews) - 1):
            for j in range(len(loads)):
                found.append(("slew", i, j, (slews[i] + slews[i + 1]) / 2, loads[j]))
    if "load" in kinds:
        for i in range(len(slews)):
            for j in range(len(loads) - 1):
                found.append(("load", i, j, slews[i], (loads[j] + loads[j + 1]) / 2))
    if "centre" in kinds:
        for i in range(len(slews) - 1):
            for j in range(len(loads) - 1):
                found.append(("centre", i, j, (slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2))
    return found


def every_other(values):
    """Every other point from the first, the last always included."""
    values = list(values)
    if len(values) < 2:
        raise ValueError("an axis needs two or more points")
    chosen = values[::2]
    if chosen[-1] != values[-1]:
        chosen.append(values[-1])
    return chosen


def error_map(slews, loads, table, measured, percent, floor, kinds=KINDS):
    """Interpolation error at each midpoint of the given kinds as a share of its bound.

    measured maps (kind, i, j) to the simulated value there. Returns {(kind, i, j): share}.
    """
    shares = {}
    for kind, i, j, slew, load in midpoints(slews, loads, kinds):
        if (kind, i, j) not in measured:
            raise KeyError(f"no value measured at the {kind} midpoint ({i}, {j})")
        value = measured[kind, i, j]
        shares[kind, i, j] = abs(bilinear(slews, loads, table, slew, load) - value) / bound(value, percent, floor)
    return shares


def refinement(slews, loads, shares, target):
    """New slews and loads that split each interval whose midpoints miss the target share.

    A cell whose centre misses, while neither of its edges does or its edges were not run, gets both
    of its intervals split.
    """
    split_slew, split_load = set(), set()
    for (kind, i, j), share in shares.items():
        if share <= target:
            continue
        if kind == "slew":
            split_slew.add(i)
        elif kind == "load":
            split_load.add(j)
        else:
            edges_slew = max(shares.get(("slew", i, j), 0), shares.get(("slew", i, j + 1), 0))
            edges_load = max(shares.get(("load", i, j), 0), shares.get(("load", i + 1, j), 0))
            if edges_slew <= target and edges_load <= target:
                split_slew.add(i)
                split_load.add(j)
    new_slews = sorted(set(slews) | {(slews[i] + slews[i + 1]) / 2 for i in split_slew})
    new_loads = sorted(set(loads) | {(loads[j] + loads[j + 1]) / 2 for j in split_load})
    return new_slews, new_loads


def log_points(first, last, count):
    return list(np.geomspace(first, last, count))
