"""Staged local extraction of a BSIM3v3.3 card, in the order of the reference paper."""

import json
import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import lmfit
import numpy as np
import pandas as pd

from . import devices as device_lists
from . import measure, ngspice
from .bsim3 import card as cards
from .bsim3 import iv, params as table
from .checks import regions

# evaluation counts per stage; a stage that reaches its count is reported as stopped there
MAX_EVALUATIONS = 2000

# currents below this are left out of the fit: junction leakage and gmin dominate there
CURRENT_FLOOR = 1e-13

# the two passes through stages 1 to 4: the second starts from the first's values
PASSES = 2

# weight of a subthreshold point's log error against an above-threshold point's
SUBTHRESHOLD_WEIGHT = 0.3


class FitError(RuntimeError):
    pass


@dataclass
class StageRecord:
    number: int
    name: str
    passage: int
    parameters: list
    points: int
    evaluations: int
    state: str
    rms: float
    worst: float

    def as_dict(self):
        return dict(self.__dict__)


@dataclass
class Fit:
    family: str
    polarity: int
    values: dict
    stages: list = field(default_factory=list)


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


def _arrays(frame):
    weight = np.where(frame["region"] == "subthreshold", SUBTHRESHOLD_WEIGHT, 1.0) if "region" in frame else 1.0
    return {"w": frame["w"].to_numpy() * 1e-6, "l": frame["l"].to_numpy() * 1e-6,
            "vd": frame["vds"].to_numpy(), "vg": frame["vgs"].to_numpy(), "vb": frame["vbs"].to_numpy(),
            "ids": frame["ids"].to_numpy(), "weight": np.broadcast_to(weight, len(frame)).astype(float)}


def model_current(values, polarity, data, temperature, gmin):
    result = iv.evaluate(values, polarity, data["w"], data["l"], data["vd"], data["vg"], 0.0, data["vb"],
                         temp=temperature, gmin=gmin)
    return result.ids


