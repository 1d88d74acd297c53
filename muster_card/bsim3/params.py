"""BSIM3v3.3 parameter table: units, extraction stage, bounds and neutral values."""

from __future__ import annotations

import dataclasses
import itertools
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Parameter:
    name: str
    unit: str
    stage: int | None
    lower: float | None
    upper: float | None
    neutral: float
    neutral_pmos: float | None = None
    # VTH0 is written with the sign of the device, so its NMOS bounds are mirrored for PMOS
    mirrored: bool = False
    # "fit" for staged parameters, "fixed" for neutral values, "data" for values
    # taken from the corner or the fitted geometry range, "tied" for TOXM
    origin: str = "fit"


STAGES = {
    0: "oxide",
    1: "threshold and body",
    2: "short channel",
    3: "narrow width",
    4: "output resistance",
    5: "charge",
}

# Device class the bounds are written for; a device list may narrow a family's bounds, and the fit
# then checks the narrowed box over the family's own fitted range
LENGTH_RANGE = (0.15e-6, 100e-6)
WIDTH_RANGE = (0.36e-6, 100e-6)
SUPPLY = 1.8


def _fit(name, unit, stage, lower, upper, neutral, neutral_pmos=None, mirrored=False):
    return Parameter(name, unit, stage, lower, upper, neutral, neutral_pmos, mirrored, "fit")


def _fixed(name, unit, neutral, neutral_pmos=None, origin="fixed"):
    return Parameter(name, unit, None, None, None, neutral, neutral_pmos, False, origin)


