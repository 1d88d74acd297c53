"""NLDM Liberty from characterisation data, with the header of the kit's shipped library of that corner."""

import argparse
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kits
from . import characterise, header as liberty_header, lef, leftout, logic

BUILD = Path("build")
# a variant outside these, such as the study of unreleased cards, must never reach a Liberty
WRITTEN = ("card", "kit")
TIMING = ("input_net_transition", "total_output_net_capacitance")
# power templates name the slew either way
POWER = (TIMING, ("input_transition_time", "total_output_net_capacitance"))


class LibertyError(RuntimeError):
    pass


def _number(value):
    return f"{value:.7g}"


def _row(values):
    return ", ".join(_number(value) for value in values)


def _quoted(text):
    return f'"{text}"'


class Writer:
    def __init__(self):
        self.lines, self.depth = [], 0

    def line(self, text):
        self.lines.append("    " * self.depth + text)

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def open(self, kind, name=""):
        self.line(f"{kind} ({name}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, kind, template, slews, loads, values):
        self.open(kind, _quoted(template))
        self.line(f"index_1 ({_quoted(_row(slews))});")
        self.line(f"index_2 ({_quoted(_row(loads))});")
        rows = [_quoted(_row(row)) for row in values]
        self.line("values (" + (", \\\n" + "    " * (self.depth + 1)).join(rows) + ");")
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


# Tables from characterisation data

@dataclass
class ArcTable:
    """One output edge of an arc's states of one sense: the slowest of them at each grid point.

    chosen holds, at each point, the when text of the state that set it, and drawn every state
    that the tables were chosen from.
    """
    slews: np.ndarray
    loads: np.ndarray
    values: dict
    chosen: np.ndarray
    drawn: tuple


def timing_tables(frame):
    """{(related_pin, pin, edge, sense): ArcTable} at the grid points, over the states of that sense.

    The sense of a row is positive when the output moves with its input edge, negative otherwise.
    """
    rows = frame[(frame["where"] == "grid") & frame["quantity"].isin(["delay", "transition", "energy"])]
    rows = rows.assign(sense=np.where(rows["input_edge"] == rows["edge"], "positive", "negative"))
    found = {}
    for (related, pin, edge, sense), part in rows.groupby(["related_pin", "pin", "edge", "sense"], sort=True):
        text = f"arc {related} -> {pin} {edge} ({sense} states)"
        slews, loads = np.unique(part["slew"]), np.unique(part["load"])
        drawn = tuple(sorted(set(part["when"])))
        wide = part.pivot_table(index=["slew", "load", "when", "input_edge"], columns="quantity", values="value", aggfunc="first")
        tables = {quantity: np.full((len(slews), len(loads)), np.nan) for quantity in ("delay", "transition", "energy")}
        chosen = np.full((len(slews), len(loads)), None, dtype=object)
        for (slew, load), states in wide.groupby(level=["slew", "load"]):
            whens = states.index.get_level_values("when")
            missing = sorted(set(drawn) - set(whens))
            if missing:
                raise LibertyError(f"{text} lacks states {', '.join(missing)} at slew {slew:.4g} s, load {load:.4g} F")
            candidates = [dict(zip(states.columns, values), when=when) for values, when in zip(states.to_numpy(), whens)]
            best = characterise.slowest(candidates)
            i, j = np.searchsorted(slews, slew), np.searchsorted(loads, load)
            chosen[i, j] = best["when"]
            for quantity in tables:
                tables[quantity][i, j] = best[quantity]
        if any(np.isnan(values).any() for values in tables.values()):
            raise LibertyError(f"{text} lacks grid points")
        found[related, pin, edge, sense] = ArcTable(slews, loads, tables, chosen, drawn)
    return found


def setters(table):
    """{when: number of grid points} of the states that set an ArcTable, most points first."""
    counts = {}
    for when in table.chosen.flat:
        counts[when] = counts.get(when, 0) + 1
    return dict(sorted(counts.items(), key=lambda item: (-item[1], item[0])))


@dataclass
class TimingGroup:
    related: str
    output: str
    timing_sense: str
    when: str
    edges: dict


def timing_groups(tree, inputs, output, tables):
    """The timing groups of an output, in input order.

    An arc whose side states are all of one sense gives one group with no when. An arc with states
    of both senses gives one group per sense, each conditioned on its own states, so that every
    table is the slowest of exactly the states that its when allows.
    """
    try:
        arcs = logic.arcs(tree, inputs, output)
    except logic.FunctionError as error:
        raise LibertyError(str(error)) from None
    groups, used = [], set()
    for related, states in arcs.items():
        split = logic.sense_conditions(states)
        for sense, (members, condition) in split.items():
            expected = tuple(sorted(logic.when(state) for state in members))
            edges = {}
            for edge in ("rise", "fall"):
                key = (related, output, edge, sense)
                if key not in tables:
                    raise LibertyError(f"arc {related} -> {output} lacks an output {edge} from its {sense} side states")
                if tables[key].drawn != expected:
                    raise LibertyError(f"arc {related} -> {output} {edge} was characterised in states "
                                       f"{', '.join(tables[key].drawn)}, but its {sense} side states are {', '.join(expected)}")
                edges[edge] = tables[key]
                used.add(key)
            groups.append(TimingGroup(related, output, logic.timing_sense([sense]), condition if len(split) > 1 else "", edges))
    extra = sorted(key for key in tables if key[1] == output and key not in used)
    if extra:
        raise LibertyError(f"characterisation holds arcs that the function of {output} does not give: "
                           + ", ".join(f"{related} -> {pin} {edge} ({sense})" for related, pin, edge, sense in extra))
    return groups


def checked_when(text, inputs):
    """The when text, once it parses back to a condition over the cell's inputs."""
    try:
        logic.parse_when(text, inputs)
    except logic.FunctionError as error:
        raise LibertyError(str(error)) from None
    return text


def write_timing_group(out, group, inputs, time_unit, load_unit, energy_unit):
    """The timing and internal_power groups of one TimingGroup."""
    rise, fall = group.edges["rise"], group.edges["fall"]
    slews, loads = rise.slews, rise.loads
    if not (np.array_equal(fall.slews, slews) and np.array_equal(fall.loads, loads)):
        raise LibertyError(f"arc {group.related} -> {group.output} has other grid points on its output rise than on its fall")
    template = f"{len(slews)}_{len(loads)}"
    when = checked_when(group.when, inputs) if group.when else ""
    if when:
        others = [pin for pin in inputs if pin != group.related]
        try:
            allowed = logic.satisfying(logic.parse(when), others)
        except logic.FunctionError as error:
            raise LibertyError(f"when {when!r} of arc {group.related} -> {group.output}: {error}") from None
        drawn = tuple(sorted(logic.when(state) for state in allowed))
        if drawn != rise.drawn or drawn != fall.drawn:
            raise LibertyError(f"when {when!r} of arc {group.related} -> {group.output} allows states "
                               f"{', '.join(drawn)}, not the states of its tables {', '.join(rise.drawn)}")

    out.open("timing")
    out.attribute("related_pin", _quoted(group.related))
    out.attribute("timing_sense", group.timing_sense)
    out.attribute("timing_type", "combinational")
    if when:
        out.attribute("when", _quoted(when))
        out.attribute("sdf_cond", _quoted(when))
    for kind, edge, quantity in (("cell_rise", "rise", "delay"), ("cell_fall", "fall", "delay"),
                                 ("rise_transition", "rise", "transition"), ("fall_transition", "fall", "transition")):
        out.table(kind, f"del_1_{template}", slews / time_unit, loads / load_unit, group.edges[edge].values[quantity] / time_unit)
    out.close()

    out.open("internal_power")
    out.attribute("related_pin", _quoted(group.related))
    if when:
        out.attribute("when", _quoted(when))
    for kind, edge in (("rise_power", "rise"), ("fall_power", "fall")):
        out.table(kind, f"power_outputs_{template}", slews / time_unit, loads / load_unit, group.edges[edge].values["energy"] / energy_unit)
    out.close()


def pin_capacitance(frame, pin, swing):
    """(rise, fall) capacitance of an input: the charge over the swing at the lightest grid point."""
    rows = frame[(frame["quantity"] == "charge") & (frame["pin"] == pin) & (frame["where"] == "grid")]
    if rows.empty:
        raise LibertyError(f"no charge measured on pin {pin}")
    point = rows[(rows["slew"] == rows["slew"].min()) & (rows["load"] == rows["load"].min())]
    found = []
    for edge in ("rise", "fall"):
        values = list(point[point["edge"] == edge]["value"].abs() / swing)
        if not values:
            raise LibertyError(f"no {edge} charge measured on pin {pin}")
        found.append(characterise.greatest(values))
    return tuple(found)


def max_capacitance(loads, rise, fall, limit):
    """The load at which the slower output transition, at the largest slew, reaches the limit (at most the last load)."""
    worst = np.maximum(rise[-1], fall[-1])
    if worst[-1] <= limit:
        return float(loads[-1])
    above = int(np.argmax(worst > limit))
    if above == 0:
        raise LibertyError(f"the output transition exceeds {limit:g} s already at the lightest load")
    share = (limit - worst[above - 1]) / (worst[above] - worst[above - 1])
    return float(loads[above - 1] + share * (loads[above] - loads[above - 1]))


def output_max_capacitance(arcs, limit):
    """The least max_capacitance over an output's arcs, each given as (loads, rise, fall) transition tables."""
    if not arcs:
        raise LibertyError("an output with no arc has no max_capacitance")
    return min(max_capacitance(loads, rise, fall, limit) for loads, rise, fall in arcs)


def heaviest_load(groups, limit):
    """max_capacitance of an output: the least over every timing group of it."""
    return output_max_capacitance([(group.edges["rise"].loads, group.edges["rise"].values["transition"],
                                    group.edges["fall"].values["transition"]) for group in groups], limit)


# Source check

def check_sources(meta, kit, model, corner, cell, release=None):
    """Refuse data that other cards or kit files made, or that another variant, kit or corner made."""
    for key, value in (("kit", kit), ("model", model), ("corner", corner), ("cell", cell)):
        if meta.get(key) != value:
            raise LibertyError(f"characterisation of {cell} is for {key} {meta.get(key)!r}, not {value!r}")
    stored = meta.get("sources", {})
    current = characterise.current_sources(kit, model, corner, [cell], release)
    if stored.get("sha256") != current["sha256"]:
        changed = sorted(name for name in set(stored.get("files", {})) | set(current["files"])
                         if stored.get("files", {}).get(name) != current["files"].get(name))
        what = "released cards" if model == "card" else "kit files"
        raise LibertyError(f"characterisation of {cell} ({model}) was made from other {what} than now: "
                           f"{', '.join(changed) or 'the digest differs'}")


# Writer

def write_liberty(kit, model, corner, cells=None, build=BUILD, release=None, pending=leftout.PENDING):
    if model not in WRITTEN:
        raise LibertyError(f"the {model} variant writes no Liberty, only {' and '.join(WRITTEN)} do")
    build = Path(build)
    table = characterise.cell_table(kit)
    cells = list(table["cell"]) if cells is None else list(cells)

    # cells left out by their rows in the pending list
    left_out = {}
    if model == "card":
        cells, left_out = leftout.card_cells(kit, corner, cells, release, pending)
        if left_out and not cells:
            raise LibertyError(f"every cell of the {kit} card Liberty at {corner} is left out by its row in {pending}: "
                               f"{', '.join(left_out.values())}")

    record = kits.get(kit)
    conditions = characterise.corner_of(kit, corner)
    head = liberty_header.read_header(record.liberty(conditions.liberty))
    time_unit, load_unit = head.scale("time_unit"), head.scale("capacitive_load")
    energy_unit = load_unit * head.scale("voltage_unit") ** 2
    leakage_unit = head.scale("leakage_power_unit")
    swing = conditions.voltage

    data = {}
    for name in cells:
        frame, meta = characterise.read_frame(build / "char" / kit / model / corner / f"{name}.parquet")
        check_sources(meta, kit, model, corner, name, release)
        data[name] = (frame, meta)

    out = Writer()
    digests = sorted({meta["sources"]["sha256"] for _, meta in data.values()})
    out.line(f"/* Written by muster_card.cells.liberty from characterisation data in build/char/{kit}/{model}/{corner}")
    out.line(f"   ({'released cards' if model == 'card' else 'the kit models'}, sources {', '.join(digests)}).")
    if left_out:
        out.line(f"   Left out by their rows in {pending}: {', '.join(sorted(left_out))}.")
    out.line(f"   Units, thresholds, conditions, driver waveform and templates come from {head.name}. */")
    out.open("library", _quoted(f"muster_card_{kit}_{model}_{corner}"))
    _library_header(out, head)

    sizes = sorted({(len(meta["slews"]), len(meta["loads"])) for _, meta in data.values()})
    timing_template = head.template_for("lu_table_template", TIMING)
    power_template = _power_template(head)
    for count_slews, count_loads in sizes:
        for kind, template, stem in (("lu_table_template", timing_template, "del_1"), ("power_lut_template", power_template, "power_outputs")):
            out.open(kind, _quoted(f"{stem}_{count_slews}_{count_loads}"))
            for k, variable in enumerate(template.variables, 1):
                out.attribute(f"variable_{k}", _quoted(variable))
            out.line(f"index_1 ({_quoted(_row(range(1, count_slews + 1)))});")
            out.line(f"index_2 ({_quoted(_row(range(1, count_loads + 1)))});")
            out.close()
    if head.waveform is not None:
        _driver_waveform(out, head)

    for name in cells:
        frame, meta = data[name]
        _cell(out, name, frame, meta, table, kit, head, record, time_unit, load_unit, energy_unit, leakage_unit, swing)
    out.close()

    path = build / "lib" / kit / model / f"{corner}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".part")
    with os.fdopen(handle, "w") as stream:
        stream.write(out.text())
    os.chmod(temporary, 0o644)
    os.replace(temporary, path)
    return path


def _power_template(head):
    for variables in POWER:
        try:
            return head.template_for("power_lut_template", variables)
        except liberty_header.HeaderError:
            continue
    raise LibertyError(f"{head.source}: no power_lut_template over input slew and output load")


def _library_header(out, head):
    out.attribute("delay_model", head.text["delay_model"])
    for name in liberty_header.UNITS:
        out.attribute(name, _quoted(head.attributes[name]))
    value, prefix = head.capacitive_load_unit
    out.line(f"capacitive_load_unit ({_number(value)}, {prefix});")
    for name in liberty_header.THRESHOLDS:
        out.attribute(name, _number(head.thresholds[name]))
    out.attribute("slew_derate_from_library", _number(head.slew_derate))
    for name in ("nom_process", "nom_temperature", "nom_voltage", "default_max_transition"):
        if name in head.text:
            out.attribute(name, _number(float(head.text[name])))
    conditions = head.operating_conditions
    out.attribute("default_operating_conditions", _quoted(conditions["name"]))
    out.open("operating_conditions", _quoted(conditions["name"]))
    for name in ("voltage", "process", "temperature"):
        out.attribute(name, _number(conditions[name]))
    if "tree_type" in conditions:
        out.attribute("tree_type", _quoted(conditions["tree_type"]))
    out.close()
    for name, volts in head.voltage_map:
        out.line(f"voltage_map ({name}, {_number(volts)});")


def _driver_waveform(out, head):
    waveform = head.waveform
    template = head.templates.get(waveform.template)
    if template is None:
        raise LibertyError(f"{head.source}: the driver waveform's template {waveform.template} is missing")
    out.open("lu_table_template", _quoted(template.name))
    for k, variable in enumerate(template.variables, 1):
        out.attribute(f"variable_{k}", _quoted(variable))
    for k, index in enumerate(template.indices, 1):
        out.line(f"index_{k} ({_quoted(_row(index))});")
    out.close()
    out.open("normalized_driver_waveform", _quoted(waveform.template))
    out.line(f"index_1 ({_quoted(_row(waveform.slews))});")
    out.line(f"index_2 ({_quoted(_row(waveform.voltages))});")
    out.attribute("driver_waveform_name", _quoted(waveform.name))
    rows = [_quoted(_row(row)) for row in waveform.times]
    out.line("values (" + (", \\\n" + "    " * (out.depth + 1)).join(rows) + ");")
    out.close()


def _cell(out, name, frame, meta, table, kit, head, record, time_unit, load_unit, energy_unit, leakage_unit, swing):
    entry = table["cell"][name]
    cell = characterise.cell_of(kit, name)
    pg = table["pg_pin"]
    power = next(pin for pin in cell.ports if pg.get(pin, {}).get("type") == "primary_power")
    ground = next(pin for pin in cell.ports if pg.get(pin, {}).get("type") == "primary_ground")

    out.open("cell", _quoted(name))
    out.attribute("area", _number(lef.cell_area(record.lef(), name)))
    if head.waveform is not None and head.waveform.name:
        out.attribute("driver_waveform_rise", _quoted(head.waveform.name))
        out.attribute("driver_waveform_fall", _quoted(head.waveform.name))

    leakage = frame[frame["quantity"] == "leakage"]
    if leakage.empty:
        raise LibertyError(f"{name}: no leakage states in its characterisation")
    out.attribute("cell_leakage_power", _number(leakage["value"].mean() / leakage_unit))
    for when, watts in zip(leakage["when"], leakage["value"]):
        out.open("leakage_power")
        out.attribute("when", _quoted(checked_when(when, cell.inputs)))
        out.attribute("value", _number(watts / leakage_unit))
        out.close()

    for pin in cell.ports:
        if pin not in pg:
            continue
        out.open("pg_pin", _quoted(pin))
        out.attribute("pg_type", pg[pin]["type"])
        out.attribute("voltage_name", _quoted(pin))
        if "bias" in pg[pin]:
            out.attribute("related_bias_pin", _quoted(pg[pin]["bias"]))
        else:
            out.attribute("physical_connection", "device_layer")
        out.close()

    for pin in cell.inputs:
        rise, fall = pin_capacitance(frame, pin, swing)
        out.open("pin", _quoted(pin))
        out.attribute("direction", "input")
        out.attribute("capacitance", _number((rise + fall) / 2 / load_unit))
        out.attribute("rise_capacitance", _number(rise / load_unit))
        out.attribute("fall_capacitance", _number(fall / load_unit))
        out.attribute("max_transition", _number(float(head.text["default_max_transition"])))
        out.attribute("related_power_pin", _quoted(power))
        out.attribute("related_ground_pin", _quoted(ground))
        out.close()

    tables = timing_tables(frame)
    limit = float(head.text["default_max_transition"]) * time_unit
    for output in cell.outputs:
        try:
            groups = timing_groups(logic.parse(entry["functions"][output]), cell.inputs, output, tables)
        except LibertyError as error:
            raise LibertyError(f"{name}: {error}") from None
        out.open("pin", _quoted(output))
        out.attribute("direction", "output")
        out.attribute("function", _quoted(f"({entry['functions'][output]})"))
        out.attribute("power_down_function", _quoted(f"(!{power} + {ground})"))
        out.attribute("related_power_pin", _quoted(power))
        out.attribute("related_ground_pin", _quoted(ground))
        out.attribute("max_capacitance", _number(heaviest_load(groups, limit) / load_unit))
        for group in groups:
            write_timing_group(out, group, cell.inputs, time_unit, load_unit, energy_unit)
        out.close()
    out.close()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m muster_card.cells.liberty")
    parser.add_argument("kit")
    parser.add_argument("model", choices=characterise.MODELS)
    parser.add_argument("corner")
    parser.add_argument("cells", nargs="*", help="default: every cell of the kit's cell table")
    parser.add_argument("--build", default=str(BUILD))
    args = parser.parse_args(argv)
    print(write_liberty(args.kit, args.model, args.corner, args.cells or None, Path(args.build)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
