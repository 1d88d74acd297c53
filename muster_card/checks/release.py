"""The check step: held-out accuracy of each fitted card, the release list and the copy to models/."""

import json
import os
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path, PurePosixPath

import numpy as np
import pandas as pd

from .. import devices as device_lists
from .. import measure, ngspice
from ..bsim3 import card as cards
from ..bsim3 import terms
from ..cells import wrapper
from . import agreement, gummel, heldout, physical, regions, smoothness, threshold

LIMITS = Path("limits/specification.toml")
MODELS = Path("models")
REPORTS = Path("reports")

# design targets in percent at the proof cells' sizes: on-current, mid-swing current and Cgg; the
# fit ranks its passes by the first two
DESIGN_TARGETS = {"on": 2.0, "mid": 2.0, "cgg": 1.0}


class ReleaseCheckError(RuntimeError):
    pass


def specification_limits(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise ReleaseCheckError(f"limits file {path} is missing")
    data = tomllib.loads(path.read_text())
    try:
        return {"above_threshold_worst_pct": float(data["heldout"]["above_threshold_worst_pct"]),
                "delta_v": float(data["model"]["delta_v"]), "paper": dict(data["paper"])}
    except KeyError as error:
        raise ReleaseCheckError(f"limits file {path} has no {error}") from None


def subthreshold_rule(edges, binned=True):
    """Twice the kit's largest jump across a bin edge, never below the 5% bound in decades, rounded up.

    An unbinned model has no jump, so its bound is that floor; a binned one must have its jumps measured.
    """
    if not binned:
        if edges is not None:
            raise ReleaseCheckError("an unbinned family has no bin-edge measurement to give")
        jump = 0.0
    elif edges is None or edges.empty:
        raise ReleaseCheckError("no bin-edge measurement to fix the subthreshold bound from")
    else:
        jump = float(edges["decades"].max())
    value = max(2 * jump, float(np.log10(1.05)))
    return float(np.ceil(round(value * 100, 9)) / 100)


def family_bound(device_list, family):
    """The decade bound below threshold that the device list fixes for the family from measurement."""
    data = tomllib.loads(device_list.path.read_text())
    value = data["family"][family].get("subthreshold_decades_bound")
    if value is None:
        raise ReleaseCheckError(f"{device_list.path}: family {family} states no subthreshold_decades_bound")
    return float(value)


def card_frames(device_list, family, card_path, build):
    """ngspice on the wrapped card over the same I-V decks as the kit, and its C-V deck."""
    card = wrapper.read_card(family.name, family.device, card_path)
    lines = wrapper.card_lines(device_list.kit, {family.name: card}).split("\n")
    jobs = [(measure.render_iv(device_list, family, plan, lines, kit_instances=False, card_instances=True),
             f"card-iv-{device_list.kit}-{family.name}-{plan}", device_list.kit, build) for plan in measure.PLANS]
    jobs.append((measure.render_cv(device_list, family, lines), f"card-cv-{device_list.kit}-{family.name}",
                 device_list.kit, build))
    results = ngspice.run_decks(jobs)
    iv_frame = pd.concat([measure.iv_frame(result, device_list, family, plan, kit_instances=False, card_instances=True)
                          for result, plan in zip(results, measure.PLANS)], ignore_index=True)
    return iv_frame, measure.cv_frame(results[-1], device_list, family)


def _single(frame, chosen, what, family, geometry):
    if chosen.sum() != 1:
        raise ReleaseCheckError(f"{family.name}: {int(chosen.sum())} {what} points at {geometry.label} um, "
                                "expected one")
    return frame.loc[chosen].index[0]


def _error_pct(card, kit):
    return (card / kit - 1) * 100


def design_targets(device_list, family, kit_iv, card_iv, kit_cv, card_cv, targets=DESIGN_TARGETS):
    """On-current, mid-swing current and gate capacitance of the card against the kit at each tuning size.

    The kit's currents are its channel currents, the card's its terminal currents, and both frames
    hold the same points row for row.
    """
    vdd, half, sign = device_list.supply, device_list.supply / 2, family.polarity
    rows = []
    for geometry in family.geometries:
        if geometry.role not in device_lists.TUNING_ROLES:
            continue
        size = (kit_iv["w"] == geometry.w) & (kit_iv["l"] == geometry.l) & (kit_iv["plan"] == "train")
        on = _single(kit_iv, size & (kit_iv["sweep"] == 3) & (kit_iv["vbs"] == 0)
                     & np.isclose(kit_iv["vgs"] * sign, vdd) & np.isclose(kit_iv["vds"] * sign, vdd),
                     f"on-current (|Vgs| = |Vds| = {vdd:g} V, Vbs = 0, sweep 3)", family, geometry)
        middle = _single(kit_iv, size & (kit_iv["sweep"] == 2) & (kit_iv["vbs"] == 0)
                         & np.isclose(kit_iv["vgs"] * sign, half) & np.isclose(kit_iv["vds"] * sign, half),
                         f"mid-swing (|Vgs| = |Vds| = {half:g} V, Vbs = 0, sweep 2)", family, geometry)
        gate = _single(kit_cv, (kit_cv["w"] == geometry.w) & (kit_cv["l"] == geometry.l) & (kit_cv["drive"] == "g")
                       & (kit_cv["vds"] == 0) & np.isclose(kit_cv["vgs"] * sign, vdd),
                       f"gate-capacitance (|Vgs| = {vdd:g} V, Vds = 0)", family, geometry)
        # signed currents, so that a card of the wrong sign shows as an error of about -200%
        kit_on, card_on = float(kit_iv.at[on, "ids"]), float(card_iv.at[on, "id"])
        kit_middle, card_middle = float(kit_iv.at[middle, "ids"]), float(card_iv.at[middle, "id"])
        kit_c, card_c = float(kit_cv.at[gate, "cgg"]), float(card_cv.at[gate, "cgg"])
        row = {"w_um": geometry.w, "l_um": geometry.l,
               "kit_on_uA": abs(kit_on) * 1e6, "card_on_uA": abs(card_on) * 1e6,
               "on_error_pct": _error_pct(card_on, kit_on),
               "kit_mid_uA": abs(kit_middle) * 1e6, "card_mid_uA": abs(card_middle) * 1e6,
               "mid_error_pct": _error_pct(card_middle, kit_middle),
               "kit_cgg_fF": kit_c * 1e15, "card_cgg_fF": card_c * 1e15, "cgg_error_pct": _error_pct(card_c, kit_c)}
        for quantity in ("on", "mid", "cgg"):
            row[f"{quantity}_meets"] = bool(abs(row[f"{quantity}_error_pct"]) <= targets[quantity])
        rows.append(row)
    if not rows:
        raise ReleaseCheckError(f"{family.name}: no tuning size for the design targets")
    return pd.DataFrame(rows)


def region_table(table):
    """Worst and median error per region, on training, tuning and held-out points."""
    rows = []
    for (region, heldout_flag), group in table[table["judged"] != ""].groupby(["region", "set"]):
        unit = "decades" if region == "subthreshold" else "%"
        values = group["error"].abs() * (1 if unit == "decades" else 100)
        rows.append({"region": region, "points": heldout_flag, "count": len(group), "unit": unit,
                     "worst": float(values.max()), "median": float(values.median())})
    return pd.DataFrame(rows)


SET_ORDER = {"training": 0, "tuning": 1, "heldout": 2}


def geometry_table(table, kit_frame):
    """Median and worst error above threshold and worst below, per size and point set."""
    judged = table.assign(role=kit_frame["role"].to_numpy())
    judged = judged[judged["judged"] != ""]
    if judged.empty:
        raise ReleaseCheckError("no judged point to tabulate per size")
    rows = []
    for (w, l, role, point_set), group in judged.groupby(["w", "l", "role", "set"]):
        above = group.loc[group["judged"] == "relative", "error"].abs() * 100
        below = group.loc[group["judged"] == "decades", "error"].abs()
        rows.append({"w_um": w, "l_um": l, "role": role, "points": point_set, "count": len(group),
                     "above_median_pct": float(above.median()) if len(above) else np.nan,
                     "above_worst_pct": float(above.max()) if len(above) else np.nan,
                     "below_worst_decades": float(below.max()) if len(below) else np.nan})
    frame = pd.DataFrame(rows)
    frame["order"] = frame["points"].map(SET_ORDER)
    frame = frame.sort_values(["order", "w_um", "l_um"], kind="stable").drop(columns="order")
    return frame.reset_index(drop=True)


def worst_sizes(geometries, point_set="heldout", count=3):
    """The sizes of one point set with the largest worst error above threshold, largest first."""
    chosen = geometries[geometries["points"] == point_set]
    if chosen.empty:
        raise ReleaseCheckError(f"no {point_set} size in the per-size table")
    ranked = chosen.sort_values(["above_worst_pct", "w_um", "l_um"], ascending=[False, True, True], kind="stable")
    return ranked.head(count).reset_index(drop=True)


RANGE_KEYS = ("lmin", "lmax", "wmin", "wmax")


def card_range(family, values):
    """The fitted range {lmin, lmax, wmin, wmax} in metres as the card states it, which must be the
    device list's."""
    missing = [key for key in RANGE_KEYS if key not in values]
    if missing:
        raise ReleaseCheckError(f"{family.name}: the card states no {', '.join(missing)}")
    ranges = {key: float(values[key]) for key in RANGE_KEYS}
    listed = dict(zip(RANGE_KEYS, (size * 1e-6 for size in family.fitted_range())))
    if not all(np.isclose(ranges[key], listed[key], rtol=1e-9, atol=0) for key in RANGE_KEYS):
        raise ReleaseCheckError(f"{family.name}: the card's range {ranges} is not the device list's {listed}")
    return ranges


def threshold_record(device_list, family, kit_iv, card_iv, values):
    """Threshold error of the card, the kit's departure from a cubic per series, and their summary."""
    errors = threshold.threshold_errors(kit_iv, card_iv)
    departures = threshold.kit_departures(errors, values, family)
    return {"errors": errors, "sizes": threshold.size_table(errors, device_list.supply, device_list.vds_linear),
            "departures": departures, "series": threshold.series_table(departures),
            "summary": threshold.summary(errors, departures)}


# tracked files that the pipeline rewrites as it runs: the check's family reports, held-out lists and
# released cards, and the cells, grid and floor reports
OUTPUTS = ("reports/*/*.md", "reports/*/heldout.csv", "models/*/*.lib")


def pipeline_output(path):
    path = PurePosixPath(path)
    return any(len(path.parts) == len(PurePosixPath(pattern).parts) and path.match(pattern) for pattern in OUTPUTS)


def _git(*words):
    return subprocess.run(["git", *words], capture_output=True, text=True, check=True).stdout


def run_label():
    """The run that writes a report, to be placed as 'Written by `command` in LABEL'.

    A report written earlier in the same run leaves its file changed, so only a tracked file outside
    the pipeline's own outputs makes the run one with uncommitted changes.
    """
    try:
        commit = _git("rev-parse", "--short", "HEAD").strip()
        changed = _git("diff", "--name-only", "--no-relative", "--no-renames", "-z", "HEAD").split("\0")
    except (subprocess.CalledProcessError, FileNotFoundError):
        return "a run outside a git checkout"
    run = "the CI run" if os.environ.get("CI", "").lower() == "true" else "a local run"
    dirty = any(path and not pipeline_output(path) for path in changed)
    return f"{run} of commit {commit}" + (" with uncommitted changes" if dirty else "")


def rules_record(device_list, family, values):
    """The least values of the card's physical rules, and whether it keeps them all."""
    try:
        found = physical.judge(values, family.polarity, physical.plan(device_list, family), family.name)
    except physical.RuleError as error:
        raise ReleaseCheckError(f"{family.name}: the physical rules do not run: {error}") from None
    return dict(found, kept=not found["broken"])


def cost_figures(record):
    """The held-out and tuning figures and the design targets of a family record, as the release list
    keys them and the family report sets them beside those before the physical rules."""
    figures = {"above_threshold_worst_pct": record["worst_above"].value,
               "below_threshold_worst_decades": record["worst_below"].value,
               "above_threshold_median_pct": record["medians"][0],
               "below_threshold_median_decades": record["medians"][1],
               "tuning_above_threshold_worst_pct": record["tuning_above"].value,
               "tuning_below_threshold_worst_decades": record["tuning_below"].value}
    figures["targets"] = [{"size": f"{row.w_um:g}/{row.l_um:g}", "on_pct": row.on_error_pct,
                           "mid_pct": row.mid_error_pct, "cgg_pct": row.cgg_error_pct}
                          for row in record["targets"].itertuples()]
    return figures


def check_family(device_list, family, build, limits):
    card_path = build / "cards" / device_list.kit / f"{family.name}.lib"
    fit_path = build / "fit" / device_list.kit / f"{family.name}.json"
    for path in (card_path, fit_path):
        if not path.is_file():
            raise ReleaseCheckError(f"{path} is missing; run 'muster-card fit {device_list.kit}' first")
    fit = json.loads(fit_path.read_text())
    values = cards.read_card(card_path).params
    ranges = card_range(family, values)

    kit_iv, kit_cv = measure.load(device_list.kit, family.name, build)
    card_iv, card_cv = card_frames(device_list, family, card_path, build)
    keys = ["w", "l", "plan", "sweep", "vgs", "vds", "vbs"]
    if len(kit_iv) != len(card_iv) or not (kit_iv[keys].to_numpy() == card_iv[keys].to_numpy()).all():
        raise ReleaseCheckError(f"{family.name}: the card decks and the kit decks do not hold the same points")

    # the Python model at every point: its Vdsat splits linear from saturation, and the agreement
    # check below compares it with ngspice
    python = agreement.python_values(values, family.polarity, device_list.kit, card_iv, device_list.temperature,
                                     device_list.gmin, family.junction_length)
    table_of_thresholds = regions.thresholds(kit_iv, device_list.supply, device_list.vds_linear)
    region = regions.classify(kit_iv, table_of_thresholds, python["vdsat"])

    # every usable point gets an error; the held-out and the tuning points decide the release
    everything = kit_iv.copy()
    everything["heldout"] = True
    table = heldout.compare(everything, card_iv, region)
    table["set"] = kit_iv["set"].to_numpy()
    worst_above, worst_below = heldout.summary(table[table["set"] == "heldout"])
    medians = heldout.medians(table[table["set"] == "heldout"])
    tuning_above, tuning_below = heldout.summary(table[table["set"] == "tuning"])
    bound_below = family_bound(device_list, family.name)
    bound_above = limits["above_threshold_worst_pct"]

    # Python against ngspice's own BSIM3 on every point of the card decks, the held-out ones among them
    agreed = agreement.summary(agreement.compare(card_iv, python, region, family.polarity))
    agreement_misses = agreement.failures(agreed)

    rules = rules_record(device_list, family, values)
    released = rules["kept"] and not agreement_misses and all(worst.value <= bound for worst, bound in (
        (worst_above, bound_above), (worst_below, bound_below), (tuning_above, bound_above), (tuning_below, bound_below)))
    from .. import plots
    figures = build / "reports" / device_list.kit
    sizes = sorted({(g.w, g.l) for g in family.geometries if g.role in ("large", "corner") + device_lists.TUNING_ROLES})
    pictures = [plots.error_histograms(table, figures / f"{family.name}-errors.png",
                                       f"{device_list.kit} {family.name}: card against kit"),
                plots.overlays(kit_iv, card_iv, sizes, family.polarity, figures / f"{family.name}-iv.png",
                               f"{device_list.kit} {family.name}: kit (dots) and card (lines)")]
    return {
        "pictures": pictures,
        "kit": device_list.kit, "family": family.name, "device": family.device, "polarity": family.polarity,
        "card": card_path, "rules": rules,
        "vds_linear": device_list.vds_linear, "scan_subthreshold_vgs": family.scan_subthreshold_vgs,
        "used_by_cells": any(geometry.role == "cell" for geometry in family.geometries),
        "bounds": family.bounds, "fit": fit, "values": values,
        "released": released, "worst_above": worst_above, "worst_below": worst_below, "medians": medians,
        "agreement": agreed, "agreement_misses": agreement_misses, "agreement_points": len(card_iv),
        "tuning_above": tuning_above, "tuning_below": tuning_below,
        "bound_above": bound_above, "bound_below": bound_below,
        "floor": heldout.floor(kit_iv), "regions": region_table(table),
        "geometries": geometry_table(table, kit_iv),
        "worst_sizes": worst_sizes(geometry_table(table, kit_iv)),
        "targets": design_targets(device_list, family, kit_iv, card_iv, kit_cv, card_cv),
        "design_targets": DESIGN_TARGETS, "supply": device_list.supply,
        "threshold": threshold_record(device_list, family, kit_iv, card_iv, values),
        "ranges": ranges, "corners": terms.corner_table(values, ranges),
        "heldout_list": heldout.heldout_list(kit_iv),
        "edges": measure.load_edges(device_list.kit, family.name, build) if family.binned else None,
        "gummel": gummel.family_figures(device_list, family, card_path, build),
        "smoothness": smoothness.smoothness_table(measure.load_scan(device_list.kit, family.name, build), family,
                                                  values["lint"], values["wint"]),
    }


def write_text(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".part-")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, path)