def log_ratio(model, measured):
    """ln(model/measured), with a fixed large residual where the model has the wrong sign or none."""
    ratio = np.divide(model, measured, out=np.zeros_like(measured), where=measured != 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        residual = np.where(ratio > 0, np.log(np.where(ratio > 0, ratio, 1.0)), 10.0)
    return np.where(np.isfinite(residual), residual, 10.0)


def run_stage(values, names, data, polarity, temperature, gmin, number, name, passage):
    """Fit names on data with everything else frozen; return new values and the stage record."""
    # each parameter is fitted scaled to its bound box, because lmfit takes
    # bounds such as 0 to 5e-18 for equal
    parameters = lmfit.Parameters()
    scales = {}
    for key in names:
        lower, upper = table.bounds(key, polarity)
        scales[key] = max(abs(lower), abs(upper))
        start = float(np.clip(values[key], lower, upper))
        parameters.add(key, value=start / scales[key], min=lower / scales[key], max=upper / scales[key])
    frozen = dict(values)

    def unscaled(trial):
        return {key: value * scales[key] for key, value in trial.valuesdict().items()}

    def residual(trial):
        current = dict(frozen)
        current.update(unscaled(trial))
        return data["weight"] * log_ratio(model_current(current, polarity, data, temperature, gmin), data["ids"])

    result = lmfit.minimize(residual, parameters, method="least_squares", max_nfev=MAX_EVALUATIONS,
                            x_scale="jac")
    fitted = dict(values)
    fitted.update(unscaled(result.params))
    final = residual(result.params)
    state = "stopped at its count" if result.nfev >= MAX_EVALUATIONS else (
        "converged" if result.success else f"ended: {result.message}")
    record = StageRecord(number, name, passage, list(names), len(final), int(result.nfev), state,
                         float(np.sqrt(np.mean(final ** 2))), float(np.max(np.abs(final))))
    return fitted, record


def start_values(device_list, family, frame, tox):
    """Start values taken from the large device's low-Vds sweep."""
    values = table.complete({"tox": tox}, family.polarity)
    large_w, large_l = family.large
    large = magnitude(frame[(frame["w"] == large_w) & (frame["l"] == large_l) & (frame["sweep"] == 1)
                            & (frame["plan"] == "train")])
    thresholds = []
    for vbs, sweep in large.groupby("vbs"):
        thresholds.append((vbs, regions.max_gm_threshold(sweep["vgs"], sweep["ids"], device_list.vds_linear)))
    thresholds.sort()
    vth0 = thresholds[0][1]
    values["vth0"] = family.polarity * vth0

    # body effect from the max-gm thresholds against sqrt(phis + |vbs|)
    phis = 0.85
    body = np.array([np.sqrt(phis + vbs) - np.sqrt(phis) for vbs, _ in thresholds])
    shift = np.array([vth - vth0 for _, vth in thresholds])
    if body[-1] > 0:
        values["k1"] = float(np.clip(np.dot(body, shift) / np.dot(body, body), 0.1, 1.2))

    # low-field mobility from the gm peak at zero body bias
    zero = large[large["vbs"] == 0].sort_values("vgs")
    gm = np.gradient(zero["ids"].to_numpy(), zero["vgs"].to_numpy())
    cox = 3.9 * 8.854e-12 / tox
    u0 = gm.max() * large_l / (cox * large_w * device_list.vds_linear) * 1.1
    lower, upper = table.bounds("u0", family.polarity)
    values["u0"] = float(np.clip(u0, lower, upper))
    return values


def stage_data(family, frame, number):
    """Training points of one stage, by the devices and sweeps that highlight its parameters."""
    large_w, large_l = family.large
    roles = frame["role"]
    if number == 1:
        chosen = (roles == "large") & (frame["sweep"] == 1)
    elif number == 2:
        chosen = roles.isin(["large", "length"]) & frame["sweep"].isin([1, 3])
    elif number == 3:
        chosen = roles.isin(["large", "width", "corner", "minimum_length"]) & frame["sweep"].isin([1, 3])
    elif number == 4:
        chosen = frame["sweep"].isin([2, 3, 4])
    else:
        raise FitError(f"stage {number} has no I-V data")
    return frame[chosen].reset_index(drop=True)


def fit_current(device_list, family, frame, tox):
    """Stages 1 to 4 on the measured I-V frame; stage 0 gives tox."""
    points = fit_points(frame)
    thresholds = regions.thresholds(frame, device_list.supply, device_list.vds_linear)
    points["region"] = regions.classify(points, thresholds)
    values = start_values(device_list, family, frame, tox)
    records = []
    for passage in range(1, PASSES + 1):
        for number in (1, 2, 3, 4):
            names = table.stage_parameters(number)
            data = _arrays(stage_data(family, points, number))
            if data["ids"].size == 0:
                raise FitError(f"{family.name}: stage {number} has no usable training point")
            values, record = run_stage(values, names, data, family.polarity, device_list.temperature,
                                       device_list.gmin, number, table.STAGES[number], passage)
            records.append(record)
    return values, records


def fitted_range(family):
    lmin, lmax, wmin, wmax = family.fitted_range()
    return {"lmin": lmin * 1e-6, "lmax": lmax * 1e-6, "wmin": wmin * 1e-6, "wmax": wmax * 1e-6}


def write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".part-")
    with os.fdopen(handle, "w") as stream:
        json.dump(data, stream, indent=1, sort_keys=True)
    os.replace(temporary, path)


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


def _cv_value(frame):
    """One capacitance per row: Cgg for a gate drive, Cgd or the drain junction for a drain drive."""
    junction = (frame["drive"] == "d") & (frame["vgs"] == 0)
    return np.where(frame["drive"] == "g", frame["cgg"], np.where(junction, frame["cbd"], frame["cgd"]))


def fit_oxide(device_list, family, kit_cv, runner, values):
    """Stage 0: TOX from the strong-inversion Cgg difference between the long and short wide devices.

    The difference removes the overlap and fringe terms, so it holds the channel's own capacitance.
    """
    wide = family.large[0]
    short = min(g.l for g in family.geometries if g.w == wide)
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
    lower, upper = table.bounds("tox", family.polarity)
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
    tox = low
    for _ in range(40):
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
    state = "converged" if abs(f_tox) < 1e-4 * abs(target) else "stopped at its count"
    record = StageRecord(0, table.STAGES[0], 1, ["tox"], 2, len(history), state, abs(f_tox / target),
                         abs(f_tox / target))
    return tox, record


