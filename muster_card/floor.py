"""Size floor of each family's card form, and the fit's stability under a tiny change of its start."""

import math
import shutil
import time
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import devices as device_lists
from . import extract, measure, ngspice
from .bsim3 import card as cards
from .bsim3 import params as table
from .cells import wrapper
from .checks import regions, release

REPORTS = Path("reports")

# The passes of stage 4a, each from the end of the one before and each with the joint pass's
# own count, so a size gets plain least squares and then Lp up to p = 8.
PASSES = tuple((power, extract.EVALUATIONS[extract.JOINT]) for power in extract.JOINT_POWERS)
LEAST_EVALUATIONS = 10_000

NUDGE = 1e-9

MEETS = "meets"
SCALING_MISS = "scaling miss"
FORM_MISS = "form miss"

SET_ORDER = ("training", "tuning", "held-out")


class FloorError(RuntimeError):
    pass


def point_set(role):
    if role in device_lists.TRAINING_ROLES:
        return "training"
    if role in device_lists.TUNING_ROLES:
        return "tuning"
    return "held-out"


def size_label(w, l):
    return f"{w:g}/{l:g} um"


# points of one size

def size_points(device_list, family, frame, w, l):
    """Usable points of one size, every plan and sweep, with the kit's regions.

    A size with no usable point, or none on one side of its threshold, cannot be judged.
    """
    where = f"{device_list.kit} {family.name} {size_label(w, l)}"
    size = frame[(frame["w"] == w) & (frame["l"] == l)].reset_index(drop=True)
    if size.empty:
        raise FloorError(f"{where}: the measured frame holds no point of this size")
    try:
        thresholds = regions.thresholds(size, device_list.supply, device_list.vds_linear)
        points = extract.fit_points(size.assign(heldout=False))
        if points.empty:
            raise FloorError(f"{where}: no usable point (every channel current is below "
                             f"{extract.CURRENT_FLOOR:g} A or swamped by non-channel current)")
        points["region"] = regions.classify(points, thresholds)
    except (regions.RegionError, measure.MeasureError) as error:
        raise FloorError(f"{where}: {error}") from None
    below = (points["region"] == "subthreshold").to_numpy()
    if below.all():
        raise FloorError(f"{where}: every usable point lies below threshold, so nothing above it can be judged")
    if not below.any():
        raise FloorError(f"{where}: no usable point lies below threshold, so nothing below it can be judged")
    return points


def errors(values, polarity, points, temperature, gmin):
    """Worst error of a card on points: percent above threshold, decades below."""
    ratio, below, decades = extract.card_ratio(values, polarity, points, temperature, gmin)
    return {"above_worst_pct": extract.worst((ratio[~below] - 1.0) * 100),
            "below_worst_decades": extract.worst(decades[below])}


# the mark of a size

def within(figures, bounds):
    above, below = figures
    for value in (above, below, *bounds):
        if not math.isfinite(value):
            raise FloorError(f"figure or bound {value} is not finite, so the size cannot be marked")
    return above <= bounds[0] and below <= bounds[1]


def mark(card, lowest_reached, bounds):
    """meets, scaling miss or form miss, from the card's and the floor's (above, below) figures."""
    card_within, floor_within = within(card, bounds), within(lowest_reached, bounds)
    if card_within:
        return MEETS
    return SCALING_MISS if floor_within else FORM_MISS


def lowest(candidates, bounds):
    """Index of the candidate whose larger worst over its bound is least; the first of equal scores."""
    if not candidates:
        raise FloorError("no candidate figures to take the floor from")
    scores = [extract.weighting_score(figures, bounds) for figures in candidates]
    return min(range(len(scores)), key=lambda index: scores[index])


# the floor fit of one size

def pass_weights(points, bounds, power):
    """Stage 4a's weights: plain least squares weighs a subthreshold point by SUBTHRESHOLD_WEIGHT, and
    the Lp passes so that a point at its decade bound costs what one at the percent bound does.

    The Lp weights are also divided by the ln error at the percent bound, so a point at either bound
    has a residual of one. Without that the p = 8 pass ends on scipy's gradient tolerance after its
    first Jacobian, because the eighth powers of errors of a few percent are tiny.
    """
    below = (points["region"] == "subthreshold").to_numpy()
    if power == 2:
        return np.where(below, extract.SUBTHRESHOLD_WEIGHT, 1.0)
    return np.where(below, extract.bound_equal_weight(bounds), 1.0) / np.log1p(bounds[0] / 100)


