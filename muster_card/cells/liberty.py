"""NLDM Liberty from characterisation data, with the header of the kit's shipped library of that corner."""

import argparse
import os
import sys
import tempfile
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

def timing_tables(frame):
    """{(related_pin, pin, edge): (slews, loads, {quantity: array})} at the grid points, slowest side state at each."""
    rows = frame[(frame["where"] == "grid") & frame["quantity"].isin(["delay", "transition", "energy"])]
    found = {}
    for (related, pin, edge), part in rows.groupby(["related_pin", "pin", "edge"], sort=True):
        slews, loads = np.unique(part["slew"]), np.unique(part["load"])
        wide = part.pivot_table(index=["slew", "load", "when", "input_edge"], columns="quantity", values="value", aggfunc="first")
        tables = {quantity: np.full((len(slews), len(loads)), np.nan) for quantity in ("delay", "transition", "energy")}
        for (slew, load), states in wide.groupby(level=["slew", "load"]):
            candidates = [dict(zip(states.columns, values)) for values in states.to_numpy()]
            chosen = characterise.slowest(candidates)
            i, j = np.searchsorted(slews, slew), np.searchsorted(loads, load)
            for quantity in tables:
                tables[quantity][i, j] = chosen[quantity]
        if any(np.isnan(values).any() for values in tables.values()):
            raise LibertyError(f"arc {related} -> {pin} {edge} lacks grid points")
        found[related, pin, edge] = (slews, loads, tables)
    return found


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
        out.attribute("when", _quoted(when))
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
        tree = logic.parse(entry["functions"][output])
        arcs = [(related, edges) for related in cell.inputs
                if (edges := {edge: tables[related, output, edge] for edge in ("rise", "fall") if (related, output, edge) in tables})]
        out.open("pin", _quoted(output))
        out.attribute("direction", "output")
        out.attribute("function", _quoted(f"({entry['functions'][output]})"))
        out.attribute("power_down_function", _quoted(f"(!{power} + {ground})"))
        out.attribute("related_power_pin", _quoted(power))
        out.attribute("related_ground_pin", _quoted(ground))
        heaviest = output_max_capacitance([(edges["rise"][1], edges["rise"][2]["transition"], edges["fall"][2]["transition"])
                                           for _, edges in arcs], limit)
        out.attribute("max_capacitance", _number(heaviest / load_unit))
        for related, edges in arcs:
            if set(edges) != {"rise", "fall"}:
                raise LibertyError(f"{name}: arc {related} -> {output} lacks an output {'rise' if 'rise' not in edges else 'fall'}")
            slews, loads, _ = edges["rise"]
            template = f"{len(slews)}_{len(loads)}"
            sense = logic.timing_sense(sense for _, sense in logic.side_states(tree, cell.inputs, related))
            out.open("timing")
            out.attribute("related_pin", _quoted(related))
            out.attribute("timing_sense", sense)
            out.attribute("timing_type", "combinational")
            for kind, edge, quantity in (("cell_rise", "rise", "delay"), ("cell_fall", "fall", "delay"),
                                         ("rise_transition", "rise", "transition"), ("fall_transition", "fall", "transition")):
                out.table(kind, f"del_1_{template}", slews / time_unit, loads / load_unit, edges[edge][2][quantity] / time_unit)
            out.close()
            out.open("internal_power")
            out.attribute("related_pin", _quoted(related))
            for kind, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                out.table(kind, f"power_outputs_{template}", slews / time_unit, loads / load_unit, edges[edge][2]["energy"] / energy_unit)
            out.close()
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
