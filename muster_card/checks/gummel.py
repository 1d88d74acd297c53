"""Gummel symmetry of a BSIM3 card and of the kit's own device: Vd = +Vx, Vs = -Vx around zero at a fixed gate
voltage."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from .. import measure, ngspice, raw
from ..bsim3 import card, iv

SPAN = 0.1
STEP = 0.002

# The judged current is Ix = (Id - Is) / 2 from 0 V sources in drain and source. With the body at
# zero one body junction is forward biased by Vx, so the drain current alone carries the
# junctions' even part: Id(-Vx) = Is(Vx) = -Id(Vx) - Ib(Vx). Ix is odd for any symmetric device,
# junctions included, and equals the channel current wherever the junctions are negligible.
#
# Criterion, asymmetry: max |Ix(Vx) + Ix(-Vx)| over max |Ix| at most 1e-9. BSIM3 swaps source and
# drain for Vds < 0, so a symmetric instance is odd to roundoff (about 1e-16 in Python, the
# solver's current roundoff in ngspice); anything near 1e-9 is a broken interchange or an
# asymmetric instance, not numerics.
ASYMMETRY_LIMIT = 1e-9

# Criterion, smoothness: for the first and third differences of Ix, the bend (their own second
# difference, so the fifth and third differences of Ix) where the stencil straddles Vx = 0 may
# be at most twice the largest bend of the three stencils beside it on each side. On a curve
# smooth through zero the bend changes slowly from step to step, so the straddling ones stand
# close to their neighbours. A jump J in the second or fourth derivative of Ix at zero (a kink
# in the first or third derivative) adds about J h^2 or J h^4 to the straddling bends only;
# a limit of 2 fails a kink once it is as large as the smooth bend itself.
ORDERS = (1, 3)
JUMP_LIMIT = 2.0
NEIGHBOURS = 3

# bends below this fraction of max |Ix| are roundoff and carry no shape
ROUNDOFF = 1e-12


class GummelError(ValueError):
    pass


@dataclass(frozen=True)
class Figures:
    asymmetry: float
    jumps: dict

    @property
    def passed(self):
        return self.asymmetry <= ASYMMETRY_LIMIT and all(jump <= JUMP_LIMIT for jump in self.jumps.values())

    def __str__(self):
        jumps = " ".join(f"jump{order} {value:.3g}" for order, value in self.jumps.items())
        return f"{'pass' if self.passed else 'FAIL'} asymmetry {self.asymmetry:.3g} {jumps}"


def grid(span=SPAN, step=STEP):
    above = np.arange(1, int(round(span / step)) + 1) * step
    return np.r_[-above[::-1], 0.0, above]


def _checked(vx, currents):
    vx = np.asarray(vx, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if vx.ndim != 1 or vx.shape != currents.shape:
        raise GummelError(f"{vx.size} voltages against {currents.size} currents")
    least = 2 * (max(ORDERS) + 2 + NEIGHBOURS) + 2
    if vx.size < least:
        raise GummelError(f"{vx.size} points; the figures need at least {least}")
    if not np.all(np.isfinite(vx)) or not np.all(np.isfinite(currents)):
        raise GummelError(f"non-finite voltage or current at Vx = {vx[~np.isfinite(vx + currents)]}")
    steps = np.diff(vx)
    step = steps.mean()
    if not step > 0.0 or np.max(np.abs(steps - step)) > 1e-9 * step:
        raise GummelError("Vx must rise in equal steps")
    if np.max(np.abs(vx + vx[::-1])) > 1e-9 * step:
        raise GummelError(f"Vx runs from {vx[0]:g} to {vx[-1]:g}, not symmetrically about zero")
    largest = np.max(np.abs(currents))
    if not largest > 0.0:
        raise GummelError("the current is zero everywhere")
    return vx, currents, largest


def asymmetry(vx, currents):
    """max |I(Vx) + I(-Vx)| over max |I|."""
    vx, currents, largest = _checked(vx, currents)
    return float(np.max(np.abs(currents + currents[::-1])) / largest)


def jump(vx, currents, order):
    """Largest bend of the order-th difference whose stencil straddles Vx = 0, over the largest
    bend of the NEIGHBOURS stencils beside it on each side."""
    vx, currents, largest = _checked(vx, currents)
    bend = np.diff(currents, order + 2)
    first = np.arange(bend.size)
    straddle = (vx[first] < 0.0) & (vx[first + order + 2] > 0.0)
    inside = np.flatnonzero(straddle)
    beside = np.r_[inside[0] - NEIGHBOURS:inside[0], inside[-1] + 1:inside[-1] + 1 + NEIGHBOURS]
    floor = ROUNDOFF * largest * 2.0 ** (order + 2)
    return float(np.max(np.abs(bend[inside])) / max(np.max(np.abs(bend[beside])), floor))


def figures(vx, currents):
    return Figures(asymmetry(vx, currents), {order: jump(vx, currents, order) for order in ORDERS})


# Python model

def python_current(params, polarity, w, l, vg, vx, temp=25.0, gmin=1e-12):
    """Ix = (Id - Is) / 2 of a bare instance at Vd = +Vx, Vs = -Vx, body at zero; w and l in m."""
    out = iv.evaluate(params, polarity, w, l, vx, vg, -vx, 0.0, temp=temp, gmin=gmin)
    source = -out.ids + np.where(out.reverse, out.isub, 0.0) - out.ibs
    return (out.id - source) / 2.0


def threshold(params, polarity, w, l, temp=25.0):
    """Vth at Vd = Vs = Vb = 0 in the device's frame (positive for a working PMOS)."""
    return float(iv.evaluate(params, polarity, w, l, 0.0, 0.0, 0.0, 0.0, temp=temp).vth)