def pass_name(power):
    return "plain" if power == 2 else f"p = {power:g}"


def fit_size(values, family, points, bounds, temperature, gmin, passes=PASSES):
    """Every stage 1 to 4 parameter on one size's points, pass after pass from the card.

    Returns the floor's figures, the candidate it comes from and each pass's count and end state.
    """
    candidates = [errors(values, family.polarity, points, temperature, gmin)]
    names = ["card"]
    records = []
    current = values
    for power, count in passes:
        data = extract.point_arrays(points, pass_weights(points, bounds, power))
        current, record = extract.joint_pass(current, data, family.polarity, temperature, gmin, count, power=power,
                                             narrowed=family.bounds)
        records.append({"power": power, "limit": count, "evaluations": record.evaluations, "state": record.state})
        candidates.append(errors(current, family.polarity, points, temperature, gmin))
        names.append(pass_name(power))
    chosen = lowest(candidates, bounds)
    return candidates[0], candidates[chosen], names[chosen], records


def study_size(task):
    """One size of one family, in its own worker."""
    device_list, family, frame, values, bounds, geometry, passes = task
    started, processor = time.monotonic(), time.process_time()
    points = size_points(device_list, family, frame, geometry.w, geometry.l)
    card, floor, kept, records = fit_size(values, family, points, bounds, device_list.temperature,
                                          device_list.gmin, passes)
    below = int((points["region"] == "subthreshold").sum())
    return {"w": geometry.w, "l": geometry.l, "role": geometry.role, "set": point_set(geometry.role),
            "points_above": len(points) - below, "points_below": below,
            "card_above_pct": card["above_worst_pct"], "card_below_decades": card["below_worst_decades"],
            "floor_above_pct": floor["above_worst_pct"], "floor_below_decades": floor["below_worst_decades"],
            "kept": kept, "passes": records, "evaluations": sum(record["evaluations"] for record in records),
            "mark": mark((card["above_worst_pct"], card["below_worst_decades"]),
                         (floor["above_worst_pct"], floor["below_worst_decades"]), bounds),
            "seconds": time.monotonic() - started, "processor_seconds": time.process_time() - processor}


def ordered(rows):
    """Rows by point set (training, tuning, held-out), then width and length."""
    return sorted(rows, key=lambda row: (SET_ORDER.index(row["set"]), row["w"], row["l"]))


# stability of the whole fit

def scratch_build(build, scratch, kit):
    """A build folder of its own with a copy of the kit's measured frames and the main build's ngspice cache."""
    source = build / "data" / kit
    if not source.is_dir():
        raise FloorError(f"{source} is missing; run 'muster-card measure {kit}' first")
    if scratch.exists():
        shutil.rmtree(scratch)
    shutil.copytree(source, scratch / "data" / kit)
    cache = build / "cache"
    cache.mkdir(parents=True, exist_ok=True)
    (scratch / "cache").symlink_to(cache.resolve(), target_is_directory=True)
    return scratch


def prepare_stability(device_list, family, build, scratch):
    """Scratch builds of one family: 'unmoved' holds copies of the main card and fit record, 'nudged' none."""
    kit = device_list.kit
    unmoved = scratch_build(build, scratch / "unmoved", kit)
    for folder, name in (("cards", f"{family.name}.lib"), ("fit", f"{family.name}.json")):
        source = build / folder / kit / name
        if not source.is_file():
            raise FloorError(f"{source} is missing; run 'muster-card fit {kit}' first")
        (unmoved / folder / kit).mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, unmoved / folder / kit / name)
    return unmoved, scratch_build(build, scratch / "nudged", kit)


