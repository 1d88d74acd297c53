"""Short fit reports per family, written by the check step."""

from .bsim3 import params as table
from .checks import agreement


def _markdown(frame, formats):
    columns = list(frame.columns)
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for _, row in frame.iterrows():
        cells = []
        for column in columns:
            value = row[column]
            cells.append(formats.get(column, "{}").format(value) if not isinstance(value, str) else value)
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def family_report(kit, record, limits, label):
    family = record["family"]
    worst_above, worst_below = record["worst_above"], record["worst_below"]
    state = "released" if record["released"] else "not released (listed in signoff/pending)"
    paper = limits["paper"]
    lines = [
        f"# {kit} {family}",
        "",
        f"Written by `muster-card check {kit}` at {label}, from the card that `muster-card fit {kit}` wrote "
        f"and the kit runs of `muster-card measure {kit}`. The kit device is `{record['device']}`.",
        "",
        f"The card is {state}. On held-out points the worst error above threshold is "
        f"{worst_above.describe('%')} (bound {record['bound_above']:g}%), and below threshold "
        f"{worst_below.describe(' decades')} (bound {record['bound_below']:g} decades). "
        f"The smallest channel current judged is {record['floor']:.3g} A.",
        "",
        f"The proof cells' sizes at the training biases are a tuning set: the design targets below look "
        f"at them, so they are judged apart, against the same bounds. There the worst error above threshold "
        f"is {record['tuning_above'].describe('%')}, and below threshold "
        f"{record['tuning_below'].describe(' decades')}.",
        "",
        "## Error per region",
        "",
        "Errors are ngspice on the written card against the kit instance's channel current. "
        "Subthreshold points are judged in decades of current, the others in percent. Training points "
        "are those the fit saw.",
        "",
        _markdown(record["regions"], {"count": "{:d}", "worst": "{:.3g}", "median": "{:.3g}"}),
        "",
        "The same run draws the per-region error histograms and the I-V overlays of the large device, the "
        f"corner device and the tuning sizes into {' and '.join(str(path) for path in record['pictures'])}, "
        "which are not committed.",
        "",
        "The reference paper's figures were measured on silicon and are shown for comparison only: "
        f"{paper['ids_vds_worst_pct']}% (Ids-Vds), {paper['ids_vgs_worst_pct']}% (Ids-Vgs) and "
        f"{paper['across_geometries_worst_pct']}% across geometries.",
        "",
        "## Python against ngspice",
        "",
        f"The Python model of the card against ngspice's own BSIM3 on the same card, at all "
        f"{record['agreement_points']} points of the check step's card decks (training, tuning and held-out). "
        "The current is the signed terminal current from the 0 V drain source, judged relative to ngspice's "
        "above threshold and in decades below it; Vth and Vdsat are the instance's, turned once into the "
        "terminal sign. " + ("Every figure is within its bound." if not record["agreement_misses"] else
                             "Past the bound: " + "; ".join(record["agreement_misses"]) + "."),
        "",
        _markdown(agreement.summary_table(record["agreement"]), {"worst": "{:.3g}", "bound": "{:g}"}),
        "",
        "## The kit's own jumps across its bin edges",
        "",
    ]
    if record["edges"] is None:
        lines += ["The kit's model for this device is not binned, so it has no jump to measure, and the bound "
                  "below threshold is the floor of 5% in decades, rounded up.", ""]
    else:
        lines += [
            "The kit's binned model is not continuous, so no continuous card can follow it closer than half "
            "of each jump. Each row extrapolates two sizes on each side of a bin edge, 2 to 4 nm clear of it, "
            "to the edge at the same biases, and gives the largest jump in decades below threshold and in "
            "percent above it.",
            "",
            _markdown(record["edges"], {"decades": "{:.4f}", "percent": "{:.2f}"}),
            "",
        ]
    lines += [
        "## The kit's own smoothness",
        "",
        "A dense size scan, run with the measure decks' library line, gives the kit's currents along four "
        "series with at least two sizes inside every bin. At each size with two others on each side, the "
        "trend is the cubic in 1/Leff through ln(I Leff) of its four nearest neighbours along a length series, "
        "or in 1/Weff through ln(I / Weff) along a width series, with the card's LINT and WINT. Each row is "
        "the largest departure from that local trend, so it shows the kit's own wiggles at the spacing of "
        "the scan, while a smooth roll-off of any shape leaves it near zero. A step at a bin edge shows as a "
        "share of its size, about a half where the sizes are evenly spaced. The on-current is at "
        f"|Vgs| = |Vds| = Vdd, the linear current at |Vgs| = Vdd and |Vds| = {record['vds_linear']:g} V, and "
        f"the subthreshold current at |Vgs| = {record['scan_subthreshold_vgs']:g} V and the same Vds, all at "
        "zero body bias. The figures change no bound.",
        "",
        _markdown(record["smoothness"], {"figure": "{:.3g}", "where": "{:g}", "sizes": "{:d}"}),
        "",
        "## Design targets at the proof cells' sizes",
        "",
        ("On-current is at |Vgs| = |Vds| = Vdd and zero body bias (target 2.5%), and gate capacitance "
         "is Cgg at |Vgs| = Vdd and Vds = 0 (target 1.5%)." if record["used_by_cells"] else
         "No proof cell uses this family, so the table gives the same figures at its tuning sizes for "
         "comparison, and no target applies. On-current is at |Vgs| = |Vds| = Vdd and zero body bias, and "
         "gate capacitance is Cgg at |Vgs| = Vdd and Vds = 0."),
        "",
        _markdown(record["targets"], {"w_um": "{:g}", "l_um": "{:g}", "kit_on_uA": "{:.2f}", "card_on_uA": "{:.2f}",
                                      "on_error_pct": "{:+.2f}", "kit_cgg_fF": "{:.3f}", "card_cgg_fF": "{:.3f}",
                                      "cgg_error_pct": "{:+.2f}"}),
        "",
        "## Error per size",
        "",
        "Each size is judged on the points of each set it has: training (the fit's own points), tuning "
        "(the proof cells' sizes at the training biases) and held-out (every size at the held-out biases, "
        "and the blind and between sizes at both). Above threshold in percent, below in decades.",
        "",
        _markdown(record["geometries"], {"w_um": "{:g}", "l_um": "{:g}", "count": "{:d}",
                                         "above_median_pct": "{:.2f}", "above_worst_pct": "{:.2f}",
                                         "below_worst_decades": "{:.3f}"}),
        "",
        "The held-out sizes with the largest worst error above threshold are "
        + ", ".join(f"{row.w_um:g}/{row.l_um:g} um ({row.above_worst_pct:.1f}%)"
                    for row in record["worst_sizes"].itertuples()) + ".",
        "",
        "## Stages",
        "",
        "The rms error is that of the stage's own weighted ln residual. The last two columns give the large "
        "device's worst training error with the values the stage ends on, so a stage that undoes an "
        "earlier one shows there.",
        "",
        "| stage | pass | points | evaluations | end state | rms ln error | large device above (%) | "
        "large device below (decades) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for stage in record["fit"]["stages"]:
        large_above, large_below = stage.get("large_above_pct"), stage.get("large_below_decades")
        lines.append(f"| {stage['number']} {stage['name']} | {stage['passage']} | {stage['points']} | "
                     f"{stage['evaluations']} | {stage['state']} | {stage['rms']:.4g} | {_figure(large_above, 2)} | "
                     f"{_figure(large_below, 3)} |")
    lines += ["", "## Residual weights", ""] + _weighting(record["fit"]["weighting"])
    lines += ["", "## Parameters at a bound", ""] + _at_bounds(record["fit"]["at_bounds"])
    lines += ["", "## Fitted parameters", "", "| parameter | value | unit | stage | range |", "|---|---|---|---|---|"]
    polarity = record["polarity"]
    for parameter in table.TABLE:
        if parameter.stage is not None:
            lower, upper = table.bounds(parameter.name, polarity, record["bounds"])
            lines.append(f"| {parameter.name} | {record['values'][parameter.name]:.6g} | {parameter.unit} | "
                         f"{parameter.stage} | {lower:g} to {upper:g} |")
    return "\n".join(lines) + "\n"


def _figure(value, digits):
    if value is None or value != value:
        return "none"
    return f"{value:.{digits}f}"


def _weighting(comparison):
    points = comparison["points"]
    lines = [
        "Stage 4a runs from the staged values once with plain least squares and once for each higher power p, "
        "minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. "
        "The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above "
        "threshold does. The passes are compared on the tuning set only, never on held-out or blind sizes. "
        "The score of a pass is the larger of its two worst errors over their bounds, and the passes within "
        "the bounds come first. "
        + (f"Next come those that meet the {comparison['target']:g}% on-current target at every cell size, "
           "ranked by their score, and then the others by their on-current error. "
           if comparison["target"] is not None else
           "No proof cell uses this family, so no on-current target applies and the score alone ranks them. ")
        + f"The tuning set is {points['count']} points of the sizes {', '.join(points['sizes'])} um at the "
        "training biases, evaluated with the Python model.",
        "",
        "| joint pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | "
        "training rms ln error | training worst ln error |",
        "|---|---|---|---|---|---|",
        f"| none (staged values) | {comparison['staged']['above_worst_pct']:.2f} | "
        f"{comparison['staged']['below_worst_decades']:.3f} | {comparison['staged']['on_worst_pct']:.2f} | | |",
    ]
    for row in comparison["passes"]:
        name = "plain least squares" if row["power"] == 2 else f"Lp, p = {row['power']:g}"
        kept = " (kept)" if comparison["chosen"] == row["power"] else ""
        lines.append(f"| {name}{kept} | {row['above_worst_pct']:.2f} | {row['below_worst_decades']:.3f} | "
                     f"{row['on_worst_pct']:.2f} | {row['rms']:.4g} | {row['worst']:.4g} |")
    return lines


def _at_bounds(found):
    if not found:
        return ["No fitted parameter ends at a bound."]
    lines = ["These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that "
             "the fit moves on log10). The ranges are those of the fitted parameters table below.", "",
             "| parameter | value | bound |", "|---|---|---|"]
    for row in found:
        lines.append(f"| {row['parameter']} | {row['value']:.6g} | {row['side']} ({row['bound']:g}) |")
    return lines