TABLE: tuple[Parameter, ...] = (
    # oxide
    # down to 1.5 nm, because SG13G2's 1.2 V oxide is 2.24 nm in the kit's own PSP models; a
    # device list narrows it for its own oxide
    _fit("tox", "m", 0, 1.5e-9, 6.0e-9, 4.0e-9),

    # threshold and body
    _fit("vth0", "V", 1, 0.1, 1.3, 0.45, mirrored=True),
    _fit("k1", "V^0.5", 1, 0.1, 1.2, 0.5),
    _fit("k2", "-", 1, -0.2, 0.2, 0.0),
    _fit("u0", "m^2/Vs", 1, 2.0e-3, 8.0e-2, 3.5e-2, neutral_pmos=1.0e-2),
    # UA may go negative as long as the mobility never rises with the vertical field and its
    # denominator stays at or above 0.5 at every size and bias of the sweeps. The fit and the card
    # writer hold that rule (checks/physical.py). It also keeps gds positive, because DIBL lowers
    # Eeff as the drain rises. UB at or above zero keeps the denominator from turning down at high field.
    _fit("ua", "m/V", 1, -2.0e-9, 5.0e-9, 1.0e-9),
    _fit("ub", "(m/V)^2", 1, 0.0, 5.0e-18, 1.0e-18),
    _fit("uc", "m/V^2", 1, -3.0e-10, 3.0e-10, -4.65e-11),
    _fit("voff", "V", 1, -0.3, 0.0, -0.1),
    _fit("nfactor", "-", 1, 0.2, 3.0, 1.0),

    # short channel
    _fit("lint", "m", 2, -2.0e-8, 5.0e-8, 1.0e-8),
    _fit("dvt0", "-", 2, 0.0, 20.0, 2.2),
    _fit("dvt1", "-", 2, 0.05, 2.0, 0.53),
    _fit("dvt2", "1/V", 2, -0.5, 0.1, -0.032),
    _fit("nlx", "m", 2, 0.0, 5.0e-7, 1.74e-7),
    # DIBL lowers Vth as the drain rises while ETA0 + ETAB Vbseff is positive. ETA0 at or above zero
    # and ETAB at or below zero keep it at ETA0 or more under reverse body bias, and ngspice smooths
    # it to a small positive value below 1e-4, so the DIBL term cannot turn gds negative.
    _fit("eta0", "-", 2, 0.0, 2.0, 0.08),
    _fit("etab", "1/V", 2, -1.0, 0.0, -0.07),
    _fit("dsub", "-", 2, 0.0, 2.0, 0.56),
    _fit("cdsc", "F/m^2", 2, 0.0, 2.0e-2, 2.4e-4),
    # CDSCD at or above zero, so that the swing factor never falls as the drain rises (a negative
    # CDSCD took the hvt card's gds below zero deep below threshold). A larger swing factor also
    # lowers Vgsteff above threshold and takes gds below zero there. On the gds sweep of
    # checks/physical.py, with every other value as fitted in the CI run of c713e1f, that starts at
    # CDSCD = 0.0037 (lv_pmos), 0.0039 (pfet_01v8), 0.0072 (pfet_01v8_hvt), 0.0079 (lv_nmos) and
    # 0.0095 (nfet_01v8), and at 0.0107 on the test card tests/cases/card_nmos.lib, so the bound is
    # about half the least of them. The card writer judges gds itself, because the onset moves with
    # the other parameters.
    _fit("cdscd", "F/(V m^2)", 2, 0.0, 2.0e-3, 0.0),
    _fit("vsat", "m/s", 2, 3.0e4, 3.0e5, 8.0e4),
    _fit("a0", "-", 2, 0.0, 5.0, 1.0),
    _fit("ags", "1/V", 2, 0.0, 2.0, 0.0),
    _fit("keta", "1/V", 2, -0.5, 0.2, -0.047),
    _fit("rdsw", "ohm um", 2, 10.0, 2000.0, 200.0),
    _fit("prwg", "1/V", 2, -0.4, 1.0, 0.0),
    _fit("prwb", "1/V^0.5", 2, -0.3, 0.3, 0.0),
    # Channel doping and junction depth set the characteristic lengths of the short-channel,
    # DIBL and CLM terms, so they are fitted on the length series. The ranges span the
    # doping of a bulk 1.8 V channel with halo implants and the depth of a shallow source
    # and drain extension. CDSCB at full body bias moves the coupling by about the whole
    # range of CDSC, either way.
    _fit("nch", "1/cm^3", 2, 2.0e16, 3.0e18, 3.0e17),
    _fit("xj", "m", 2, 2.0e-8, 4.0e-7, 1.0e-7),
    _fit("cdscb", "F/(V m^2)", 2, -1.0e-2, 1.0e-2, 0.0),

    # narrow width
    _fit("wint", "m", 3, -5.0e-8, 8.0e-8, 1.0e-8),
    _fit("k3", "-", 3, -20.0, 200.0, 80.0),
    _fit("k3b", "1/V", 3, -10.0, 10.0, 0.0),
    _fit("w0", "m", 3, 1.0e-8, 1.0e-4, 2.5e-6),
    _fit("dwg", "m/V", 3, -2.0e-8, 2.0e-8, 0.0),
    _fit("dwb", "m/V^0.5", 3, -2.0e-8, 2.0e-8, 0.0),
    # DVT0W may go negative, because sky130's narrow devices gain threshold at minimum length
    _fit("dvt0w", "-", 3, -10.0, 10.0, 0.0),
    _fit("dvt1w", "1/m", 3, 1.0e5, 1.0e7, 5.3e6),
    _fit("dvt2w", "1/V", 3, -0.5, 0.5, -0.032),
    # Width exponent of RDSW. The kit's source and drain resistors (RSH times NRS, both falling
    # with W) add a 1/W^2 part to the series resistance, which WR between 1 and 2 follows.
    _fit("wr", "-", 3, 0.5, 2.0, 1.0),

    # output resistance
    # None of these can turn gds negative whatever its value. PCLM, PDIBLC1 + PDIBLC2 and PSCBE2 enter
    # the Early voltage only where they are positive (ngspice takes a very large constant otherwise),
    # the PDIBLCB and PVAG factors are smoothed positive, and A1 and A2 move Vdsat only. The bounds
    # keep the terms physical.
    _fit("pclm", "-", 4, 0.05, 10.0, 1.3),
    _fit("pdiblc1", "-", 4, 0.0, 2.0, 0.39),
    _fit("pdiblc2", "-", 4, 0.0, 0.1, 0.0086),
    _fit("pdiblcb", "1/V", 4, -1.0, 0.5, 0.0),
    _fit("drout", "-", 4, 0.0, 5.0, 0.56),
    _fit("pscbe1", "V/m", 4, 1.0e7, 1.0e10, 4.24e8),
    _fit("pscbe2", "m/V", 4, 1.0e-9, 1.0e-3, 1.0e-5),
    _fit("pvag", "-", 4, 0.0, 20.0, 0.0),
    _fit("a1", "1/V", 4, 0.0, 1.0, 0.0),
    _fit("a2", "-", 4, 0.2, 1.0, 1.0),

    # charge
    _fit("cgso", "F/m", 5, 0.0, 1.0e-9, 3.0e-10),
    _fit("cgdo", "F/m", 5, 0.0, 1.0e-9, 3.0e-10),
    _fit("cgbo", "F/m", 5, 0.0, 1.0e-9, 0.0),
    # CF adds to CGSO and CGDO as one sum in ngspice's BSIM3, so the overlap terms carry it whole
    _fit("cf", "F/m", 5, 0.0, 2.0e-10, 0.0),
    _fit("dlc", "m", 5, -2.0e-8, 5.0e-8, 1.0e-8),
    _fit("dwc", "m", 5, -5.0e-8, 8.0e-8, 1.0e-8),
    _fit("clc", "m", 5, 0.0, 1.0e-6, 1.0e-7),
    _fit("cle", "-", 5, 0.0, 2.0, 0.6),
    # bias-dependent overlap, fitted where the cells' off-state Cgd falls with the drain voltage
    _fit("cgsl", "F/m", 5, 0.0, 1.0e-9, 0.0),
    _fit("cgdl", "F/m", 5, 0.0, 1.0e-9, 0.0),
    _fit("ckappa", "V", 5, 0.2, 2.0, 0.6),
    _fit("cj", "F/m^2", 5, 0.0, 5.0e-3, 1.0e-3),
    _fit("mj", "-", 5, 0.1, 0.9, 0.4),
    _fit("pb", "V", 5, 0.3, 1.5, 0.8),
    _fit("cjsw", "F/m", 5, 0.0, 1.0e-9, 2.0e-10),
    _fit("mjsw", "-", 5, 0.05, 0.9, 0.3),
    _fit("pbsw", "V", 5, 0.3, 1.5, 0.8),
    _fit("cjswg", "F/m", 5, 0.0, 1.0e-9, 2.0e-10),
    _fit("mjswg", "-", 5, 0.05, 0.9, 0.3),
    _fit("pbswg", "V", 5, 0.3, 1.5, 0.8),
    _fit("js", "A/m^2", 5, 0.0, 1.0e-2, 1.0e-6),
    _fit("jsw", "A/m", 5, 0.0, 1.0e-8, 1.0e-12),

    # model selectors
    _fixed("mobmod", "-", 1),
    _fixed("capmod", "-", 3),
    _fixed("nqsmod", "-", 0),
    _fixed("binunit", "-", 1),
    _fixed("paramchk", "-", 0),
    _fixed("acm", "-", 0),
    _fixed("xpart", "-", 0.0),

    # process
    _fixed("toxm", "m", 4.0e-9, origin="tied"),
    _fixed("ngate", "1/cm^3", 0.0),
    _fixed("vbm", "V", -3.0),
    _fixed("delta", "V", 0.01),
    _fixed("rsh", "ohm/sq", 0.0),
    _fixed("b0", "m", 0.0),
    _fixed("b1", "m", 0.0),
    _fixed("cit", "F/m^2", 0.0),

    # length and width offsets other than LINT and WINT
    _fixed("ll", "m^lln", 0.0),
    _fixed("lln", "-", 1.0),
    _fixed("lw", "m^lwn", 0.0),
    _fixed("lwn", "-", 1.0),
    _fixed("lwl", "m^(lln+lwn)", 0.0),
    _fixed("llc", "m^lln", 0.0),
    _fixed("lwc", "m^lwn", 0.0),
    _fixed("lwlc", "m^(lln+lwn)", 0.0),
    _fixed("wl", "m^wln", 0.0),
    _fixed("wln", "-", 1.0),
    _fixed("ww", "m^wwn", 0.0),
    _fixed("wwn", "-", 1.0),
    _fixed("wwl", "m^(wln+wwn)", 0.0),
    _fixed("wlc", "m^wln", 0.0),
    _fixed("wwc", "m^wwn", 0.0),
    _fixed("wwlc", "m^(wln+wwn)", 0.0),
    _fixed("xl", "m", 0.0),
    _fixed("xw", "m", 0.0),

    # temperature
    _fixed("kt1", "V", -0.11),
    _fixed("kt1l", "V m", 0.0),
    _fixed("kt2", "-", 0.022),
    _fixed("ute", "-", -1.5),
    _fixed("ua1", "m/V", 4.31e-9),
    _fixed("ub1", "(m/V)^2", -7.61e-18),
    _fixed("uc1", "m/V^2", -5.6e-11),
    _fixed("at", "m/s", 3.3e4),
    _fixed("prt", "ohm um", 0.0),
    _fixed("xti", "-", 3.0),
    _fixed("tcj", "1/K", 0.0),
    _fixed("tcjsw", "1/K", 0.0),
    _fixed("tcjswg", "1/K", 0.0),
    _fixed("tpb", "V/K", 0.0),
    _fixed("tpbsw", "V/K", 0.0),
    _fixed("tpbswg", "V/K", 0.0),

    # substrate current and junction diode
    _fixed("alpha0", "m/V", 0.0),
    _fixed("alpha1", "1/V", 0.0),
    _fixed("beta0", "V", 30.0),
    _fixed("nj", "-", 1.0),
    _fixed("ijth", "A", 0.1),

    # charge model constants
    _fixed("elm", "-", 5.0),
    _fixed("vfbcv", "V", -1.0),
    _fixed("acde", "m/V", 1.0),
    _fixed("moin", "V^0.5", 15.0),
    _fixed("noff", "-", 1.0),
    _fixed("voffcv", "V", 0.0),

    # set from the corner and from the fitted geometry range
    _fixed("tnom", "C", 25.0, origin="data"),
    _fixed("lmin", "m", LENGTH_RANGE[0], origin="data"),
    _fixed("lmax", "m", LENGTH_RANGE[1], origin="data"),
    _fixed("wmin", "m", WIDTH_RANGE[0], origin="data"),
    _fixed("wmax", "m", WIDTH_RANGE[1], origin="data"),
)