def moved(unmoved, nudged):
    """How far the held-out figures move from the unmoved card to the nudged one (nudged less unmoved)."""
    for figures in (unmoved, nudged):
        for key in ("above_worst_pct", "below_worst_decades"):
            if key not in figures or not math.isfinite(figures[key]):
                raise FloorError(f"held-out figure {key} is missing or not finite")
    return {"above_pct": nudged["above_worst_pct"] - unmoved["above_worst_pct"],
            "below_decades": nudged["below_worst_decades"] - unmoved["below_worst_decades"]}


def study_stability(task):
    """The family fitted again from nudged start values, both cards judged by the check step."""
    device_list, family, unmoved, nudged = task
    limits = release.specification_limits()
    started = time.monotonic()
    card = extract.fit_family(device_list, family, nudged, nudge=NUDGE)
    figures = {}
    for name, build in (("unmoved", unmoved), ("nudged", nudged)):
        record = release.check_family(device_list, family, build, limits)
        figures[name] = {"above_worst_pct": record["worst_above"].value,
                         "below_worst_decades": record["worst_below"].value,
                         "sha256": wrapper.sha256(build / "cards" / device_list.kit / f"{family.name}.lib")}
    return {"nudge": NUDGE, "unmoved": figures["unmoved"], "nudged": figures["nudged"],
            "moved": moved(figures["unmoved"], figures["nudged"]),
            "same_card": figures["unmoved"]["sha256"] == figures["nudged"]["sha256"],
            "card": str(card), "seconds": time.monotonic() - started}


# the study

def command_line(kit, families=None, stability=True):
    words = ["muster-card", "floor", kit]
    for name in families or ():
        words += ["--family", name]
    if not stability:
        words.append("--no-stability")
    return " ".join(words)


def chosen_sizes(family, sizes=None):
    """The family's sizes in the device list's order, or those of sizes (w, l) alone."""
    geometries = list(family.geometries)
    if sizes is None:
        return geometries
    known = {(geometry.w, geometry.l): geometry for geometry in geometries}
    missing = [size_label(w, l) for w, l in sizes if (w, l) not in known]
    if missing:
        raise FloorError(f"{family.name} has no size {', '.join(missing)} in its device list")
    return [known[(w, l)] for w, l in sizes]


def family_card(device_list, family, build):
    path = build / "cards" / device_list.kit / f"{family.name}.lib"
    if not path.is_file():
        raise FloorError(f"{path} is missing; run 'muster-card fit {device_list.kit}' first")
    card = cards.read_card(path)
    if card.polarity != family.polarity:
        raise FloorError(f"{path} is a {'pmos' if card.polarity < 0 else 'nmos'} card, but {family.name} is "
                         f"a {family.kind}")
    return path, table.complete(card.params, family.polarity)


def run(tasks):
    """(function, task) pairs in worker processes of one thread each, results in the order given."""
    workers = min(len(tasks), ngspice.workers())
    if workers <= 1:
        return [function(task) for function, task in tasks]
    with ngspice.process_pool(workers) as pool:
        futures = [pool.submit(function, task) for function, task in tasks]
        try:
            return [future.result() for future in futures]
        except BaseException:
            # the first failure ends the study, so the tasks not yet started are dropped
            pool.shutdown(wait=True, cancel_futures=True)
            raise


