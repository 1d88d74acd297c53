"""NLDM characterisation of kit cells in ngspice, with the kit's models or with our released cards."""

import argparse
import hashlib
import json
import os
import re
import sys
import tempfile
import time as clock
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np
import pandas as pd
import pyarrow as pa
import pyarrow.parquet as parquet

from .. import kits, ngspice
from ..bsim3.card import parse_value
from ..devices import load as load_device_list
from . import grid, header as liberty_header, logic, waveform, wrapper

BUILD = Path("build")
DECKS = Path(__file__).resolve().parents[2] / "decks"
TABLES = Path(__file__).resolve().parent
MODELS = ("card", "kit", "study")
FORMAT = "1"

# The arc bound that signoff applies (the specification's 5% or 2 ps), and the share of it that we
# allow the interpolation between grid points, so that the cards' own error still fits beside it.
ARC_PERCENT, ARC_FLOOR = 5.0, 2e-12
MIDPOINT_SHARE = 0.4
PASSES = 4

START = 20e-12
SETTLE = 0.5e-9
SETTLE_SLEWS = 8
STEPS = 200


class CharacteriseError(RuntimeError):
    pass


# Cell table

@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    functions: dict
    devices: set
    slews: list
    loads: list


@dataclass
class Corner:
    name: str
    process: str
    temperature: float
    voltage: float
    liberty: str


def cell_table(kit):
    path = TABLES / f"{kit}.toml"
    if not path.is_file():
        raise CharacteriseError(f"kit {kit} has no cell table ({path})")
    return tomllib.loads(path.read_text())


def corner_of(kit, name):
    table = cell_table(kit)
    if name not in table.get("corner", {}):
        raise CharacteriseError(f"kit {kit} has no corner {name} in its cell table")
    entry = table["corner"][name]
    return Corner(name, entry["process"], float(entry["temperature"]), float(entry["voltage"]), entry["liberty"])


def subcircuit(path, name):
    """(ports, device names) of a subcircuit in a SPICE file."""
    ports, devices, inside = None, set(), False
    for line in _statements(path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1] == name
            if inside:
                ports = [word for word in words[2:] if "=" not in word]
        elif inside and words[0].lower() == ".ends":
            return ports, devices
        elif inside and words[0][0].lower() == "x":
            devices.add(next(word for word in reversed(words) if "=" not in word))
    raise CharacteriseError(f"{path} has no subcircuit {name}")


def cell_of(kit, name):
    table = cell_table(kit)
    if name not in table.get("cell", {}):
        raise CharacteriseError(f"cell {name} is not in the {kit} cell table")
    entry = table["cell"][name]
    ports, devices = subcircuit(kits.get(kit).cell_spice(), name)
    functions = dict(entry["functions"])
    inputs = [pin for pin in ports if pin in set().union(*(logic.pins(logic.parse(text)) for text in functions.values()))]
    outputs = [pin for pin in ports if pin in functions]
    for output in outputs:
        try:
            logic.arcs(logic.parse(functions[output]), inputs, output)
        except logic.FunctionError as error:
            raise CharacteriseError(f"{name}: {error}") from None
    power = set(table.get("pg_pin", {}))
    strangers = [pin for pin in ports if pin not in inputs and pin not in outputs and pin not in power]
    if strangers:
        raise CharacteriseError(f"{name}: ports {', '.join(strangers)} are neither pins of its functions nor supplies")
    return Cell(name, ports, inputs, outputs, functions, devices, [float(x) for x in entry["slews"]], [float(x) for x in entry["loads"]])


# Sources of a characterisation

def _digest(files):
    digest = hashlib.sha256()
    for path, value in sorted(files.items()):
        digest.update(f"{path}\0{value}\0".encode())
    return digest.hexdigest()


