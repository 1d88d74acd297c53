"""I-V and C-V measurement decks for a device list, and the frames they give."""

import dataclasses
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
import pandas as pd

from . import devices as device_lists
from . import binning, kits, ngspice
from .cells import wrapper

DECKS = Path(__file__).resolve().parent.parent / "decks"
PLANS = ("train", "heldout")
CV_FREQUENCY = 1e6

# a point is used only where the instance's non-channel current is below this share of its channel current
NON_CHANNEL_SHARE = 0.1


class MeasureError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sweep:
    start: float
    stop: float
    step: float
    values: tuple


def _sweep(values, sign):
    values = np.asarray(values, dtype=float) * sign
    if len(values) == 1:
        return Sweep(values[0], values[0], 1.0, tuple(values))
    steps = np.diff(values)
    if not np.allclose(steps, steps[0]):
        raise MeasureError(f"sweep values {values} are not evenly spaced")
    return Sweep(round(values[0], 9), round(values[-1], 9), round(steps[0], 9), tuple(values))


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def instance(kit, subckt_instance, device):
    """Path of the kit's transistor inside one of its device subcircuits."""
    if kit == "sky130":
        return f"m.{subckt_instance}.m{device}".lower()
    # the PSP transistor is an OSDI device line, N<device>
    if kit == "sg13g2":
        return f"n.{subckt_instance}.n{device}".lower()
    raise MeasureError(f"kit {kit}: instance naming not built yet")


# what each kit's transistor model reports of itself, saved at every instance
INSTANCE_VALUES = {"sky130": ("id", "igidl", "isub"),
                   "sg13g2": ("ids", "igd", "igs", "igidl", "igisl", "iavl")}

# the non-channel parts kept in each kit's frames, each signed as the current into its terminal,
# and those of them that enter at the drain
NON_CHANNEL_PARTS = {"sky130": ("igidl", "isub"),
                     "sg13g2": ("ig_drain", "ig_source", "igidl", "igisl", "isub")}
DRAIN_PARTS = {"sky130": ("igidl", "isub"), "sg13g2": ("ig_drain", "igidl", "isub")}


def instance_values(kit):
    if kit not in INSTANCE_VALUES:
        raise MeasureError(f"kit {kit}: instance outputs not built yet")
    return INSTANCE_VALUES[kit]


def non_channel_parts(kit):
    if kit not in NON_CHANNEL_PARTS:
        raise MeasureError(f"kit {kit}: non-channel currents not built yet")
    return NON_CHANNEL_PARTS[kit]


def instance_columns(kit, polarity, read, terminal):
    """Channel current, non-channel parts and their total for one instance, from read(output name)
    and the signed terminal current into the drain.

    Both kits' models report their currents in the NMOS frame of the device: sky130's BSIM4 gives
    its channel current as a magnitude, and the sweeps keep the drain on its normal side, so the
    polarity gives every sign. PSP's igd and igs flow from drain and source into the gate, so the
    gate current into the drain is -igd, and its iavl is the substrate current.

    The total adds what the terminal current holds beyond the channel and the drain parts, which
    is the drain junction's current and gmin's, so a point whose terminal current is junction
    leakage counts as non-channel as well.
    """
    values = {name: np.real(read(name)) for name in instance_values(kit)}
    if kit == "sky130":
        columns = {"ids": polarity * np.abs(values["id"]), "igidl": polarity * values["igidl"],
                   "isub": polarity * values["isub"]}
    else:
        columns = {"ids": polarity * values["ids"], "ig_drain": -polarity * values["igd"],
                   "ig_source": -polarity * values["igs"], "igidl": polarity * values["igidl"],
                   "igisl": polarity * values["igisl"], "isub": polarity * values["iavl"]}
    rest = np.asarray(terminal) - columns["ids"] - sum(columns[part] for part in DRAIN_PARTS[kit])
    columns["non_channel"] = np.abs(rest) + sum(np.abs(columns[part]) for part in non_channel_parts(kit))
    return columns


def _number(value):
    return f"{round(value, 9):.9g}"