# ngspice

def deck(path, polarity, cases, vx, temp=25.0, gmin=1e-12):
    """One .op deck with an instance per case (w, l, vg) and Vx; w and l in m."""
    model = card.read_card(path)
    lines = [f"* Gummel symmetry, {'nmos' if polarity > 0 else 'pmos'} {model.name}",
             f".include {Path(path).resolve()}",
             f".temp {temp!r}",
             f".options gmin={gmin!r}"]
    saves = []
    index = 0
    for w, l, vg in cases:
        for value in vx:
            index += 1
            lines += [
                f"vd{index} nd{index} 0 dc {float(value)!r}",
                f"vmd{index} nd{index} d{index} dc 0",
                f"vs{index} ns{index} 0 dc {-float(value)!r}",
                f"vms{index} ns{index} s{index} dc 0",
                f"vg{index} g{index} 0 dc {float(vg)!r}",
                f"m{index} d{index} g{index} s{index} 0 {model.name} w={float(w)!r} l={float(l)!r}",
            ]
            saves += [f"vmd{index}#branch", f"vms{index}#branch"]
    for start in range(0, len(saves), 8):
        lines.append(".save " + " ".join(saves[start:start + 8]))
    lines += [".op", ".end"]
    return "\n".join(lines) + "\n"


def _vector(plot, source):
    for name in (f"i({source})", f"{source}#branch"):
        if name in plot.vectors:
            values = np.asarray(plot.vectors[name])
            if values.shape != (1,) or np.iscomplexobj(values):
                raise GummelError(f"the operating point's current of {source} is not one real value: {values!r}")
            return float(values[0])
    raise GummelError(f"the operating point has no current of {source}")


def ngspice_currents(path, polarity, cases, vx, temp=25.0, gmin=1e-12, build=None):
    """Ix per case, one row per case; the 0 V sources carry the current from outside into each terminal."""
    result = ngspice.run_deck(deck(path, polarity, cases, vx, temp, gmin), f"gummel-{card.read_card(path).name}",
                              build=build)
    return read_currents(result, cases, vx)


# kit

def kit_deck(device_list, family, cases, vx):
    """The same cases on the kit's own device, with the measure decks' library line and instance
    parameters; w and l in m."""
    points = []
    for w, l, vg in cases:
        parameters = measure.device_parameters(device_list.kit, family, round(w * 1e6, 6), round(l * 1e6, 6))
        for value in vx:
            points.append({"vx": repr(float(value)), "vs": repr(0.0 - float(value)), "vg": repr(float(vg)),
                           "parameters": parameters})
    names = [f"i({source}{index})" for index in range(1, len(points) + 1) for source in ("vmd", "vms")]
    saves = [" ".join(names[start:start + 12]) for start in range(0, len(names), 12)]
    template = measure._environment().get_template("gummel.sp.j2")
    return template.render(family=family.name, model_lines=device_list.model_lines(), gmin=device_list.gmin,
                           temperature=device_list.temperature, device=family.device, points=points, saves=saves)