def model_lines(kit, model, corner, cell_names, release=None):
    """(deck lines, record of the files and their SHA-256) for a variant."""
    record = kits.get(kit)
    netlist = record.cell_spice()
    if model == "kit":
        lines = "\n".join(record.model_lines(corner.process))
        files = ngspice.opened_files(lines, "", {**os.environ, **record.environment()})
        sources = {str(path): wrapper.sha256(path) for path in files}
    elif model == "card":
        families = cell_families(kit, cell_names)
        cards = wrapper.cards_for(kit, families, release)
        lines = wrapper.card_lines(kit, cards)
        sources = {f"card:{family}:{card.path}": card.sha256 for family, card in cards.items()}
    elif model == "study":
        families = cell_families(kit, cell_names)
        cards, released = wrapper.fitted_cards(kit, families, release)
        lines = wrapper.card_lines(kit, cards)
        sources = {f"card:{family}:{card.path}": card.sha256 for family, card in cards.items()}
    else:
        raise CharacteriseError(f"model is {model!r}, not one of {', '.join(MODELS)}")
    sources[str(netlist)] = wrapper.sha256(netlist)
    record = {"model": model, "kit": kit, "files": sources, "sha256": _digest(sources)}
    if model == "study":
        record["cards"] = {family: {"sha256": card.sha256, "released": released[family]}
                           for family, card in cards.items()}
    return lines, record


def cell_families(kit, cell_names):
    table = cell_table(kit)
    devices = set().union(*(subcircuit(kits.get(kit).cell_spice(), name)[1] for name in cell_names))
    unknown = devices - set(table["families"])
    if unknown:
        raise CharacteriseError(f"kit devices {', '.join(sorted(unknown))} have no family in the {kit} cell table")
    return sorted({table["families"][device] for device in devices})


# Device sizes

# A device on an edge of its family's fitted range is taken. The tolerance, in um, is far below
# 1 nm and only absorbs the rounding of the netlist's numbers (0.42u in metres reads back as
# 0.41999999999999993 um).
SIZE_TOLERANCE = 1e-6


@dataclass
class Transistor:
    name: str
    model: str
    w: float
    l: float
    fingers: int

    @property
    def finger_width(self):
        return self.w / self.fingers

    def text(self):
        width = f"w = {self.w:.6g} um"
        if self.fingers > 1:
            width += f" in {self.fingers} fingers of {self.finger_width:.6g} um"
        return f"device {self.name} ({self.model}), {width}, l = {self.l:.6g} um"


def _statements(path):
    """The statements of a SPICE file, continuation lines joined and comment lines left out."""
    statements = []
    for line in Path(path).read_text(errors="replace").splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def _size(value, key, where):
    try:
        return parse_value(value)
    except ValueError:
        raise CharacteriseError(f"{where} has {key}={value}, which is not a number") from None


def _instances(path, name):
    """(instance, model, {parameter: value}, where) of every m and x line of a subcircuit."""
    found, inside = [], False
    for statement in _statements(path):
        words = re.sub(r"\s*=\s*", "=", statement).split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            inside = words[1] == name
            continue
        if not inside:
            continue
        if keyword == ".ends":
            return found
        if keyword[0] not in "mx":
            continue
        model = [word for word in words if "=" not in word][-1]
        values = {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}
        found.append((words[0], model, values, f"{path}: {name} device {words[0]} ({model})"))
    raise CharacteriseError(f"{path} has no subcircuit {name}")


def _transistor(instance, model, values, where, unit):
    """The device in um, unit being um per length unit of the netlist. Fingers are nf (sky130) or
    ng (SG13G2), and the wrapper gives each finger w / fingers."""
    for key in ("w", "l"):
        if key not in values:
            raise CharacteriseError(f"{where} gives no {key}")
    key = "nf" if "nf" in values else "ng"
    fingers = _size(values.get(key, "1"), key, where)
    if fingers < 1 or fingers != int(fingers):
        raise CharacteriseError(f"{where} has {key}={values[key]}, not a whole number of fingers")
    return Transistor(instance, model, _size(values["w"], "w", where) * unit, _size(values["l"], "l", where) * unit,
                      int(fingers))


def model_families(kit):
    """{kit model: Family} of the cell table's families, from the kit's device list."""
    listed = load_device_list(kit)
    found = {}
    for model, family in cell_table(kit).get("families", {}).items():
        if family not in listed.families:
            raise CharacteriseError(f"the {kit} cell table gives {model} the family {family}, "
                                    f"which {listed.path} does not build")
        found[model] = listed.families[family]
    return found


