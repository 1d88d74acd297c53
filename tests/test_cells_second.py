"""Pin capacitance, leakage, internal energy and switching voltage of the kit cells against decks of our own."""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from muster_card import kits, ngspice
from muster_card.cells import characterise, liberty, logic

KIT = "sky130"
CORNER = characterise.corner_of(KIT, "tt")
SUPPLY = CORNER.voltage
RAILS = {"VPWR": SUPPLY, "VPB": SUPPLY, "VGND": 0.0, "VNB": 0.0}
CELLS = list(characterise.cell_table(KIT)["cell"])
BUILD = Path(os.environ.get("MUSTER_BUILD", "build"))

# The sky130 driver waveform is a straight ramp whose 20% to 80% takes the slew, so we drive a plain
# pulse over slew / 0.6. Each run then lasts as long after its edge as the characteriser's run of
# that point, because internal energy depends on that window: on mux2i_1 a slow tail of the supply
# current adds about 0.027 fJ for each doubling of it.
RAMP_SHARE = 0.6
EDGE_START = 0.1e-9

# Capacitance within 0.5%. The second deck agrees to 0.2% and a factor of 2 lies far outside, but
# rise and fall differ by only 0.01% to 0.12% on the pin we take of every cell, because the charge
# over a whole run is the gate charge between the same two resting states. A swapped edge cannot
# show in this figure.
CAPACITANCE_SHARE = 0.005

# Leakage within 0.1%. Both decks solve the same operating point at gmin 1e-15 and agree to 0.004%.
# We take the state with every input high, which leaks 12 to 140 times the all-low state on every
# cell but buf_1, whose two states leak the same.
LEAKAGE_SHARE = 1e-3

# Energy within 0.5% or 0.05 fJ, whichever is larger. The second deck agrees to 0.03 fJ, rise and
# fall differ by 4.7 fJ or more on every cell, and a factor of 2 moves the smallest figure
# (0.61 fJ) by its own size. A lost C V^2 of the 0.5 fF load would move a rise by 1.6 fJ.
ENERGY_SHARE, ENERGY_FLOOR = 5e-3, 0.05e-15

# Switching voltage within 0.5 mV, one step of the characteriser's sweep. The two arcs of nand2_1
# lie 4 mV apart and the decks agree to a few uV.
SWITCHING_VOLTS = 0.5e-3


# data of a cell

def data_of(name, build=BUILD):
    path = Path(build) / "char" / KIT / "kit" / CORNER.name / f"{name}.parquet"
    if not path.is_file():
        pytest.fail(f"characterisation {path} is missing; the pipeline writes it before the unit tests")
    try:
        frame, meta = characterise.read_frame(path)
    except Exception as error:
        pytest.fail(f"characterisation {path} does not read: {error}")
    return frame, meta


def levels_of(when):
    """{pin: level} of a Liberty condition such as 'A1&!A2'; the empty condition holds no pin."""
    state = {}
    for term in filter(None, when.split("&")):
        name = term[1:] if term.startswith("!") else term
        if not re.fullmatch(r"[A-Za-z_]\w*", name) or name in state:
            raise ValueError(f"condition {when!r} has an unreadable term {term!r}")
        state[name] = 0 if term.startswith("!") else 1
    return state


def when_of(cell, state):
    """The condition of a full input state in the cell's input order, as the characteriser writes it."""
    return logic.when({pin: state[pin] for pin in cell.inputs})


@dataclass
class Plan:
    cell: characterise.Cell
    frame: pd.DataFrame
    meta: dict
    pin: str
    slew: float
    load: float
    leakage_state: dict
    runs: list = field(default_factory=list)
    resting: list = field(default_factory=list)