BY_NAME: dict[str, Parameter] = {parameter.name: parameter for parameter in TABLE}

# Parameters that take L, W and P terms in stage 4b, in the order of the card (see terms.py). A
# term's neutral value is zero, so a card without stage 4b is the card of one size-free bin.
TERM_PARAMETERS = ("vth0", "k1", "k2", "u0", "ua", "ub", "vsat", "rdsw", "nfactor", "voff", "eta0", "pclm",
                   "pdiblc2", "keta", "a0", "dvt0", "nlx", "k3")
TERM_NAMES = tuple(prefix + name for name in TERM_PARAMETERS for prefix in ("l", "w", "p"))

INTEGER_NAMES = frozenset({"mobmod", "capmod", "nqsmod", "binunit", "paramchk", "acm"})


def _record(name: str) -> Parameter:
    try:
        return BY_NAME[name.lower()]
    except KeyError:
        raise KeyError(f"{name!r} is not a parameter of the BSIM3 table") from None


def _check_polarity(polarity: int) -> None:
    if polarity not in (1, -1):
        raise ValueError(f"polarity must be +1 (nmos) or -1 (pmos), not {polarity!r}")


def stage_parameters(stage: int | None) -> list[str]:
    """Names of one stage, in table order (None gives the fixed and data values)."""
    if stage is not None and stage not in STAGES:
        raise ValueError(f"no stage {stage!r}; stages are {sorted(STAGES)}")
    return [parameter.name for parameter in TABLE if parameter.stage == stage]