def check_sizes(kit, cell_names, netlist=None, families=None):
    """Refuse the cells if any transistor's length, or width per finger, lies outside its family's
    fitted range.

    The cards carry one size bin over the fitted range, and ngspice extrapolates their binning
    terms past it without a warning, because it ignores LMIN, LMAX, WMIN and WMAX on a model name
    with no numeric suffix. families ({kit model: Family}) defaults to the cell table's.
    """
    netlist = netlist or kits.get(kit).cell_spice()
    families = model_families(kit) if families is None else families
    scale = wrapper.netlist_scale(kit)
    unit = (parse_value(scale) if scale else 1.0) * 1e6
    outside = []
    for name in cell_names:
        for instance, model, values, where in _instances(netlist, name):
            if model not in families:
                raise CharacteriseError(f"{where} maps to no family of kit {kit}")
            device, family = _transistor(instance, model, values, where, unit), families[model]
            lmin, lmax, wmin, wmax = family.fitted_range()
            if (lmin - SIZE_TOLERANCE <= device.l <= lmax + SIZE_TOLERANCE
                    and wmin - SIZE_TOLERANCE <= device.finger_width <= wmax + SIZE_TOLERANCE):
                continue
            outside.append(f"{name} {device.text()}, outside the fitted range of {family.name} "
                           f"(l = {lmin:g} to {lmax:g} um, w = {wmin:g} to {wmax:g} um)")
    if outside:
        raise CharacteriseError("cell devices lie outside their family's fitted range, where ngspice would "
                                "extrapolate the card's binning terms: " + "; ".join(outside))


def current_sources(kit, model, corner_name, cell_names, release=None):
    """The source record that a characterisation made now would carry."""
    return model_lines(kit, model, corner_of(kit, corner_name), cell_names, release)[1]


# Runs

@dataclass
class Run:
    pin: str
    output: str
    state: dict
    input_edge: str
    output_edge: str
    slew: float
    load: float
    where: str
    alters: list = field(default_factory=list)
    step: str = ""
    stop: str = ""
    tmax: str = ""
    stop_seconds: float = 0.0

    @property
    def key(self):
        return (self.pin, self.output, logic.when(self.state), self.input_edge, _round(self.slew), _round(self.load))


def _round(value):
    return float(f"{value:.12g}")


def edge_points(head, slew, edge, low, high):
    """PWL (time, volts) of an input edge at a table slew (in seconds), from the header's driver waveform."""
    unit = head.scale("time_unit")
    if head.waveform is not None:
        times, shares = head.waveform.edge(slew / unit)
        times = times * unit
    else:
        lower = head.thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = head.thresholds[f"slew_upper_threshold_pct_{edge}"]
        times = np.array([0.0, slew * head.slew_derate * 100.0 / (upper - lower)])
        shares = np.array([0.0, 1.0])
    volts = low + shares * (high - low) if edge == "rise" else high - shares * (high - low)
    return times, volts


def _pwl(points):
    return "[ " + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + " ]"


def plan_run(run, cell, head, corner, max_transition, heaviest):
    low, high = 0.0, corner.voltage
    times, volts = edge_points(head, run.slew, run.input_edge, low, high)
    points = [(0.0, volts[0])] + [(START + t, v) for t, v in zip(times, volts)]
    run.alters = [f"alter @vin_{run.pin}[pwl] = {_pwl(points)}"]
    for pin in cell.inputs:
        if pin != run.pin:
            level = high if run.state[pin] else low
            run.alters.append(f"alter @vin_{pin}[pwl] = {_pwl([(0.0, level), (1.0, level)])}")
    for pin in cell.outputs:
        load = run.load if pin == run.output else cell.loads[0] * head.scale("capacitive_load")
        run.alters.append(f"alter cload_{pin} = {load:.6e}")
    stop = START + times[-1] + SETTLE + SETTLE_SLEWS * max_transition * run.load / heaviest
    run.stop_seconds = stop
    run.stop, run.tmax, run.step = f"{stop:.6e}", f"{stop / STEPS:.4e}", f"{stop / STEPS / 10:.4e}"
    return run


def arc_runs(cell, slews, loads, points):
    """Runs for every arc, side state and input edge at each (slew, load, where)."""
    runs = []
    for output in cell.outputs:
        tree = logic.parse(cell.functions[output])
        for pin in cell.inputs:
            for state, sense in logic.side_states(tree, cell.inputs, pin):
                for input_edge in ("rise", "fall"):
                    output_edge = input_edge if sense == "positive" else _other(input_edge)
                    for slew, load, where in points:
                        runs.append(Run(pin, output, state, input_edge, output_edge, slew, load, where))
    return runs