def device_parameters(kit, family, w, l):
    """Instance parameters of one device line as the kit's cells give them, w and l in um.

    Where the family has a junction length, the drain and source get the cells' rule
    ad = as = w x length and pd = ps = 2 (w + length).
    """
    if kit not in kits.KITS:
        raise MeasureError(f"unknown kit '{kit}'")
    unit = kits.KITS[kit].length_unit
    text = f"w={w}{unit} l={l}{unit}"
    if family.junction_length is not None:
        if unit != "u":
            raise MeasureError(f"kit {kit}: junction geometry needs w and l in metres")
        area = _number(w * family.junction_length) + "p"
        perimeter = _number(2 * (w + family.junction_length)) + "u"
        text += f" ad={area} as={area} pd={perimeter} ps={perimeter}"
    return text


def iv_plan(device_list, family, plan):
    sign = family.polarity
    if plan == "train":
        vgs, vbs = device_list.vgs_training(), device_list.vbs_training()
        vds, vgo = device_list.vds_training(), family.output_vgs
    elif plan == "heldout":
        vgs, vbs = device_list.vgs_heldout(), device_list.vbs_heldout()
        vds, vgo = device_list.vds_heldout(), family.heldout_output_vgs
    else:
        raise MeasureError(f"unknown bias plan {plan}")
    # body bias is reverse: negative for NMOS, positive for PMOS
    return {"vgs": _sweep(vgs, sign), "vbs": _sweep(vbs, -sign), "vds": _sweep(vds, sign), "vgo": _sweep(vgo, sign)}


# what the BSIM3 instance of a wrapped card reports, saved on the check step's card decks; ngspice
# gives both in the device's own frame (positive for a working PMOS as for an NMOS)
CARD_INSTANCE_VALUES = ("vth", "vdsat")


def render_iv(device_list, family, plan, model_lines, kit_instances=True, card_instances=False):
    """The I-V deck of one family and bias plan.

    kit_instances saves what the kit's transistor reports of itself; card_instances saves the
    threshold and saturation voltage of the wrapped card's BSIM3 instance instead.
    """
    if kit_instances and card_instances:
        raise MeasureError("a deck holds either the kit's instances or a card's, not both")
    sweeps = iv_plan(device_list, family, plan)
    names = ["v(g)", "v(b)", "v(d)", "v(g2)", "v(b4)", "v(dlin)", "v(dsat)"]
    for index, _ in enumerate(family.geometries):
        for sweep in (1, 2, 3, 4):
            names.append(f"i(vm{sweep}_{index})")
            if kit_instances:
                path = instance(device_list.kit, f"x{sweep}_{index}", family.device)
                names += [f"@{path}[{value}]" for value in instance_values(device_list.kit)]
            if card_instances:
                path = wrapper.instance_path(f"x{sweep}_{index}")
                names += [f"@{path}[{value}]" for value in CARD_INSTANCE_VALUES]
    saves = [" ".join(names[start:start + 12]) for start in range(0, len(names), 12)]
    parameters = [device_parameters(device_list.kit, family, geometry.w, geometry.l) for geometry in family.geometries]
    template = _environment().get_template("iv_sweeps.sp.j2")
    return template.render(family=family.name, plan=plan, model_lines=model_lines, gmin=device_list.gmin,
                           temperature=device_list.temperature, vds_linear=device_list.vds_linear * family.polarity,
                           vdd=device_list.supply * family.polarity, vbs_max=-device_list.supply * family.polarity,
                           device_parameters=parameters, device=family.device, saves=saves, **sweeps)


def _vector(plot, name):
    key = name.lower()
    for candidate in (key, f"i({key})", f"v({key})"):
        if candidate in plot.vectors:
            return np.real(plot.vectors[candidate])
    raise MeasureError(f"plot '{plot.name}' has no vector {name}")