def study(kit, families=None, sizes=None, stability=True, build=None, passes=PASSES):
    """The size floor of every size of the chosen families, and the stability figure of each family.

    sizes, {family: [(w, l), ...]}, narrows a family to those sizes; the result says which were studied.
    """
    build = Path(build or ngspice.BUILD)
    device_list = device_lists.load(kit)
    chosen = families or list(device_list.families)
    unknown = [name for name in chosen if name not in device_list.families]
    if unknown:
        raise FloorError(f"kit {kit} has no family {', '.join(unknown)}")
    total = sum(count for _, count in passes)
    if total < LEAST_EVALUATIONS:
        raise FloorError(f"the floor passes allow {total} evaluations, fewer than {LEAST_EVALUATIONS}")

    records, size_tasks, stability_tasks = [], [], []
    for name in chosen:
        family = device_list.families[name]
        card_path, values = family_card(device_list, family, build)
        bounds = extract.heldout_bounds(device_list, family)
        frame, _ = extract.load_frames(kit, name, build)
        geometries = chosen_sizes(family, (sizes or {}).get(name))
        for geometry in geometries:
            size = frame[(frame["w"] == geometry.w) & (frame["l"] == geometry.l)].reset_index(drop=True)
            size_tasks.append((name, (study_size, (device_list, family, size, values, bounds, geometry, passes))))
        if stability:
            unmoved, nudged = prepare_stability(device_list, family, build, build / "floor" / kit / "scratch" / name)
            stability_tasks.append((name, (study_stability, (device_list, family, unmoved, nudged))))
        records.append({"family": name, "card": str(card_path), "card_sha256": wrapper.sha256(card_path),
                        "bounds": {"above_pct": bounds[0], "below_decades": bounds[1]},
                        "sizes_in_list": len(family.geometries), "sizes": [], "stability": None})

    # the whole fits take longest, so they go first
    tasks = stability_tasks + size_tasks
    results = run([task for _, task in tasks])
    by_family = {record["family"]: record for record in records}
    for (name, (function, _)), result in zip(tasks, results):
        if function is study_stability:
            by_family[name]["stability"] = result
        else:
            by_family[name]["sizes"].append(result)
    for record in records:
        record["sizes"] = ordered(record["sizes"])

    return {"kit": kit, "command": command_line(kit, families, stability), "run": release.run_label(),
            "date": datetime.now(timezone.utc).strftime("%Y-%m-%d"), "stability_run": stability,
            "passes": [{"power": power, "evaluations": count} for power, count in passes],
            "parameters": len([name for number in (1, 2, 3, 4) for name in table.stage_parameters(number)]),
            "families": records}


# the report

def _figure(value, digits):
    return f"{value:.{digits}f}" if math.isfinite(value) else "none"


def _states(passes):
    """Each pass's end in order, shortened: 'stopped' at its count or 'converged'."""
    short = {extract.STOPPED: "stopped", extract.CONVERGED: "converged"}
    return ", ".join(short.get(record["state"], record["state"]) for record in passes)


def _need(mapping, keys, where):
    missing = [key for key in keys if key not in mapping]
    if missing:
        raise FloorError(f"the floor study's {where} has no {', '.join(missing)}")


def family_text(record):
    _need(record, ("family", "card", "card_sha256", "bounds", "sizes", "sizes_in_list"), "family record")
    above_bound, below_bound = record["bounds"]["above_pct"], record["bounds"]["below_decades"]
    rows = record["sizes"]
    if not rows:
        raise FloorError(f"the floor study of {record['family']} holds no size")
    for row in rows:
        _need(row, ("w", "l", "set", "points_above", "points_below", "card_above_pct", "card_below_decades",
                    "floor_above_pct", "floor_below_decades", "kept", "evaluations", "passes", "mark"), "size row")
    counts = {name: sum(row["mark"] == name for row in rows) for name in (MEETS, SCALING_MISS, FORM_MISS)}
    studied = ("every size of the device list" if len(rows) == record["sizes_in_list"] else
               f"{len(rows)} of the {record['sizes_in_list']} sizes of the device list")
    lines = [f"## {record['family']}", "",
             f"The card is {record['card']} (sha256 {record['card_sha256'][:16]}), judged against {above_bound:g}% "
             f"above threshold and {below_bound:g} decades below. The study covers {studied}: "
             f"{counts[MEETS]} meet, {counts[SCALING_MISS]} are scaling misses and {counts[FORM_MISS]} form misses.",
             "",
             "| size (um) | set | points above/below | card above (%) | card below (decades) | floor above (%) | "
             "floor below (decades) | floor from | evaluations | end state | mark |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['w']:g}/{row['l']:g} | {row['set']} | {row['points_above']}/{row['points_below']} | "
                     f"{_figure(row['card_above_pct'], 2)} | {_figure(row['card_below_decades'], 3)} | "
                     f"{_figure(row['floor_above_pct'], 2)} | {_figure(row['floor_below_decades'], 3)} | "
                     f"{row['kept']} | {row['evaluations']} | {_states(row['passes'])} | {row['mark']} |")
    return lines