def _other(edge):
    return "fall" if edge == "rise" else "rise"


def grid_points(slews, loads, midpoints="all"):
    points = [(s, l, "grid") for s in slews for l in loads]
    points += [(slew, load, kind) for kind, _, _, slew, load in grid.midpoints(slews, loads, _kinds(midpoints))]
    return points


def _kinds(midpoints):
    if midpoints not in grid.MIDPOINTS:
        raise CharacteriseError(f"midpoints is {midpoints!r}, not one of {', '.join(grid.MIDPOINTS)}")
    return grid.MIDPOINTS[midpoints]


def leakage_states(cell, corner):
    states = []
    for levels in np.ndindex(*(2,) * len(cell.inputs)):
        state = dict(zip(cell.inputs, map(int, levels)))
        alters = [f"alter @vin_{pin}[pwl] = {_pwl([(0.0, corner.voltage * level), (1.0, corner.voltage * level)])}"
                  for pin, level in state.items()]
        states.append({"state": state, "alters": alters})
    return states


def render(cell, model, corner, lines, runs, states, supplies, netlist):
    """The deck text. Supplies at 0 V deliver no energy, so their currents stay out of the raw file."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    probes = [f"v({pin})" for pin in cell.inputs + cell.outputs]
    probes += [f"i(vsup_{pin})" for pin, volts in supplies if volts] + [f"i(vin_{pin})" for pin in cell.inputs]
    return environment.get_template("cell_char.sp.j2").render(
        cell=cell.name, model=model, corner=corner.name, model_lines=lines, netlist=netlist,
        temperature=corner.temperature, supplies=supplies, inputs=cell.inputs, outputs=cell.outputs,
        ports=cell.ports, runs=runs, states=states, probes=" ".join(probes))


# Measurement

def _vector(plot, name, run_text):
    key = name.lower()
    if key in plot.vectors:
        return np.real(plot.vectors[key])
    branch = re.fullmatch(r"i\((\w+)\)", key)
    if branch and f"{branch[1]}#branch" in plot.vectors:
        return np.real(plot.vectors[f"{branch[1]}#branch"])
    raise CharacteriseError(f"{run_text}: the raw file has no vector {name}; it has {', '.join(plot.vectors)}")


def measure_run(plot, run, cell, head, corner, supplies, leakage):
    """{delay, transition, energy, charge} of one transient run, in seconds, joules and coulombs."""
    text = f"{cell.name} {run.pin}->{run.output} {run.input_edge} at slew {run.slew:.4g} s, load {run.load:.4g} F"
    if not plot.name.lower().startswith("transient"):
        raise CharacteriseError(f"{text}: expected a transient plot, found {plot.name}")
    time = _vector(plot, "time", text)
    if time[-1] < run.stop_seconds * 0.9999:
        raise CharacteriseError(f"{text}: run ends at {time[-1]:.4g} s, before its stop time {run.stop_seconds:.4g} s")
    low, high = 0.0, corner.voltage
    source, target = _vector(plot, f"v({run.pin})", text), _vector(plot, f"v({run.output})", text)
    final = high if run.output_edge == "rise" else low
    if not waveform.settled(target, final, high - low):
        raise CharacteriseError(f"{text}: output ends at {target[-1]:.4g} V, not within 1% of {final} V")
    try:
        delay = waveform.delay(time, source, target, run.input_edge, run.output_edge, low, high, head.thresholds)
        transition = waveform.slew(time, target, run.output_edge, low, high, head.thresholds, head.slew_derate)
    except waveform.MeasureError as error:
        raise CharacteriseError(f"{text}: {error}") from None
    drawn = sum(volts * -waveform.charge(time, _vector(plot, f"i(vsup_{pin})", text)) for pin, volts in supplies if volts)
    resting = (leakage[_state_key({**run.state, run.pin: 0})] + leakage[_state_key({**run.state, run.pin: 1})]) / 2
    energy = drawn - resting * (time[-1] - time[0])
    if run.output_edge == "rise":
        energy -= run.load * (high - low) ** 2
    charge = -waveform.charge(time, _vector(plot, f"i(vin_{run.pin})", text))
    return {"delay": delay, "transition": transition, "energy": energy, "charge": charge}


def _state_key(state):
    return tuple(sorted(state.items()))


def measure_leakage(plot, state, supplies):
    if not plot.name.lower().startswith("operating point"):
        raise CharacteriseError(f"leakage state {state}: expected an operating point, found {plot.name}")
    text = f"leakage state {logic.when(state)}"
    return sum(volts * -float(_vector(plot, f"i(vsup_{pin})", text)[0]) for pin, volts in supplies if volts)


# Switching voltage

# input step of the DC sweeps; the crossing is interpolated between steps
DC_STEP = 0.5e-3


@dataclass
class Sweep:
    pin: str
    output: str
    state: dict
    sense: str
    alters: list = field(default_factory=list)


def switching_sweeps(cell):
    """One DC sweep of each arc and side state, the other inputs held at their levels."""
    sweeps = []
    for output in cell.outputs:
        tree = logic.parse(cell.functions[output])
        for pin in cell.inputs:
            for state, sense in logic.side_states(tree, cell.inputs, pin):
                sweeps.append(Sweep(pin, output, state, sense))
    return sweeps


def render_dc(cell, model, corner, lines, sweeps, supplies, netlist):
    for sweep in sweeps:
        sweep.alters = [f"alter @vin_{other}[dc] = {corner.voltage * level:g}" for other, level in sweep.state.items()]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template("cell_dc.sp.j2").render(
        cell=cell.name, model=model, corner=corner.name, model_lines=lines, netlist=netlist,
        temperature=corner.temperature, supplies=supplies, inputs=cell.inputs, ports=cell.ports,
        sweeps=sweeps, voltage=corner.voltage, step=DC_STEP)


def switching_voltage(vin, vout, swing, sense):
    """Input voltage at which the output crosses half the swing; the output must cross exactly once,
    falling for a negative arc and rising for a positive one."""
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    if len(vin) < 2 or len(vin) != len(vout) or not np.all(np.isfinite(vin)) or not np.all(np.isfinite(vout)):
        raise CharacteriseError("a DC sweep is too short, uneven or not a number")
    middle = swing / 2
    before, after = vout[:-1] - middle, vout[1:] - middle
    crossings = int(np.count_nonzero((before < 0) & (after >= 0)) + np.count_nonzero((before > 0) & (after <= 0)))
    if crossings != 1:
        raise CharacteriseError(f"the output crosses {middle:g} V {crossings} times in the DC sweep, not once")
    edge = "fall" if sense == "negative" else "rise"
    try:
        return float(waveform.crossing(vin, vout, middle, edge))
    except waveform.MeasureError as error:
        raise CharacteriseError(f"the output of a {sense} arc does not {edge} through {middle:g} V: {error}") from None


def measure_switching(kit, model, corner, cell, lines, supplies, build, name):
    """{(pin, output, when): switching voltage} of every arc, from one DC deck."""
    sweeps = switching_sweeps(cell)
    deck = render_dc(cell, model, corner, lines, sweeps, supplies, kits.get(kit).cell_spice())
    result = ngspice.run_deck(deck, name=name, kit=kit, build=build)
    if len(result.plots) != len(sweeps):
        raise CharacteriseError(f"{cell.name}: ngspice wrote {len(result.plots)} DC plots, expected {len(sweeps)}")
    found = {}
    for sweep, plot in zip(sweeps, result.plots):
        text = f"{cell.name} {sweep.pin}->{sweep.output} DC sweep"
        found[(sweep.pin, sweep.output, logic.when(sweep.state))] = switching_voltage(
            _vector(plot, f"v({sweep.pin})", text), _vector(plot, f"v({sweep.output})", text), corner.voltage,
            sweep.sense)
    return found


# Reduction over side states

def slowest(candidates):
    """The candidate with the largest delay; candidates are dicts with a 'delay' key."""
    if not candidates:
        raise CharacteriseError("no side state to choose from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate["delay"] > best["delay"]:
            best = candidate
    return best


def greatest(values):
    if not values:
        raise CharacteriseError("no value to choose from")
    best = values[0]
    for value in values[1:]:
        if value > best:
            best = value
    return best


def arc_tables(known, cell, slews, loads, points):
    """{(pin, output, output_edge, sense): {(slew, load): slowest measurement}} over the states and
    input edges of each sense, so that a non-unate arc gives a table per sense as the Liberty does."""
    tables = {}
    for run in arc_runs(cell, slews, loads, points):
        entry = dict(known[run.key], state=logic.when(run.state), input_edge=run.input_edge)
        sense = "positive" if run.input_edge == run.output_edge else "negative"
        tables.setdefault((run.pin, run.output, run.output_edge, sense), {}).setdefault(
            (_round(run.slew), _round(run.load)), []).append(entry)
    return {key: {point: slowest(entries) for point, entries in table.items()} for key, table in tables.items()}


def midpoint_map(tables, slews, loads, midpoints="all"):
    """{(pin, output, output_edge, sense, quantity): {(kind, i, j): share of the bound}} for delay and
    transition."""
    kinds, maps = _kinds(midpoints), {}
    if not kinds:
        return maps
    for key, table in tables.items():
        for quantity in ("delay", "transition"):
            values = np.array([[table[_round(s), _round(l)][quantity] for l in loads] for s in slews])
            measured = {(kind, i, j): table[_round(slew), _round(load)][quantity]
                        for kind, i, j, slew, load in grid.midpoints(slews, loads, kinds)}
            maps[(*key, quantity)] = grid.error_map(slews, loads, values, measured, ARC_PERCENT, ARC_FLOOR, kinds)
    return maps


# Characterisation

def characterise_cell(kit, model, corner_name, name, build=BUILD, release=None, passes=PASSES, start=None,
                      midpoints="centre"):
    """Characterise one cell into build/char/KIT/MODEL/CORNER/CELL.parquet.

    start, a pair of slew and load lists in library units, replaces the cell table's starting grid.
    midpoints is 'centre' (the committed grid and the centre of each of its cells), 'all' (the full
    midpoint map of 'muster-card grid') or 'none'. With no start, the study takes every other slew
    and load of the kit variant's grid, the last of each included, and no midpoint.
    """
    corner = corner_of(kit, corner_name)
    record = kits.get(kit)
    cell = cell_of(kit, name)
    check_sizes(kit, [name])
    _kinds(midpoints)
    if model == "study" and start is None:
        start, passes, midpoints = study_grid(kit, corner_name, name, build), 1, "none"
    if start is not None:
        cell.slews, cell.loads = [float(x) for x in start[0]], [float(x) for x in start[1]]
    head = liberty_header.read_header(record.liberty(corner.liberty))
    lines, sources = model_lines(kit, model, corner, [name], release)
    if abs(head.operating_conditions["voltage"] - corner.voltage) > 1e-9:
        raise CharacteriseError(f"{head.source} is at {head.operating_conditions['voltage']} V, corner {corner.name} at {corner.voltage} V")
    rails = dict(head.voltage_map)
    supplies = []
    for pin in cell.ports:
        if pin in cell_table(kit).get("pg_pin", {}):
            if pin not in rails:
                raise CharacteriseError(f"{head.source} has no voltage_map for {pin}")
            supplies.append((pin, rails[pin]))

    time_unit, load_unit = head.scale("time_unit"), head.scale("capacitive_load")
    slews = [s * time_unit for s in cell.slews]
    loads = [l * load_unit for l in cell.loads]
    try:
        max_transition = float(head.text["default_max_transition"]) * time_unit
    except (KeyError, ValueError):
        raise CharacteriseError(f"{head.source}: default_max_transition is missing or not a number") from None
    heaviest = loads[-1]

    known, leakage, history = {}, None, []
    for attempt in range(passes):
        points = grid_points(slews, loads, midpoints)
        wanted = {run.key: run for run in arc_runs(cell, slews, loads, points) if run.key not in known}
        runs = [plan_run(run, cell, head, corner, max_transition, heaviest) for run in wanted.values()]
        states = leakage_states(cell, corner) if leakage is None else []
        deck = render(cell, model, corner, lines, runs, states, supplies, record.cell_spice())
        began = clock.monotonic()
        result = ngspice.run_deck(deck, name=f"char-{kit}-{model}-{corner.name}-{name}-{attempt}", kit=kit,
                                  build=build)
        seconds = clock.monotonic() - began
        expected = len(runs) + len(states)
        if len(result.plots) != expected:
            raise CharacteriseError(f"{name}: ngspice wrote {len(result.plots)} plots, expected {expected} ({result.raw_path})")
        if leakage is None:
            leakage = {_state_key(state["state"]): measure_leakage(plot, state["state"], supplies)
                       for state, plot in zip(states, result.plots[len(runs):])}
        for run, plot in zip(runs, result.plots):
            known[run.key] = measure_run(plot, run, cell, head, corner, supplies, leakage)

        tables = arc_tables(known, cell, slews, loads, points)
        maps = midpoint_map(tables, slews, loads, midpoints)
        worst = max((max(shares.values()) for shares in maps.values()), default=None)
        history.append({"pass": attempt, "slews": len(slews), "loads": len(loads), "runs": len(runs),
                        "worst_share": worst, "cached": result.cached, "seconds": seconds})
        if worst is None or worst <= MIDPOINT_SHARE or attempt == passes - 1:
            break
        new_slews, new_loads = slews, loads
        for shares in maps.values():
            more_slews, more_loads = grid.refinement(slews, loads, shares, MIDPOINT_SHARE)
            new_slews, new_loads = sorted(set(new_slews) | set(more_slews)), sorted(set(new_loads) | set(more_loads))
        slews, loads = new_slews, new_loads

    switching = measure_switching(kit, model, corner, cell, lines, supplies, build,
                                  f"dc-{kit}-{model}-{corner.name}-{name}")
    frame = _frame(cell, known, leakage, slews, loads, points, switching)
    meta = {"format": FORMAT, "kit": kit, "model": model, "corner": corner.name, "cell": name,
            "sources": sources, "slews": slews, "loads": loads, "passes": history,
            "midpoints": midpoints, "midpoint_share": MIDPOINT_SHARE, "worst_midpoint_share": worst,
            "worst_midpoints": _worst_midpoints(maps), "supplies": supplies,
            "thresholds": head.thresholds, "slew_derate": head.slew_derate, "header": str(head.source)}
    path = build / "char" / kit / model / corner.name / f"{name}.parquet"
    write_frame(frame, meta, path)
    return path


def kit_grid(kit, corner_name, name, build=BUILD):
    """The kit variant's final slews and loads of a cell, in library units."""
    path = Path(build) / "char" / kit / "kit" / corner_name / f"{name}.parquet"
    if not path.is_file():
        raise CharacteriseError(f"the study of {name} needs the kit variant's grid, and {path} is missing; "
                                f"characterise the kit variant first")
    _, meta = read_frame(path)
    return library_grid(kit, corner_name, meta)


