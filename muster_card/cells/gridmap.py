"""`muster-card grid KIT`: the full midpoint map of each cell's grid, with the kit's models."""

from pathlib import Path

import numpy as np

from .. import devices
from ..checks import release
from . import characterise, grid

BUILD = Path("build") / "grid"
REPORTS = Path("reports")
START_POINTS = 7


def log_start(kit, name):
    """Seven log-spaced slews and loads over the cell table's range, in library units."""
    cell = characterise.cell_of(kit, name)
    return ([float(f"{x:.5g}") for x in grid.log_points(cell.slews[0], cell.slews[-1], START_POINTS)],
            [float(f"{x:.5g}") for x in grid.log_points(cell.loads[0], cell.loads[-1], START_POINTS)])


def map_cells(kit, cells=None, start=None, build=BUILD, workers=None, passes=characterise.PASSES):
    """Run each cell's grid with every midpoint, adding points as the map asks, in build/grid.

    start is None (the committed grid) or 'log' (seven log-spaced points per axis over its range).
    Returns {cell: (file, seconds, starting grid)}.
    """
    cells = list(cells or characterise.cell_table(kit)["cell"])
    starts = {}
    for name in cells:
        cell = characterise.cell_of(kit, name)
        starts[name] = log_start(kit, name) if start == "log" else (cell.slews, cell.loads)
    found = characterise.characterise(kit, "kit", devices.load(kit).corner, cells, Path(build), workers=workers,
                                      midpoints="all", passes=passes, starts=starts)
    return {name: (path, seconds, starts[name]) for name, (path, seconds) in found.items()}


def _same(first, second):
    return len(first) == len(second) and bool(np.allclose(first, second, rtol=1e-9, atol=0))


def _values(values):
    return ", ".join(f"{value:.6g}" for value in values)


def report(kit, found, start, reports=REPORTS):
    """reports/KIT/grid.md: each cell's passes, worst midpoints and final grid against the committed one."""
    lines = [f"# {kit} grids", "",
             f"Written by `muster-card grid {kit}{' --start log' if start == 'log' else ''}` in "
             f"{release.run_label()}, from the kit variant run with every midpoint (the middle of each slew "
             f"interval at each load, of each load interval at each slew, and the centre of each cell) in "
             f"build/grid. An interval whose midpoint misses {characterise.MIDPOINT_SHARE:g} of the arc bound "
             f"(5% or 2 ps, whichever is larger) is split, at most {characterise.PASSES} passes. CI runs the "
             "committed grid with its centre points only.", ""]
    changed = []
    for name, (path, seconds, (slews, loads)) in found.items():
        _, meta = characterise.read_frame(path)
        final_slews, final_loads = characterise.library_grid(kit, meta["corner"], meta)
        committed = characterise.cell_of(kit, name)
        same = _same(final_slews, committed.slews) and _same(final_loads, committed.loads)
        lines += [f"## {name}", "",
                  f"Started from {len(slews)} slews by {len(loads)} loads "
                  f"({'seven log-spaced points per axis' if start == 'log' else 'the committed grid'}), "
                  f"{seconds:.0f} s.", "",
                  "| pass | slews | loads | runs | worst share | seconds |", "|---|---|---|---|---|---|"]
        for entry in meta["passes"]:
            lines.append(f"| {entry['pass']} | {entry['slews']} | {entry['loads']} | {entry['runs']} | "
                         f"{entry['worst_share']:.3f} | {entry['seconds']:.1f} |")
        lines += ["", "Worst midpoint of each table in the last pass (i, j index the interval or point):", "",
                  "| arc | edge | sense | quantity | kind | i | j | share |", "|---|---|---|---|---|---|---|---|"]
        for entry in meta["worst_midpoints"]:
            lines.append(f"| {entry['pin']}-{entry['output']} | {entry['edge']} | {entry.get('sense', '')} | "
                         f"{entry['quantity']} | "
                         f"{entry['kind']} | {entry['i']} | {entry['j']} | {entry['share']:.3f} |")
        verdict = "meets" if meta["worst_midpoint_share"] <= characterise.MIDPOINT_SHARE else "misses"
        lines += ["", f"The final grid, {len(final_slews)} slews by {len(final_loads)} loads, {verdict} the share "
                  f"of {characterise.MIDPOINT_SHARE:g} (worst {meta['worst_midpoint_share']:.3f}). "
                  + ("It is the committed grid." if same else "It differs from the committed grid, which must "
                     "take it:"), ""]
        if not same:
            changed.append(name)
            lines += ["```toml", f"slews = [{_values(final_slews)}]", f"loads = [{_values(final_loads)}]", "```", ""]
    path = Path(reports) / kit / "grid.md"
    release.write_text(path, "\n".join(lines).rstrip() + "\n")
    return path, changed