def plan_of(name, build=BUILD):
    """The input with the most side states in the data (the first such input), at the lightest grid point."""
    frame, meta = data_of(name, build)
    cell = characterise.cell_of(KIT, name)
    charges = frame[(frame["quantity"] == "charge") & (frame["where"] == "grid")]
    lightest = charges[(charges["slew"] == charges["slew"].min()) & (charges["load"] == charges["load"].min())]
    counts = {pin: lightest[lightest["pin"] == pin]["when"].nunique() for pin in cell.inputs}
    pin = max(cell.inputs, key=lambda input_: (counts[input_], -cell.inputs.index(input_)))
    if counts[pin] == 0:
        pytest.fail(f"{name}: its characterisation has no charge at the lightest grid point")
    states = [levels_of(when) for when in dict.fromkeys(lightest[lightest["pin"] == pin]["when"])]

    high = {input_: 1 for input_ in cell.inputs}
    if when_of(cell, high) not in set(frame[frame["quantity"] == "leakage"]["when"]):
        pytest.fail(f"{name}: its characterisation has no leakage at {when_of(cell, high)}")
    plan = Plan(cell, frame, meta, pin, float(lightest["slew"].iloc[0]), float(lightest["load"].iloc[0]), high)

    tree = logic.parse(cell.functions[cell.outputs[0]])
    senses = {logic.when(state): sense for state, sense in logic.side_states(tree, cell.inputs, pin)}
    for state in states:
        if logic.when(state) not in senses:
            pytest.fail(f"{name}: condition {logic.when(state)} of pin {pin} in its characterisation is no side "
                        f"state of {cell.outputs[0]} = {cell.functions[cell.outputs[0]]}")
        for input_edge, opposite in (("rise", "fall"), ("fall", "rise")):
            inverted = senses[logic.when(state)] == "negative"
            plan.runs.append((state, input_edge, opposite if inverted else input_edge))
    plan.resting = list({when_of(cell, full): full for state in states
                         for full in ({**state, pin: 0}, {**state, pin: 1})}.values())
    return plan


# second deck of a cell

def _ports(cell, copy, nodes=None):
    return " ".join((nodes or {}).get(port, f"{port}_{copy}") for port in cell.ports)


def _copy(cell, copy, drives, load=None):
    lines = [f"* copy {copy}"]
    lines += [f"v{port}_{copy} {port}_{copy} 0 {RAILS[port]:g}" for port in cell.ports if port in RAILS]
    lines += [f"v{pin}_{copy} {pin}_{copy} 0 {drives[pin]}" for pin in cell.inputs]
    if load is not None:
        lines += [f"cload_{copy} {output}_{copy} 0 {load:.6e}" for output in cell.outputs]
    lines.append(f"x{copy} {_ports(cell, copy)} {cell.name}")
    return lines


def stop_of(plan):
    """End of the runs: the characteriser's settling time after the edge at this load."""
    loads = plan.meta.get("loads")
    if not loads:
        pytest.fail(f"{plan.cell.name}: its characterisation records no grid loads")
    head = liberty.liberty_header.read_header(kits.get(KIT).liberty(CORNER.liberty))
    longest = float(head.text["default_max_transition"]) * head.scale("time_unit")
    after = characterise.SETTLE + characterise.SETTLE_SLEWS * longest * plan.load / loads[-1]
    return EDGE_START + plan.slew / RAMP_SHARE + after


def second_deck(plan, lines):
    """(deck, {condition: copy} of the leakage states).

    Every transient run and leakage state is a copy of the cell with sources of its own, so one tran
    and one op take them all and no source is altered between runs.
    """
    cell, ramp, stop = plan.cell, plan.slew / RAMP_SHARE, stop_of(plan)
    deck = [f"* {cell.name}: input charge, internal energy and leakage, second simulation", lines,
            f".include {kits.get(KIT).cell_spice()}", f".temp {CORNER.temperature:g}",
            ".option reltol=1e-4 abstol=1e-13 chgtol=1e-16"]

    # transient runs
    measures = []
    for copy, (state, input_edge, _) in enumerate(plan.runs):
        low, high = (0.0, SUPPLY) if input_edge == "rise" else (SUPPLY, 0.0)
        drives = {pin: f"{SUPPLY * level:g}" for pin, level in state.items()}
        drives[plan.pin] = f"pulse({low:g} {high:g} {EDGE_START:.6e} {ramp:.6e} {ramp:.6e} 1 2)"
        deck += _copy(cell, copy, drives, plan.load)
        measures += [f"meas tran charge_{copy} integ i(v{plan.pin}_{copy}) from=0 to={stop:.6e}",
                     f"meas tran power_{copy} integ i(vVPWR_{copy}) from=0 to={stop:.6e}",
                     f"meas tran bias_{copy} integ i(vVPB_{copy}) from=0 to={stop:.6e}",
                     f"meas tran final_{copy} find v({cell.outputs[0]}_{copy}) at={stop:.6e}"]

    # leakage states
    states = [plan.leakage_state] + [state for state in plan.resting if state != plan.leakage_state]
    first = len(plan.runs)
    for offset, state in enumerate(states):
        deck += _copy(cell, first + offset, {pin: f"{SUPPLY * level:g}" for pin, level in state.items()})

    # the transient runs a little past the window, since a measure at its very end can fall outside
    deck += [".control", f"tran 0.5p {stop + 5e-12:.6e} 0 1p", *measures, "destroy all",
             # the characteriser's gmin for leakage, since the default one carries as much as the cell
             "option gmin=1e-15", "op", "write out.raw", "quit", ".endc", ".end"]
    return "\n".join(deck) + "\n", {when_of(cell, state): first + offset for offset, state in enumerate(states)}