def library_grid(kit, corner_name, meta):
    """The slews and loads of a characterisation's metadata, in the library's units."""
    head = liberty_header.read_header(kits.get(kit).liberty(corner_of(kit, corner_name).liberty))
    time_unit, load_unit = head.scale("time_unit"), head.scale("capacitive_load")
    return [_round(s / time_unit) for s in meta["slews"]], [_round(l / load_unit) for l in meta["loads"]]


def study_grid(kit, corner_name, name, build=BUILD):
    """Every other slew and load of the kit variant's grid, the slowest slew and heaviest load included."""
    slews, loads = kit_grid(kit, corner_name, name, build)
    return grid.every_other(slews), grid.every_other(loads)


def _worst_midpoints(maps):
    found = []
    for (pin, output, edge, sense, quantity), shares in maps.items():
        (kind, i, j), share = max(shares.items(), key=lambda item: item[1])
        found.append({"pin": pin, "output": output, "edge": edge, "sense": sense, "quantity": quantity,
                      "kind": kind, "i": i, "j": j, "share": share})
    return found


def _frame(cell, known, leakage, slews, loads, points, switching=None):
    rows = []
    for run in arc_runs(cell, slews, loads, points):
        values = known[run.key]
        for quantity in ("delay", "transition", "energy"):
            rows.append({"quantity": quantity, "pin": run.output, "related_pin": run.pin, "edge": run.output_edge,
                         "input_edge": run.input_edge, "when": logic.when(run.state), "slew": run.slew,
                         "load": run.load, "where": run.where, "value": values[quantity]})
        rows.append({"quantity": "charge", "pin": run.pin, "related_pin": run.output, "edge": run.input_edge,
                     "input_edge": run.input_edge, "when": logic.when(run.state), "slew": run.slew,
                     "load": run.load, "where": run.where, "value": values["charge"]})
    for state, watts in leakage.items():
        rows.append({"quantity": "leakage", "pin": "", "related_pin": "", "edge": "", "input_edge": "",
                     "when": logic.when(dict(state)), "slew": np.nan, "load": np.nan, "where": "state", "value": watts})
    for (pin, output, when), volts in (switching or {}).items():
        rows.append({"quantity": "switching_voltage", "pin": output, "related_pin": pin, "edge": "", "input_edge": "",
                     "when": when, "slew": np.nan, "load": np.nan, "where": "dc", "value": volts})
    return pd.DataFrame(rows)