def iv_frame(result, device_list, family, plan, kit_instances=True, card_instances=False):
    """Long frame of one I-V deck: one row per geometry, sweep and bias point.

    With card_instances the frame gains the columns vth and vdsat as the card's BSIM3 instance
    reports them, in the device's frame.
    """
    sweeps = iv_plan(device_list, family, plan)
    plots = [plot for plot in result.plots if plot.name.lower().startswith("dc transfer")]
    if len(plots) != 2:
        raise MeasureError(f"I-V deck {family.name} {plan} gave {len(plots)} DC plots, expected 2")

    # ngspice does not keep the deck's order of analyses in the raw file, so
    # each plot is told by the source that it sweeps
    by_gate = [plot for plot in plots if np.allclose(plot["v(v-sweep)"], plot["v(g)"])]
    by_drain = [plot for plot in plots if np.allclose(plot["v(v-sweep)"], plot["v(d)"])]
    if len(by_gate) != 1 or len(by_drain) != 1:
        raise MeasureError(f"I-V deck {family.name} {plan}: cannot tell the gate sweep from the drain sweep")
    body_gate, drain_gate = by_gate[0], by_drain[0]
    for plot, first, second in ((body_gate, "vgs", "vbs"), (drain_gate, "vds", "vgo")):
        expected = len(sweeps[first].values) * len(sweeps[second].values)
        if len(plot["v(v-sweep)"]) != expected:
            raise MeasureError(f"I-V deck {family.name} {plan}: {len(plot['v(v-sweep)'])} points in the "
                               f"{first} sweep, expected {expected}")

    sign = family.polarity
    frames = []
    for index, geometry in enumerate(family.geometries):
        for sweep in (1, 2, 3, 4):
            plot = body_gate if sweep in (1, 3) else drain_gate

            # terminal voltages as applied, read back from the run
            if sweep in (1, 3):
                vgs, vbs = plot["v(g)"], plot["v(b)"]
                vds = plot["v(dlin)"] if sweep == 1 else plot["v(dsat)"]
            else:
                vds, vgs = plot["v(d)"], plot["v(g2)"]
                vbs = np.zeros_like(vds) if sweep == 2 else plot["v(b4)"]
            columns = {"family": family.name, "w": geometry.w, "l": geometry.l, "role": geometry.role,
                       "plan": plan, "sweep": sweep, "vgs": np.round(np.real(vgs), 9),
                       "vds": np.round(np.real(vds), 9), "vbs": np.round(np.real(vbs), 9),
                       "id": _vector(plot, f"i(vm{sweep}_{index})")}
            if kit_instances:
                path = instance(device_list.kit, f"x{sweep}_{index}", family.device)
                columns.update(instance_columns(device_list.kit, sign, lambda value: _vector(plot, f"@{path}[{value}]"),
                                                columns["id"]))
            if card_instances:
                path = wrapper.instance_path(f"x{sweep}_{index}")
                columns.update({value: np.real(_vector(plot, f"@{path}[{value}]")) for value in CARD_INSTANCE_VALUES})
            frames.append(pd.DataFrame(columns))
    frame = pd.concat(frames, ignore_index=True)
    frame["set"] = point_sets(frame)
    # the fit sees training points only; tuning points are the proof cells' sizes at training
    # biases, which the design targets look at, so they are judged apart from the held-out ones
    frame["heldout"] = frame["set"] != "training"
    return frame


def point_sets(frame):
    training = frame["role"].isin(device_lists.TRAINING_ROLES)
    tuning = frame["role"].isin(device_lists.TUNING_ROLES)
    trained_bias = frame["plan"] == "train"
    return np.where(training & trained_bias, "training", np.where(tuning & trained_bias, "tuning", "heldout"))


def usable(frame):
    """Points whose channel current is measurable: non-channel current below a tenth of it."""
    for column in ("ids", "non_channel"):
        if column not in frame.columns:
            raise MeasureError(f"the frame has no column {column}; rerun 'muster-card measure'")
        if not pd.api.types.is_numeric_dtype(frame[column]) or not np.all(np.isfinite(frame[column])):
            raise MeasureError(f"column {column} of the frame is not a finite number everywhere")
    if (frame["non_channel"] < 0).any():
        raise MeasureError("column non_channel of the frame holds a negative current")
    channel = frame["ids"].abs()
    return (channel > 0) & (frame["non_channel"] < NON_CHANNEL_SHARE * channel)


def cv_points(device_list, family):
    """Bias points of the C-V deck: gate sweeps at zero and full drain, and the drain junction."""
    sign = family.polarity
    vdd = device_list.supply
    sizes = [family.large, (family.large[0], min(g.l for g in family.geometries)),
             (min(g.w for g in family.geometries), family.large[1])]
    sizes += [(g.w, g.l) for g in family.geometries if g.role in device_lists.TUNING_ROLES + ("corner",)]
    points = []
    for w, l in dict.fromkeys(sizes):
        for vg in np.round(np.arange(-vdd, vdd + 1e-9, 0.1), 6):
            for vd in (0.0, vdd):
                points.append({"w": w, "l": l, "vg": vg * sign, "vd": vd * sign, "vb": 0.0, "drive": "g"})
                points.append({"w": w, "l": l, "vg": vg * sign, "vd": vd * sign, "vb": 0.0, "drive": "d"})
        for vd in (0.0, vdd / 2, vdd):
            points.append({"w": w, "l": l, "vg": 0.0, "vd": vd * sign, "vb": 0.0, "drive": "d"})
    return points