def check_values(values: dict[str, float], polarity: int, narrowed: dict | None = None) -> None:
    """Refuse a card whose fitted parameters lie outside their bounds or are not finite."""
    _check_polarity(polarity)
    failures = []
    for parameter in TABLE:
        if parameter.stage is None or parameter.name not in values:
            continue
        value = values[parameter.name]
        lower, upper = bounds(parameter.name, polarity, narrowed)
        if not np.isfinite(value) or not lower <= value <= upper:
            failures.append(f"{parameter.name} = {value:g} (range {lower:g} to {upper:g} {parameter.unit})")
    if failures:
        raise ValueError("parameters outside their ranges: " + "; ".join(failures))


# a range of positive values wider than this ratio is judged on log10, as the fit moves it
LOG_SPAN = 100.0


def _position(value: float, lower: float, upper: float) -> float:
    """Where value stands in its range: 0 at the lower bound, 1 at the upper."""
    if lower > 0 and upper / lower > LOG_SPAN:
        return (np.log10(max(value, lower)) - np.log10(lower)) / (np.log10(upper) - np.log10(lower))
    return (value - lower) / (upper - lower)


def at_bounds(values: dict[str, float], polarity: int, names=None, margin: float = 1e-2,
              narrowed: dict | None = None) -> list[tuple[str, float, str, float]]:
    """Parameters (all with a range, or those named) within margin of their range from a bound, in table order."""
    found = []
    for parameter in TABLE:
        if parameter.stage is None or parameter.name not in values:
            continue
        if names is not None and parameter.name not in names:
            continue
        lower, upper = bounds(parameter.name, polarity, narrowed)
        value = values[parameter.name]
        if not np.isfinite(value):
            raise ValueError(f"{parameter.name} = {value} is not finite")
        position = _position(value, lower, upper)
        if position <= margin:
            found.append((parameter.name, value, "lower", lower))
        elif position >= 1.0 - margin:
            found.append((parameter.name, value, "upper", upper))
    return found


