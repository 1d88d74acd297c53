"""Physical rules a card holds over its whole fitted range: mobility and the sign of gds."""

from dataclasses import dataclass

import numpy as np

from .. import devices
from ..bsim3 import iv, terms
from . import invariants

# ngspice's BSIM3 takes the mobility denominator 1 + (UA + UC Vbseff) Eeff + UB Eeff^2 as it is down
# to 0.2 and smooths it below, where the mobility climbs to several times U0. A floor of 0.5 keeps
# that branch well out of reach.
DENOMINATOR_FLOOR = 0.5
# surface scattering only lowers the mobility, so the denominator may not fall as Eeff rises
SLOPE_FLOOR = 0.0

FIELD_POINTS = 65
# sizes per axis of the log grids whose fields the Eeff span takes in and where gds is judged; an odd
# count keeps the geometric middle of the range
SPAN_SIZES = 3
GDS_SIZES = 5

RULES = {
    "denominator": "the mobility denominator 1 + (UA + UC Vbseff) Eeff + UB Eeff^2",
    "slope": "the slope of the mobility denominator in Eeff, UA + UC Vbseff + 2 UB Eeff,",
}
FLOORS = {"denominator": DENOMINATOR_FLOOR, "slope": SLOPE_FLOOR}


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Plan:
    """Sizes and biases a card is held to, in metres and in the device frame."""
    ranges: dict
    supply: float
    vds_linear: float
    # body bias magnitudes of the sweeps, zero first
    body: tuple
    # sizes (w, l) that the Eeff span takes in beside the log grid
    sizes: tuple
    # the cells' sizes, where gds is judged too
    tuning: tuple
    temperature: float
    gmin: float


@dataclass(frozen=True)
class Least:
    rule: str
    value: float
    corner: str
    w: float
    l: float
    vbs: float
    vbseff: float
    field: float

    @property
    def passed(self):
        return bool(self.value >= FLOORS[self.rule])

    def __str__(self):
        return (f"{RULES[self.rule]} is {self.value:.6g} (floor {FLOORS[self.rule]:g}) at the {self.corner} corner "
                f"({self.w * 1e6:g}/{self.l * 1e6:g} um), Vbs {self.vbs:g} V (Vbseff {self.vbseff:.4g} V), "
                f"Eeff {self.field:.4g} V/m")


def plan(device_list, family):
    """The rules' plan of one family: its fitted range, the sweeps' biases and every size of its list."""
    lmin, lmax, wmin, wmax = family.fitted_range()
    body = np.unique(np.concatenate([device_list.vbs_training(), device_list.vbs_heldout()]))
    sizes = tuple(sorted({(g.w * 1e-6, g.l * 1e-6) for g in family.geometries}))
    tuning = tuple(sorted({(g.w * 1e-6, g.l * 1e-6) for g in family.geometries
                           if g.role in devices.TUNING_ROLES}))
    return Plan({"lmin": lmin * 1e-6, "lmax": lmax * 1e-6, "wmin": wmin * 1e-6, "wmax": wmax * 1e-6},
                float(device_list.supply), float(device_list.vds_linear), tuple(float(v) for v in body), sizes,
                tuning, float(device_list.temperature), float(device_list.gmin))


def _check_plan(plan):
    terms.corner_sizes(plan.ranges)
    body = np.asarray(plan.body, dtype=float)
    if body.size == 0 or not np.all(np.isfinite(body)) or np.any(body < 0) or body.max() > plan.supply:
        raise RuleError(f"body bias magnitudes {plan.body} must lie between 0 and the supply {plan.supply:g} V")
    if not (plan.supply > 0 and 0 < plan.vds_linear < plan.supply):
        raise RuleError(f"supply {plan.supply!r} and low drain bias {plan.vds_linear!r} are not a sweep plan")


def _need(values, names):
    for name in names:
        if name not in values:
            raise RuleError(f"the card gives no {name}")
        value = np.asarray(values[name], dtype=float)
        if not np.all(np.isfinite(value)):
            raise RuleError(f"the card's {name} = {values[name]!r} is not finite")


def grid_sizes(ranges, count):
    """(w, l) on a log grid of count by count over the fitted range, corners included."""
    lengths = np.geomspace(ranges["lmin"], ranges["lmax"], count)
    widths = np.geomspace(ranges["wmin"], ranges["wmax"], count)
    return [(float(w), float(l)) for l in lengths for w in widths]


