"""Staged local extraction of a BSIM3v3.3 card, in the order of the reference paper."""

import json
import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import lmfit
import numpy as np
import pandas as pd
import scipy.optimize

from . import devices as device_lists
from . import measure, ngspice
from .bsim3 import card as cards
from .bsim3 import iv, params as table, terms
from .checks import physical, regions, release

JOINT = "4a"
JOINT_NAME = "joint pass"
GEOMETRY = "4b"
GEOMETRY_NAME = "geometry terms"

# evaluation count of each stage, past which the stage is reported as stopped at its count
EVALUATIONS = {1: 600, 2: 1000, 3: 800, 4: 600, JOINT: 6000, GEOMETRY: 4800, 5: 240}
OXIDE_STEPS = 40
PASSES = 3

# Stage 4a runs once with plain least squares (p = 2) and then minimising the sum of the p-th
# powers of the ln errors, so that the worst points pull harder. The Lp passes weigh a
# subthreshold point so that one at its bound costs what one at 5% above threshold does.
JOINT_POWERS = (2, 4, 8)

# Stage 4b runs plain and p = 4 passes from the stage 4a card. Its Jacobian takes one model
# evaluation per binned parameter, so its count is of model evaluations, Jacobian columns included.
# With 2,400 evaluations a pass and p = 8 as well, the plain pass was kept on all five families and
# stopped at its count on three, so the p = 8 pass gave way to a longer count.
GEOMETRY_POWERS = (2, 4)

# Forward-difference step of a binned parameter's own Jacobian column, as a fraction of the larger
# magnitude of its range. At 1e-8 the model's rounding shows (VTH0's column off by 1e-5 against a
# central difference), at 1e-6 the curvature does (2e-6).
GEOMETRY_STEP = 1e-7

# design targets at the proof cells' sizes, in percent, as the check step judges them
ON_CURRENT_TARGET = release.DESIGN_TARGETS["on"]
MID_SWING_TARGET = release.DESIGN_TARGETS["mid"]
CGG_TARGET = release.DESIGN_TARGETS["cgg"]
CURRENT_TARGETS = {"on_worst_pct": ON_CURRENT_TARGET, "mid_worst_pct": MID_SWING_TARGET}

CONVERGED = "converged"
STOPPED = "stopped at its count"

# currents below this are left out of the fit: junction leakage and gmin dominate there
CURRENT_FLOOR = 1e-13

# Weight of a subthreshold point's log error against an above-threshold point's. A weight
# of 0.706, at which a point at its bound costs the same on both sides, raised the training
# median above threshold from 3.2% to 4.3% (nfet_01v8) and from 8.6% to 9.9% (hvt PMOS) and
# left the median below threshold where it was, so the fit keeps 0.3.
SUBTHRESHOLD_WEIGHT = 0.3

# In stages 2 and 3 a device that a lower-numbered stage also fits (the large
# device, and the wide short device for the width stage) weighs this much more,
# in every pass. Without it, K3, W0 and the like shift the wide devices by several mV.
ANCHOR_WEIGHT = 3.0

# ln residual of a point where the model current has the wrong sign or none
WRONG_SIGN_PENALTY = 10.0

# a parameter whose positive bounds span more than this ratio is fitted on log10
LOG_SPAN = table.LOG_SPAN

IV_COLUMNS = ("w", "l", "role", "plan", "sweep", "vgs", "vds", "vbs", "id", "ids", "heldout")
CV_COLUMNS = ("w", "l", "vgs", "vds", "vbs", "drive", "cgg", "cgd", "cbd")


class FitError(RuntimeError):
    pass


@dataclass
class StageRecord:
    number: object
    name: str
    passage: int
    parameters: list
    points: int
    evaluations: int
    state: str
    rms: float
    worst: float
    # the large device's training error with the values this stage ends on
    large_above_pct: float = float("nan")
    large_below_decades: float = float("nan")

    def as_dict(self):
        return dict(self.__dict__)


@dataclass
class Fit:
    family: str
    polarity: int
    values: dict
    stages: list = field(default_factory=list)


# input frames

def check_iv_frame(frame, name):
    """Refuse an I-V frame that lacks a column, holds no training point or carries a non-finite value."""
    if not isinstance(frame, pd.DataFrame):
        raise FitError(f"{name}: the I-V data is not a frame")
    missing = [column for column in IV_COLUMNS if column not in frame.columns]
    if missing:
        raise FitError(f"{name}: the I-V frame has no column {', '.join(missing)}; run 'muster-card measure' again")
    numeric = ["w", "l", "sweep", "vgs", "vds", "vbs", "id", "ids"]
    for column in numeric:
        if not pd.api.types.is_numeric_dtype(frame[column]):
            raise FitError(f"{name}: I-V column {column} is not numeric")
        if not np.all(np.isfinite(frame[column].to_numpy(dtype=float))):
            raise FitError(f"{name}: I-V column {column} holds a value that is not finite")
    unknown = sorted(set(frame["sweep"].unique()) - {1, 2, 3, 4})
    if unknown:
        raise FitError(f"{name}: I-V frame holds sweep {unknown[0]}, the plan has sweeps 1 to 4")
    if not pd.api.types.is_bool_dtype(frame["heldout"]):
        raise FitError(f"{name}: I-V column heldout is not true/false")
    if not (~frame["heldout"]).any():
        raise FitError(f"{name}: the I-V frame holds no training point")


def check_cv_frame(frame, name):
    if not isinstance(frame, pd.DataFrame):
        raise FitError(f"{name}: the C-V data is not a frame")
    missing = [column for column in CV_COLUMNS if column not in frame.columns]
    if missing:
        raise FitError(f"{name}: the C-V frame has no column {', '.join(missing)}; run 'muster-card measure' again")
    if frame.empty:
        raise FitError(f"{name}: the C-V frame is empty")
    drives = set(frame["drive"].unique()) - {"g", "d"}
    if drives:
        raise FitError(f"{name}: C-V frame has drive {sorted(drives)[0]!r}, expected g or d")


def load_frames(kit, family, build):
    """The measured I-V and C-V frames of one family, refused with a clear message if missing or garbled."""
    try:
        kit_iv, kit_cv = measure.load(kit, family, build)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None
    except (OSError, ValueError) as error:
        raise FitError(f"{kit} {family}: the measured frames do not read ({error}); "
                       f"run 'muster-card measure {kit}' again") from None
    check_iv_frame(kit_iv, f"{kit} {family}")
    check_cv_frame(kit_cv, f"{kit} {family}")
    return kit_iv, kit_cv