def render_cv(device_list, family, model_lines, points=None):
    points = cv_points(device_list, family) if points is None else points
    parameters = [device_parameters(device_list.kit, family, point["w"], point["l"]) for point in points]
    template = _environment().get_template("cv.sp.j2")
    return template.render(family=family.name, model_lines=model_lines, gmin=device_list.gmin,
                           temperature=device_list.temperature, points=points, device_parameters=parameters,
                           device=family.device, frequency=CV_FREQUENCY)


def cv_frame(result, device_list, family, points=None):
    """Capacitances from the AC currents: Cgg from a gate drive, Cgd and Cbd from a drain drive."""
    plot = result.plot("AC Analysis")
    omega = 2 * np.pi * CV_FREQUENCY
    rows = []
    for index, point in enumerate(cv_points(device_list, family) if points is None else points):
        gate = plot[f"i(vg{index})"][0]
        drain = plot[f"i(vd{index})"][0]
        body = plot[f"i(vb{index})"][0]
        row = {"family": family.name, "w": point["w"], "l": point["l"], "vgs": point["vg"], "vds": point["vd"],
               "vbs": point["vb"], "drive": point["drive"]}
        if point["drive"] == "g":
            row["cgg"] = -gate.imag / omega
        else:
            row["cgd"] = gate.imag / omega
            row["cdd"] = -drain.imag / omega
            row["cbd"] = body.imag / omega
        rows.append(row)
    return pd.DataFrame(rows)


def measure(kit, build=None, device_folder=None):
    """Run every I-V, C-V and scan deck of the kit's device list on the kit models, and the edge deck
    of every binned family; write the frames of each family."""
    build = Path(build or ngspice.BUILD)
    device_list = device_lists.load(kit, device_folder)
    for family in device_list.families.values():
        binning.check_bin_edges(device_list, family)
    model_lines = device_list.model_lines()
    jobs, keys = [], []
    for name, family in device_list.families.items():
        for plan in PLANS:
            jobs.append((render_iv(device_list, family, plan, model_lines), f"iv-{kit}-{name}-{plan}", kit, build))
            keys.append((name, plan))
        jobs.append((render_cv(device_list, family, model_lines), f"cv-{kit}-{name}", kit, build))
        keys.append((name, "cv"))
        if family.binned:
            jobs.append((edge_deck(device_list, family)[0], f"edges-{kit}-{name}", kit, build))
            keys.append((name, "edges"))
        jobs.append((render_scan(device_list, family, model_lines), f"scan-{kit}-{name}", kit, build))
        keys.append((name, "scan"))
    results = ngspice.run_decks(jobs)

    written = {}
    folder = build / "data" / kit
    folder.mkdir(parents=True, exist_ok=True)
    for name, family in device_list.families.items():
        iv = pd.concat([iv_frame(results[keys.index((name, plan))], device_list, family, plan) for plan in PLANS],
                       ignore_index=True)
        cv = cv_frame(results[keys.index((name, "cv"))], device_list, family)
        scan = scan_frame(results[keys.index((name, "scan"))], device_list, family)
        paths = [_write(iv, folder / f"{name}.parquet"), _write(cv, folder / f"{name}.cv.parquet")]
        if family.binned:
            _, edged, pairs = edge_deck(device_list, family)
            edges = edge_table(results[keys.index((name, "edges"))], device_list, edged, pairs)
            paths.append(_write(edges, folder / f"{name}.edges.parquet"))
        paths.append(_write(scan, folder / f"{name}.scan.parquet"))
        written[name] = tuple(paths)
    return written


def _write(frame, path):
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".part-", suffix=".parquet")
    os.close(handle)
    frame.to_parquet(temporary, index=False)
    os.replace(temporary, path)
    return path