def neutral_value(name: str, polarity: int) -> float:
    _check_polarity(polarity)
    parameter = _record(name)
    value = parameter.neutral
    if polarity < 0 and parameter.neutral_pmos is not None:
        value = parameter.neutral_pmos
    if polarity < 0 and parameter.mirrored:
        value = -value
    return value


def bounds(name: str, polarity: int, narrowed: dict | None = None) -> tuple[float, float]:
    """Range of a fitted parameter, or the narrower one a device list gives for its family."""
    _check_polarity(polarity)
    parameter = _record(name)
    if parameter.stage is None:
        raise ValueError(f"{parameter.name} is not fitted and has no bounds")
    if narrowed and parameter.name in narrowed:
        return tuple(narrowed[parameter.name])
    if polarity < 0 and parameter.mirrored:
        return -parameter.upper, -parameter.lower
    return parameter.lower, parameter.upper


def check_narrowed(narrowed: dict) -> None:
    """A family's own bounds may only narrow the table's, and never VTH0's, whose sign follows the polarity."""
    for name, pair in narrowed.items():
        parameter = _record(name)
        if parameter.stage is None or parameter.mirrored:
            raise ValueError(f"{name} has no range a device list may narrow")
        if not (isinstance(pair, (list, tuple)) and len(pair) == 2):
            raise ValueError(f"{name}: expected [lower, upper], found {pair!r}")
        lower, upper = (float(value) for value in pair)
        if not parameter.lower <= lower < upper <= parameter.upper:
            raise ValueError(f"{name}: [{lower:g}, {upper:g}] does not narrow the table's "
                             f"[{parameter.lower:g}, {parameter.upper:g}]")


def narrowed_table(narrowed: dict) -> tuple[Parameter, ...]:
    """The table with a family's narrowed bounds in place."""
    check_narrowed(narrowed)
    return tuple(dataclasses.replace(parameter, lower=float(narrowed[parameter.name][0]),
                                     upper=float(narrowed[parameter.name][1]))
                 if parameter.name in narrowed else parameter for parameter in TABLE)