def read_currents(result, cases, vx):
    """Ix per case from a Gummel deck's run, one row per case."""
    try:
        plot = result.plot("Operating Point")
    except raw.RawError as error:
        raise GummelError(f"the Gummel run gave no operating point: {error}") from None
    currents = np.empty((len(cases), len(vx)))
    for row in range(len(cases)):
        for column in range(len(vx)):
            index = row * len(vx) + column + 1
            currents[row, column] = (_vector(plot, f"vmd{index}") - _vector(plot, f"vms{index}")) / 2.0
    return currents


def kit_currents(device_list, family, cases, vx, build=None):
    """Ix of the kit's device per case, all cases in one ngspice run."""
    result = ngspice.run_deck(kit_deck(device_list, family, cases, vx), f"gummel-{device_list.kit}-{family.name}",
                              kit=device_list.kit, build=build)
    return read_currents(result, cases, vx)


# the card and the kit side by side

MODELS = ("card Python", "card ngspice", "kit")
FIGURE_NAMES = {"asymmetry": "asymmetry", "jump1": "jump of the first difference",
                "jump3": "jump of the third difference"}


def cases(device_list, family, params):
    """(w, l, vg) in m and V: the narrowest width at the shortest length and the widest at the
    longest, each at the card's threshold plus 0.3 V and at the supply."""
    shortest_l, longest_l, narrowest_w, widest_w = family.fitted_range()
    found = []
    for w, l in ((narrowest_w * 1e-6, shortest_l * 1e-6), (widest_w * 1e-6, longest_l * 1e-6)):
        vth = threshold(params, family.polarity, w, l, device_list.temperature)
        for drive in (vth + 0.3, device_list.supply):
            found.append((w, l, family.polarity * drive))
    return found


def score(row):
    """The largest of a row's figures over its limit, and that figure's name."""
    shares = {"asymmetry": row["asymmetry"] / ASYMMETRY_LIMIT}
    shares.update({f"jump{order}": row[f"jump{order}"] / JUMP_LIMIT for order in ORDERS})
    name = max(shares, key=shares.get)
    return shares[name], name


def worst(table):
    """The row with the largest score, the first of equal ones, with the figure that sets it."""
    if table.empty:
        raise GummelError("no Gummel figure to pick the worst from")
    scores = [score(row) for _, row in table.iterrows()]
    if not all(np.isfinite(share) for share, _ in scores):
        raise GummelError("a Gummel figure is not a finite number")
    index = int(np.argmax([share for share, _ in scores]))
    row = table.iloc[index]
    name = scores[index][1]
    return {"w_um": float(row["w_um"]), "l_um": float(row["l_um"]), "vg_V": float(row["vg_V"]),
            "model": row["model"], "figure": FIGURE_NAMES[name], "value": float(row[name]),
            "limit": ASYMMETRY_LIMIT if name == "asymmetry" else JUMP_LIMIT, "passed": bool(row["passed"])}


def family_figures(device_list, family, card_path, build=None):
    """The card's figures in Python and ngspice and the kit's own at the same sizes and gate
    voltages, with the worst of the card and of the kit. The figures judge no release."""
    params = card.read_card(card_path).params
    chosen = cases(device_list, family, params)
    vx = grid()
    temperature, gmin = device_list.temperature, device_list.gmin
    spice = ngspice_currents(card_path, family.polarity, chosen, vx, temperature, gmin, build)
    kit = kit_currents(device_list, family, chosen, vx, build)
    rows = []
    for (w, l, vg), card_current, kit_current in zip(chosen, spice, kit):
        python = python_current(params, family.polarity, w, l, vg, vx, temperature, gmin)
        for model, current in zip(MODELS, (python, card_current, kit_current)):
            result = figures(vx, current)
            rows.append({"w_um": round(w * 1e6, 6), "l_um": round(l * 1e6, 6), "vg_V": float(vg), "model": model,
                         "asymmetry": result.asymmetry, **{f"jump{order}": result.jumps[order] for order in ORDERS},
                         "passed": result.passed})
    table = pd.DataFrame(rows)
    is_kit = table["model"] == "kit"
    return {"table": table, "step_V": STEP, "span_V": SPAN, "asymmetry_limit": ASYMMETRY_LIMIT,
            "jump_limit": JUMP_LIMIT, "neighbours": NEIGHBOURS, "card_worst": worst(table[~is_kit]),
            "kit_worst": worst(table[is_kit]), "card_passed": bool(table.loc[~is_kit, "passed"].all()),
            "kit_passed": bool(table.loc[is_kit, "passed"].all())}