def measured(log, name):
    found = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, flags=re.M)
    if not found:
        raise AssertionError(f"ngspice printed no {name}")
    return float(found[1])


def ground_side_leakage(plot, cell, copy):
    """Supply power from the currents of the ground-side and input sources. By Kirchhoff's current law,
    what VPWR and VPB deliver returns through VGND, VNB and the inputs."""
    names = [f"i(v{port}_{copy})".lower() for port in ("VGND", "VNB", *cell.inputs)]
    missing = [name for name in names if name not in plot.vectors]
    if missing:
        raise AssertionError(f"{cell.name}: the operating point has no {', '.join(missing)}")
    return SUPPLY * sum(float(np.real(plot.vectors[name][0])) for name in names)


def second_figures(plan, copies, result):
    """{leakage, charge, energy, final} of the second deck, in SI units."""
    cell, log = plan.cell, result.log
    plot = result.plot("Operating Point")
    leakage = {when: ground_side_leakage(plot, cell, copy) for when, copy in copies.items()}
    figures = {"leakage": leakage[when_of(cell, plan.leakage_state)], "charge": {}, "energy": {}, "final": {}}
    for copy, (state, input_edge, output_edge) in enumerate(plan.runs):
        key = (logic.when(state), input_edge)
        figures["charge"][key] = -measured(log, f"charge_{copy}")
        drawn = -SUPPLY * (measured(log, f"power_{copy}") + measured(log, f"bias_{copy}"))
        resting = (leakage[when_of(cell, {**state, plan.pin: 0})] + leakage[when_of(cell, {**state, plan.pin: 1})]) / 2
        energy = drawn - resting * stop_of(plan)
        if output_edge == "rise":
            energy -= plan.load * SUPPLY ** 2
        figures["energy"][key] = (output_edge, energy)
        figures["final"][key] = measured(log, f"final_{copy}")
    return figures


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    """{cell: (plan, figures)}, or {cell: failure text} for a cell whose data or deck failed."""
    build = tmp_path_factory.mktemp("second")
    lines, _ = characterise.model_lines(KIT, "kit", CORNER, CELLS)
    found, jobs = {}, {}
    for name in CELLS:
        try:
            plan = plan_of(name)
        except pytest.fail.Exception as failure:
            found[name] = str(failure)
            continue
        jobs[name] = (plan, *second_deck(plan, lines))

    def run(name):
        plan, deck, copies = jobs[name]
        return second_figures(plan, copies, ngspice.run_deck(deck, f"second-{name}", kit=KIT, build=build))

    with ThreadPoolExecutor(max_workers=min(len(jobs), ngspice.workers()) or 1) as pool:
        futures = {name: pool.submit(run, name) for name in jobs}
    for name, future in futures.items():
        try:
            found[name] = (jobs[name][0], future.result())
        except (ngspice.NgspiceError, AssertionError) as error:
            found[name] = f"{name}: second simulation failed: {error}"
    return found


def _entry(second, name):
    entry = second[name]
    if isinstance(entry, str):
        pytest.fail(entry)
    return entry