def write_frame(frame, meta, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    table = pa.Table.from_pandas(frame, preserve_index=False)
    table = table.replace_schema_metadata({**(table.schema.metadata or {}), b"muster_card": json.dumps(meta).encode()})
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".part")
    os.close(handle)
    try:
        parquet.write_table(table, temporary)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)


def read_frame(path):
    """(frame, metadata) of a characterisation file."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"characterisation {path} is missing")
    table = parquet.read_table(path)
    meta = (table.schema.metadata or {}).get(b"muster_card")
    if meta is None:
        raise CharacteriseError(f"characterisation {path} carries no muster_card metadata")
    return table.to_pandas(), json.loads(meta)


def characterise(kit, model, corner, cells, build=BUILD, release=None, workers=None, midpoints="centre",
                 passes=PASSES, starts=None):
    """Characterise cells side by side, one ngspice process per cell and a worker per core; returns
    {cell: (file, seconds)}. The largest cells start first. starts, {cell: (slews, loads)} in library
    units, replaces the cell table's grids."""
    if model not in MODELS:
        raise CharacteriseError(f"model is {model!r}, not one of {', '.join(MODELS)}")
    check_sizes(kit, cells)
    count = max(1, min(len(cells), workers or ngspice.workers()))
    order = sorted(cells, key=lambda name: -_size_of(kit, name))

    def timed(name):
        began = clock.monotonic()
        path = characterise_cell(kit, model, corner, name, Path(build), release, passes=passes,
                                 start=(starts or {}).get(name), midpoints=midpoints)
        return path, clock.monotonic() - began

    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = {name: pool.submit(timed, name) for name in order}
        return {name: futures[name].result() for name in cells}


