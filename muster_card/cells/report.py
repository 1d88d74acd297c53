"""reports/KIT/cells.md: the characteriser against signoff's reruns, and the card variant against the kit's."""

import json
import sys
from pathlib import Path

import numpy as np
import pandas as pd

from ..checks import release
from . import characterise

REPORTS = Path("reports")
BUILD = Path("build")

# design target of the characteriser itself, as a share of each delay or slew
CHARACTERISER_TARGET_PCT = 1.0
ARC_PERCENT, ARC_FLOOR_PS = 5.0, 2.0


class CellsReportError(RuntimeError):
    pass


def characteriser_rows(report):
    """Each delay and slew item of signoff's arcs check: our table against its ngspice rerun."""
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
        reference = float(np.mean(reruns))
        error = (float(item["table_ps"]) - reference) / abs(reference) * 100
        rows.append({"item": item["name"], "table_ps": float(item["table_ps"]), "ngspice_ps": reference,
                     "error_pct": error, "status": item["status"]})
    if not rows:
        raise CellsReportError("signoff's arcs check holds no delay or slew item")
    return pd.DataFrame(rows)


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
    """Per arc, the study variant's delays and slews against the kit variant's over every point of
    the kit's grid and its midpoints, and at the slowest input slew over the loads."""
    keys = ["pin", "related_pin", "edge", "input_edge", "when", "slew", "load"]
    rows = []
    for quantity in ("delay", "transition"):
        sides = []
        for frame, name in ((study, "study"), (kit, "kit")):
            chosen = frame[frame["quantity"] == quantity].copy()
            chosen["slew"], chosen["load"] = _rounded(chosen["slew"]), _rounded(chosen["load"])
            sides.append(chosen.set_index(keys)["value"].rename(name))
        joined = pd.concat(sides, axis=1)
        if joined.isna().any().any():
            missing = joined[joined.isna().any(axis=1)].index[0]
            raise CellsReportError(f"study and kit variants differ in their {quantity} points, for example {missing}")
        if joined.empty:
            raise CellsReportError(f"the variants hold no {quantity} point")
        if joined.index.duplicated().any():
            raise CellsReportError(f"a {quantity} point stands twice in a variant, for example "
                                   f"{joined.index[joined.index.duplicated()][0]}")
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
    lines = [f"# {kit} cells", "",
             f"Written by `python -m muster_card.cells.report {kit}` at {release.run_label()}, from signoff's "
             f"report of the kit variant ({report_path}) and the characterisation data under {build}/char/{kit}.", "",
             "## The characteriser against signoff", "",
             "The kit variant uses the kit's own models, so its difference from signoff's own ngspice reruns is "
             f"the characteriser's error alone. The design target is {CHARACTERISER_TARGET_PCT:g}% of each figure. "
             "Rows ending in 'between' lie between grid points, so they also hold the interpolation.",
             "", _table(rows, {"table_ps": "{:.2f}", "ngspice_ps": "{:.2f}", "error_pct": "{:+.3f}"}), "",
             f"Worst: {rows['error_pct'].abs().max():.3f}% ({rows.loc[rows['error_pct'].abs().idxmax(), 'item']}).", "",
             "## The card variant against the kit variant", ""]
    card_folder = Path(build) / "char" / kit / "card" / corner
    cells = sorted(path.stem for path in card_folder.glob("*.parquet")) if card_folder.is_dir() else []
    if not cells:
        lines.append("Not run: no cell has all its families released, so the card variant was not characterised.")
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
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def study_section(kit, corner, build):
    kit_folder = Path(build) / "char" / kit / "kit" / corner
    cells = sorted(path.stem for path in kit_folder.glob("*.parquet")) if kit_folder.is_dir() else []
    if not cells:
        raise CellsReportError(f"no kit-variant characterisation under {kit_folder}")
    lines = ["## The fitted cards against the kit", "",
             "The study puts the fitted card of every family into the cells, released or not, and runs the kit "
             "variant's own grid and midpoints. It writes no Liberty and no bound applies to it. It shows how far "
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
        lines += [f"### {cell}", "", "Cards:", "", _table(card_rows, {}), "",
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