# charge parameters that the measured C-V constrains; the cells give no drain or source area,
# so the area junction terms (CJ, MJ, PB) and the diode currents stay at their neutral values
CHARGE_FITTED = ("cgso", "cgdo", "cgbo", "cf", "dlc", "dwc", "clc", "cle", "ckappa",
                 "cjsw", "mjsw", "pbsw", "cjswg", "mjswg", "pbswg")
CHARGE_EVALUATIONS = 400


def fit_charge(device_list, family, kit_cv, runner, values):
    """Stage 5: overlap, fringe, C-V length and width offsets and gate-edge junction terms."""
    points = measure.cv_points(device_list, family)
    measured = _cv_value(kit_cv)
    keep = np.abs(measured) > 1e-18
    parameters = lmfit.Parameters()
    scales = {}
    for key in CHARGE_FITTED:
        lower, upper = table.bounds(key, family.polarity)
        scales[key] = max(abs(lower), abs(upper))
        parameters.add(key, value=float(np.clip(values[key], lower, upper)) / scales[key],
                       min=lower / scales[key], max=upper / scales[key])

    def unscaled(trial):
        return {key: value * scales[key] for key, value in trial.valuesdict().items()}

    def residual(trial):
        frame = runner.capacitances(dict(values, **unscaled(trial)), points)
        return (_cv_value(frame)[keep] / measured[keep]) - 1.0

    result = lmfit.minimize(residual, parameters, method="least_squares", max_nfev=CHARGE_EVALUATIONS,
                            x_scale="jac", diff_step=1e-3)
    fitted = dict(values, **unscaled(result.params))
    final = residual(result.params)
    state = "stopped at its count" if result.nfev >= CHARGE_EVALUATIONS else (
        "converged" if result.success else f"ended: {result.message}")
    record = StageRecord(5, table.STAGES[5], 1, list(CHARGE_FITTED), int(keep.sum()), int(result.nfev), state,
                         float(np.sqrt(np.mean(final ** 2))), float(np.max(np.abs(final))))
    return fitted, record


def write_card(path, family, values, device_list, command=None):
    ranges = fitted_range(family)
    return cards.write_card(path, family.name, family.polarity, values,
                            lengths=(ranges["lmin"], ranges["lmax"]), widths=(ranges["wmin"], ranges["wmax"]),
                            tnom=device_list.temperature, command=command)


def fit_family(device_list, family, build):
    kit_iv, kit_cv = measure.load(device_list.kit, family.name, build)
    runner = CardRunner(device_list, family, build / "fit" / device_list.kit / "work", build)
    values = table.complete({}, family.polarity)
    tox, oxide = fit_oxide(device_list, family, kit_cv, runner, values)
    values, records = fit_current(device_list, family, kit_iv, tox)
    values, charge = fit_charge(device_list, family, kit_cv, runner, values)
    records = [oxide] + records + [charge]

    card_path = build / "cards" / device_list.kit / f"{family.name}.lib"
    card_path.parent.mkdir(parents=True, exist_ok=True)
    write_card(card_path, family, values, device_list, command=f"muster-card fit {device_list.kit}")
    write_json(build / "fit" / device_list.kit / f"{family.name}.json",
               {"family": family.name, "kit": device_list.kit, "values": values, "card": str(card_path),
                "stages": [record.as_dict() for record in records], "cv_runs": runner.runs})
    return card_path


def fit_kit(kit, families=None, build=None):
    build = Path(build or ngspice.BUILD)
    device_list = device_lists.load(kit)
    chosen = families or list(device_list.families)
    unknown = [name for name in chosen if name not in device_list.families]
    if unknown:
        raise FitError(f"kit {kit} has no measured family {', '.join(unknown)}")
    return {name: fit_family(device_list, device_list.families[name], build) for name in chosen}