# residuals

def magnitude(frame):
    """Positive copies of the signed terminal voltages and the channel current, for start values only."""
    result = frame.copy()
    for column in ("vgs", "vds", "vbs", "ids"):
        result[column] = frame[column].abs()
    return result


def fit_points(frame):
    """Training points whose channel current is measurable."""
    selected = frame[~frame["heldout"] & measure.usable(frame) & (frame["ids"].abs() > CURRENT_FLOOR)]
    return selected.reset_index(drop=True)


def log_ratio(model, measured):
    """ln(model/measured), with a fixed large residual where the model has the wrong sign or none."""
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    ratio = np.divide(model, measured, out=np.zeros(np.broadcast(model, measured).shape), where=measured != 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        residual = np.where(ratio > 0, np.log(np.where(ratio > 0, ratio, 1.0)), WRONG_SIGN_PENALTY)
    return np.where(np.isfinite(residual), residual, WRONG_SIGN_PENALTY)


def worst(residual):
    """Largest magnitude of a residual vector."""
    residual = np.asarray(residual, dtype=float)
    if residual.size == 0:
        raise FitError("no residual to judge")
    return float(np.max(np.abs(residual)))


def point_arrays(frame, weight):
    return {"w": frame["w"].to_numpy() * 1e-6, "l": frame["l"].to_numpy() * 1e-6,
            "vd": frame["vds"].to_numpy(), "vg": frame["vgs"].to_numpy(), "vb": frame["vbs"].to_numpy(),
            "ids": frame["ids"].to_numpy(), "weight": np.asarray(weight, dtype=float)}


def model_current(values, polarity, data, temperature, gmin):
    result = iv.evaluate(values, polarity, data["w"], data["l"], data["vd"], data["vg"], 0.0, data["vb"],
                         temp=temperature, gmin=gmin)
    return result.ids


# bounded local least squares

class Scaling:
    """Maps a stage's parameters onto lmfit variables of order one.

    A parameter with positive bounds over more than LOG_SPAN is fitted as its log10
    (PSCBE1, PSCBE2, W0, DVT1W); any other is divided by the larger bound magnitude.
    """

    def __init__(self, names, values, polarity, narrowed=None):
        self.names = list(names)
        self.parameters = lmfit.Parameters()
        self.kinds = {}
        for name in self.names:
            lower, upper = table.bounds(name, polarity, narrowed)
            start = float(np.clip(values[name], lower, upper))
            if lower > 0 and upper / lower > LOG_SPAN:
                self.kinds[name] = None
                self.parameters.add(name, value=np.log10(start), min=np.log10(lower), max=np.log10(upper))
            else:
                scale = max(abs(lower), abs(upper))
                self.kinds[name] = scale
                self.parameters.add(name, value=start / scale, min=lower / scale, max=upper / scale)

    def vector(self, parameters):
        return np.array([parameters[name].value for name in self.names])

    def values(self, vector):
        result = {}
        for name, x in zip(self.names, vector):
            scale = self.kinds[name]
            result[name] = float(10.0 ** x) if scale is None else float(x * scale)
        return result


class BestPoint:
    """The trial with the least sum of squares seen so far; the first of equal sums stays."""

    def __init__(self):
        self.cost = np.inf
        self.vector = None
        self.residual = None

    def offer(self, vector, residual):
        cost = float(np.dot(residual, residual))
        if cost < self.cost:
            self.cost, self.vector, self.residual = cost, np.array(vector, dtype=float), np.array(residual)


def mobility_hold(device_list, family, frame, tox):
    """The Hold of the mobility rules at the fit's own field (see checks/physical.py)."""
    least = least_threshold(training_thresholds(device_list, frame))
    return physical.Hold(physical.plan(device_list, family), physical.fit_field(least, tox))


def least_threshold(thresholds):
    """The least threshold magnitude, in V, of a table of regions.thresholds()."""
    found = thresholds[["vth_linear", "vth_saturation"]].abs().to_numpy(dtype=float)
    if found.size == 0 or not np.isfinite(found).any():
        raise FitError("the training sweeps give no threshold")
    return float(np.nanmin(found))


def _held(hold, values):
    return values if hold is None else hold(values)


def least_squares(residual_of, names, values, polarity, max_evaluations, narrowed=None, hold=None, **options):
    """Minimise residual_of(trial values) over names, all else frozen.

    hold, where given, moves every trial card onto the physical rules before the model sees it, and
    the fitted values are held the same way. Returns the fitted values, the evaluation count, the end
    state and the residual there.
    """
    scaling = Scaling(names, values, polarity, narrowed)
    best = BestPoint()

    def residual(parameters):
        vector = scaling.vector(parameters)
        result = np.asarray(residual_of(_held(hold, dict(values, **scaling.values(vector)))), dtype=float)
        best.offer(vector, result)
        return result

    result = lmfit.minimize(residual, scaling.parameters, method="least_squares", max_nfev=max_evaluations,
                            x_scale="jac", **options)
    # lmfit hands back the last trial when it stops on its count, which may be a
    # rejected step or a Jacobian column, so the best trial seen is kept instead
    evaluations = int(result.nfev)
    if getattr(result, "aborted", False) or evaluations >= max_evaluations:
        state = STOPPED
    elif result.success:
        state = CONVERGED
    else:
        state = f"ended: {result.message}"
    fitted = _held(hold, dict(values, **scaling.values(best.vector)))
    return fitted, evaluations, state, best.residual


# stages 1 to 4

def run_stage(values, names, data, polarity, temperature, gmin, number, name, passage, max_evaluations,
              narrowed=None, hold=None):
    """Fit names on data with everything else frozen; return new values and the stage record."""
    def residual(trial):
        return data["weight"] * log_ratio(model_current(trial, polarity, data, temperature, gmin), data["ids"])

    fitted, evaluations, state, final = least_squares(residual, names, values, polarity, max_evaluations, narrowed,
                                                      hold)
    record = StageRecord(number, name, passage, list(names), len(final), evaluations, state,
                         float(np.sqrt(np.mean(final ** 2))), worst(final))
    return fitted, record


def start_values(device_list, family, frame, tox):
    """Start values taken from the large device's low-Vds training sweep."""
    values = table.complete({"tox": tox}, family.polarity)
    large_w, large_l = family.large
    large = magnitude(frame[(frame["w"] == large_w) & (frame["l"] == large_l) & (frame["sweep"] == 1)
                            & ~frame["heldout"]])
    if large.empty:
        raise FitError(f"{family.name}: no low-Vds training sweep of the large device {large_w}/{large_l} um")
    thresholds = []
    for vbs, sweep in large.groupby("vbs"):
        thresholds.append((vbs, regions.max_gm_threshold(sweep["vgs"], sweep["ids"], device_list.vds_linear)))
    thresholds.sort()
    if thresholds[0][0] != 0:
        raise FitError(f"{family.name}: the large device has no sweep at zero body bias")
    vth0 = thresholds[0][1]
    values["vth0"] = family.polarity * vth0

    # body effect from the max-gm thresholds against sqrt(phis + |vbs|)
    phis = 0.85
    body = np.array([np.sqrt(phis + vbs) - np.sqrt(phis) for vbs, _ in thresholds])
    shift = np.array([vth - vth0 for _, vth in thresholds])
    if body[-1] > 0:
        values["k1"] = float(np.clip(np.dot(body, shift) / np.dot(body, body),
                                     *table.bounds("k1", 1, family.bounds)))

    # low-field mobility from the gm peak at zero body bias
    zero = large[large["vbs"] == 0].sort_values("vgs")
    gm = np.gradient(zero["ids"].to_numpy(), zero["vgs"].to_numpy())
    cox = 3.9 * 8.854e-12 / tox
    u0 = gm.max() * large_l / (cox * large_w * device_list.vds_linear) * 1.1
    values["u0"] = float(np.clip(u0, *table.bounds("u0", family.polarity, family.bounds)))
    return values


def stage_data(family, points, number):
    """Training points of one stage and their weights, by the devices and sweeps that highlight its parameters.

    Stage 3 also sees the wide device at minimum length, the wide end of the
    minimum-length width series; without it the narrow-short terms are free to
    move the short-channel fit. Stage 4 also sees sweep 3 above threshold, because the
    output-resistance terms set the saturation current at Vdd, which sweeps 2 and 4
    reach only at their few gate voltages. Below threshold the drain dependence is
    DIBL, which stage 2 fits. Stage 4a sees every training point, and the large device
    keeps its anchor weight there, as in stage 2.
    """
    roles, sweep = points["role"], points["sweep"]
    large_w, large_l = family.large
    large = (points["w"] == large_w) & (points["l"] == large_l)
    shortest = points.loc[roles == "corner", "l"].min() if (roles == "corner").any() else None
    wide_short = (roles == "length") & (points["l"] == shortest)
    if number == 1:
        chosen = large & (sweep == 1)
        anchor = np.zeros(len(points), dtype=bool)
    elif number == 2:
        chosen = roles.isin(["large", "length"]) & sweep.isin([1, 3])
        anchor = large
    elif number == 3:
        chosen = ((roles.isin(["large", "width", "corner", "minimum_length", "minimum_width"]) | wide_short)
                  & sweep.isin([1, 3]))
        anchor = large | wide_short
    elif number == 4:
        chosen = sweep.isin([2, 4]) | ((sweep == 3) & (points["region"] != "subthreshold"))
        anchor = np.zeros(len(points), dtype=bool)
    elif number == JOINT:
        chosen = np.ones(len(points), dtype=bool)
        anchor = large
    else:
        raise FitError(f"stage {number} has no I-V data")
    weight = np.where(points["region"] == "subthreshold", SUBTHRESHOLD_WEIGHT, 1.0)
    weight = weight * np.where(anchor, ANCHOR_WEIGHT, 1.0)
    chosen = np.asarray(chosen)
    return points[chosen].reset_index(drop=True), weight[chosen]


def training_thresholds(device_list, frame):
    training = frame[~frame["heldout"]]
    return regions.thresholds(training, device_list.supply, device_list.vds_linear)


def large_errors(family, points, values, temperature, gmin):
    """Worst error of the large device's training points: percent above threshold, decades below."""
    large_w, large_l = family.large
    chosen = points[(points["w"] == large_w) & (points["l"] == large_l)]
    if chosen.empty:
        raise FitError(f"{family.name}: no training point of the large device {large_w}/{large_l} um")
    ratio, below, decades = card_ratio(values, family.polarity, chosen, temperature, gmin)
    if below.all() or not below.any():
        raise FitError(f"{family.name}: the large device needs training points above and below threshold")
    return worst((ratio[~below] - 1.0) * 100), worst(decades[below])


def card_ratio(values, polarity, frame, temperature, gmin):
    """The card's current over the kit's at each point of frame, the subthreshold mask, and the
    error in decades (infinite where the card has the wrong sign or none)."""
    data = point_arrays(frame, np.ones(len(frame)))
    ratio = model_current(values, polarity, data, temperature, gmin) / data["ids"]
    below = (frame["region"] == "subthreshold").to_numpy()
    with np.errstate(divide="ignore", invalid="ignore"):
        decades = np.where(ratio > 0, np.abs(np.log10(np.where(ratio > 0, ratio, 1.0))), np.inf)
    return ratio, below, decades


def powered(residual, power):
    """Residual whose sum of squares is the sum of |residual|^power: each element keeps its sign."""
    residual = np.asarray(residual, dtype=float)
    return residual * np.abs(residual) ** ((power - 2) / 2)


def joint_pass(values, data, polarity, temperature, gmin, max_evaluations, power=2, passage=1, narrowed=None,
               hold=None):
    """Stage 4a: one local pass over every stage 1 to 4 parameter from the staged values.

    The pass minimises the sum of |weighted ln error|^power. It ends on the better of its start
    and its end by that sum, and hands back the very start values when the start is not beaten.
    """
    if power < 2:
        raise FitError(f"the joint pass takes a power of 2 or more, not {power}")
    names = [name for number in (1, 2, 3, 4) for name in table.stage_parameters(number)]
    base = np.asarray(data["weight"], dtype=float)

    def errors(trial):
        return base * log_ratio(model_current(trial, polarity, data, temperature, gmin), data["ids"])

    def objective(residual):
        return float(np.sum(np.abs(residual) ** power))

    start = errors(values)
    fitted, evaluations, state, _ = least_squares(lambda trial: powered(errors(trial), power), names, values,
                                                  polarity, max_evaluations, narrowed, hold)
    end = errors(fitted)
    kept = "end"
    if not objective(end) < objective(start):
        fitted, end, kept = values, start, "start"
    label = "plain" if power == 2 else f"Lp, p = {power:g}"
    record = StageRecord(JOINT, f"{JOINT_NAME}, {label}, keeps its {kept}", passage, names, len(end), evaluations,
                         state, float(np.sqrt(np.mean(end ** 2))), worst(end))
    return fitted, record


class GeometryTerms:
    """Stage 4b's variables: the effective values of each binned parameter at the four corners of
    the fitted range, each divided by the larger magnitude of its range.

    The card's value and its L, W and P terms follow from the four corner values. The optimiser
    keeps each corner value inside the parameter's range less a hair (CORNER_MARGIN of the range),
    so that the rounding of the step back to terms never carries a corner past its bound.

    With a Hold of the mobility rules, UA's variables are its corner values above the rule's floor,
    which falls with UB at the same corner, and UB's upper bound is the Hold's cap. The rule is then
    a plain bound of the optimiser's, which keeps its steps clear of the kink that raising UA onto
    the floor would make.
    """

    CORNER_MARGIN = 1e-9

    def __init__(self, values, polarity, ranges, data, names=terms.NAMES, narrowed=None, hold=None):
        self.names = list(names)
        self.values = dict(values)
        self.corners_l, self.corners_w = terms.corner_inverses(values, ranges)
        inverse_l, inverse_w = terms.inverse_size(values, data["w"], data["l"])
        self.weights = terms.corner_weights(self.corners_l, self.corners_w, inverse_l, inverse_w)
        self.hold = hold if hold is not None and {"ua", "ub"} <= set(self.names) else None
        self.ua_high = table.bounds("ua", polarity, narrowed)[1]
        start, lower, upper, scales = [], [], [], []
        corner_values = {name: terms.effective(values, name, self.corners_l, self.corners_w) for name in self.names}
        for name in self.names:
            low, high = table.bounds(name, polarity, narrowed)
            scale = max(abs(low), abs(high))
            margin = self.CORNER_MARGIN * (high - low)
            corner = corner_values[name]
            if self.hold and name == "ub":
                high = min(high, self.hold.ub_cap)
            if self.hold and name == "ua":
                above = corner - self.hold.floor(values, np.clip(corner_values["ub"], 0.0, None))
                start += list(np.clip(above, 0.0, None) / scale)
                lower += [0.0] * len(terms.CORNERS)
                upper += [(high - low) / scale] * len(terms.CORNERS)
            else:
                start += list(np.clip(corner, low + margin, high - margin) / scale)
                lower += [(low + margin) / scale] * len(terms.CORNERS)
                upper += [(high - margin) / scale] * len(terms.CORNERS)
            scales.append(scale)
        self.start = np.array(start)
        self.lower, self.upper = np.array(lower), np.array(upper)
        self.scales = np.array(scales)

    def corner_values(self, vector):
        corners = len(terms.CORNERS)
        found = {name: vector[corners * index:corners * (index + 1)] * self.scales[index]
                 for index, name in enumerate(self.names)}
        if self.hold:
            # UA's table bound still holds above the floor
            found["ua"] = np.minimum(found["ua"] + self.hold.floor(self.values, found["ub"]), self.ua_high)
        return found

    def card(self, vector):
        result = self.values
        for name, corner_values in self.corner_values(vector).items():
            result = terms.from_corners(result, name, corner_values, self.corners_l, self.corners_w)
        return result

    def jacobian(self, card, residual, residual_of, step=GEOMETRY_STEP, central=False):
        """The Jacobian in the scaled corner values, one model evaluation per binned parameter.

        A step of a parameter's own value moves its effective value by the same amount at every
        size, which gives each point's derivative by its own effective value. The derivative by a
        corner value is that times the point's weight for the corner (the chain rule). Under a Hold
        UA's floor falls by 2 Eeff for each step of UB, so UB's columns take UA's own derivative
        times that too. The fit takes forward differences; central ones, at two evaluations a
        parameter, are for checks.
        """
        own = {}
        for index, name in enumerate(self.names):
            size = step * self.scales[index]
            ahead = residual_of(dict(card, **{name: card[name] + size}))
            if central:
                own[name] = (ahead - residual_of(dict(card, **{name: card[name] - size}))) / (2 * size)
            else:
                own[name] = (ahead - residual) / size
        if self.hold:
            own["ub"] = own["ub"] - 2.0 * self.hold.field * own["ua"]
        return np.hstack([own[name][:, None] * self.weights * self.scales[index]
                          for index, name in enumerate(self.names)])


def geometry_pass(values, data, polarity, temperature, gmin, ranges, max_evaluations, power=2, passage=1,
                  narrowed=None, hold=None):
    """Stage 4b: L, W and P terms of the binned parameters, jointly over every training point from
    the stage 4a card, minimising the sum of |weighted ln error|^power.

    max_evaluations counts model evaluations, the Jacobian's included. The pass ends on the better
    of its start and its end by that sum.
    """
    if power < 2:
        raise FitError(f"the geometry pass takes a power of 2 or more, not {power}")
    variables = GeometryTerms(values, polarity, ranges, data, narrowed=narrowed, hold=hold)
    base = np.asarray(data["weight"], dtype=float)
    count = [0]

    def errors(card):
        count[0] += 1
        return base * log_ratio(model_current(card, polarity, data, temperature, gmin), data["ids"])

    def residual_of(card):
        return powered(errors(_held(hold, card)), power)

    last = {}

    def residual(vector):
        last["vector"], last["residual"] = np.array(vector), residual_of(variables.card(vector))
        return last["residual"]

    def jacobian(vector):
        if "vector" in last and np.array_equal(last["vector"], vector):
            current = last["residual"]
        else:
            current = residual_of(variables.card(vector))
        return variables.jacobian(variables.card(vector), current, residual_of)

    def objective(residual):
        return float(np.sum(np.abs(residual) ** power))

    start = errors(values)
    iterations = max(1, max_evaluations // (len(variables.names) + 1))
    result = scipy.optimize.least_squares(residual, variables.start, jac=jacobian,
                                          bounds=(variables.lower, variables.upper), method="trf",
                                          x_scale="jac", max_nfev=iterations)
    state = STOPPED if result.status == 0 else CONVERGED if result.status > 0 else f"ended: {result.message}"
    fitted = _held(hold, variables.card(result.x))
    end = errors(fitted)
    evaluations = count[0]
    kept = "end"
    if not objective(end) < objective(start):
        fitted, end, kept = dict(values), start, "start"
    label = "plain" if power == 2 else f"Lp, p = {power:g}"
    names = [term for name in variables.names for term in (name,) + terms.term_names(name)]
    record = StageRecord(GEOMETRY, f"{GEOMETRY_NAME}, {label}, keeps its {kept}", passage, names, len(end),
                         evaluations, state, float(np.sqrt(np.mean(end ** 2))), worst(end))
    return fitted, record


def tuning_errors(family, tuning, values, temperature, gmin, supply):
    """Worst error of a card on the tuning points: percent above threshold, decades below, and in
    percent the on-current (|Vgs| = |Vds| = supply) and the mid-swing current (|Vgs| = |Vds| =
    supply/2), both at zero body bias."""
    if tuning.empty:
        raise FitError(f"{family.name}: no tuning point to compare the joint passes on")
    ratio, below, decades = card_ratio(values, family.polarity, tuning, temperature, gmin)
    figures = {"above_worst_pct": worst((ratio[~below] - 1.0) * 100), "below_worst_decades": worst(decades[below])}
    for figure, bias in (("on_worst_pct", supply), ("mid_worst_pct", supply / 2)):
        chosen = (np.isclose(np.abs(tuning["vgs"]), bias) & np.isclose(np.abs(tuning["vds"]), bias)
                  & (tuning["vbs"] == 0)).to_numpy()
        if not chosen.any():
            raise FitError(f"{family.name}: the tuning set has no point at |Vgs| = |Vds| = {bias:g} V")
        figures[figure] = worst((ratio[chosen] - 1.0) * 100)
    return figures


def bound_equal_weight(bounds):
    """Weight of a subthreshold ln error at which a point at its decade bound costs what one at the
    relative bound above threshold does."""
    above_bound, below_bound = bounds
    if not (above_bound > 0 and below_bound > 0):
        raise FitError(f"bounds must be positive, not {above_bound} and {below_bound}")
    return float(np.log1p(above_bound / 100) / (below_bound * np.log(10)))


def weighting_score(errors, bounds):
    """The larger of the tuning set's worst errors, each over its bound; the lower score is better."""
    above_bound, below_bound = bounds
    return max(errors["above_worst_pct"] / above_bound, errors["below_worst_decades"] / below_bound)


def better_pass(tuning, bounds, targets=None):
    """Index of the pass to keep, from each pass's tuning errors.

    Passes whose tuning figures meet the bounds come first. With design targets, {figure: percent}
    for a family that proof cells use, the passes that meet every target come next, ranked by their
    score, and then the others by the largest of their figures over its target, because the
    on-current and the mid-swing current set a gate's delay. Without targets the score alone ranks
    them. Of equal figures the first, plain least squares, stays.
    """
    if not tuning:
        raise FitError("no joint pass to choose from")
    scores = [weighting_score(errors, bounds) for errors in tuning]

    def rank(index):
        outside = scores[index] > 1.0
        if not targets:
            return (outside, 0, scores[index])
        over = max(tuning[index][figure] / limit for figure, limit in targets.items())
        return (outside, 0, scores[index]) if over <= 1.0 else (outside, 1, over)

    return min(range(len(tuning)), key=rank)


def tuning_points(device_list, frame):
    """The proof cells' sizes at the training biases, where the channel current is measurable."""
    chosen = frame[(frame["set"] == "tuning") & measure.usable(frame) & (frame["ids"].abs() > CURRENT_FLOOR)]
    chosen = chosen.reset_index(drop=True)
    tuning = frame[frame["set"] == "tuning"]
    chosen["region"] = regions.classify(chosen, regions.thresholds(tuning, device_list.supply,
                                                                     device_list.vds_linear))
    return chosen


def nudged(values, nudge):
    """Start values with every fitted parameter moved by nudge of itself, for the stability figure."""
    fitted = {name for number in (1, 2, 3, 4) for name in table.stage_parameters(number)}
    return {name: value * (1.0 + nudge) if name in fitted else value for name, value in values.items()}


def fit_current(device_list, family, frame, tox, passes=PASSES, evaluations=None, bounds=None, nudge=0.0):
    """Stages 1 to 4 and the joint pass 4a on the measured I-V frame; stage 0 gives tox.

    bounds, the held-out bounds (percent above threshold, decades below), decide between the
    plain and the Lp joint passes on the tuning set (see better_pass()). nudge moves every start
    value by that fraction of itself. Returns the values, the stage records and the comparison of
    the joint passes.
    """
    evaluations = dict(EVALUATIONS, **(evaluations or {}))
    points = fit_points(frame)
    points["region"] = regions.classify(points, training_thresholds(device_list, frame))
    values = start_values(device_list, family, frame, tox)
    if nudge:
        values = nudged(values, nudge)
    temperature, gmin = device_list.temperature, device_list.gmin
    hold = mobility_hold(device_list, family, frame, tox)
    records = []
    for passage in range(1, passes + 1):
        for number in (1, 2, 3, 4):
            names = table.stage_parameters(number)
            selected, weight = stage_data(family, points, number)
            if selected.empty:
                raise FitError(f"{family.name}: stage {number} has no usable training point")
            values, record = run_stage(values, names, point_arrays(selected, weight), family.polarity,
                                       temperature, gmin, number, table.STAGES[number],
                                       passage, evaluations[number], family.bounds, hold)
            record.large_above_pct, record.large_below_decades = large_errors(family, points, values, temperature,
                                                                              gmin)
            records.append(record)

    # stages 4a and 4b, each as plain and Lp passes from the same start, chosen on the tuning set
    selected, weight = stage_data(family, points, JOINT)
    below = (selected["region"] == "subthreshold").to_numpy()
    powered_weight = weight
    if bounds is not None:
        powered_weight = np.where(below, weight / SUBTHRESHOLD_WEIGHT * bound_equal_weight(bounds), weight)
    tuning = tuning_points(device_list, frame)
    used_by_cells = any(geometry.role == "cell" for geometry in family.geometries)
    targets = CURRENT_TARGETS if used_by_cells else None

    def passes(run, powers, start):
        candidates = []
        for power in powers:
            fitted, record = run(start, point_arrays(selected, weight if power == 2 else powered_weight), power)
            record.large_above_pct, record.large_below_decades = large_errors(family, points, fitted, temperature,
                                                                              gmin)
            candidates.append((fitted, record, tuning_errors(family, tuning, fitted, temperature, gmin,
                                                             device_list.supply)))
        comparison = {"points": describe_points(tuning),
                      "staged": tuning_errors(family, tuning, start, temperature, gmin, device_list.supply),
                      "passes": [dict(errors, power=power, rms=record.rms, worst=record.worst)
                                 for power, (_, record, errors) in zip(powers, candidates)],
                      "targets": targets}
        chosen = 0 if bounds is None else better_pass([errors for _, _, errors in candidates], bounds, targets)
        comparison["chosen"] = powers[chosen]
        return candidates[chosen][0], [record for _, record, _ in candidates], comparison

    def joint(start, data, power):
        return joint_pass(start, data, family.polarity, temperature, gmin, evaluations[JOINT], power=power,
                          narrowed=family.bounds, hold=hold)

    ranges = fitted_range(family)

    def geometry(start, data, power):
        return geometry_pass(start, data, family.polarity, temperature, gmin, ranges, evaluations[GEOMETRY],
                             power=power, narrowed=family.bounds, hold=hold)

    values, joint_records, comparison = passes(joint, JOINT_POWERS, values)
    values, geometry_records, comparison["geometry"] = passes(geometry, GEOMETRY_POWERS, values)
    try:
        terms.check_corner_bounds(values, family.polarity, ranges, family.bounds)
    except terms.TermError as error:
        raise FitError(f"{family.name}: {error}") from None
    return values, records + joint_records + geometry_records, comparison


def describe_points(frame):
    """Sizes and point count of a set of points, for the report."""
    sizes = sorted({(float(w), float(l)) for w, l in zip(frame["w"], frame["l"])})
    return {"sizes": [f"{w:g}/{l:g}" for w, l in sizes], "count": int(len(frame))}


def training_errors(device_list, family, frame, values):
    """Worst and median error of the card on the training points: percent above threshold, decades below."""
    training = frame[~frame["heldout"] & measure.usable(frame)].reset_index(drop=True)
    region = regions.classify(training, training_thresholds(device_list, frame))
    card = iv.evaluate(values, family.polarity, training["w"].to_numpy() * 1e-6, training["l"].to_numpy() * 1e-6,
                       training["vds"].to_numpy(), training["vgs"].to_numpy(), 0.0, training["vbs"].to_numpy(),
                       temp=device_list.temperature, gmin=device_list.gmin,
                       pd=training["w"].to_numpy() * 1e-6, ps=training["w"].to_numpy() * 1e-6).id
    kit = training["ids"].to_numpy()
    above = region != "subthreshold"
    relative = np.abs(card[above] / kit[above] - 1.0) * 100
    with np.errstate(divide="ignore", invalid="ignore"):
        decades = np.abs(np.log10(card[~above] / kit[~above]))
    decades = np.where(np.isfinite(decades), decades, np.inf)
    return {"above_worst_pct": worst(relative), "above_median_pct": float(np.median(relative)),
            "below_worst_decades": worst(decades), "below_median_decades": float(np.median(decades)),
            "above_points": int(above.sum()), "below_points": int((~above).sum())}


def fitted_range(family):
    lmin, lmax, wmin, wmax = family.fitted_range()
    return {"lmin": lmin * 1e-6, "lmax": lmax * 1e-6, "wmin": wmin * 1e-6, "wmax": wmax * 1e-6}


def write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".part-")
    with os.fdopen(handle, "w") as stream:
        json.dump(data, stream, indent=1, sort_keys=True)
    os.replace(temporary, path)


# stages 0 and 5, through ngspice

class CardRunner:
    """ngspice on a trial card, wrapped as the kit device, over a C-V deck."""

    def __init__(self, device_list, family, folder, build):
        self.device_list = device_list
        self.family = family
        self.folder = folder
        self.build = build
        self.runs = 0

    def capacitances(self, values, points):
        from .cells import wrapper
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.folder / f"{self.family.name}-trial.lib"
        write_card(path, self.family, values, self.device_list)
        card = wrapper.read_card(self.family.name, self.family.device, path)
        lines = wrapper.card_lines(self.device_list.kit, {self.family.name: card}).split("\n")
        deck = measure.render_cv(self.device_list, self.family, lines, points)
        result = ngspice.run_deck(deck, f"fit-cv-{self.device_list.kit}-{self.family.name}",
                                  kit=self.device_list.kit, build=self.build)
        self.runs += 1
        return measure.cv_frame(result, self.device_list, self.family, points)


def shortest_wide(family):
    """The shortest training length at the large device's width."""
    wide = family.large[0]
    lengths = [g.l for g in family.geometries if g.w == wide and g.training]
    if not lengths:
        raise FitError(f"{family.name}: no training device at the large device's width {wide} um")
    return min(lengths)


def fit_oxide(device_list, family, kit_cv, runner, values):
    """Stage 0: TOX from the strong-inversion Cgg difference between the long and short wide devices.

    The difference removes the overlap and fringe terms, so it holds the channel's own capacitance.
    """
    wide = family.large[0]
    short = shortest_wide(family)
    vdd = device_list.supply * family.polarity

    def select(frame, length):
        row = frame[(frame["w"] == wide) & (frame["l"] == length) & (frame["drive"] == "g")
                    & (frame["vds"] == 0) & np.isclose(frame["vgs"], vdd)]
        if len(row) != 1:
            raise FitError(f"{family.name}: no single strong-inversion Cgg at {wide}/{length} um")
        return float(row["cgg"].iloc[0])

    target = select(kit_cv, family.large[1]) - select(kit_cv, short)
    points = [{"w": wide, "l": length, "vg": vdd, "vd": 0.0, "vb": 0.0, "drive": "g"}
              for length in (family.large[1], short)]
    lower, upper = table.bounds("tox", family.polarity, family.bounds)
    history = []

    def difference(tox):
        trial = dict(values, tox=tox, toxm=tox)
        frame = runner.capacitances(trial, points)
        history.append(tox)
        return float(frame["cgg"].iloc[0] - frame["cgg"].iloc[1]) - target

    # the channel capacitance falls as TOX grows, so a bracketed secant search suffices
    low, high = lower, upper
    f_low, f_high = difference(low), difference(high)
    if f_low * f_high > 0:
        raise FitError(f"{family.name}: stage 0 target {target:.4g} F lies outside the TOX bounds")
    tox, f_tox = low, f_low
    for _ in range(OXIDE_STEPS):
        tox = high - f_high * (high - low) / (f_high - f_low)
        f_tox = difference(tox)
        if abs(f_tox) < 1e-4 * abs(target):
            break
        if f_tox * f_low > 0:
            low, f_low = tox, f_tox
            f_high *= 0.5
        else:
            high, f_high = tox, f_tox
            f_low *= 0.5
    state = CONVERGED if abs(f_tox) < 1e-4 * abs(target) else STOPPED
    record = StageRecord(0, table.STAGES[0], 1, ["tox"], 2, len(history), state, abs(f_tox / target),
                         abs(f_tox / target))
    return tox, record


# Charge parameters that the measured C-V constrains. CF enters ngspice's BSIM3 only
# as a sum with CGSO and CGDO, and CKAPPA only through CGSL and CGDL, so it stays
# neutral where they are zero. CGBO adds a constant gate-bulk term at every bias, and
# the kit's own is at most 1e-13 F/m, so it stays neutral. On sky130, with pd = w the
# drawn perimeter passes the gate edge by 2 WINT only, so CJSW, MJSW and PBSW stay
# neutral too, as do the area terms, for lack of any drain area in the cells. The SG13G2
# cells give areas and full perimeters, and the kit's off-state Cgd falls with the drain
# voltage, so there the junction and the bias-dependent overlap are fitted as well.
CHARGE_COMMON = ("cgso", "cgdo", "dlc", "dwc", "clc", "cle", "cjswg", "mjswg", "pbswg")
CHARGE_WITH_AREAS = CHARGE_COMMON + ("cj", "mj", "pb", "cjsw", "mjsw", "pbsw", "cgsl", "cgdl", "ckappa")


def charge_parameters(family):
    """Stage 5's parameters: the junction and overlap terms too where the cells give drain areas."""
    return CHARGE_WITH_AREAS if family.junction_length is not None else CHARGE_COMMON

# gate bias beyond the threshold (device frame) from which Cgg and Cgd count as strong inversion
STRONG_INVERSION = 0.4
# gate bias (device frame) at and below which the channel is accumulated
ACCUMULATION = -1.0


def cv_rows(kit_cv, family, threshold):
    """The C-V comparisons of the charge fit: row position in the C-V plan, quantity and kit value.

    Cgg and Cgd are taken in strong inversion and Cgd also in accumulation; between
    them the card's fixed NOFF and VOFFCV decide where the charge turns on, and no
    fitted parameter can follow the kit there. Where the cells give drain areas, Cgd is
    also taken at Vgs = 0 over the drain voltage, which CGDL and CKAPPA follow. Cbd is the drain junction only where
    the channel holds no charge that the drain moves: in accumulation, and at
    Vgs = 0 with the drain reverse biased. At Vgs = Vds = 0 the kit's own Cbd and
    Cgd of long devices go negative, so that row cannot be compared.
    Only training sizes are fitted, since the cell sizes are the tuning set, and a kit
    value that is not positive is left out.
    """
    training = {(g.w, g.l) for g in family.geometries if g.training}
    gate = family.polarity * kit_cv["vgs"].to_numpy(dtype=float)
    drain = family.polarity * kit_cv["vds"].to_numpy(dtype=float)
    strong = gate >= threshold + STRONG_INVERSION
    accumulated = gate <= ACCUMULATION
    by_gate = kit_cv["drive"].to_numpy() == "g"
    by_drain = kit_cv["drive"].to_numpy() == "d"
    sizes = np.array([(w, l) in training for w, l in zip(kit_cv["w"], kit_cv["l"])], dtype=bool)
    off = (gate == 0) & (drain > 0) if family.junction_length is not None else np.zeros_like(strong)
    selections = (("cgg", by_gate & strong), ("cgd", by_drain & (strong | accumulated | off)),
                  ("cbd", by_drain & (accumulated | ((gate == 0) & (drain > 0)))))
    frames = []
    for quantity, chosen in selections:
        position = np.nonzero(chosen & sizes)[0]
        measured = kit_cv[quantity].to_numpy(dtype=float)[position]
        frames.append(pd.DataFrame({"position": position, "quantity": quantity, "measured": measured}))
    rows = pd.concat(frames, ignore_index=True)
    rows = rows[rows["measured"] > 0].sort_values(["position", "quantity"], kind="stable")
    return rows.reset_index(drop=True)


def cv_values(frame, rows):
    """The compared capacitance of each row, from a frame of the rows' distinct positions in order."""
    positions = np.unique(rows["position"].to_numpy())
    where = np.searchsorted(positions, rows["position"].to_numpy())
    if len(frame) != len(positions):
        raise FitError(f"C-V run gave {len(frame)} rows, expected {len(positions)}")
    values = np.empty(len(rows))
    for quantity in ("cgg", "cgd", "cbd"):
        mask = (rows["quantity"] == quantity).to_numpy()
        values[mask] = frame[quantity].to_numpy(dtype=float)[where[mask]]
    return values


def large_threshold(values, family, device_list):
    """Threshold magnitude of the large device at zero body bias and low Vds, from the fitted I-V card."""
    w, l = family.large
    result = iv.evaluate(values, family.polarity, w * 1e-6, l * 1e-6, family.polarity * device_list.vds_linear,
                         0.0, 0.0, 0.0, temp=device_list.temperature, gmin=device_list.gmin)
    return float(np.abs(result.vth))


def fit_charge(device_list, family, kit_cv, runner, values, max_evaluations=None):
    """Stage 5: overlap, C-V length and width offsets and the gate-edge junction."""
    max_evaluations = max_evaluations or EVALUATIONS[5]
    plan = measure.cv_points(device_list, family)
    if len(plan) != len(kit_cv):
        raise FitError(f"{family.name}: the C-V frame holds {len(kit_cv)} rows, the C-V plan {len(plan)}")
    rows = cv_rows(kit_cv, family, large_threshold(values, family, device_list))
    if rows.empty:
        raise FitError(f"{family.name}: stage 5 has no C-V row to fit")
    points = [plan[position] for position in np.unique(rows["position"].to_numpy())]
    measured = rows["measured"].to_numpy()

    def residual(trial):
        return cv_values(runner.capacitances(trial, points), rows) / measured - 1.0

    names = charge_parameters(family)
    fitted, evaluations, state, final = least_squares(residual, names, values, family.polarity, max_evaluations,
                                                      narrowed=family.bounds, diff_step=1e-3)
    record = StageRecord(5, table.STAGES[5], 1, list(names), len(final), evaluations, state,
                         float(np.sqrt(np.mean(final ** 2))), worst(final))
    return fitted, record


def write_card(path, family, values, device_list, command=None):
    ranges = fitted_range(family)
    return cards.write_card(path, family.name, family.polarity, values,
                            lengths=(ranges["lmin"], ranges["lmax"]), widths=(ranges["wmin"], ranges["wmax"]),
                            tnom=device_list.temperature, command=command)


def write_fitted_card(path, family, values, device_list, command=None):
    """Write a fitted card only if it keeps its bounds, its corner bounds and its physical rules.

    The rules are judged on the card as ngspice reads it back from the text, so that no rounding
    of the text can carry it past one. A card that breaks any is refused and no file is left.
    """
    path = Path(path)
    with_terms = binned(values)
    try:
        table.check_values({name: value for name, value in values.items() if name not in with_terms},
                           family.polarity, family.bounds)
    except ValueError as error:
        path.unlink(missing_ok=True)
        raise FitError(f"{family.name}: the card is refused: {error}") from None
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".part-", suffix=".lib")
    os.close(handle)
    try:
        write_card(temporary, family, values, device_list, command=command)
        written = cards.read_card(temporary).params
        terms.check_corner_bounds(written, family.polarity, fitted_range(family), family.bounds)
        physical.check_card(written, family.polarity, physical.plan(device_list, family), family.name)
    except (terms.TermError, physical.RuleError) as error:
        os.unlink(temporary)
        # a card of an earlier run must not stand in for the refused one
        path.unlink(missing_ok=True)
        raise FitError(f"{family.name}: the card is refused: {error}") from None
    except BaseException:
        os.unlink(temporary)
        raise
    os.replace(temporary, path)
    return path