def release_text(kit, records, label):
    lines = [f"# written by muster-card check {kit}; lists each family's card, its hash and its held-out errors",
             f'kit = "{kit}"', f'run = "{label}"', ""]
    for record in records:
        figures = cost_figures(record)
        lines += [f"[family.{record['family']}]", f'device = "{record["device"]}"',
                  f'card = "{(MODELS / kit / (record["family"] + ".lib")).as_posix()}"',
                  f'sha256 = "{wrapper.sha256(record["card"])}"',
                  f"released = {'true' if record['released'] else 'false'}"]
        lines += [f"{key} = {value:.4f}" for key, value in figures.items() if key != "targets"]
        lines += [f"below_threshold_bound_decades = {record['bound_below']}",
                  f"python_ngspice_points = {record['agreement_points']}"]
        lines += [f"python_ngspice_worst_{quantity} = {record['agreement'][quantity].value:.3e}"
                  for quantity in agreement.QUANTITIES]
        lines.append("targets = [")
        lines += [f'    {{ size = "{row["size"]}", on_pct = {row["on_pct"]:.4f}, mid_pct = {row["mid_pct"]:.4f}, '
                  f'cgg_pct = {row["cgg_pct"]:.4f} }},' for row in figures["targets"]]
        lines += ["]", ""]
    return "\n".join(lines)