@pytest.mark.kit
@pytest.mark.ngspice
@pytest.mark.parametrize("name", CELLS)
def test_pin_capacitance_against_a_second_simulation(second, name):
    plan, figures = _entry(second, name)
    ours = liberty.pin_capacitance(plan.frame, plan.pin, SUPPLY)
    theirs = tuple(max(abs(charge) for (_, edge), charge in figures["charge"].items() if edge == input_edge) / SUPPLY
                   for input_edge in ("rise", "fall"))
    print(f"{name} {plan.pin}: ours rise {ours[0] * 1e15:.4f} fF, fall {ours[1] * 1e15:.4f} fF; "
          f"second rise {theirs[0] * 1e15:.4f} fF, fall {theirs[1] * 1e15:.4f} fF")
    assert ours == pytest.approx(theirs, rel=CAPACITANCE_SHARE, abs=0)


@pytest.mark.kit
@pytest.mark.ngspice
@pytest.mark.parametrize("name", CELLS)
def test_leakage_against_a_second_simulation(second, name):
    plan, figures = _entry(second, name)
    when = when_of(plan.cell, plan.leakage_state)
    rows = plan.frame[(plan.frame["quantity"] == "leakage") & (plan.frame["when"] == when)]
    assert len(rows) == 1
    ours = float(rows["value"].iloc[0])
    print(f"{name} leakage at {when}: ours {ours * 1e12:.4f} pW, second {figures['leakage'] * 1e12:.4f} pW")
    assert ours == pytest.approx(figures["leakage"], rel=LEAKAGE_SHARE, abs=0)


@pytest.mark.kit
@pytest.mark.ngspice
@pytest.mark.parametrize("name", CELLS)
def test_internal_energy_against_a_second_simulation(second, name):
    plan, figures = _entry(second, name)
    frame = plan.frame
    energies = frame[(frame["quantity"] == "energy") & (frame["where"] == "grid") & (frame["related_pin"] == plan.pin)
                     & (frame["slew"] == plan.slew) & (frame["load"] == plan.load)]
    for (when, input_edge), (output_edge, theirs) in figures["energy"].items():
        rows = energies[(energies["when"] == when) & (energies["input_edge"] == input_edge)]
        assert list(rows["edge"]) == [output_edge]
        ours = float(rows["value"].iloc[0])
        print(f"{name} {plan.pin} {input_edge} ({when or 'no side input'}), output {output_edge}: "
              f"ours {ours * 1e15:.4f} fJ, second {theirs * 1e15:.4f} fJ")
        settled = SUPPLY if output_edge == "rise" else 0.0
        assert figures["final"][when, input_edge] == pytest.approx(settled, abs=0.01 * SUPPLY)
        assert ours == pytest.approx(theirs, rel=ENERGY_SHARE, abs=ENERGY_FLOOR)


# switching voltage of a two-input cell against a plain DC sweep

