"""Short fit reports per family, written by the check step."""

from .bsim3 import params as table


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
        "The reference paper's figures were measured on silicon and are shown for comparison only: "
        f"{paper['ids_vds_worst_pct']}% (Ids-Vds), {paper['ids_vgs_worst_pct']}% (Ids-Vgs) and "
        f"{paper['across_geometries_worst_pct']}% across geometries.",
        "",
        "## The kit's own jumps across its bin edges",
        "",
        "The kit's binned model is not continuous, so no continuous card can follow it closer than half "
        "of each jump. Each row extrapolates two sizes on each side of a bin edge, 2 to 4 nm clear of it, "
        "to the edge at the same biases, and gives the largest jump in decades below threshold and in "
        "percent above it.",
        "",
        _markdown(record["edges"], {"decades": "{:.4f}", "percent": "{:.2f}"}),
        "",
        "## Design targets at the proof cells' sizes",
        "",
        "On-current is at |Vgs| = |Vds| = Vdd and zero body bias (target 2.5%), and gate capacitance "
        "is Cgg at |Vgs| = Vdd and Vds = 0 (target 1.5%).",
        "",
        _markdown(record["targets"], {"w_um": "{:g}", "l_um": "{:g}", "kit_on_uA": "{:.2f}", "card_on_uA": "{:.2f}",
                                      "on_error_pct": "{:+.2f}", "kit_cgg_fF": "{:.3f}", "card_cgg_fF": "{:.3f}",
                                      "cgg_error_pct": "{:+.2f}"}),
        "",
        "## Stages",
        "",
        "| stage | pass | points | evaluations | end state | rms ln error |",
        "|---|---|---|---|---|---|",
    ]
    for stage in record["fit"]["stages"]:
        lines.append(f"| {stage['number']} {stage['name']} | {stage['passage']} | {stage['points']} | "
                     f"{stage['evaluations']} | {stage['state']} | {stage['rms']:.4g} |")
    lines += ["", "## Fitted parameters", "", "| parameter | value | unit | stage |", "|---|---|---|---|"]
    for parameter in table.TABLE:
        if parameter.stage is not None:
            lines.append(f"| {parameter.name} | {record['values'][parameter.name]:.6g} | {parameter.unit} | "
                         f"{parameter.stage} |")
    return "\n".join(lines) + "\n"
