"""Output conductance, monotonicity, positivity and subthreshold swing of a fitted card."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import devices, ngspice
from ..bsim3 import card as cards
from ..bsim3 import iv

CARDS = Path("build") / "cards"

# A step of the current counts as growth only when it exceeds the rounding of the current itself.
# Ids passes through some tens of roundings, so its last 64 ulps are noise, and a smaller growth
# could be a flat or falling current. A true step on our grids (3 mV or more) grows the current by
# 1e-4 of itself or more, ten orders above this.
#
# Steps whose currents are both below the same fraction of the largest current of their sweep
# are not judged for monotonicity: summed with that current in any node of a circuit they vanish
# in its rounding. gds is judged at every point, because its sign does not depend on the size of
# the current: a negative CDSCD lets gds fall below zero by about 1.5% of Ids per volt in deep
# subthreshold at full reverse body bias, whatever the difference step.
ROUNDING = 64 * np.finfo(float).eps

# Central difference of the Python model's Ids in Vds. Its rounding, ROUNDING |I| / step, is
# the tolerance below zero that a gds figure is allowed; ngspice's gds is analytic and gets none.
DIFFERENCE_STEP = 1e-3

DENSE_POINTS = 361
NGSPICE_POINTS = 91


class InvariantError(ValueError):
    pass


@dataclass(frozen=True)
class Worst:
    figure: float
    index: tuple
    passed: bool


def _sweeps(voltages, currents, what):
    voltages = np.asarray(voltages, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if voltages.ndim != 1 or voltages.size < 2:
        raise InvariantError(f"{what}: a sweep needs a 1-D grid of two or more voltages")
    if currents.ndim < 1 or currents.shape[-1] != voltages.size:
        raise InvariantError(f"{what}: {voltages.size} voltages against currents of shape {currents.shape}")
    if not np.all(np.isfinite(voltages)) or not np.all(np.isfinite(currents)):
        raise InvariantError(f"{what}: a voltage or current is not finite")
    if not np.all(np.diff(np.abs(voltages)) > 0):
        raise InvariantError(f"{what}: the sweep does not rise in magnitude at every step")
    return voltages, currents


def _judged(currents):
    """Points at or above ROUNDING of the largest current of their sweep (the last axis)."""
    magnitude = np.abs(currents)
    return magnitude >= ROUNDING * magnitude.max(axis=-1, keepdims=True)


def worst_step(voltages, currents) -> Worst:
    """Least growth of |I| from one point of a sweep to the next, relative to the larger of the two.

    The sweep runs along the last axis of currents. A step passes when it grows by more than
    ROUNDING; two zero currents count as no growth. Steps with both ends below the floor of
    _judged are left out.
    """
    _, currents = _sweeps(voltages, currents, "monotonicity")
    magnitude = np.abs(currents)
    judged = _judged(currents)
    judged = judged[..., 1:] | judged[..., :-1]
    larger = np.maximum(magnitude[..., 1:], magnitude[..., :-1])
    growth = np.divide(magnitude[..., 1:] - magnitude[..., :-1], larger,
                       out=np.zeros_like(larger), where=larger > 0)
    growth = np.where(judged, growth, np.inf)
    index = np.unravel_index(np.argmin(growth), growth.shape)
    figure = float(growth[index])
    return Worst(figure, tuple(int(i) for i in index), figure > ROUNDING)


def least_gds(gds, currents, tolerance=0.0) -> Worst:
    """Least output conductance at every point of the sweeps of currents (last axis); it passes when
    it is not below -tolerance (S, per point or one value)."""
    gds = np.asarray(gds, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if gds.size == 0 or gds.shape != currents.shape:
        raise InvariantError(f"gds: values of shape {gds.shape} against currents of shape {currents.shape}")
    try:
        tolerance = np.broadcast_to(np.asarray(tolerance, dtype=float), gds.shape)
    except ValueError:
        raise InvariantError(f"gds: tolerance does not match gds of shape {gds.shape}") from None
    if not (np.all(np.isfinite(gds)) and np.all(np.isfinite(currents)) and np.all(np.isfinite(tolerance))):
        raise InvariantError("gds: a value, current or tolerance is not finite")
    if np.any(tolerance < 0):
        raise InvariantError("gds: a tolerance is negative")
    margin = gds + tolerance
    index = np.unravel_index(np.argmin(margin), margin.shape)
    return Worst(float(gds[index]), tuple(int(i) for i in index), bool(margin[index] >= 0.0))


def ideal_swing(temperature=25.0):
    """kT/q ln 10 in V per decade."""
    return iv.BOLTZMANN_OVER_Q * (temperature + iv.CELSIUS_TO_KELVIN) * np.log(10.0)


def steepest_swing(vgs, currents, judged=None, temperature=25.0) -> Worst:
    """Least subthreshold swing (V per decade) from d(ln |I|)/dVgs between neighbouring points.

    judged marks the points below threshold; a step counts when both its ends are marked. Steps
    where the current does not grow have no swing. It passes when no step is steeper than kT/q ln 10.
    """
    vgs, currents = _sweeps(vgs, currents, "swing")
    if np.any(currents == 0):
        raise InvariantError("swing: a current is zero, so its logarithm is undefined")
    judged = np.ones(currents.shape, dtype=bool) if judged is None else np.asarray(judged, dtype=bool)
    if judged.shape != currents.shape:
        raise InvariantError(f"swing: mask of shape {judged.shape} against currents of shape {currents.shape}")
    slope = np.diff(np.log(np.abs(currents)), axis=-1) / np.diff(np.abs(vgs))
    counted = judged[..., 1:] & judged[..., :-1] & (slope > 0)
    if not np.any(counted):
        raise InvariantError("swing: no step below threshold where the current grows")
    steepest = np.where(counted, slope, -np.inf)
    index = np.unravel_index(np.argmax(steepest), steepest.shape)
    figure = float(np.log(10.0) / steepest[index])
    return Worst(figure, tuple(int(i) for i in index), figure >= ideal_swing(temperature))


@dataclass
class FittedCard:
    kit: str
    family: str
    path: Path
    model: str
    polarity: int
    params: dict
    supply: float
    temperature: float
    gmin: float
    # drawn length and width range in um: lmin, lmax, wmin, wmax
    fitted_range: tuple
    # the cells' sizes (w, l) in um
    tuning: tuple = ()


def load(kit, family, folder=None) -> FittedCard:
    device_list = devices.load(kit)
    if family not in device_list.families:
        raise InvariantError(f"{kit} has no family {family}")
    record = device_list.families[family]
    path = Path(folder or CARDS).resolve() / kit / f"{family}.lib"
    if not path.is_file():
        raise InvariantError(f"{path} is missing; run 'muster-card fit {kit}' first")
    written = cards.read_card(path)
    if written.polarity != record.polarity:
        raise InvariantError(f"{path} is polarity {written.polarity:+d}, the family is {record.polarity:+d}")
    tuning = tuple((g.w, g.l) for g in record.geometries if g.role in devices.TUNING_ROLES)
    return FittedCard(kit, family, path, written.name, record.polarity, written.params,
                      device_list.supply, device_list.temperature, device_list.gmin, record.fitted_range(), tuning)


def sizes(fitted_range, tuning=()):
    """Named (w, l) in metres over the fitted range: its corners, its geometric middle and the cells'
    sizes (w, l in um)."""
    lmin, lmax, wmin, wmax = (value * 1e-6 for value in fitted_range)
    named = {
        "shortest narrowest": (wmin, lmin),
        "shortest widest": (wmax, lmin),
        "middle": (np.sqrt(wmin * wmax), np.sqrt(lmin * lmax)),
        "longest narrowest": (wmin, lmax),
        "largest": (wmax, lmax),
    }
    named.update((f"cell {w:g}/{l:g} um", (w * 1e-6, l * 1e-6)) for w, l in tuning)
    return named


def _device_current(fitted: FittedCard, w, l, vds, vgs, vbs):
    """Channel current and threshold in the device frame, so both are positive for either polarity."""
    p = fitted.polarity
    result = iv.evaluate(fitted.params, p, w, l, p * vds, p * vgs, 0.0, p * vbs, temp=fitted.temperature)
    return p * result.ids, result.vth


def _gds(fitted, w, l, vds, vgs, vbs):
    upper, _ = _device_current(fitted, w, l, vds + DIFFERENCE_STEP, vgs, vbs)
    lower, _ = _device_current(fitted, w, l, vds - DIFFERENCE_STEP, vgs, vbs)
    gds = (upper - lower) / (2 * DIFFERENCE_STEP)
    return gds, ROUNDING * np.maximum(np.abs(upper), np.abs(lower)) / DIFFERENCE_STEP


@dataclass
class Figure:
    worst: Worst
    where: str


@dataclass
class Findings:
    figures: dict = field(default_factory=dict)

    def failures(self):
        return [f"{name}: {figure.worst.figure:.6g} at {figure.where}"
                for name, figure in self.figures.items() if not figure.worst.passed]

    def keep(self, name, worst, where):
        """Hold the worse of this figure and the one held: a failing one first, then the lower."""
        held = self.figures.get(name)
        if held is None or (worst.passed, worst.figure) < (held.worst.passed, held.worst.figure):
            self.figures[name] = Figure(worst, where)


def _bias_label(vds, vgs, vbs):
    return f"Vds {vds:.4g} V, Vgs {vgs:.4g} V, Vbs {vbs:.4g} V"


def python_checks(fitted: FittedCard, named=None) -> Findings:
    """gds, monotonicity and swing of the Python model on dense grids at each named size, {label: (w, l)}
    in metres (sizes() of the fitted range when none are given)."""
    supply = fitted.supply
    findings = Findings()
    sweep = np.linspace(0.0, supply, DENSE_POINTS)
    transfer_vds = np.array([0.05, supply / 2, supply])
    body = np.array([0.0, -supply / 2, -supply])
    for label, (w, l) in (named or sizes(fitted.fitted_range, fitted.tuning)).items():
        # transfer sweeps, axes (vbs, vds, vgs)
        vbs = body[:, None, None]
        vds = transfer_vds[None, :, None]
        vgs = sweep[None, None, :]
        current, vth = _device_current(fitted, w, l, vds, vgs, vbs)
        current = np.broadcast_to(current, (body.size, transfer_vds.size, sweep.size))
        worst = worst_step(sweep, current)
        i, j, k = worst.index
        findings.keep("monotonic in Vgs", worst, f"{label}, {_bias_label(transfer_vds[j], sweep[k + 1], body[i])}")
        gds, tolerance = _gds(fitted, w, l, vds, vgs, vbs)
        worst = least_gds(np.broadcast_to(gds, current.shape), current, np.broadcast_to(tolerance, current.shape))
        i, j, k = worst.index
        findings.keep("gds", worst, f"{label}, {_bias_label(transfer_vds[j], sweep[k], body[i])}")
        below = np.broadcast_to(vgs < vth, current.shape)
        worst = steepest_swing(sweep, current, below, fitted.temperature)
        i, j, k = worst.index
        findings.keep("swing", worst, f"{label}, {_bias_label(transfer_vds[j], sweep[k], body[i])} "
                                      f"to {sweep[k + 1]:.4g} V")

        # output sweeps at gates between threshold and the supply, axes (vbs, gate, vds)
        _, threshold = _device_current(fitted, w, l, 0.05, 0.0, body)
        if np.any(threshold >= supply):
            raise InvariantError(f"{label}: threshold {threshold.max():.4g} V is not below the supply")
        gates = threshold[:, None] + (supply - threshold[:, None]) * np.array([0.25, 0.5, 0.75, 1.0])
        current, _ = _device_current(fitted, w, l, sweep[None, None, :], gates[:, :, None], body[:, None, None])
        worst = worst_step(sweep, current)
        i, j, k = worst.index
        findings.keep("monotonic in Vds", worst, f"{label}, {_bias_label(sweep[k + 1], gates[i, j], body[i])}")
        gds, tolerance = _gds(fitted, w, l, sweep[None, None, :], gates[:, :, None], body[:, None, None])
        worst = least_gds(gds, current, tolerance)
        i, j, k = worst.index
        findings.keep("gds", worst, f"{label}, {_bias_label(sweep[k], gates[i, j], body[i])}")
    return findings


def positivity(fitted: FittedCard) -> Findings:
    """Least of each size quantity at the corners of the fitted range, Vgsteff 0 and Vdd, Vbs 0 and -Vdd."""
    lmin, lmax, wmin, wmax = (value * 1e-6 for value in fitted.fitted_range)
    length = np.array([lmin, lmax])[:, None, None, None]
    width = np.array([wmin, wmax])[None, :, None, None]
    vgsteff = np.array([0.0, fitted.supply])[None, None, :, None]
    vbs = np.array([0.0, -fitted.supply])[None, None, None, :]
    quantities = iv.size_quantities(fitted.params, width, length, fitted.temperature, vgsteff=vgsteff,
                                    vbs=vbs, polarity=fitted.polarity)
    findings = Findings()
    for name in ("leff", "weff", "leff_cv", "weff_cv", "weff_bias", "vsat", "rds"):
        values = np.broadcast_to(np.asarray(quantities[name], dtype=float), (2, 2, 2, 2))
        if not np.all(np.isfinite(values)):
            raise InvariantError(f"{name} is not finite at a corner of the fitted range")
        index = np.unravel_index(np.argmin(values), values.shape)
        least = float(values[index])
        where = (f"L {length.ravel()[index[0]] * 1e6:g} um, W {width.ravel()[index[1]] * 1e6:g} um, "
                 f"Vgsteff {vgsteff.ravel()[index[2]]:g} V, Vbs {vbs.ravel()[index[3]]:g} V")
        findings.keep(name, Worst(least, tuple(int(i) for i in index), least > 0.0), where)
    return findings


def ngspice_sizes(fitted: FittedCard):
    named = sizes(fitted.fitted_range)
    return {label: named[label] for label in ("shortest narrowest", "largest")}


def _instance(index, model, w, l, bulk):
    return [f"vm{index} nd d{index} dc 0",
            f"m{index} d{index} g 0 {bulk} {model} w={w!r} l={l!r}"]


def ngspice_decks(fitted: FittedCard):
    """Transfer and output decks of bare card instances; returns {kind: (deck, instances, outer, inner)}.

    Each instance is (size label, Vbs); voltages are in the device frame and the deck multiplies
    them by the polarity.
    """
    p, supply = fitted.polarity, fitted.supply
    step = supply / (NGSPICE_POINTS - 1)
    inner = np.linspace(0.0, supply, NGSPICE_POINTS)
    # ngspice takes a current as converged within ABSTOL, 1e-12 A by default, and with it returns
    # the 1e-14 A currents at full reverse body bias with either sign; 1e-18 A resolves them
    header = [f".include {fitted.path}", f".temp {fitted.temperature!r}",
              f".options gmin={fitted.gmin!r} abstol=1e-18"]

    instances = []
    lines = [f"* {fitted.kit} {fitted.family} transfer sweeps for the card invariants"] + header
    lines += ["vd nd 0 dc 0", "vg g 0 dc 0", "vb0 b0 0 dc 0", f"vb1 b1 0 dc {-p * supply!r}"]
    for label, (w, l) in ngspice_sizes(fitted).items():
        for bulk, vbs in (("b0", 0.0), ("b1", -supply)):
            instances.append((label, vbs))
            lines += _instance(len(instances), fitted.model, w, l, bulk)
    saves = [f"vm{index}#branch @m{index}[gds]" for index in range(1, len(instances) + 1)]
    lines += [".save " + save for save in saves]
    first = 0.05
    outer = np.linspace(first, supply, 3)
    lines += [f".dc vg 0 {p * supply!r} {p * step!r} vd {p * first!r} {p * supply!r} {p * (supply - first) / 2!r}",
              ".end"]
    transfer = ("\n".join(lines) + "\n", instances, outer, inner)

    threshold = max(float(_device_current(fitted, w, l, 0.05, 0.0, 0.0)[1])
                    for w, l in ngspice_sizes(fitted).values())
    if threshold >= supply:
        raise InvariantError(f"threshold {threshold:.4g} V is not below the supply")
    first = threshold + 0.25 * (supply - threshold)
    outer = np.linspace(first, supply, 3)
    instances = []
    lines = [f"* {fitted.kit} {fitted.family} output sweeps for the card invariants"] + header
    lines += ["vd nd 0 dc 0", "vg g 0 dc 0", "vb0 b0 0 dc 0"]
    for label, (w, l) in ngspice_sizes(fitted).items():
        instances.append((label, 0.0))
        lines += _instance(len(instances), fitted.model, w, l, "b0")
    lines += [f".save vm{index}#branch @m{index}[gds]" for index in range(1, len(instances) + 1)]
    lines += [f".dc vd 0 {p * supply!r} {p * step!r} vg {p * first!r} {p * supply!r} {p * (supply - first) / 2!r}",
              ".end"]
    output = ("\n".join(lines) + "\n", instances, outer, inner)
    return {"transfer": transfer, "output": output}


def _vector(plot, *names):
    for name in names:
        if name.lower() in plot.vectors:
            return np.asarray(plot.vectors[name.lower()], dtype=float).real
    raise InvariantError(f"plot '{plot.name}' has none of {', '.join(names)}")


def read_sweeps(plots, polarity, instances, outer, inner):
    """Device-frame currents and gds of each instance as (outer, inner) arrays from one .dc run."""
    if len(plots) != 1:
        raise InvariantError(f"expected one DC plot, found {len(plots)}")
    plot = plots[0]
    shape = (len(outer), len(inner))
    sweep = _vector(plot, "v(v-sweep)", "v-sweep")
    if sweep.size != outer.size * inner.size or not np.allclose(
            np.abs(sweep), np.tile(inner, outer.size), rtol=0.0, atol=1e-9):
        raise InvariantError(f"the sweep vector of {sweep.size} points is not the expected "
                             f"{outer.size} by {inner.size} grid")
    currents, conductances = [], []
    for index in range(1, len(instances) + 1):
        currents.append(polarity * _vector(plot, f"i(vm{index})", f"vm{index}#branch").reshape(shape))
        conductances.append(_vector(plot, f"@m{index}[gds]").reshape(shape))
    return np.array(currents), np.array(conductances)


def ngspice_checks(fitted: FittedCard, build=None) -> Findings:
    """gds and monotonicity of ngspice on the card, at two sizes, one run per deck."""
    decks = ngspice_decks(fitted)
    kinds = list(decks)
    results = ngspice.run_decks([(decks[kind][0], f"invariants-{fitted.kit}-{fitted.family}-{kind}", None, build)
                                 for kind in kinds])
    findings = Findings()
    for kind, result in zip(kinds, results):
        _, instances, outer, inner = decks[kind]
        currents, gds = read_sweeps(result.plots, fitted.polarity, instances, outer, inner)
        swept, held = ("Vgs", "Vds") if kind == "transfer" else ("Vds", "Vgs")
        worst = worst_step(inner, currents)
        n, i, k = worst.index
        label, vbs = instances[n]
        findings.keep(f"monotonic in {swept}", worst,
                      f"{label}, Vbs {vbs:.4g} V, {held} {outer[i]:.4g} V, {swept} {inner[k + 1]:.4g} V")
        worst = least_gds(gds, currents)
        n, i, k = worst.index
        label, vbs = instances[n]
        findings.keep("gds", worst, f"{label}, Vbs {vbs:.4g} V, {held} {outer[i]:.4g} V, {swept} {inner[k]:.4g} V")
    return findings
