"""reports/KIT/cells.md: the characteriser against signoff's reruns, and the card variant against the kit's."""

import json
import sys
from pathlib import Path

import numpy as np
import pandas as pd

from ..checks import release
from . import characterise, liberty

REPORTS = Path("reports")
BUILD = Path("build")

# design target of the characteriser itself, as a share of each delay or slew
CHARACTERISER_TARGET_PCT = 1.0
ARC_PERCENT, ARC_FLOOR_PS = 5.0, 2.0


class CellsReportError(RuntimeError):
    pass


def characteriser_rows(report):
    """Each delay and slew item of signoff's arcs check: our table against its ngspice rerun.

    An item's reruns are those of every side state that its when allows, in no stated order. A delay
    table must be that of the slowest state, so a delay is taken against the largest rerun. A slew
    table holds the transition of that same state, which the report does not name, so a slew is
    taken against the nearest rerun.
    """
    checks = report.get("checks")
    if not isinstance(checks, dict) or "arcs" not in checks:
        raise CellsReportError("signoff's report has no arcs check")
    rows = []
    for item in checks["arcs"].get("items", []):
        if "table_ps" not in item:
            continue
        reruns = item.get("ngspice_ps")
        if not reruns:
            raise CellsReportError(f"arcs item {item['name']} has a table value and no ngspice value")
        parts = item["name"].split("/")
        if len(parts) not in (5, 6) or parts[2] not in ("delay", "slew") or parts[4] not in ("rise", "fall") \
                or (len(parts) == 6 and parts[5] != "between"):
            raise CellsReportError(f"arcs item {item['name']} is not named cell/corner/delay|slew/arc/edge[/between]")
        reruns = [float(value) for value in reruns]
        if parts[2] == "delay":
            reference = max(reruns)
        else:
            reference = min(reruns, key=lambda value: (abs(value - float(item["table_ps"])), value))
        error = (float(item["table_ps"]) - reference) / abs(reference) * 100
        rows.append({"item": item["name"], "cell": parts[0], "arc": parts[3], "quantity": parts[2],
                     "edge": parts[4], "where": "between" if len(parts) == 6 else "grid",
                     "table_ps": float(item["table_ps"]), "ngspice_ps": reference, "states": len(reruns),
                     "error_pct": error, "status": item["status"]})
    if not rows:
        raise CellsReportError("signoff's arcs check holds no delay or slew item")
    return pd.DataFrame(rows)


def characteriser_arcs(rows):
    """Per cell and arc: the worst error at a grid point and between grid points, and its item."""
    found = []
    for (cell, arc), group in rows.groupby(["cell", "arc"], sort=True):
        entry = {"cell": cell, "arc": arc, "items": len(group)}
        for where in ("grid", "between"):
            chosen = group[group["where"] == where]
            entry[f"worst_{where}_pct"] = (float(chosen["error_pct"].to_numpy()[largest(chosen["error_pct"])])
                                           if len(chosen) else np.nan)
        worst = group.iloc[largest(group["error_pct"])]
        entry["worst_item"] = "/".join(worst["item"].split("/")[2:])
        entry["failed"] = int((group["status"] != "pass").sum())
        found.append(entry)
    return pd.DataFrame(found)


def variant_differences(card, kit):
    """Worst and median difference of the card variant's delays and slews against the kit variant's,
    over the grid points that both hold, per arc."""
    keys = ["pin", "related_pin", "edge", "input_edge", "when", "slew", "load"]
    rows = []
    for quantity in ("delay", "transition"):
        first = card[(card["quantity"] == quantity) & (card["where"] == "grid")].set_index(keys)["value"]
        second = kit[(kit["quantity"] == quantity) & (kit["where"] == "grid")].set_index(keys)["value"]
        joined = pd.concat([first.rename("card"), second.rename("kit")], axis=1, join="inner")
        if joined.empty:
            raise CellsReportError(f"card and kit variants share no {quantity} point")
        for (pin, related, edge, input_edge, when), group in joined.groupby(
                level=["pin", "related_pin", "edge", "input_edge", "when"]):
            difference = (group["card"] - group["kit"]) * 1e12
            bound = np.maximum(ARC_PERCENT / 100 * group["kit"].abs() * 1e12, ARC_FLOOR_PS)
            share = (difference.abs() / bound).to_numpy()
            worst = int(np.argmax(share))
            rows.append({"arc": f"{related} {input_edge}-{pin} {edge}{(' when ' + when) if when else ''}",
                         "quantity": quantity, "points": len(group), "worst_ps": float(difference.iloc[worst]),
                         "worst_share_of_bound": float(share[worst]),
                         "median_abs_ps": float(difference.abs().median())})
    return pd.DataFrame(rows)