def neutral(polarity: int) -> dict[str, float]:
    """A whole card of neutral values for one polarity."""
    _check_polarity(polarity)
    card = {parameter.name: neutral_value(parameter.name, polarity) for parameter in TABLE}
    card["toxm"] = card["tox"]
    card.update((term, 0.0) for term in TERM_NAMES)
    return card


def complete(values: dict[str, float], polarity: int) -> dict[str, float]:
    """Neutral card overlaid with the given values; TOXM follows TOX unless given."""
    card = neutral(polarity)
    for name, value in values.items():
        key = name.lower() if name.lower() in TERM_NAMES else _record(name).name
        card[key] = float(value)
    if "toxm" not in {name.lower() for name in values}:
        card["toxm"] = card["tox"]
    return card


# Positivity over the bound box

POSITIVE_QUANTITIES = ("leff", "weff", "leff_cv", "weff_cv", "weff_bias", "vsat", "rds")

# Only these bounded parameters move the quantities above, so their corners are enough
_POSITIVITY_PARAMETERS = ("lint", "wint", "dlc", "dwc", "dwg", "dwb", "vsat", "rdsw", "prwg", "prwb")


def positivity_margins(
    table: tuple[Parameter, ...] = TABLE,
    polarity: int = 1,
    lengths: tuple[float, ...] = LENGTH_RANGE,
    widths: tuple[float, ...] = WIDTH_RANGE,
    temperatures: tuple[float, ...] = (25.0,),
) -> dict[str, tuple[float, dict[str, float]]]:
    """Least value of each quantity over the bound-box corners and extreme geometries.

    Returns, per quantity, the least value and the case (corner values, geometry,
    bias) where it occurs.  Bias runs over Vgsteff 0 to SUPPLY and Vbs 0 to -SUPPLY.
    """
    from muster_card.bsim3 import iv

    records = {parameter.name: parameter for parameter in table}
    missing = [name for name in _POSITIVITY_PARAMETERS if name not in records]
    if missing:
        raise ValueError(f"table lacks {', '.join(missing)}")

    corner_values = []
    for name in _POSITIVITY_PARAMETERS:
        record = records[name]
        if record.lower is None or record.upper is None:
            raise ValueError(f"{name} has no bounds")
        if record.lower > record.upper:
            raise ValueError(f"{name} has lower bound {record.lower} above upper {record.upper}")
        corner_values.append((record.lower, record.upper))

    corners = np.array(list(itertools.product(*corner_values)))
    card = neutral(polarity)
    for column, name in enumerate(_POSITIVITY_PARAMETERS):
        card[name] = corners[:, column][:, None, None, None, None]
    length = np.asarray(lengths, dtype=float)[None, :, None, None, None]
    width = np.asarray(widths, dtype=float)[None, None, :, None, None]
    vgsteff = np.array([0.0, SUPPLY])[None, None, None, :, None]
    vbs = np.array([0.0, -SUPPLY])[None, None, None, None, :]

    shape = (len(corners), len(lengths), len(widths), 2, 2)
    worst: dict[str, tuple[float, dict[str, float]]] = {}
    for temperature in temperatures:
        quantities = iv.size_quantities(card, width, length, temperature, vgsteff=vgsteff, vbs=vbs)
        for quantity in POSITIVE_QUANTITIES:
            values = np.broadcast_to(quantities[quantity], shape)
            index = np.unravel_index(np.argmin(values), values.shape)
            least = float(values[index])
            if quantity not in worst or least < worst[quantity][0]:
                case = {name: float(corners[index[0], column])
                        for column, name in enumerate(_POSITIVITY_PARAMETERS)}
                case.update(l=float(lengths[index[1]]), w=float(widths[index[2]]),
                            vgsteff=float(vgsteff.ravel()[index[3]]),
                            vbs=float(vbs.ravel()[index[4]]), temp=float(temperature))
                worst[quantity] = (least, case)
    return worst


def check_positive(table: tuple[Parameter, ...] = TABLE, **options) -> None:
    """Raise ValueError naming the quantity and case if any margin is not positive."""
    failures = []
    for quantity, (least, case) in positivity_margins(table, **options).items():
        if not least > 0.0:
            where = ", ".join(f"{name}={value:g}" for name, value in case.items())
            failures.append(f"{quantity} = {least:g} at {where}")
    if failures:
        raise ValueError("bounds allow non-positive values: " + "; ".join(failures))