def heldout_bounds(device_list, family):
    """The bounds that judge the card: percent above threshold (specification), decades below (device list)."""
    limits = release.specification_limits()
    return limits["above_threshold_worst_pct"], release.family_bound(device_list, family.name)


def binned(values):
    """The parameters whose L, W or P term is not zero."""
    return [name for name in terms.NAMES if any(values.get(term, 0.0) != 0.0 for term in terms.term_names(name))]


def at_bounds(values, family):
    """Fitted parameters that end at one of their bounds, for the report.

    A binned parameter is judged by its effective values at the four corners of the fitted range,
    because its own value belongs to no size in the range.
    """
    with_terms = binned(values)
    fitted = [name for number in (0, 1, 2, 3, 4) for name in table.stage_parameters(number) if name not in with_terms]
    fitted += list(charge_parameters(family))
    found = [{"parameter": name, "value": value, "side": side, "bound": bound}
             for name, value, side, bound in table.at_bounds(values, family.polarity, fitted,
                                                             narrowed=family.bounds)]
    if with_terms:
        inverse_l, inverse_w = terms.corner_inverses(values, fitted_range(family))
    for name in with_terms:
        for (length, width), value in zip(terms.CORNERS, terms.effective(values, name, inverse_l, inverse_w)):
            for _, _, side, bound in table.at_bounds({name: float(value)}, family.polarity, [name],
                                                     narrowed=family.bounds):
                found.append({"parameter": f"{name} at {length}, {width}", "value": float(value), "side": side,
                              "bound": bound})
    return found