def field_span(values, polarity, plan):
    """Least and greatest Eeff = (Vgsteff + 2 Vth) / TOX that the sweeps reach at any of the sizes."""
    _check_plan(plan)
    _need(values, ("tox",))
    sizes = np.array(grid_sizes(plan.ranges, SPAN_SIZES) + list(plan.sizes))
    w = sizes[:, 0][:, None, None, None]
    l = sizes[:, 1][:, None, None, None]
    # Vgsteff + 2 Vth rises with Vgs and falls with Vds (DIBL lowers Vth by more than it raises
    # Vgsteff), so the ends of both sweeps hold its extremes
    vgs = np.array([0.0, plan.supply])[None, :, None, None]
    vds = np.array([plan.vds_linear, plan.supply])[None, None, :, None]
    vbs = -np.asarray(plan.body, dtype=float)[None, None, None, :]
    result = iv.evaluate(values, polarity, w, l, polarity * vds, polarity * vgs, 0.0, polarity * vbs,
                         temp=plan.temperature, gmin=plan.gmin)
    field = (result.vgsteff + 2.0 * result.vth) / float(values["tox"])
    if not np.all(np.isfinite(field)):
        raise RuleError("Eeff is not finite at some size and bias of the plan")
    return float(field.min()), float(field.max())


def least_of(rule, grid, corners, body, vbseff, fields):
    """The least value of grid (corner, body bias, field) as a Least naming where it stands."""
    index = np.unravel_index(np.argmin(grid), grid.shape)
    corner, bias, point = (int(i) for i in index)
    w, l = corners[corner]
    length, width = terms.CORNERS[corner]
    # adding zero turns a negative zero into a plain one for the message
    return Least(rule, float(grid[index]), f"{length}, {width}", w, l, 0.0 - float(body[bias]),
                 float(vbseff[corner, bias]) + 0.0, float(fields[point]))


def mobility_margins(values, polarity, plan, fields=None):
    """Least denominator and least slope over the Eeff span (or the fields given, V/m), the plan's body
    biases and the four corners.

    For fixed Eeff and Vbseff both are linear in the effective UA and UB, which are bilinear in 1/Leff
    and 1/Weff, so their extremes over the fitted range lie at its corners.
    """
    _need(values, ("ua", "ub", "uc", "tox"))
    if fields is None:
        low, high = field_span(values, polarity, plan)
        fields = np.linspace(low, high, FIELD_POINTS)
    fields = np.asarray(fields, dtype=float)
    corners = terms.corner_sizes(plan.ranges)
    body = np.asarray(plan.body, dtype=float)
    w = np.array([size[0] for size in corners])[:, None]
    l = np.array([size[1] for size in corners])[:, None]
    found = iv.mobility_coefficients(values, polarity, w, l, -body[None, :], plan.temperature)
    linear = (found["ua"] + found["uc"] * found["vbseff"])[..., None]
    quadratic = found["ub"][..., None]
    field = fields[None, None, :]
    denominator = 1.0 + linear * field + quadratic * field * field
    slope = linear + 2.0 * quadratic * field
    if not (np.all(np.isfinite(denominator)) and np.all(np.isfinite(slope))):
        raise RuleError("the mobility denominator is not finite at some corner and bias")
    return {"denominator": least_of("denominator", denominator, corners, body, found["vbseff"], fields),
            "slope": least_of("slope", slope, corners, body, found["vbseff"], fields)}


def mobility_holds(values, polarity, plan):
    """True where the card keeps both mobility rules."""
    return all(least.passed for least in mobility_margins(values, polarity, plan).values())


# The fit holds the mobility rules at one low field of its own, below any that the card reaches, so
# that its rule does not move with Vth as the stages fit the threshold terms. There the slope must
# stay at or above zero at every body bias down to the supply, so UA at each corner must reach
# -2 UB Eeff + max(0, UC) Vdd, and UB at each corner must stay below 0.5 / Eeff^2, which keeps the
# denominator above 0.5 once the slope is met. With the slope met there and UB at or above zero, the
# slope only grows with Eeff and the denominator only rises, so the card keeps both rules over its
# whole span. The field is Eeff at 0.8 of the kit's least constant-current threshold over the
# training sweeps and zero Vgsteff, below the card's own least Eeff (the card's BSIM3 threshold
# lies above the kit's constant-current one). The card writer judges the card on its own span all
# the same.
FIT_THRESHOLD_SHARE = 0.8
# room above the rule's edge, so that the solve from corner values to terms never rounds a corner
# across it; a typical slope is 1e-9 m/V
SLOPE_MARGIN = 1e-13


def fit_field(least_threshold, tox):
    """The fit's field in V/m from the kit's least threshold magnitude (V) and the oxide (m)."""
    if not (np.isfinite(least_threshold) and least_threshold > 0 and np.isfinite(tox) and tox > 0):
        raise RuleError(f"no fit field from a least threshold of {least_threshold!r} V and TOX {tox!r} m")
    return 2.0 * FIT_THRESHOLD_SHARE * least_threshold / tox


