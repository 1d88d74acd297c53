"""Short fit reports per family, written by the check step."""

from .bsim3 import params as table
from .bsim3 import terms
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
        f"Written by `muster-card check {kit}` in {label}, from the card that `muster-card fit {kit}` wrote "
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
    ] + _targets(record) + _rules(record) + _rules_cost(record) + [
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
    ] + _threshold(record) + _departure(record) + [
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
    lines += [""] + _terms(record)
    lines += [""] + _gummel(record)
    return "\n".join(lines) + "\n"


def _figure(value, digits):
    if value is None or value != value:
        return "none"
    return f"{value:.{digits}f}"


def _pass_table(comparison, stage):
    lines = [
        f"| stage {stage} pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | "
        "tuning mid-swing worst (%) | training rms ln error | training worst ln error |",
        "|---|---|---|---|---|---|---|",
        f"| none (its start) | {comparison['staged']['above_worst_pct']:.2f} | "
        f"{comparison['staged']['below_worst_decades']:.3f} | {comparison['staged']['on_worst_pct']:.2f} | "
        f"{comparison['staged']['mid_worst_pct']:.2f} | | |",
    ]
    for row in comparison["passes"]:
        name = "plain least squares" if row["power"] == 2 else f"Lp, p = {row['power']:g}"
        kept = " (kept)" if comparison["chosen"] == row["power"] else ""
        lines.append(f"| {name}{kept} | {row['above_worst_pct']:.2f} | {row['below_worst_decades']:.3f} | "
                     f"{row['on_worst_pct']:.2f} | {row['mid_worst_pct']:.2f} | {row['rms']:.4g} | "
                     f"{row['worst']:.4g} |")
    return lines


def _weighting(comparison):
    points = comparison["points"]
    targets = comparison["targets"]
    lines = [
        "Stage 4a runs from the staged values once with plain least squares and once for each higher power p, "
        "minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. "
        "Stage 4b then runs the same passes from the stage 4a card, on the geometry terms alone. "
        "The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above "
        "threshold does. The passes of each stage are compared on the tuning set only, never on held-out or blind "
        "sizes. The score of a pass is the larger of its two worst errors over their bounds, and the passes within "
        "the bounds come first. "
        + (f"Next come those that meet the {targets['on_worst_pct']:g}% on-current and the "
           f"{targets['mid_worst_pct']:g}% mid-swing current targets at every cell size, ranked by their score, "
           "and then the others by the larger of the two figures over its target. "
           if targets else
           "No proof cell uses this family, so no current target applies and the score alone ranks them. ")
        + f"The tuning set is {points['count']} points of the sizes {', '.join(points['sizes'])} um at the "
        "training biases, evaluated with the Python model.",
        "",
    ]
    lines += _pass_table(comparison, "4a") + [""] + _pass_table(comparison["geometry"], "4b")
    return lines


# Whether a value at a bound is physical, for the bounds where the fitted cards end
AT_BOUND_NOTES = {
    ("dsub", "upper"): "DIBL then fades within half a characteristic length of the drain, as a halo implant "
                       "makes it (the kit's DIBL is strong at 0.15 um and small by 0.5 um). Physical in kind, "
                       "but the range's end and not the kit sets how fast.",
    ("wr", "upper"): "The series resistance then falls as 1/W^2, as the kit's own source and drain resistors "
                     "(RSH times NRS, both falling with W) do. Physical as a stand-in for those resistors, not "
                     "as a contact resistance per width.",
    ("xj", "lower"): "A 20 nm junction, with NCH near its upper end, shortens the characteristic lengths of the "
                     "short-channel, DIBL and CLM terms. Neither is the process's own depth or doping, so the "
                     "pair stands for the length scale that the form needs, and is not physical as such.",
    ("xj", "upper"): "A 0.4 um junction lengthens the characteristic lengths of the short-channel, DIBL and CLM "
                     "terms, far deeper than the source and drain of a 0.15 um process, so it is not physical "
                     "as a depth.",
    ("nch", "upper"): "3e18 cm^-3 is a halo's peak rather than a channel's mean doping. With XJ it sets the "
                      "short-channel length scale, and it is not physical as the channel doping.",
    ("vth0", "lower"): "VTH0's effective value is the long-channel threshold before the short-channel and "
                       "narrow-width terms, so 0.1 V at a short corner is no device's threshold. The geometry "
                       "terms use it with DVT0 and K3 to follow the kit's short devices, so it is not physical "
                       "on its own.",
    ("ua", "upper"): "The strongest first-order mobility reduction the range allows. The mobility still falls "
                     "with the field, so the value is physical in sign, while its size is the range's.",
    ("ub", "upper"): "The strongest second-order mobility reduction the range allows. Physical in sign, while "
                     "its size is the range's.",
    ("uc", "upper"): "Reverse body bias then lowers the mobility reduction by as much as the range allows. The "
                     "mobility rule holds with it, so it is physical in sign.",
    ("eta0", "upper"): "At a long corner the DIBL length factor makes ETA0's effect vanishingly small, so "
                       "the value means nothing there. At a short corner a coefficient of 2 stands for drain "
                       "effects that the form lacks and is not physical.",
    ("pclm", "upper"): "Channel length modulation at the range's end. At a long corner it stands for the "
                       "kit's output conductance that the form puts elsewhere, so it is not physical there.",
    ("pclm", "lower"): "Channel length modulation nearly off. The output conductance then comes from DIBL "
                       "and SCBE, which is physical for a long device.",
    ("pdiblc2", "upper"): "The DIBL output conductance at the range's end, which the short corners use for the "
                          "kit's low output resistance. Physical in sign, while its size is the range's.",
    ("k3", "lower"): "A negative K3 lowers the threshold of narrow devices, the inverse narrow-width effect of "
                     "trench isolation. Physical in sign, with its size set by the range.",
    ("k3", "upper"): "A large K3 raises the threshold of narrow devices strongly. Its size is the range's, so "
                     "it is physical in sign only.",
    ("pvag", "upper"): "The gate voltage then raises the Early voltage twentyfold over Esat L. It stands for "
                       "output-resistance effects that the form lacks, so it is not physical.",
    ("a1", "upper"): "The non-saturation factor at the range's end, a fitting value for the kit's Vdsat and "
                     "not a physical one.",
    ("a2", "upper"): "A2 of 1 switches the non-saturation effect off, which is physical.",
    ("a2", "lower"): "The non-saturation factor at the range's end, a fitting value for the kit's Vdsat and "
                     "not a physical one.",
    ("pbswg", "upper"): "A built-in potential of 1.5 V lies above silicon's band gap, so it is not physical. It "
                        "keeps the gate-edge capacitance flat with bias, as the kit's is.",
    ("dsub", "lower"): "With DSUB at zero the DIBL length factor no longer falls with length, so the DIBL of "
                       "long devices rests on ETA0 alone. Not physical as a length scale.",
    ("drout", "lower"): "With DROUT at zero the DIBL term of the output resistance no longer falls with length. "
                        "Not physical as a length scale.",
    ("cle", "lower"): "With CLE at zero the short-channel capacitance term no longer falls with length. Not "
                      "physical as an exponent.",
    ("cgso", "lower"): "No gate-source overlap capacitance. A real device has one, so the value is not physical, "
                       "and the source side's charge is carried by the other charge terms.",
    ("cgdo", "lower"): "No gate-drain overlap capacitance. A real device has one, so the value is not physical, "
                       "and the drain side's charge is carried by the other charge terms.",
    ("eta0", "lower"): "No DIBL at this corner. That is physical at a long corner. At a short one the drain's pull "
                       "on the threshold is then carried by other terms, so it is not physical there.",
    ("dvt0", "lower"): "No short-channel roll-off at this corner. That is physical at a long corner, and at a "
                       "short one only where the kit shows no roll-off there (the threshold section gives the "
                       "kit's threshold by size).",
    ("wint", "lower"): "A negative width offset makes the channel wider than drawn by 0.1 um. It stands for the "
                       "kit's narrow-width currents and is not physical as a geometry.",
}


def at_bound_note(name, side, bound):
    """The sentence of the report on whether a parameter at one of its bounds is physical."""
    note = AT_BOUND_NOTES.get((name, side))
    if note:
        return note
    if side == "lower" and bound == 0:
        return ("At or next to zero this effect is all but off here, which a device may lack, and the kit's data "
                "gave the fit no use for it.")
    return ("The value is the end of the range in the parameter table, not one the kit sets, so it is only as "
            "physical as that range.")


def _at_bounds(found):
    if not found:
        return ["No fitted parameter ends at a bound."]
    lines = ["These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that "
             "the fit moves on log10). The ranges are those of the fitted parameters table below. A binned "
             "parameter is judged at the four corners of the fitted range.", "",
             "| parameter | meaning | value | bound | physical? |", "|---|---|---|---|---|"]
    for row in found:
        name = row["parameter"].split(" at ")[0]
        if name not in table.MEANINGS:
            raise ValueError(f"the parameter table gives no meaning for {name}")
        lines.append(f"| {row['parameter']} | {table.MEANINGS[name]} | {row['value']:.6g} | "
                     f"{row['side']} ({row['bound']:g}) | {at_bound_note(name, row['side'], row['bound'])} |")
    return lines


TARGET_NAMES = {"on": "on-current", "mid": "mid-swing current", "cgg": "Cgg"}


def _rules(record):
    margins, gds = record["rules"]["mobility"], record["rules"]["gds"]
    state = ("keeps both" if record["rules"]["kept"] else
             "breaks one or both, which the card writer of this commit refuses, and it is not released")
    return [
        "## Physical rules",
        "",
        f"The card {state}. The mobility rule is judged at the four corners of the fitted range, over Eeff "
        "from the least to the greatest value that the sweeps reach at any size, and over the sweeps' body "
        "biases. The gds rule is judged on the dense grids of the invariant checks at a 5 by 5 log grid of "
        "sizes over the fitted range and at the cells' sizes. The least values are:",
        "",
        f"- {margins['denominator']} ({'kept' if margins['denominator'].passed else 'broken'})",
        f"- {margins['slope']} ({'kept' if margins['slope'].passed else 'broken'})",
        f"- gds {gds.worst.figure:.4g} S at {gds.where} ({'kept' if gds.worst.passed else 'broken'})",
        "",
    ]


COST_ROWS = (
    ("held-out worst above threshold (%)", "above_threshold_worst_pct", "{:.2f}"),
    ("held-out median above threshold (%)", "above_threshold_median_pct", "{:.2f}"),
    ("held-out worst below threshold (decades)", "below_threshold_worst_decades", "{:.3f}"),
    ("held-out median below threshold (decades)", "below_threshold_median_decades", "{:.4f}"),
    ("tuning worst above threshold (%)", "tuning_above_threshold_worst_pct", "{:.2f}"),
    ("tuning worst below threshold (decades)", "tuning_below_threshold_worst_decades", "{:.3f}"),
)


def _rules_cost(record):
    before, after = record["before"], record["figures"]
    missing = [key for _, key, _ in COST_ROWS if key not in before] + ([] if "targets" in before else ["targets"])
    if missing:
        raise ValueError(f"the release list of the cards before the rules gives no {', '.join(missing)}")
    lines = [
        "## What the physical rules cost",
        "",
        f"Before the rules is the card with SHA-256 {before['sha256']}, the one of the CI run of c713e1f, "
        f"as {before['run']} of `muster-card check` judged it (reports/{record['kit']}/rules-before.toml). "
        "After is this card. No bound moved.",
        "",
        "| figure | before | after |",
        "|---|---|---|",
    ]
    for label, key, number in COST_ROWS:
        lines.append(f"| {label} | {number.format(before[key])} | {number.format(after[key])} |")
    sizes = {row["size"]: row for row in before["targets"]}
    for row in after["targets"]:
        if row["size"] not in sizes:
            raise ValueError(f"the release list of the cards before the rules has no target row at {row['size']} um")
        for quantity in ("on", "mid", "cgg"):
            lines.append(f"| {TARGET_NAMES[quantity]} error at {row['size']} um (%) | "
                         f"{sizes[row['size']][quantity + '_pct']:+.2f} | {row[quantity + '_pct']:+.2f} |")
    return lines + [""]


def _targets(record):
    targets = record["design_targets"]
    supply = record["supply"]
    where = (f"On-current is at |Vgs| = |Vds| = Vdd and zero body bias (sweep 3, target {targets['on']:g}%), "
             f"mid-swing current at |Vgs| = |Vds| = Vdd/2 = {supply / 2:g} V and zero body bias (sweep 2 of the "
             f"training plan, target {targets['mid']:g}%), and gate capacitance is Cgg at |Vgs| = Vdd and Vds = 0 "
             f"(target {targets['cgg']:g}%). The mid-swing current sets the delay at slow input slews.")
    if record["used_by_cells"]:
        text = where
    else:
        text = ("No proof cell uses this family, so the table gives the same figures at its tuning sizes for "
                "comparison, and the targets are named beside them only. " + where)
    rows = []
    for row in record["targets"].itertuples():
        outside = [TARGET_NAMES[quantity] for quantity in TARGET_NAMES if not getattr(row, f"{quantity}_meets")]
        # four digits, because the mid-swing current of a long device lies below threshold
        rows.append(f"| {row.w_um:g}/{row.l_um:g} | {row.kit_on_uA:.4g} | {row.card_on_uA:.4g} | "
                    f"{row.on_error_pct:+.2f} | {row.kit_mid_uA:.4g} | {row.card_mid_uA:.4g} | "
                    f"{row.mid_error_pct:+.2f} | {row.kit_cgg_fF:.3f} | {row.card_cgg_fF:.3f} | "
                    f"{row.cgg_error_pct:+.2f} | {', '.join(outside) if outside else 'none'} |")
    return [text, "",
            "| W/L (um) | kit on (uA) | card on (uA) | on error (%) | kit mid-swing (uA) | card mid-swing (uA) | "
            "mid-swing error (%) | kit Cgg (fF) | card Cgg (fF) | Cgg error (%) | outside its target |",
            "|---|---|---|---|---|---|---|---|---|---|---|"] + rows + [""]


def _threshold(record):
    found = record["threshold"]
    summary = found["summary"]
    figures = []
    for drain in ("low", "full"):
        figure = summary[drain]
        figures.append(f"at {drain} drain bias (|Vds| = {figure['vds_V']:g} V) the median magnitude over "
                       f"{figure['count']} thresholds is {figure['median_mV']:.1f} mV and the worst is "
                       f"{figure['worst_mV']:+.1f} mV at {figure['at']} um and Vbs = {figure['vbs_V']:g} V")
    sizes = found["sizes"]
    formats = {"w_um": "{:g}", "l_um": "{:g}"}
    formats.update({column: "{:+.1f}" for column in sizes.columns if column.endswith("(mV)")})
    return [
        "## Threshold error",
        "",
        "The threshold is the gate voltage magnitude at which the current magnitude reaches 1e-7 A times W/L, "
        "interpolated in log of current, on sweep 1 (low drain bias) and sweep 3 (|Vds| = Vdd), the same "
        "criterion that classifies the regions. The kit's is read from its channel current and the card's "
        "from ngspice's terminal current on the card decks. The error is the card's threshold less the kit's, "
        "so a positive error is a card that turns on too late. Over every size, body bias and both bias plans, "
        + ", and ".join(figures) + ".",
        "",
        "The table gives every size at zero and at full body bias of the training plan, each at low and at "
        "full drain bias, in mV. The biases are magnitudes.",
        "",
        _markdown(sizes, formats),
        "",
    ]


def _departure(record):
    found = record["threshold"]
    worst = found["summary"]["departure"]
    return [
        "## The kit's own departure from a cubic in size",
        "",
        "Along each series of training sizes, the kit's own threshold is fitted by the least-squares cubic in "
        "1/Leff (lengths at one width) or 1/Weff (widths at one length), with the card's Leff and Weff, at "
        "every body bias and drain bias. Each row gives the residual of largest magnitude over the body "
        "biases of both plans, with the size and the body bias (a magnitude) where it stands. A card whose "
        "effective values are smooth in size cannot follow the kit's threshold closer than this, so the "
        "threshold error above is read beside it. The largest is "
        f"{worst['worst_mV']:+.1f} mV ({worst['series']}, {worst['at']} um, |Vds| = {worst['vds_V']:g} V, "
        f"Vbs = {worst['vbs_V']:g} V).",
        "",
        _markdown(found["series"].assign(vbs_V=found["series"]["vbs_V"].abs()).rename(
            columns={"vds_V": "drain bias (V)", "worst_mV": "worst (mV)", "at": "at (um)", "vbs_V": "body bias (V)"}),
                  {"sizes": "{:d}", "drain bias (V)": "{:g}", "worst (mV)": "{:+.1f}", "body bias (V)": "{:g}"}),
        "",
    ]


def _terms(record):
    ranges = record["ranges"]
    corners = [(ranges[width], ranges[length]) for length, width in terms.CORNERS]
    header = " | ".join(f"at {w * 1e6:g}/{l * 1e6:g}" for w, l in corners)
    lines = [
        "## Geometry terms",
        "",
        "Stage 4b gives the binned parameters L, W and P terms with BINUNIT = 1 and one bin over the fitted "
        "range, so each effective value is p + lp/Leff + wp/Weff + pp/(Leff Weff), with Leff and Weff in um. "
        "The value is bilinear in 1/Leff and 1/Weff, so it takes its extremes at the four corners of the "
        "fitted range, given as W/L in um. A term's unit is the parameter's times um (um^2 for the P term). "
        "A parameter whose terms are all zero has the same value at every size.",
        "",
        f"| parameter | unit | value | L term | W term | P term | {header} |",
        "|" + "---|" * (6 + len(corners)),
    ]
    for row in record["corners"]:
        name = row["parameter"]
        cells = [f"{row[key]:.5g}" for key in ("value",) + tuple(prefix + name for prefix in terms.PREFIXES)]
        cells += [f"{row[f'{length}_{width}']:.5g}" for length, width in terms.CORNERS]
        lines.append(f"| {name} | {table.BY_NAME[name].unit} | " + " | ".join(cells) + " |")
    return lines


def _gummel(record):
    found = record.get("gummel")
    if found is None:
        raise ValueError("the family record holds no Gummel figures; the check step must run the Gummel test")
    card_worst, kit_worst = found["card_worst"], found["kit_worst"]

    def where(worst):
        return (f"{worst['figure']} {worst['value']:.3g} (limit {worst['limit']:g}) at {worst['w_um']:g}/"
                f"{worst['l_um']:g} um and Vg = {worst['vg_V']:.3f} V")

    rows = []
    for row in found["table"].itertuples():
        rows.append(f"| {row.w_um:g}/{row.l_um:g} | {row.vg_V:.3f} | {row.model} | {row.asymmetry:.2g} | "
                    f"{row.jump1:.3g} | {row.jump3:.3g} | {'pass' if row.passed else 'fail'} |")
    return [
        "## Gummel symmetry",
        "",
        f"The drain is driven to +Vx and the source to -Vx in {found['step_V'] * 1e3:g} mV steps from "
        f"-{found['span_V']:g} to {found['span_V']:g} V, with the body at zero and the gate fixed, and the current "
        "is Ix = (Id - Is)/2 from 0 V sources in drain and source. The card is run as a bare instance in Python "
        "and in ngspice, and the kit's device as the measure decks place it. The sizes are the narrowest width at "
        "the shortest length and the widest at the longest, each at the card's threshold plus 0.3 V and at the "
        f"supply. The asymmetry is max |Ix(Vx) + Ix(-Vx)| over max |Ix| (limit {found['asymmetry_limit']:g}). "
        "Each jump is the largest bend (second difference) of the first or third difference of Ix whose stencil "
        f"straddles Vx = 0, over the largest bend of the {found['neighbours']} stencils on each side (limit "
        f"{found['jump_limit']:g}).",
        "",
        f"The card {'passes' if found['card_passed'] else 'fails'}, its worst figure being {where(card_worst)} "
        f"({card_worst['model']}). "
        f"The kit {'passes' if found['kit_passed'] else 'fails'}, its worst figure being {where(kit_worst)}. "
        "The test is reported, pass or fail, and judges no release.",
        "",
        "| W/L (um) | Vg (V) | model | asymmetry | jump, first difference | jump, third difference | result |",
        "|---|---|---|---|---|---|---|",
    ] + rows + [""]