def load_edges(kit, family, build=None, device_folder=None):
    device_list = device_lists.load(kit, device_folder)
    if family not in device_list.families:
        raise MeasureError(f"kit {kit} has no measured family {family}")
    if not device_list.families[family].binned:
        raise MeasureError(f"{family} is unbinned (binned = false in {device_list.path}): the kit's models of "
                           f"{device_list.families[family].device} have no bin edges, so there is no bin-edge table")
    path = Path(build or ngspice.BUILD) / "data" / kit / f"{family}.edges.parquet"
    if not path.is_file():
        raise MeasureError(f"no bin-edge table at {path}; run 'muster-card measure {kit}' first")
    return pd.read_parquet(path)


def load(kit, family, build=None):
    folder = Path(build or ngspice.BUILD) / "data" / kit
    iv_path, cv_path = folder / f"{family}.parquet", folder / f"{family}.cv.parquet"
    for path in (iv_path, cv_path):
        if not path.is_file():
            raise MeasureError(f"no measured frame at {path}; run 'muster-card measure {kit}' first")
    return pd.read_parquet(iv_path), pd.read_parquet(cv_path)


# Sizes either side of a bin edge, in um. ngspice hands over to the next bin about 1 nm above
# the model's limit, so the points keep 2 nm clear of the edge on both sides.
EDGE_OFFSETS = ((-0.004, -0.002), (0.002, 0.004))


def edge_geometries(family, edges_l, edges_w):
    """Two sizes on each side of each of the kit's bin edges, at the widest and a narrow width
    and at the longest and the shortest length."""
    if not edges_l and not edges_w:
        raise MeasureError(f"{family.name}: the device list names no bin edge")
    cells = [g.w for g in family.geometries if g.role in device_lists.TUNING_ROLES]
    narrow = min(cells) if cells else min(g.w for g in family.geometries)
    shortest = min(g.l for g in family.geometries)
    groups = []
    for edge in edges_l:
        for w in (family.large[0], narrow):
            groups.append((edge, [[device_lists.Geometry(w, round(edge + offset, 6), "edge") for offset in side]
                                  for side in EDGE_OFFSETS]))
    for edge in edges_w:
        for l in (family.large[1], shortest):
            groups.append((edge, [[device_lists.Geometry(round(edge + offset, 6), l, "edge") for offset in side]
                                  for side in EDGE_OFFSETS]))
    return groups


def _at_edge(x1, current1, x2, current2, edge):
    """log10 of the current extrapolated linearly from two sizes on one side to the edge."""
    y1, y2 = np.log10(np.abs(current1)), np.log10(np.abs(current2))
    return y1 + (y2 - y1) * (edge - x1) / (x2 - x1)


def edge_jumps(frame, groups, region):
    """The kit's own jump across each bin edge, each side extrapolated to the edge: decades below
    threshold and percent above it. frame holds all four sizes of a group at the same biases."""
    if not groups:
        raise MeasureError("no bin edge to measure")
    frame = frame.assign(region=region)
    keep = usable(frame) & (frame["ids"].abs() > 0)
    keys = ["sweep", "vgs", "vds", "vbs"]
    rows = []
    for edge, sides in groups:
        along_length = sides[0][0].w == sides[0][1].w
        size = (lambda geometry: geometry.l) if along_length else (lambda geometry: geometry.w)
        parts = []
        for number, geometry in enumerate(sides[0] + sides[1]):
            part = frame[keep & (frame["w"] == geometry.w) & (frame["l"] == geometry.l)].set_index(keys)
            parts.append(part[["ids", "region"]].add_suffix(f"_{number}"))
        joined = parts[0].join(parts[1:], how="inner")
        if joined.empty:
            raise MeasureError(f"no common usable point across the edge at {edge} um")
        left = _at_edge(size(sides[0][0]), joined["ids_0"], size(sides[0][1]), joined["ids_1"], edge)
        right = _at_edge(size(sides[1][0]), joined["ids_2"], size(sides[1][1]), joined["ids_3"], edge)
        jump = right - left
        regions_all = joined[[f"region_{number}" for number in range(4)]]
        below = (regions_all == "subthreshold").all(axis=1)
        above = (regions_all != "subthreshold").all(axis=1)
        if not below.any() or not above.any():
            raise MeasureError(f"the edge at {edge} um has no common point {'below' if not below.any() else 'above'} "
                               "threshold on both sides")
        fixed = f"W = {sides[0][0].w:g} um" if along_length else f"L = {sides[0][0].l:g} um"
        rows.append({"edge": f"{'L' if along_length else 'W'} = {edge:g} um", "at": fixed,
                     "decades": float(np.abs(jump[below]).max()),
                     "percent": float(np.abs(10 ** jump[above] - 1).max() * 100)})
    return pd.DataFrame(rows)