@pytest.mark.kit
@pytest.mark.ngspice
def test_switching_voltage_against_a_plain_sweep(tmp_path):
    name = "sky130_fd_sc_hd__nand2_1"
    cell = characterise.cell_of(KIT, name)
    lines, _ = characterise.model_lines(KIT, "kit", CORNER, [name])
    supplies = [(port, RAILS[port]) for port in cell.ports if port in RAILS]

    # copy 0 sweeps A with B held high, copy 1 sweeps B with A held high, both from one swept node
    deck = [f"* {name}: switching voltage of both arcs, plain sweep", lines,
            f".include {kits.get(KIT).cell_spice()}", f".temp {CORNER.temperature:g}", ".option reltol=1e-6",
            "vsweep sweep 0 0"]
    for copy, (swept, held) in enumerate((("A", "B"), ("B", "A"))):
        deck += [f"v{port}_{copy} {port}_{copy} 0 {RAILS[port]:g}" for port in cell.ports if port in RAILS]
        deck += [f"v{held}_{copy} {held}_{copy} 0 {SUPPLY:g}", f"x{copy} {_ports(cell, copy, {swept: 'sweep'})} {name}"]
    deck += [".control", f"dc vsweep 0 {SUPPLY:g} 0.2m",
             *(f"meas dc volts_{copy} when v(Y_{copy})={SUPPLY / 2:g} fall=1" for copy in (0, 1)),
             "write out.raw", "quit", ".endc", ".end"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        kit_run = pool.submit(characterise.measure_switching, KIT, "kit", CORNER, cell, lines, supplies, tmp_path,
                              "dc-nand2")
        sweep_run = pool.submit(ngspice.run_deck, "\n".join(deck) + "\n", "switching-sweep", KIT, tmp_path)
        found, result = kit_run.result(), sweep_run.result()

    theirs = {"A": measured(result.log, "volts_0"), "B": measured(result.log, "volts_1")}
    ours = {"A": found[("A", "Y", "B")], "B": found[("B", "Y", "A")]}
    print(f"ours A {ours['A'] * 1e3:.4f} mV, B {ours['B'] * 1e3:.4f} mV; "
          f"sweep A {theirs['A'] * 1e3:.4f} mV, B {theirs['B'] * 1e3:.4f} mV")
    assert ours["A"] == pytest.approx(theirs["A"], abs=SWITCHING_VOLTS)
    assert ours["B"] == pytest.approx(theirs["B"], abs=SWITCHING_VOLTS)


# the test's own readers

def test_a_missing_or_garbled_characterisation_fails_naming_it(tmp_path):
    name = "sky130_fd_sc_hd__nand2_1"
    path = tmp_path / "char" / KIT / "kit" / CORNER.name / f"{name}.parquet"
    with pytest.raises(pytest.fail.Exception, match=re.escape(f"{path} is missing")):
        data_of(name, tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text("not a parquet file\n")
    with pytest.raises(pytest.fail.Exception, match=re.escape(f"{path} does not read")):
        data_of(name, tmp_path)


def test_conditions_read_back_and_garbled_ones_fail():
    assert levels_of("") == {}
    assert levels_of("A1&!A2&B1") == {"A1": 1, "A2": 0, "B1": 1}
    for garbled in ("A&!!B", "A&A", "A&(B)"):
        with pytest.raises(ValueError, match=re.escape(repr(garbled))):
            levels_of(garbled)


def test_a_missing_measurement_fails_naming_it():
    assert measured("charge_0            =  -3.70370e-15 from=  0.00000e+00\n", "charge_0") == -3.7037e-15
    with pytest.raises(AssertionError, match="no charge_1"):
        measured("charge_0 = 1e-15\n", "charge_1")


def _charges(states):
    """An o21ai_1 frame with the charge rows of each (pin, condition) at one point, and its all-high leakage."""
    rows = [{"quantity": "charge", "pin": pin, "related_pin": "Y", "edge": edge, "input_edge": edge, "when": when,
             "slew": 1e-11, "load": 5e-16, "where": "grid", "value": 1e-15}
            for pin, when in states for edge in ("rise", "fall")]
    rows.append({"quantity": "leakage", "pin": "", "related_pin": "", "edge": "", "input_edge": "",
                 "when": "A1&A2&B1", "slew": np.nan, "load": np.nan, "where": "state", "value": 1e-12})
    return pd.DataFrame(rows)


O21AI = "sky130_fd_sc_hd__o21ai_1"


@pytest.mark.kit
@pytest.mark.parametrize("order", [1, -1])
def test_the_input_with_most_side_states_is_taken_in_either_order(tmp_path, order):
    path = tmp_path / "char" / KIT / "kit" / CORNER.name / f"{O21AI}.parquet"
    characterise.write_frame(_charges([("A1", "!A2&B1"), ("B1", "!A1&A2"), ("B1", "A1&!A2")]).iloc[::order], {}, path)
    assert plan_of(O21AI, tmp_path).pin == "B1"
    # a tie goes to the first input
    characterise.write_frame(_charges([("B1", "!A1&A2"), ("A1", "!A2&B1")]).iloc[::order], {}, path)
    assert plan_of(O21AI, tmp_path).pin == "A1"


@pytest.mark.kit
def test_a_condition_that_is_no_side_state_fails(tmp_path):
    path = tmp_path / "char" / KIT / "kit" / CORNER.name / f"{O21AI}.parquet"
    characterise.write_frame(_charges([("A1", "A2&B1")]), {}, path)
    with pytest.raises(pytest.fail.Exception, match="condition A2&B1 of pin A1 .* is no side state"):
        plan_of(O21AI, tmp_path)
    characterise.write_frame(_charges([("A1", "!A2&B1")]).iloc[:-1], {}, path)
    with pytest.raises(pytest.fail.Exception, match="no leakage at A1&A2&B1"):
        plan_of(O21AI, tmp_path)