def check_bounds_box(family):
    """The family's bound box must keep every size of its fitted range positive."""
    lmin, lmax, wmin, wmax = family.fitted_range()
    try:
        table.check_positive(table.narrowed_table(family.bounds), polarity=family.polarity,
                             lengths=(lmin * 1e-6, lmax * 1e-6), widths=(wmin * 1e-6, wmax * 1e-6))
    except ValueError as error:
        raise FitError(f"{family.name}: {error}") from None


def fit_family(device_list, family, build, nudge=0.0):
    check_bounds_box(family)
    kit_iv, kit_cv = load_frames(device_list.kit, family.name, build)
    runner = CardRunner(device_list, family, build / "fit" / device_list.kit / "work", build)
    values = table.complete({}, family.polarity)
    tox, oxide = fit_oxide(device_list, family, kit_cv, runner, values)
    values, records, weighting = fit_current(device_list, family, kit_iv, tox,
                                             bounds=heldout_bounds(device_list, family), nudge=nudge)
    values, charge = fit_charge(device_list, family, kit_cv, runner, values)
    errors = training_errors(device_list, family, kit_iv, values)
    records = [oxide] + records + [charge]

    card_path = build / "cards" / device_list.kit / f"{family.name}.lib"
    write_fitted_card(card_path, family, values, device_list, command=f"muster-card fit {device_list.kit}")
    write_json(build / "fit" / device_list.kit / f"{family.name}.json",
               {"family": family.name, "kit": device_list.kit, "values": values, "card": str(card_path),
                "stages": [record.as_dict() for record in records], "cv_runs": runner.runs,
                "training": errors, "weighting": weighting, "at_bounds": at_bounds(values, family)})
    return card_path


def fit_kit(kit, families=None, build=None):
    build = Path(build or ngspice.BUILD)
    device_list = device_lists.load(kit)
    chosen = families or list(device_list.families)
    unknown = [name for name in chosen if name not in device_list.families]
    if unknown:
        raise FitError(f"kit {kit} has no measured family {', '.join(unknown)}")
    # one family a worker, each on one core
    workers = min(len(chosen), ngspice.workers())
    if workers == 1:
        return {name: fit_family(device_list, device_list.families[name], build) for name in chosen}
    with ngspice.process_pool(workers) as pool:
        futures = {name: pool.submit(fit_family, device_list, device_list.families[name], build) for name in chosen}
        return {name: future.result() for name, future in futures.items()}