# Physical meaning of each fitted parameter, for the fit report's list of parameters at a bound
MEANINGS = {
    "tox": "gate oxide thickness",
    "vth0": "long-channel threshold at zero body bias",
    "k1": "first-order body effect",
    "k2": "second-order body effect",
    "u0": "low-field mobility",
    "ua": "first-order mobility reduction by the vertical field",
    "ub": "second-order mobility reduction by the vertical field",
    "uc": "body-bias part of the mobility reduction",
    "voff": "offset of the subthreshold current",
    "nfactor": "depletion part of the subthreshold swing",
    "lint": "channel length offset per side",
    "dvt0": "short-channel threshold roll-off",
    "dvt1": "length scale of the short-channel roll-off",
    "dvt2": "body-bias part of the short-channel roll-off",
    "nlx": "lateral (halo) doping length, the reverse short-channel effect",
    "eta0": "DIBL coefficient below threshold",
    "etab": "body-bias part of the DIBL coefficient",
    "dsub": "length scale of DIBL",
    "cdsc": "source and drain coupling into the subthreshold swing",
    "cdscd": "drain-bias part of the coupling into the swing",
    "cdscb": "body-bias part of the coupling into the swing",
    "vsat": "carrier saturation velocity",
    "a0": "length part of the bulk charge factor Abulk",
    "ags": "gate-bias part of Abulk",
    "keta": "body-bias part of Abulk",
    "rdsw": "source and drain series resistance per width",
    "prwg": "gate-bias part of the series resistance",
    "prwb": "body-bias part of the series resistance",
    "nch": "channel doping",
    "xj": "source and drain junction depth",
    "wint": "channel width offset per side",
    "k3": "narrow-width threshold shift",
    "k3b": "body-bias part of the narrow-width shift",
    "w0": "width scale of the narrow-width shift",
    "dwg": "gate-bias part of the width offset",
    "dwb": "body-bias part of the width offset",
    "dvt0w": "short-channel roll-off of narrow devices",
    "dvt1w": "length scale of the narrow-device roll-off",
    "dvt2w": "body-bias part of the narrow-device roll-off",
    "wr": "width exponent of the series resistance",
    "pclm": "channel length modulation",
    "pdiblc1": "first DIBL term of the output resistance",
    "pdiblc2": "second DIBL term of the output resistance",
    "pdiblcb": "body-bias part of the DIBL output resistance",
    "drout": "length scale of the DIBL output resistance",
    "pscbe1": "exponent of the substrate-current body effect",
    "pscbe2": "coefficient of the substrate-current body effect",
    "pvag": "gate-bias part of the Early voltage",
    "a1": "first non-saturation factor",
    "a2": "second non-saturation factor",
    "cgso": "gate-source overlap capacitance per width",
    "cgdo": "gate-drain overlap capacitance per width",
    "cgbo": "gate-bulk overlap capacitance per length",
    "cf": "fringing capacitance",
    "dlc": "channel length offset of the charge model",
    "dwc": "channel width offset of the charge model",
    "clc": "length constant of the short-channel capacitance",
    "cle": "exponent of the short-channel capacitance",
    "cgsl": "bias-dependent gate-source overlap",
    "cgdl": "bias-dependent gate-drain overlap",
    "ckappa": "voltage scale of the bias-dependent overlap",
    "cj": "bottom junction capacitance per area",
    "mj": "grading of the bottom junction",
    "pb": "built-in potential of the bottom junction",
    "cjsw": "sidewall junction capacitance per perimeter",
    "mjsw": "grading of the sidewall junction",
    "pbsw": "built-in potential of the sidewall junction",
    "cjswg": "gate-edge sidewall junction capacitance per width",
    "mjswg": "grading of the gate-edge sidewall junction",
    "pbswg": "built-in potential of the gate-edge sidewall junction",
    "js": "junction saturation current per area",
    "jsw": "junction saturation current per perimeter",
}