def _size_of(kit, name):
    """Transient runs of a cell's committed grid with its centres, summed over arcs and input edges."""
    cell = cell_of(kit, name)
    edges = sum(len(logic.side_states(logic.parse(cell.functions[output]), cell.inputs, pin)) * 2
                for output in cell.outputs for pin in cell.inputs)
    count_slews, count_loads = len(cell.slews), len(cell.loads)
    return edges * (count_slews * count_loads + (count_slews - 1) * (count_loads - 1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m muster_card.cells.characterise")
    parser.add_argument("kit")
    parser.add_argument("model", choices=MODELS)
    parser.add_argument("corner")
    parser.add_argument("cells", nargs="*", help="default: every cell of the kit's cell table")
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--workers", type=int)
    parser.add_argument("--midpoints", choices=tuple(grid.MIDPOINTS), default="centre")
    args = parser.parse_args(argv)
    cells = args.cells or list(cell_table(args.kit)["cell"])
    found = characterise(args.kit, args.model, args.corner, cells, Path(args.build), workers=args.workers,
                         midpoints=args.midpoints)
    for path, seconds in found.values():
        print(summary(path, seconds))
    return 0


def summary(path, seconds):
    """One line on a characterisation: its grid, midpoints, passes and time."""
    _, meta = read_frame(path)
    passes = ", ".join(f"{entry['runs']} runs in {entry['seconds']:.1f} s" for entry in meta["passes"])
    worst = meta["worst_midpoint_share"]
    share = "no midpoints" if worst is None else f"{meta['midpoints']} midpoints, worst share {worst:.3f}"
    return (f"{path}: {len(meta['slews'])} slews by {len(meta['loads'])} loads, {share} ({passes}); "
            f"{seconds:.1f} s")


if __name__ == "__main__":
    sys.exit(main())
