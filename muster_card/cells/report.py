"""reports/KIT/cells.md: the characteriser against signoff's reruns, and the card variant against the kit's."""

import json
import sys
from pathlib import Path

import numpy as np
import pandas as pd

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
    keys = ["pin", "related_pin", "edge", "when", "slew", "load"]
    rows = []
    for quantity in ("delay", "transition"):
        first = card[(card["quantity"] == quantity) & (card["where"] == "grid")].set_index(keys)["value"]
        second = kit[(kit["quantity"] == quantity) & (kit["where"] == "grid")].set_index(keys)["value"]
        joined = pd.concat([first.rename("card"), second.rename("kit")], axis=1, join="inner")
        if joined.empty:
            raise CellsReportError(f"card and kit variants share no {quantity} point")
        for (pin, related, edge, when), group in joined.groupby(level=["pin", "related_pin", "edge", "when"]):
            difference = (group["card"] - group["kit"]) * 1e12
            bound = np.maximum(ARC_PERCENT / 100 * group["kit"].abs() * 1e12, ARC_FLOOR_PS)
            share = (difference.abs() / bound).to_numpy()
            worst = int(np.argmax(share))
            rows.append({"arc": f"{related}-{pin} {edge}{(' when ' + when) if when else ''}", "quantity": quantity,
                         "points": len(group), "worst_ps": float(difference.iloc[worst]),
                         "worst_share_of_bound": float(share[worst]),
                         "median_abs_ps": float(difference.abs().median())})
    return pd.DataFrame(rows)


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
             f"Written by `python -m muster_card.cells.report {kit}` from signoff's report of the kit variant "
             f"({report_path}) and the characterisation data under {build}/char/{kit}.", "",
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
    path = Path(reports) / kit / "cells.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


if __name__ == "__main__":
    print(write(sys.argv[1] if len(sys.argv) > 1 else "sky130"))