def edge_deck(device_list, family):
    groups = edge_geometries(family, family.edges_l, family.edges_w)
    edged = dataclasses.replace(family, geometries=[size for _, sides in groups for side in sides for size in side])
    return render_iv(device_list, edged, "train", device_list.model_lines()), edged, groups


def edge_table(result, device_list, edged, pairs):
    """The jump table of an edge deck's run."""
    from .checks import regions
    frame = iv_frame(result, device_list, edged, "train")
    thresholds = regions.thresholds(frame, device_list.supply, device_list.vds_linear)
    return edge_jumps(frame, pairs, regions.classify(frame, thresholds))


# ngspice hands over to the next bin about 1 nm past a model limit; scan sizes keep this far (um)
# from every edge, so that each belongs plainly to one bin
SCAN_CLEARANCE = 0.01
SCAN_PER_BIN = 3
SCAN_CURRENTS = ("on", "linear", "subthreshold")
SCAN_COLUMNS = ("w", "l", "vgs", "vds", "vbs", "id", "ids", "non_channel")
# Sizes along each series of a family whose models have no bins, evenly spaced in ln(size). The
# figure judges every size with two neighbours on each side. SG13G2's PSP currents bend most at the
# wide and long end, where steps even in 1/size leave the sizes furthest apart, and there the local
# cubic reports its own misfit: 0.034 decades at W = 0.55 um with 9 sizes even in 1/W, against
# 0.003 decades with 13 even in ln W.
UNBINNED_SCAN_SIZES = 13


def scan_lines(family):
    """The four series of the size scan as (name, swept size, fixed size): along L at the large and
    the narrowest training width, along W at the large and the minimum training length."""
    lmin, _, wmin, _ = family.fitted_range()
    width, length = family.large
    return [(f"L at W = {width:g} um", "l", width), (f"L at W = {wmin:g} um", "l", wmin),
            (f"W at L = {length:g} um", "w", length), (f"W at L = {lmin:g} um", "w", lmin)]


def _bin_sizes(low, high):
    """Sizes inside one bin, evenly spaced in 1/size and clear of both its ends."""
    inner_low, inner_high = low + SCAN_CLEARANCE, high - SCAN_CLEARANCE
    if inner_high <= inner_low:
        raise MeasureError(f"the bin from {low:g} to {high:g} um is too narrow to scan")
    fractions = np.arange(1, SCAN_PER_BIN + 1) / (SCAN_PER_BIN + 1)
    inverse = 1 / inner_low + fractions * (1 / inner_high - 1 / inner_low)
    sizes = sorted({round(float(size), 3) for size in 1 / inverse})
    if len(sizes) < 2 or sizes[0] < inner_low - 1e-9 or sizes[-1] > inner_high + 1e-9:
        raise MeasureError(f"the bin from {low:g} to {high:g} um does not hold two sizes of 0.001 um "
                           f"{SCAN_CLEARANCE:g} um clear of its ends")
    return sizes


def _unbinned_sizes(low, high):
    """UNBINNED_SCAN_SIZES sizes from low to high, evenly spaced in ln(size)."""
    sizes = sorted({round(float(size), 3) for size in np.geomspace(low, high, UNBINNED_SCAN_SIZES)})
    if len(sizes) != UNBINNED_SCAN_SIZES:
        raise MeasureError(f"the range from {low:g} to {high:g} um does not hold {UNBINNED_SCAN_SIZES} sizes "
                           "0.001 um apart")
    return sizes


def scan_geometries(family, edges_l, edges_w):
    """Sizes of each scan series: both ends of the fitted range and SCAN_PER_BIN sizes inside every
    bin, or UNBINNED_SCAN_SIZES along the series where the kit's models have no bins."""
    lmin, lmax, wmin, wmax = family.fitted_range()
    ranges = {"l": (lmin, lmax, edges_l), "w": (wmin, wmax, edges_w)}
    if not family.binned and (edges_l or edges_w):
        raise MeasureError(f"{family.name} is unbinned, yet the scan was given bin edges")
    series = {}
    for name, swept, fixed in scan_lines(family):
        low, high, edges = ranges[swept]
        outside = [edge for edge in edges if not low < edge < high]
        if outside:
            raise MeasureError(f"{family.name}: bin edges {outside} lie outside the fitted {swept.upper()} "
                               f"range {low:g} to {high:g} um")
        if family.binned:
            bounds = [low] + sorted(edges) + [high]
            sizes = [round(low, 3), round(high, 3)]
            for start, stop in zip(bounds[:-1], bounds[1:]):
                sizes += _bin_sizes(start, stop)
        else:
            sizes = _unbinned_sizes(low, high)
        series[name] = [device_lists.Geometry(fixed, size, "scan") if swept == "l" else
                        device_lists.Geometry(size, fixed, "scan") for size in sorted(set(sizes))]
    return series