def _rounded(values):
    return [float(f"{value:.9g}") for value in values]


def largest(values):
    """Index of the largest magnitude; the first of equal magnitudes wins. Not a number fails."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise CellsReportError("no difference to choose from")
    if not np.all(np.isfinite(values)):
        raise CellsReportError("a difference is not a finite number")
    return int(np.argmax(np.abs(values)))


def study_differences(study, kit):
    """Per arc, the study variant's delays and slews against the kit variant's at every point that the
    study ran, and at the slowest input slew over the loads. The kit variant may hold more points."""
    keys = ["pin", "related_pin", "edge", "input_edge", "when", "slew", "load"]
    rows = []
    for quantity in ("delay", "transition"):
        sides = []
        for frame, name in ((study, "study"), (kit, "kit")):
            chosen = frame[frame["quantity"] == quantity].copy()
            chosen["slew"], chosen["load"] = _rounded(chosen["slew"]), _rounded(chosen["load"])
            sides.append(chosen.set_index(keys)["value"].rename(name))
        for side in sides:
            if side.index.duplicated().any():
                raise CellsReportError(f"a {quantity} point stands twice in the {side.name} variant, for example "
                                       f"{side.index[side.index.duplicated()][0]}")
        joined = pd.concat(sides, axis=1)
        joined = joined[joined["study"].notna()]
        if joined.empty:
            raise CellsReportError(f"the study holds no {quantity} point")
        if joined["kit"].isna().any():
            missing = joined[joined["kit"].isna()].index[0]
            raise CellsReportError(f"the study ran a {quantity} point that the kit variant lacks, for example {missing}")
        arcs = ["pin", "related_pin", "edge", "input_edge", "when"]
        for (pin, related, edge, input_edge, when), group in joined.groupby(level=arcs):
            difference = ((group["study"] - group["kit"]) * 1e12).to_numpy()
            relative = ((group["study"] / group["kit"] - 1) * 100).to_numpy()
            # a delay near zero makes any percentage huge, so the worst is also given as a share of
            # the arc bound (5% or 2 ps), which is only a yardstick here
            share = np.abs(difference) / np.maximum(ARC_PERCENT / 100 * np.abs(group["kit"].to_numpy()) * 1e12,
                                                    ARC_FLOOR_PS)
            worst, worst_share = largest(difference), largest(share)
            slews = group.index.get_level_values("slew")
            slowest = np.flatnonzero(slews == slews.max())
            at_slowest = slowest[largest(difference[slowest])]
            rows.append({"arc": f"{related} {input_edge}-{pin} {edge}{(' when ' + when) if when else ''}",
                         "quantity": quantity, "points": len(group), "worst_ps": difference[worst],
                         "worst_share": share[worst_share],
                         "median_abs_ps": float(np.median(np.abs(difference))),
                         "median_abs_pct": float(np.median(np.abs(relative))),
                         "slowest_slew_ns": slews.max() * 1e9, "at_slowest_ps": difference[at_slowest],
                         "at_slowest_pct": relative[at_slowest],
                         "at_slowest_load_pf": group.index.get_level_values("load")[at_slowest] * 1e12})
    return pd.DataFrame(rows)


def switching_differences(study, kit):
    """Switching voltage of each arc in both variants, from their DC sweeps, and the difference."""
    keys = ["related_pin", "pin", "when"]
    sides = [frame[frame["quantity"] == "switching_voltage"].set_index(keys)["value"].rename(name)
             for frame, name in ((study, "study"), (kit, "kit"))]
    joined = pd.concat(sides, axis=1)
    if joined.empty or joined.isna().any().any():
        raise CellsReportError("study and kit variants do not hold the same switching voltages")
    return pd.DataFrame({"arc": [f"{related}-{pin}{(' when ' + when) if when else ''}"
                                 for related, pin, when in joined.index],
                         "kit_mV": joined["kit"].to_numpy() * 1e3, "study_mV": joined["study"].to_numpy() * 1e3,
                         "difference_mV": (joined["study"] - joined["kit"]).to_numpy() * 1e3})


def leakage_factors(study, kit):
    """Leakage per input state of both variants, and the study's factor over the kit's."""
    sides = [frame[frame["quantity"] == "leakage"].set_index("when")["value"].rename(name)
             for frame, name in ((study, "study"), (kit, "kit"))]
    joined = pd.concat(sides, axis=1)
    if joined.empty or joined.isna().any().any():
        raise CellsReportError("study and kit variants do not hold the same leakage states")
    if (joined["kit"] <= 0).any():
        raise CellsReportError("a kit leakage is not positive, so it gives no factor")
    return pd.DataFrame({"state": joined.index, "kit_pW": joined["kit"].to_numpy() * 1e12,
                         "study_pW": joined["study"].to_numpy() * 1e12,
                         "factor": (joined["study"] / joined["kit"]).to_numpy()})


def _table(frame, formats):
    lines = ["| " + " | ".join(frame.columns) + " |", "|" + "---|" * len(frame.columns)]
    for _, row in frame.iterrows():
        lines.append("| " + " | ".join(formats.get(column, "{}").format(row[column]) for column in frame.columns) + " |")
    return "\n".join(lines)


def write(kit, corner="tt", build=BUILD, reports=REPORTS):
    report_path = Path(build) / "signoff" / f"{kit}-kit" / "report.json"
    if not report_path.is_file():
        raise CellsReportError(f"{report_path} is missing; run signoff on the kit variant first")
    rows = characteriser_rows(json.loads(report_path.read_text()))
    arcs = characteriser_arcs(rows)
    worst = rows.iloc[largest(rows["error_pct"])]
    lines = [f"# {kit} cells", "",
             f"Written by `python -m muster_card.cells.report {kit}` in {release.run_label()}, from signoff's "
             f"report of the kit variant ({report_path}) and the characterisation data under {build}/char/{kit}.", "",
             "## The characteriser against signoff", "",
             "The kit variant uses the kit's own models, so its difference from signoff's own ngspice reruns is "
             f"the characteriser's error alone. The design target is {CHARACTERISER_TARGET_PCT:g}% of each figure. "
             "Signoff takes each delay and slew table at one grid point and at one point between grid points, "
             "which also holds the interpolation, and reruns every side state that the table's `when` allows. "
             "A delay is compared with the slowest rerun, as signoff judges it, and a slew with the nearest, "
             "because the report does not say which rerun is the slowest state's. An arc written per sense "
             "carries its condition after '@'.", "",
             _table(arcs, {"items": "{:d}", "worst_grid_pct": "{:+.3f}", "worst_between_pct": "{:+.3f}",
                           "failed": "{:d}"}), "",
             f"Worst: {worst['error_pct']:+.3f}% ({worst['item']}), over {len(rows)} items.", ""]
    lines += state_section(kit, corner, build)
    lines += ["## The card variant against the kit variant", ""]
    card_folder = Path(build) / "char" / kit / "card" / corner
    cells = sorted(path.stem for path in card_folder.glob("*.parquet")) if card_folder.is_dir() else []
    if not cells:
        lines += ["Not run: no cell has all its families released, so the card variant was not characterised.", ""]
    for cell in cells:
        card, _ = characterise.read_frame(card_folder / f"{cell}.parquet")
        kit_frame, _ = characterise.read_frame(Path(build) / "char" / kit / "kit" / corner / f"{cell}.parquet")
        table = variant_differences(card, kit_frame)
        lines += [f"### {cell}", "", "Differences are card minus kit over every grid point; the share is of the "
                  "arc bound (5% or 2 ps, whichever is larger).", "",
                  _table(table, {"points": "{:d}", "worst_ps": "{:+.2f}", "worst_share_of_bound": "{:.2f}",
                                 "median_abs_ps": "{:.2f}"}), ""]
    lines += study_section(kit, corner, build)
    path = Path(reports) / kit / "cells.md"
    release.write_text(path, "\n".join(lines).rstrip() + "\n")
    return path


def state_section(kit, corner, build):
    """The side states that set each table of the kit Liberty, with the grid points each set."""
    kit_folder = Path(build) / "char" / kit / "kit" / corner
    cells = sorted(path.stem for path in kit_folder.glob("*.parquet")) if kit_folder.is_dir() else []
    if not cells:
        raise CellsReportError(f"no kit-variant characterisation under {kit_folder}")
    rows = []
    for cell in cells:
        frame, _ = characterise.read_frame(kit_folder / f"{cell}.parquet")
        for (related, pin, edge, sense), table in liberty.timing_tables(frame).items():
            counts = liberty.setters(table)
            rows.append({"cell": cell, "arc": f"{related}-{pin}", "sense": sense, "edge": edge,
                         "states": len(table.drawn),
                         "set by (grid points)": ", ".join(f"{when or 'no side input'} ({count})"
                                                          for when, count in counts.items())})
    return ["## The side states that set each table", "",
            "A table holds, at each grid point, the delay of the slowest side state that the arc allows, and "
            "the transition and energy of that same state. The kit variant's states that set each table follow, "
            "with the number of grid points each set.", "",
            _table(pd.DataFrame(rows), {"states": "{:d}"}), ""]


def study_section(kit, corner, build):
    kit_folder = Path(build) / "char" / kit / "kit" / corner
    cells = sorted(path.stem for path in kit_folder.glob("*.parquet")) if kit_folder.is_dir() else []
    if not cells:
        raise CellsReportError(f"no kit-variant characterisation under {kit_folder}")
    lines = ["## The fitted cards against the kit", "",
             "The study puts the fitted card of every family into the cells, released or not, and runs every "
             "other slew and load of the kit variant's grid, the slowest slew and the heaviest load included, at "
             "grid points only. It writes no Liberty and no bound applies to it. It shows how far "
             "the cards' misses move each arc. Differences are study minus kit, in ps and in percent of the kit's "
             "figure. The worst share is the largest difference as a share of the arc bound (5% or 2 ps, whichever "
             "is larger), given for scale. The slowest-slew columns give the load at which the difference at the "
             "slowest input slew is largest.", ""]
    for cell in cells:
        study, meta = characterise.read_frame(Path(build) / "char" / kit / "study" / corner / f"{cell}.parquet")
        kit_frame, _ = characterise.read_frame(kit_folder / f"{cell}.parquet")
        cards = meta.get("sources", {}).get("cards")
        if not cards:
            raise CellsReportError(f"the study of {cell} records no cards")
        card_rows = pd.DataFrame([{"family": family, "sha256": entry["sha256"][:16],
                                   "state": "released" if entry["released"] else "not released"}
                                  for family, entry in sorted(cards.items())])
        kit_slews, kit_loads = (sorted(set(_rounded(kit_frame.loc[kit_frame["where"] == "grid", axis])))
                                for axis in ("slew", "load"))
        lines += [f"### {cell}", "", "Cards:", "", _table(card_rows, {}), "",
                  f"Points: {len(meta['slews'])} of the kit grid's {len(kit_slews)} slews "
                  f"({', '.join(f'{slew * 1e9:.4g}' for slew in meta['slews'])} ns) by {len(meta['loads'])} of "
                  f"its {len(kit_loads)} loads ({', '.join(f'{load * 1e12:.4g}' for load in meta['loads'])} pF).", "",
                  _table(study_differences(study, kit_frame),
                         {"points": "{:d}", "worst_ps": "{:+.2f}", "worst_share": "{:.2f}", "median_abs_ps": "{:.2f}",
                          "median_abs_pct": "{:.2f}", "slowest_slew_ns": "{:g}", "at_slowest_ps": "{:+.2f}",
                          "at_slowest_pct": "{:+.2f}", "at_slowest_load_pf": "{:g}"}), "",
                  "Switching voltage of each arc, the input voltage at which the unloaded output crosses half "
                  "the supply in a DC sweep:", "",
                  _table(switching_differences(study, kit_frame), {"kit_mV": "{:.1f}", "study_mV": "{:.1f}",
                                                                   "difference_mV": "{:+.1f}"}), "",
                  "Leakage per input state, from the operating point of each state:", "",
                  _table(leakage_factors(study, kit_frame), {"kit_pW": "{:.4g}", "study_pW": "{:.4g}",
                                                             "factor": "{:.3g}"}), ""]
    return lines


if __name__ == "__main__":
    print(write(sys.argv[1] if len(sys.argv) > 1 else "sky130"))