def stability_text(study_result):
    lines = ["## Stability of the fit", ""]
    if not study_result["stability_run"]:
        return lines + ["This run left the stability figure out (`--no-stability`)."]
    nudge = f"{NUDGE:.0e}".replace("e-0", "e-")
    lines += [f"Each family was fitted again, stages 0 to 5, with every stage 1 to 4 start value moved by "
              f"{nudge} of itself (a start value of zero stays zero), into a scratch build. Both cards are judged "
              "by the check step on the held-out points (ngspice on the card), and the moves are the nudged card's "
              "figures less the card's.",
              "",
              "| family | card above (%) | nudged above (%) | move (%) | card below (decades) | "
              "nudged below (decades) | move (decades) | same card |",
              "|---|---|---|---|---|---|---|---|"]
    for record in study_result["families"]:
        figure = record["stability"]
        if figure is None:
            raise FloorError(f"the floor study of {record['family']} holds no stability figure")
        _need(figure, ("unmoved", "nudged", "moved", "same_card"), "stability figure")
        unmoved, nudged, move = figure["unmoved"], figure["nudged"], figure["moved"]
        lines.append(f"| {record['family']} | {unmoved['above_worst_pct']:.2f} | {nudged['above_worst_pct']:.2f} | "
                     f"{move['above_pct']:+.3g} | {unmoved['below_worst_decades']:.4f} | "
                     f"{nudged['below_worst_decades']:.4f} | {move['below_decades']:+.3g} | "
                     f"{'yes' if figure['same_card'] else 'no'} |")
    return lines


def report_text(study_result):
    _need(study_result, ("kit", "command", "run", "date", "stability_run", "passes", "parameters", "families"),
          "result")
    passes = study_result["passes"]
    if not passes or not study_result["families"]:
        raise FloorError("the floor study's result holds no pass or no family")
    described = ", ".join(("plain least squares" if step["power"] == 2 else f"Lp at p = {step['power']:g}")
                          + f" ({step['evaluations']:,} evaluations)" for step in passes)
    total = sum(step["evaluations"] for step in passes)
    kit = study_result["kit"]
    lines = [
        f"# {kit} size floor",
        "",
        f"Written by `{study_result['command']}` in {study_result['run']} on {study_result['date']}, from "
        f"the cards of `muster-card fit {kit}` and the kit runs of `muster-card measure {kit}`.",
        "",
        "The floor of a size is the worst error that a card of the same form reaches on that size alone. Starting "
        f"from the family's card, all {study_result['parameters']} stage 1 to 4 parameters are fitted to the size's "
        f"usable points (both bias plans, all four sweeps) in passes of {described}, each from the end of the one "
        f"before, at most {total:,} evaluations in all. The passes weigh the errors as stage 4a does, and the Lp "
        "passes scale them so that a point at either bound has a residual of one. Every count is fixed, and the "
        "end state lists the passes in order, each stopped at its count or converged. The floor is the card or "
        "pass end whose larger worst error over its bound is least, and the table names it.",
        "",
        "Errors are the Python model's channel current against the kit's, in percent above threshold and in "
        "decades below it, with regions split at the kit's constant-current threshold. The card columns judge "
        "the family's card on the same points, so they can differ from the check step's held-out figures, which "
        "come from ngspice at the held-out biases alone. A size meets when the card is within both bounds. It is "
        "a scaling miss when the card misses but the floor is within both bounds, so the form can follow the kit "
        "there and the card's size dependence is what misses. It is a form miss when the floor itself misses a "
        "bound.",
        "",
    ]
    for record in study_result["families"]:
        lines += family_text(record) + [""]
    lines += stability_text(study_result)
    return "\n".join(lines) + "\n"


def write(study_result, build=None, reports=None):
    """build/floor/KIT/floor.json and reports/KIT/floor.md; the report is made first, so a bad result writes neither."""
    kit = study_result["kit"]
    text = report_text(study_result)
    json_path = Path(build or ngspice.BUILD) / "floor" / kit / "floor.json"
    report_path = Path(reports or REPORTS) / kit / "floor.md"
    extract.write_json(json_path, study_result)
    release.write_text(report_path, text)
    return json_path, report_path


def floor_kit(kit, families=None, stability=True, build=None, reports=None):
    return write(study(kit, families, stability=stability, build=build), build, reports)