# the release list of the cards before the physical rules, for the family reports' comparison: the
# check step's own list, from a run on the cards of the CI run of c713e1f
RULES_BEFORE = "reports/{kit}/rules-before.toml"


def rules_before(kit):
    path = Path(RULES_BEFORE.format(kit=kit))
    try:
        listed = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReleaseCheckError(f"{path} does not read ({error})") from None
    for key in ("run", "family"):
        if key not in listed:
            raise ReleaseCheckError(f"{path} gives no {key}")
    return listed


def check_kit(kit, build=None):
    build = Path(build or ngspice.BUILD)
    device_list = device_lists.load(kit)
    limits = specification_limits()
    records = [check_family(device_list, family, build, limits) for family in device_list.families.values()]

    label = run_label()
    write_text(build / "release" / f"{kit}.toml", release_text(kit, records, label))
    # read after this run's own list is written, so that a run on the older cards can make the file
    before = rules_before(kit)
    for record in records:
        if record["released"]:
            target = MODELS / kit / f"{record['family']}.lib"
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(record["card"], target)

    listing = heldout.list_text(heldout.kit_list({record["family"]: record["heldout_list"] for record in records}))
    write_text(build / "heldout" / f"{kit}.csv", listing)
    write_text(REPORTS / kit / "heldout.csv", listing)

    from .. import report
    for record in records:
        if record["family"] not in before["family"]:
            raise ReleaseCheckError(f"{RULES_BEFORE.format(kit=kit)} lists no {record['family']}")
        record["before"] = dict(before["family"][record["family"]], run=before["run"])
        record["figures"] = cost_figures(record)
        write_text(REPORTS / kit / f"{record['family']}.md", report.family_report(kit, record, limits, label))

    return {record["family"]: {"released": record["released"], "above_worst_pct": record["worst_above"].value,
                               "below_worst_decades": record["worst_below"].value,
                               "tuning_above_worst_pct": record["tuning_above"].value} for record in records}