def scan_sizes(family):
    """Every size of the scan once, from the device list's bin edges."""
    series = scan_geometries(family, family.edges_l, family.edges_w)
    return list({(geometry.w, geometry.l): geometry for sizes in series.values() for geometry in sizes}.values())


def scan_biases(device_list, family):
    """Signed (Vgs, Vds) of each scan current; Vbs is zero."""
    sign = family.polarity
    vdd, linear = device_list.supply * sign, device_list.vds_linear * sign
    return {"on": (vdd, vdd), "linear": (vdd, linear), "subthreshold": (family.scan_subthreshold_vgs * sign, linear)}


def render_scan(device_list, family, model_lines):
    biases = scan_biases(device_list, family)
    geometries = scan_sizes(family)
    names = ["v(gon)", "v(gsub)", "v(don)", "v(dlin)"]
    for index, _ in enumerate(geometries):
        for copy, _ in enumerate(SCAN_CURRENTS, start=1):
            path = instance(device_list.kit, f"x{copy}_{index}", family.device)
            names += [f"i(vm{copy}_{index})"] + [f"@{path}[{value}]" for value in instance_values(device_list.kit)]
    saves = [" ".join(names[start:start + 12]) for start in range(0, len(names), 12)]
    parameters = [device_parameters(device_list.kit, family, geometry.w, geometry.l) for geometry in geometries]
    template = _environment().get_template("scan.sp.j2")
    return template.render(family=family.name, model_lines=model_lines, gmin=device_list.gmin,
                           temperature=device_list.temperature, vgs_on=biases["on"][0],
                           vgs_subthreshold=biases["subthreshold"][0], vds_on=biases["on"][1],
                           vds_linear=biases["linear"][1], device_parameters=parameters, device=family.device,
                           saves=saves)


def scan_frame(result, device_list, family):
    """One row per size and scan current, usable points only."""
    plot = result.plot("Operating Point")
    gates = {"on": "gon", "linear": "gon", "subthreshold": "gsub"}
    drains = {"on": "don", "linear": "dlin", "subthreshold": "dlin"}
    rows = []
    for index, geometry in enumerate(scan_sizes(family)):
        for copy, current in enumerate(SCAN_CURRENTS, start=1):
            path = instance(device_list.kit, f"x{copy}_{index}", family.device)
            row = {"family": family.name, "w": geometry.w, "l": geometry.l, "current": current,
                   "vgs": round(float(_vector(plot, f"v({gates[current]})")[0]), 9),
                   "vds": round(float(_vector(plot, f"v({drains[current]})")[0]), 9), "vbs": 0.0,
                   "id": float(_vector(plot, f"i(vm{copy}_{index})")[0])}
            columns = instance_columns(device_list.kit, family.polarity,
                                       lambda value: _vector(plot, f"@{path}[{value}]")[:1], row["id"])
            row.update({name: float(values[0]) for name, values in columns.items()})
            rows.append(row)
    frame = pd.DataFrame(rows)
    return frame[usable(frame)].reset_index(drop=True)


def load_scan(kit, family, build=None):
    path = Path(build or ngspice.BUILD) / "data" / kit / f"{family}.scan.parquet"
    if not path.is_file():
        raise MeasureError(f"no size scan at {path}; run 'muster-card measure {kit}' first")
    try:
        frame = pd.read_parquet(path)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path} does not read as a size scan: {error}") from None
    numeric = SCAN_COLUMNS + non_channel_parts(kit)
    missing = [column for column in ("current",) + numeric if column not in frame.columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}; rerun 'muster-card measure {kit}'")
    garbled = [column for column in numeric if not pd.api.types.is_numeric_dtype(frame[column])]
    if garbled:
        raise MeasureError(f"{path}: column {', '.join(garbled)} is not numeric")
    return frame