class Hold:
    """Moves a trial card of the fit onto the mobility rules at the fit's own field.

    UA is raised and UB lowered, at the corners where they are short of the rule, and nowhere else.
    A card without terms is moved by its own values, so the stages before 4b gain no terms.
    """

    def __init__(self, plan, field):
        _check_plan(plan)
        if not (np.isfinite(field) and field > 0):
            raise RuleError(f"the fit's field {field!r} V/m is not positive")
        self.plan, self.field = plan, float(field)
        self.ub_cap = (1.0 - 1e-9) * (1.0 - DENOMINATOR_FLOOR) / self.field ** 2

    def floor(self, values, ub):
        return -2.0 * self.field * ub + max(0.0, float(values["uc"])) * self.plan.supply + SLOPE_MARGIN

    def __call__(self, values):
        for name in ("ua1", "ub1", "uc1"):
            if float(values.get(name, 0.0)) != 0.0 and float(values["tnom"]) != self.plan.temperature:
                raise RuleError(f"the fit holds the mobility rules at TNOM only, and the card's {name} moves "
                                f"them at {self.plan.temperature:g} C")
        if any(float(values.get(term, 0.0)) != 0.0 for term in terms.term_names("uc")):
            raise RuleError("the fit holds the mobility rules for a UC without terms only")
        if not any(float(values.get(term, 0.0)) != 0.0 for name in ("ua", "ub") for term in terms.term_names(name)):
            ub = min(float(values["ub"]), self.ub_cap)
            ua = max(float(values["ua"]), self.floor(values, ub))
            if ub == values["ub"] and ua == values["ua"]:
                return values
            return dict(values, ua=ua, ub=ub)
        inverse_l, inverse_w = terms.corner_inverses(values, self.plan.ranges)
        ub = terms.effective(values, "ub", inverse_l, inverse_w)
        ua = terms.effective(values, "ua", inverse_l, inverse_w)
        held_ub = np.minimum(ub, self.ub_cap)
        held_ua = np.maximum(ua, self.floor(values, held_ub))
        if np.array_equal(held_ub, ub) and np.array_equal(held_ua, ua):
            return values
        result = terms.from_corners(values, "ub", held_ub, inverse_l, inverse_w)
        return terms.from_corners(result, "ua", held_ua, inverse_l, inverse_w)


def _mobility_broken(margins):
    return [f"mobility rule: {least}" for least in margins.values() if not least.passed]


def _gds_broken(figure):
    if figure.worst.passed:
        return []
    return [f"gds rule: gds of the Python model falls to {figure.worst.figure:.4g} S at {figure.where}"]


def check_mobility(values, polarity, plan):
    """Raise RuleError naming each broken mobility rule with its corner and bias."""
    margins = mobility_margins(values, polarity, plan)
    broken = _mobility_broken(margins)
    if broken:
        raise RuleError("; ".join(broken))
    return margins


def gds_sizes(plan):
    """Labelled sizes of the gds sweep: a log grid over the fitted range and the cells' sizes."""
    sizes = {f"{w * 1e6:.4g}/{l * 1e6:.4g} um": (w, l) for w, l in grid_sizes(plan.ranges, GDS_SIZES)}
    sizes.update((f"cell {w * 1e6:.4g}/{l * 1e6:.4g} um", (w, l)) for w, l in plan.tuning)
    return sizes


def least_gds(values, polarity, plan, name="card", sizes=None):
    """The least gds of the Python model on the dense grids of invariants.python_checks at gds_sizes(),
    or at the sizes given, {label: (w, l)} in metres."""
    _check_plan(plan)
    ranges = tuple(plan.ranges[key] * 1e6 for key in ("lmin", "lmax", "wmin", "wmax"))
    fitted = invariants.FittedCard("", name, None, name, polarity, values, plan.supply, plan.temperature,
                                   plan.gmin, ranges)
    try:
        findings = invariants.python_checks(fitted, sizes or gds_sizes(plan))
    except invariants.InvariantError as error:
        raise RuleError(f"gds rule: the sweeps do not run ({error})") from None
    return findings.figures["gds"]


def judge(values, polarity, plan, name="card"):
    """Both rules on a whole card: the least values and a message for each broken rule."""
    mobility = mobility_margins(values, polarity, plan)
    gds = least_gds(values, polarity, plan, name)
    return {"mobility": mobility, "gds": gds, "broken": _mobility_broken(mobility) + _gds_broken(gds)}


def check_gds(values, polarity, plan, name="card"):
    figure = least_gds(values, polarity, plan, name)
    broken = _gds_broken(figure)
    if broken:
        raise RuleError(broken[0])
    return figure


def check_card(values, polarity, plan, name="card"):
    """Both rules on a whole card; every broken rule is named in one RuleError."""
    broken = judge(values, polarity, plan, name)["broken"]
    if broken:
        raise RuleError(f"{name}: " + "; ".join(broken))
