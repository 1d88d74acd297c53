"""BSIM3v3.3 DC current as ngspice 3.3.0 evaluates it (mobMod=1), vectorised with numpy."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

# ngspice's own constants, kept to their printed digits
EPSOX = 3.453133e-11
EPSSI = 1.03594e-10
CHARGE = 1.60219e-19
BOLTZMANN_OVER_Q = 8.617087e-5
CELSIUS_TO_KELVIN = 273.15
MAX_EXP = 5.834617425e14
MIN_EXP = 1.713908431e-15
EXP_THRESHOLD = 34.0
DEFAULT_SAT_CURRENT = 1.0e-14

GEOMETRY_NAMES = (
    "lint", "ll", "lln", "lw", "lwn", "lwl", "llc", "lwc", "lwlc", "dlc", "xl",
    "wint", "wl", "wln", "ww", "wwn", "wwl", "wlc", "wwc", "wwlc", "dwc", "xw",
)

REQUIRED = GEOMETRY_NAMES + (
    "tox", "toxm", "nch", "ngate", "xj", "vbm", "tnom", "mobmod", "paramchk",
    "vth0", "k1", "k2", "k3", "k3b", "w0", "nlx",
    "dvt0", "dvt1", "dvt2", "dvt0w", "dvt1w", "dvt2w", "dsub", "eta0", "etab",
    "u0", "ua", "ub", "uc", "ute", "ua1", "ub1", "uc1",
    "kt1", "kt1l", "kt2", "at", "prt",
    "voff", "nfactor", "cdsc", "cdscb", "cdscd", "cit",
    "vsat", "a0", "ags", "b0", "b1", "keta", "a1", "a2",
    "rdsw", "prwg", "prwb", "wr", "dwg", "dwb", "delta",
    "pclm", "pdiblc1", "pdiblc2", "pdiblcb", "drout", "pscbe1", "pscbe2", "pvag",
    "alpha0", "alpha1", "beta0",
    "js", "jsw", "nj", "xti", "ijth",
)

# Base names that ngspice bins with L, W and P prefixes
BINNED_NAMES = frozenset((
    "cdsc cdscb cdscd cit nfactor xj vsat at a0 ags a1 a2 keta nsub nch ngate "
    "gamma1 gamma2 vbx vbm xt vfb k1 kt1 kt1l k2 kt2 k3 k3b w0 nlx dvt0 dvt1 "
    "dvt2 dvt0w dvt1w dvt2w drout dsub vth0 vtho ua ua1 ub ub1 uc uc1 u0 ute voff "
    "delta rdsw prwg prwb prt eta0 etab pclm pdiblc1 pdiblc2 pdiblcb pscbe1 "
    "pscbe2 pvag wr dwg dwb b0 b1 alpha0 alpha1 beta0 elm cgsl cgdl ckappa cf "
    "clc cle vfbcv acde moin noff voffcv"
).split())

# Base names whose L, W and P terms reach the DC current. The rest are charge-model names, VTHO
# (refused, see _terms), and NSUB, GAMMA1, GAMMA2, VBX and XT, which ngspice ignores because
# every card here gives K1, K2 and NCH. Terms on VFB count only where the card gives VFB.
DC_BINNED = frozenset((
    "cdsc cdscb cdscd cit nfactor xj vsat at a0 ags a1 a2 keta nch ngate vbm vfb k1 kt1 kt1l "
    "k2 kt2 k3 k3b w0 nlx dvt0 dvt1 dvt2 dvt0w dvt1w dvt2w drout dsub vth0 ua ua1 ub ub1 uc uc1 "
    "u0 ute voff delta rdsw prwg prwb prt eta0 etab pclm pdiblc1 pdiblc2 pdiblcb pscbe1 pscbe2 "
    "pvag wr dwg dwb b0 b1 alpha0 alpha1 beta0"
).split())


@dataclass
class Result:
    """Currents and intermediates of evaluate(); arrays share the broadcast shape.

    vth and vdsat are what ngspice reports as @m[vth] and @m[vdsat]. Both are in
    the device's own frame (multiplied by the polarity, so a working PMOS shows a
    positive vth), and for Vds < 0 they belong to the swapped device whose
    source is the terminal drain.  weff is the bias-independent width that Rds,
    B0 and K3 use, and weff_bias the width of the current, with DWG and DWB.
    isub, ibd and ibs are signed like id (ibd and ibs flow from bulk into drain
    and source), and reverse marks the points where source and drain swap.
    """

    ids: np.ndarray
    id: np.ndarray
    vth: np.ndarray
    vdsat: np.ndarray
    leff: np.ndarray
    weff: np.ndarray
    weff_bias: np.ndarray
    vsat_t: np.ndarray
    rds: np.ndarray
    abulk: np.ndarray
    vgsteff: np.ndarray
    vdseff: np.ndarray
    ueff: np.ndarray
    isub: np.ndarray
    ibd: np.ndarray
    ibs: np.ndarray
    reverse: np.ndarray


def _select(condition, chosen, other):
    """np.where(condition, chosen(), other()), except that where every point takes one branch
    the other is never computed."""
    if np.all(condition):
        value = np.asarray(chosen(), dtype=float)
    elif not np.any(condition):
        value = np.asarray(other(), dtype=float)
    else:
        return np.where(condition, chosen(), other())
    shape = np.broadcast_shapes(np.shape(condition), value.shape)
    return value if value.shape == shape else np.broadcast_to(value, shape).copy()


def _lower(params: dict) -> dict:
    return {str(name).lower(): np.asarray(value, dtype=float) for name, value in params.items()}


def _need(card: dict, names) -> None:
    missing = [name for name in names if name not in card]
    if missing:
        raise ValueError(f"card lacks {', '.join(missing)}")


def _terms(card: dict) -> list[str]:
    """Base names with a nonzero L, W or P term, after checking BINUNIT."""
    names = sorted(name for name, value in card.items()
                   if name[:1] in "lwp" and name[1:] in BINNED_NAMES and value.any())
    if not names:
        return []
    # ngspice takes VTHO as another spelling of VTH0, but evaluate() reads only vth0
    spelled = [name for name in names if name[1:] == "vtho"]
    if spelled:
        raise ValueError(f"terms {', '.join(spelled)} must be spelled with vth0")
    if "binunit" not in card:
        raise ValueError(f"card has binning terms ({', '.join(names)}) but gives no binunit")
    if np.any(card["binunit"] != 1):
        raise ValueError(f"binning terms are modelled with binunit=1 only, card has binunit={card['binunit']}")
    return sorted({name[1:] for name in names} & DC_BINNED)


def _check_card(params: dict) -> dict:
    card = _lower(params)
    _need(card, REQUIRED)
    if int(card["mobmod"]) != 1:
        raise ValueError(f"only mobmod=1 is modelled, card has mobmod={card['mobmod']}")
    return card


def _lengths(card: dict, w, l):
    """Leff, Weff and their C-V counterparts, as the size-dependent setup computes them."""
    w = np.asarray(w, dtype=float)
    l = np.asarray(l, dtype=float)
    length_l = l ** card["lln"]
    length_w = w ** card["lwn"]
    dl = card["lint"] + card["ll"] / length_l + card["lw"] / length_w + card["lwl"] / (length_l * length_w)
    dlc = card["dlc"] + card["llc"] / length_l + card["lwc"] / length_w + card["lwlc"] / (length_l * length_w)
    width_l = l ** card["wln"]
    width_w = w ** card["wwn"]
    dw = card["wint"] + card["wl"] / width_l + card["ww"] / width_w + card["wwl"] / (width_l * width_w)
    dwc = card["dwc"] + card["wlc"] / width_l + card["wwc"] / width_w + card["wwlc"] / (width_l * width_w)
    leff = l + card["xl"] - 2.0 * dl
    weff = w + card["xw"] - 2.0 * dw
    leff_cv = l + card["xl"] - 2.0 * dlc
    weff_cv = w + card["xw"] - 2.0 * dwc
    return leff, weff, leff_cv, weff_cv


def geometry(params: dict, w, l):
    """Effective channel length and width (Leff, Weff) for drawn w and l in metres."""
    card = _lower(params)
    _need(card, GEOMETRY_NAMES)
    leff, weff, _, _ = _lengths(card, w, l)
    return leff, weff


def _binned(card: dict, leff, weff) -> dict:
    """The card with each binned parameter at its effective value for the given sizes (BINUNIT = 1)."""
    names = _terms(card)
    if "vfb" not in card and "vfb" in names:
        names.remove("vfb")
    if not names:
        return card
    inverse_l = 1.0e-6 / leff
    inverse_w = 1.0e-6 / weff
    inverse_lw = 1.0e-12 / (leff * weff)
    local = dict(card)
    zero = np.asarray(0.0)
    for name in names:
        local[name] = (card[name] + card.get("l" + name, zero) * inverse_l + card.get("w" + name, zero) * inverse_w
                       + card.get("p" + name, zero) * inverse_lw)
    return local


def _size(card: dict, polarity: int, w, l, temp) -> tuple[dict, dict]:
    """The card at its effective values, and the temperature- and size-dependent values, as
    ngspice's setup stage computes them."""
    temperature = np.asarray(temp, dtype=float) + CELSIUS_TO_KELVIN
    tnom = card["tnom"] + CELSIUS_TO_KELVIN
    ratio = temperature / tnom
    leff, weff, leff_cv, weff_cv = _lengths(card, w, l)
    card = _binned(card, leff, weff)
    s = {"leff": leff, "weff": weff, "leff_cv": leff_cv, "weff_cv": weff_cv,
         "temperature": temperature, "tnom": tnom, "temp_ratio": ratio - 1.0}

    tox = card["tox"]
    s["cox"] = EPSOX / tox
    s["vtm"] = BOLTZMANN_OVER_Q * temperature
    vtm0 = BOLTZMANN_OVER_Q * tnom
    s["factor1"] = np.sqrt(EPSSI / EPSOX * tox)

    # mobility, saturation velocity and series resistance at temperature
    s["ua"] = card["ua"] + card["ua1"] * (ratio - 1.0)
    s["ub"] = card["ub"] + card["ub1"] * (ratio - 1.0)
    s["uc"] = card["uc"] + card["uc1"] * (ratio - 1.0)
    # ngspice reads U0 above 1 as cm^2/Vs
    u0 = np.where(card["u0"] > 1.0, card["u0"] / 1.0e4, card["u0"])
    s["u0temp"] = u0 * ratio ** card["ute"]
    s["vsattemp"] = card["vsat"] - card["at"] * (ratio - 1.0)
    rds0 = (card["rdsw"] + card["prt"] * (ratio - 1.0)) / (weff * 1.0e6) ** card["wr"]
    a1, a2 = card["a1"], card["a2"]

    # clamps that ngspice applies only with paramchk=1
    if int(card["paramchk"]) == 1:
        a1 = np.where(a2 > 1.0, 0.0, a1)
        a2 = np.clip(a2, 0.01, 1.0)
        rds0 = np.where(card["rdsw"] < 0.0, 0.0, rds0)
        rds0 = np.where((rds0 > 0.0) & (rds0 < 0.001), 0.0, rds0)
    s["rds0"], s["a1"], s["a2"] = rds0, a1, a2

    # doping-dependent constants, all taken at TNOM
    eg0 = 1.16 - 7.02e-4 * tnom * tnom / (tnom + 1108.0)
    ni = 1.45e10 * (tnom / 300.15) * np.sqrt(tnom / 300.15) * np.exp(21.5565981 - eg0 / (2.0 * vtm0))
    nch = card["nch"]
    phi = 2.0 * vtm0 * np.log(nch / ni)
    sqrt_phi = np.sqrt(phi)
    s["phi"], s["sqrt_phi"], s["phis3"] = phi, sqrt_phi, sqrt_phi * phi
    s["xdep0"] = np.sqrt(2.0 * EPSSI / (CHARGE * nch * 1.0e6)) * sqrt_phi
    s["litl"] = np.sqrt(3.0 * card["xj"] * tox)
    s["vbi"] = vtm0 * np.log(1.0e20 * nch / (ni * ni))
    s["cdep0"] = np.sqrt(CHARGE * EPSSI * nch * 1.0e6 / 2.0 / phi)

    k1, k2 = card["k1"], card["k2"]
    with np.errstate(divide="ignore", invalid="ignore"):
        half = 0.5 * k1 / k2
        vbsc = np.where(k2 < 0.0, np.clip(0.9 * (phi - half * half), -30.0, -3.0), -30.0)
    s["vbsc"] = np.minimum(vbsc, card["vbm"])
    s["k1ox"] = k1 * tox / card["toxm"]
    s["k2ox"] = k2 * tox / card["toxm"]
    if "vfb" in card:
        s["vfb"] = card["vfb"]
    else:
        s["vfb"] = polarity * card["vth0"] - phi - k1 * sqrt_phi

    # DIBL and output-resistance length factors
    length = np.sqrt(EPSSI / EPSOX * tox * s["xdep0"])
    decay = np.exp(-0.5 * card["dsub"] * leff / length)
    s["theta0vb0"] = decay + 2.0 * decay * decay
    decay = np.exp(-0.5 * card["drout"] * leff / length)
    s["theta_rout"] = card["pdiblc1"] * (decay + 2.0 * decay * decay) + card["pdiblc2"]

    # junction saturation current densities at temperature
    eg = 1.16 - 7.02e-4 * temperature * temperature / (temperature + 1108.0)
    exponent = eg0 / vtm0 - eg / s["vtm"] + card["xti"] * np.log(temperature / tnom)
    scale = np.where(temperature != tnom, np.exp(exponent / card["nj"]), 1.0)
    s["js"] = np.maximum(card["js"] * scale, 0.0)
    s["jsw"] = np.maximum(card["jsw"] * scale, 0.0)
    return card, s


# fewest points for which _spread() looks for runs of one size
RUN_MINIMUM = 64


class _Repeated(dict):
    """Values of one run each, repeated over the points of their runs at each reading.

    They are not kept, because an array read in one stage of _channel() is then freed when the
    stage returns (see there), and repeating a value costs less than a page fault.
    """

    def __init__(self, values: dict, counts, shape):
        super().__init__((name, value) for name, value in values.items() if not value.ndim)
        self.runs = {name: value for name, value in values.items() if value.ndim}
        self.counts, self.shape = counts, shape

    def __missing__(self, name):
        return np.repeat(self.runs[name], self.counts).reshape(self.shape)

    def __contains__(self, name):
        return super().__contains__(name) or name in self.runs

    def get(self, name, default=None):
        return self[name] if name in self else default


def _spread(card: dict, polarity: int, w, l, temp) -> tuple[dict, dict]:
    """_size() of points of one shape, worked out once per run of equal w, l and temp and
    repeated over the run when read.

    A fit evaluates thousands of bias points at a few sizes, and its frames keep each size's
    points together. Points in another order, or a card with array values, take _size() as it
    is; either way every point gets the same bits.
    """
    if w.size < RUN_MINIMUM or any(value.ndim for value in card.values()):
        return _size(card, polarity, w, l, temp)
    w_flat, l_flat, temp_flat = w.ravel(), l.ravel(), temp.ravel()
    change = (w_flat[1:] != w_flat[:-1]) | (l_flat[1:] != l_flat[:-1])
    one_temp = bool(np.all(temp_flat == temp_flat[0]))
    if not one_temp:
        change |= temp_flat[1:] != temp_flat[:-1]
    starts = np.concatenate(([0], np.flatnonzero(change) + 1))
    if 4 * len(starts) > w.size:
        return _size(card, polarity, w, l, temp)
    counts = np.diff(np.append(starts, w.size))
    local, s = _size(card, polarity, w_flat[starts], l_flat[starts],
                     temp_flat[0] if one_temp else temp_flat[starts])
    return _Repeated(local, counts, w.shape), _Repeated(s, counts, w.shape)


def _body(s: dict, vbs):
    """Smoothed body bias Vbseff, the square root of the surface potential and Xdep."""
    vbsc = s["vbsc"]
    t0 = vbs - vbsc - 0.001
    vbseff = vbsc + 0.5 * (t0 + np.sqrt(t0 * t0 - 0.004 * vbsc))
    vbseff = np.maximum(vbseff, vbs)
    phi = s["phi"]
    with np.errstate(invalid="ignore"):
        sqrt_phis = _select(vbseff > 0.0, lambda: s["phis3"] / (phi + 0.5 * vbseff), lambda: np.sqrt(phi - vbseff))
    xdep = s["xdep0"] * sqrt_phis / s["sqrt_phi"]
    return vbseff, sqrt_phis, xdep


def size_quantities(params: dict, w, l, temp=25.0, vgsteff=0.0, vbs=0.0, polarity=1) -> dict:
    """Geometric and bias-dependent sizes that must stay positive.

    weff_bias and rds are taken before ngspice's smoothing clamps, which would
    otherwise hide a bound that lets them go negative.
    """
    card = _lower(params)
    _need(card, REQUIRED)
    card, s = _size(card, polarity, w, l, temp)
    _, sqrt_phis, _ = _body(s, np.asarray(vbs, dtype=float))
    body = sqrt_phis - s["sqrt_phi"]
    vgsteff = np.asarray(vgsteff, dtype=float)
    return {
        "leff": s["leff"],
        "weff": s["weff"],
        "leff_cv": s["leff_cv"],
        "weff_cv": s["weff_cv"],
        "weff_bias": s["weff"] - 2.0 * (card["dwg"] * vgsteff + card["dwb"] * body),
        "vsat": s["vsattemp"],
        "rds": s["rds0"] * (1.0 + card["prwg"] * vgsteff + card["prwb"] * body),
    }


def mobility_coefficients(params: dict, polarity: int, w, l, vbs, temp=25.0) -> dict:
    """UA, UB and UC at temperature and at each size's effective value, and the smoothed body bias
    Vbseff of each vbs (device frame), as the mobility of mobMod=1 takes them."""
    card = _check_card(params)
    w, l, vbs, temp = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (w, l, vbs, temp)))
    card, s = _size(card, polarity, w, l, temp)
    vbseff, _, _ = _body(s, vbs)
    shape = vbseff.shape
    return {"ua": np.broadcast_to(s["ua"], shape), "ub": np.broadcast_to(s["ub"], shape),
            "uc": np.broadcast_to(s["uc"], shape), "vbseff": vbseff}


def rds_zero_bias(params: dict, w, l, temp=25.0):
    """Source plus drain resistance at Vgsteff = 0 and Vbs = 0 (RDSW scaled by Weff)."""
    card = _check_card(params)
    return _size(card, 1, w, l, temp)[1]["rds0"]


def _diode(v, area, perimeter, s: dict, card: dict, gmin):
    """Junction current from bulk into the source or drain, with gmin as ngspice adds it."""
    nvtm = s["vtm"] * card["nj"]
    empty = (area <= 0.0) & (perimeter <= 0.0)
    isat = _select(empty, lambda: DEFAULT_SAT_CURRENT, lambda: area * s["js"] + perimeter * s["jsw"])
    ijth = card["ijth"]
    with np.errstate(over="ignore", divide="ignore", invalid="ignore"):
        def exponential():
            return isat * (np.exp(v / nvtm) - 1.0) + gmin * v

        if ijth == 0.0:
            current = exponential()
        else:
            vjm = nvtm * np.log(ijth / isat + 1.0)
            is_evjm = isat * np.exp(vjm / nvtm)
            current = _select(v < vjm, exponential,
                              lambda: is_evjm - isat + is_evjm / nvtm * (v - vjm) + gmin * v)
    return _select(isat <= 0.0, lambda: gmin * v, lambda: current)


def saturation_voltage(abulk, esat_l, vgst2vtm, wvcox_rds, lam):
    """Vdsat with series resistance and lambda (paper equations 25 to 29).

    With no resistance and lambda of one the quadratic degenerates, and ngspice
    uses the intrinsic form instead.
    """
    def intrinsic():
        return esat_l * vgst2vtm / (abulk * esat_l + vgst2vtm)

    def extrinsic():
        a = abulk * (abulk * wvcox_rds - 1.0 + 1.0 / lam)
        b = -(vgst2vtm * (2.0 / lam - 1.0) + abulk * esat_l + 3.0 * (vgst2vtm * (abulk * wvcox_rds)))
        c = vgst2vtm * (esat_l + 2.0 * (vgst2vtm * wvcox_rds))
        return (-b - np.sqrt(b * b - 2.0 * (2.0 * a) * c)) / (2.0 * a)

    with np.errstate(divide="ignore", invalid="ignore"):
        return _select((wvcox_rds == 0.0) & (lam == 1.0), intrinsic, extrinsic)


def _smooth(value, threshold, above, below):
    """above(value) where value >= threshold, else below(value): the smoothing of ngspice's clamps."""
    with np.errstate(divide="ignore", invalid="ignore"):
        return _select(value >= threshold, lambda: above(value), lambda: below(value))


def _threshold(card: dict, s: dict, polarity: int, vds, vbseff, sqrt_phis, xdep):
    """Vth, and Theta0 that the swing factor takes too."""
    leff, weff = s["leff"], s["weff"]
    sqrt_xdep = np.sqrt(xdep)
    v0 = s["vbi"] - s["phi"]
    t1 = _smooth(card["dvt2"] * vbseff, -0.5, lambda t0: 1.0 + t0, lambda t0: (1.0 + 3.0 * t0) / (3.0 + 8.0 * t0))
    lt1 = s["factor1"] * sqrt_xdep * t1
    t1 = _smooth(card["dvt2w"] * vbseff, -0.5, lambda t0: 1.0 + t0, lambda t0: (1.0 + 3.0 * t0) / (3.0 + 8.0 * t0))
    ltw = s["factor1"] * sqrt_xdep * t1

    t0 = -0.5 * card["dvt1"] * leff / lt1
    t1 = _select(t0 > -EXP_THRESHOLD, lambda: np.exp(np.maximum(t0, -EXP_THRESHOLD)), lambda: MIN_EXP)
    theta0 = t1 * (1.0 + 2.0 * t1)
    short_channel = card["dvt0"] * theta0 * v0

    t0 = -0.5 * card["dvt1w"] * weff * leff / ltw
    t1 = _select(t0 > -EXP_THRESHOLD, lambda: np.exp(np.maximum(t0, -EXP_THRESHOLD)), lambda: MIN_EXP)
    narrow_channel = card["dvt0w"] * (t1 * (1.0 + 2.0 * t1)) * v0

    lateral = (s["k1ox"] * (np.sqrt(1.0 + card["nlx"] / leff) - 1.0) * s["sqrt_phi"]
               + (card["kt1"] + card["kt1l"] / leff + card["kt2"] * vbseff) * s["temp_ratio"])
    narrow_width = card["tox"] * s["phi"] / (weff + card["w0"])

    eta = card["eta0"] + card["etab"] * vbseff
    with np.errstate(divide="ignore", invalid="ignore"):
        eta = _select(eta < 1.0e-4, lambda: (2.0e-4 - eta) / (3.0 - 2.0e4 * eta), lambda: eta)
    dibl = eta * s["theta0vb0"] * vds

    vth = (polarity * card["vth0"] - card["k1"] * s["sqrt_phi"] + s["k1ox"] * sqrt_phis
           - s["k2ox"] * vbseff - short_channel - narrow_channel
           + (card["k3"] + card["k3b"] * vbseff) * narrow_width + lateral - dibl)
    return vth, theta0


def _overdrive(card: dict, s: dict, vds, vgs, vbseff, xdep, theta0, vth):
    """Vgsteff, through the swing factor and poly gate depletion."""
    cox, vtm = s["cox"], s["vtm"]

    # subthreshold swing factor
    depletion = card["nfactor"] * EPSSI / xdep
    coupling = card["cdsc"] + card["cdscb"] * vbseff + card["cdscd"] * vds
    swing = (depletion + coupling * theta0 + card["cit"]) / cox
    n = _smooth(swing, -0.5, lambda t0: 1.0 + t0, lambda t0: (1.0 + 3.0 * t0) / (3.0 + 8.0 * t0))

    # poly gate depletion
    ngate = card["ngate"]
    vgs_eff = vgs
    depleted = (ngate > 1.0e18) & (ngate < 1.0e25)
    if np.any(depleted):
        onset = s["vfb"] + s["phi"]
        t1 = 1.0e6 * CHARGE * EPSSI * ngate / (cox * cox)
        with np.errstate(divide="ignore", invalid="ignore"):
            t4 = np.sqrt(1.0 + 2.0 * (vgs - onset) / t1)
            t2 = t1 * (t4 - 1.0)
            vpoly = 0.5 * t2 * t2 / t1
            t7 = 1.12 - vpoly - 0.05
            t5 = 1.12 - 0.5 * (t7 + np.sqrt(t7 * t7 + 0.224))
        vgs_eff = np.where(depleted & (vgs > onset), vgs - t5, vgs)
    vgst = vgs_eff - vth

    # effective gate overdrive
    twice_nvtm = 2.0 * n * vtm
    vgst_nvt = vgst / twice_nvtm
    exp_arg = (2.0 * card["voff"] - vgst) / twice_nvtm

    def weak():
        return vtm * s["cdep0"] / cox * np.exp((vgst - card["voff"]) / (n * vtm))

    def moderate():
        t1 = twice_nvtm * np.log(1.0 + np.exp(vgst_nvt))
        t2 = 1.0 + twice_nvtm * (cox / (vtm * s["cdep0"]) * np.exp(exp_arg))
        return t1 / t2

    with np.errstate(over="ignore", invalid="ignore"):
        return _select(vgst_nvt > EXP_THRESHOLD, lambda: vgst,
                       lambda: _select(exp_arg > EXP_THRESHOLD, weak, moderate))


def _bulk_charge(card: dict, s: dict, vgsteff, vbseff, sqrt_phis, xdep):
    """Abulk."""
    leff = s["leff"]
    t1 = 0.5 * s["k1ox"] / sqrt_phis
    junction = np.sqrt(card["xj"] * xdep)
    t5 = leff / (leff + 2.0 * junction)
    abulk0 = 1.0 + t1 * (card["a0"] * t5 + card["b0"] / (s["weff"] + card["b1"]))
    abulk = abulk0 - t1 * (card["ags"] * card["a0"] * (t5 * (t5 * t5))) * vgsteff
    abulk = _smooth(abulk, 0.1, lambda t0: t0, lambda t0: (0.2 - t0) / (3.0 - 20.0 * t0))
    return abulk * _smooth(card["keta"] * vbseff, -0.9, lambda t2: 1.0 / (1.0 + t2),
                           lambda t2: (17.0 + 20.0 * t2) / (0.8 + t2))


def _mobility(card: dict, s: dict, vgsteff, vth, vbseff):
    """Ueff of mobMod=1."""
    t3 = (vgsteff + vth + vth) / card["tox"]
    t5 = t3 * ((s["ua"] + s["uc"] * vbseff) + s["ub"] * t3)
    denominator = _smooth(t5, -0.8, lambda t5: 1.0 + t5, lambda t5: (0.6 + t5) / (7.0 + 10.0 * t5))
    return s["u0temp"] / denominator


def _lambda(s: dict, vgsteff):
    """The saturation factor lambda of A1 and A2."""
    a1, a2 = s["a1"], s["a2"]

    def rising():
        t0 = 1.0 - a2
        t1 = t0 - a1 * vgsteff - 0.0001
        return a2 + t0 - 0.5 * (t1 + np.sqrt(t1 * t1 + 0.0004 * t0))

    def falling():
        t1 = a2 + a1 * vgsteff - 0.0001
        return 0.5 * (t1 + np.sqrt(t1 * t1 + 0.0004 * a2))

    with np.errstate(invalid="ignore"):
        return _select(a1 == 0.0, lambda: a2, lambda: _select(a1 > 0.0, rising, falling))


def _early_voltage(card: dict, s: dict, vgsteff, vbseff, abulk, vdsat, vgst2vtm, esat_l, wvcox_rds, lam,
                   diff_vds):
    """VA from Vdsat, channel length modulation, DIBL and the gate."""
    t9 = wvcox_rds * vgsteff
    vasat = ((esat_l + vdsat + 2.0 * t9 * (1.0 - 0.5 * abulk * vdsat / vgst2vtm))
             / (2.0 / lam - 1.0 + wvcox_rds * abulk))

    # channel length modulation
    with np.errstate(divide="ignore", invalid="ignore"):
        vaclm = _select((card["pclm"] > 0.0) & (diff_vds > 1.0e-10),
                        lambda: (s["leff"] * (abulk + vgsteff / esat_l) / (card["pclm"] * abulk * s["litl"]))
                        * diff_vds,
                        lambda: MAX_EXP)

    # drain-induced barrier lowering
    def dibl():
        t8 = abulk * vdsat
        t0 = (vgst2vtm - vgst2vtm * t8 / (vgst2vtm + t8)) / s["theta_rout"]
        return t0 * _smooth(card["pdiblcb"] * vbseff, -0.9, lambda t7: 1.0 / (1.0 + t7),
                            lambda t7: (17.0 + 20.0 * t7) / (0.8 + t7))

    with np.errstate(divide="ignore", invalid="ignore"):
        vadibl = _select(s["theta_rout"] > 0.0, dibl, lambda: MAX_EXP)

    # gate dependence
    t9 = card["pvag"] / esat_l * vgsteff
    with np.errstate(divide="ignore", invalid="ignore"):
        gate_factor = _select(t9 > -0.9, lambda: 1.0 + t9, lambda: (0.8 + t9) / (17.0 + 20.0 * t9))
    return vasat + gate_factor * (vaclm * vadibl / (vaclm + vadibl))


def _channel(card: dict, s: dict, polarity: int, vds, vgs, vbs) -> dict:
    """Channel current in the device frame (vds >= 0), with its intermediates.

    Each stage is a function of its own, so that its intermediates are freed when it returns.
    A fit's frames make arrays of some hundred kB, and glibc hands freed memory of that size back
    to the kernel, so every array alive at once costs fresh page faults on the next call.
    """
    leff, weff = s["leff"], s["weff"]
    cox, vtm = s["cox"], s["vtm"]
    vbseff, sqrt_phis, xdep = _body(s, vbs)
    vth, theta0 = _threshold(card, s, polarity, vds, vbseff, sqrt_phis, xdep)
    vgsteff = _overdrive(card, s, vds, vgs, vbseff, xdep, theta0, vth)
    del theta0

    # bias-dependent width and series resistance
    body = sqrt_phis - s["sqrt_phi"]
    weff_bias = weff - 2.0 * (card["dwg"] * vgsteff + card["dwb"] * body)
    weff_bias = _smooth(weff_bias, 2.0e-8, lambda t0: t0, lambda t0: 2.0e-8 * (4.0e-8 - t0) / (6.0e-8 - 2.0 * t0))
    t0 = card["prwg"] * vgsteff + card["prwb"] * body
    rds = s["rds0"] * _smooth(t0, -0.9, lambda t0: 1.0 + t0, lambda t0: (0.8 + t0) / (17.0 + 20.0 * t0))
    del body, t0

    abulk = _bulk_charge(card, s, vgsteff, vbseff, sqrt_phis, xdep)
    del sqrt_phis, xdep
    ueff = _mobility(card, s, vgsteff, vth, vbseff)

    # saturation voltage
    vsat = s["vsattemp"]
    wvcox_rds = weff_bias * vsat * cox * rds
    esat_l = 2.0 * vsat / ueff * leff
    lam = _lambda(s, vgsteff)
    vgst2vtm = vgsteff + 2.0 * vtm
    vdsat = saturation_voltage(abulk, esat_l, vgst2vtm, wvcox_rds, lam)

    # effective drain voltage
    delta = card["delta"]
    t1 = vdsat - vds - delta
    smoothed = vdsat - 0.5 * (t1 + np.sqrt(t1 * t1 + 4.0 * delta * vdsat))
    vdseff = np.minimum(_select(vds == 0.0, lambda: 0.0, lambda: smoothed), vds)
    del t1, smoothed
    diff_vds = vds - vdseff

    va = _early_voltage(card, s, vgsteff, vbseff, abulk, vdsat, vgst2vtm, esat_l, wvcox_rds, lam, diff_vds)
    del wvcox_rds, lam

    # substrate current induced body effect
    pscbe1, pscbe2 = card["pscbe1"], card["pscbe2"]

    def vascbe():
        return _select(diff_vds > pscbe1 * s["litl"] / EXP_THRESHOLD,
                       lambda: leff * np.exp(pscbe1 * s["litl"] / diff_vds) / pscbe2,
                       lambda: MAX_EXP * leff / pscbe2)

    with np.errstate(over="ignore", divide="ignore", invalid="ignore"):
        vascbe = _select(pscbe2 > 0.0, vascbe, lambda: MAX_EXP)

    # drain current
    beta = ueff * (cox * weff_bias / leff)
    fgche1 = vgsteff * (1.0 - 0.5 * abulk * vdseff / vgst2vtm)
    fgche2 = 1.0 + vdseff / esat_l
    gche = beta * fgche1 / fgche2
    del beta, fgche1, fgche2, esat_l, vgst2vtm
    idl = gche * (vdseff / (1.0 + gche * rds))
    idsa = idl * (1.0 + diff_vds / va)
    ids = idsa * (1.0 + diff_vds / vascbe)
    del gche, idl, va, vascbe

    # impact-ionisation current from drain to bulk
    alpha = card["alpha0"] + card["alpha1"] * leff
    beta0 = card["beta0"]

    def isub():
        factor = _select(diff_vds > beta0 / EXP_THRESHOLD,
                         lambda: alpha / leff * diff_vds * np.exp(-beta0 / diff_vds),
                         lambda: alpha / leff * MIN_EXP * diff_vds)
        return factor * idsa

    with np.errstate(over="ignore", divide="ignore", invalid="ignore"):
        isub = _select((alpha <= 0.0) | (beta0 <= 0.0), lambda: 0.0, isub)

    return {"ids": ids, "isub": isub, "vth": vth, "vdsat": vdsat, "vgsteff": vgsteff,
            "vdseff": vdseff, "abulk": abulk, "rds": rds, "weff_bias": weff_bias,
            "ueff": ueff, "vbseff": vbseff}


def _signed(polarity: int, value):
    """polarity times value; an NMOS keeps the array itself, which saves a copy."""
    return value if polarity == 1 else polarity * value


def evaluate(params: dict, polarity: int, w, l, vd, vg, vs, vb, temp=25.0,
             ad=0.0, as_=0.0, pd=0.0, ps=0.0, gmin=1e-12) -> Result:
    """Drain current and intermediates of one BSIM3v3.3 card at any set of biases.

    Lengths are in metres, areas in m^2, voltages in volts, temp in Celsius.
    ids is the channel current and id the terminal current, both signed into the
    drain terminal, so an NMOS with Vds > 0 and a PMOS with Vds < 0 give
    positive and negative values.  id adds the drain junction (with gmin) and,
    in forward mode, the substrate current, as ngspice sums them at the drain.
    """
    if polarity not in (1, -1):
        raise ValueError(f"polarity must be +1 (nmos) or -1 (pmos), not {polarity!r}")
    card = _check_card(params)
    # the junctions keep their own shapes, so a single area is worked on once
    ad, as_, pd, ps = (np.asarray(value, dtype=float) for value in (ad, as_, pd, ps))
    w, l, vd, vg, vs, vb, temp, *_ = np.broadcast_arrays(
        *(np.asarray(value, dtype=float) for value in (w, l, vd, vg, vs, vb, temp)), ad, as_, pd, ps)
    card, s = _spread(card, polarity, w, l, temp)

    # device-frame voltages
    vds = _signed(polarity, vd - vs)
    vgs = _signed(polarity, vg - vs)
    vbs = _signed(polarity, vb - vs)
    vbd = vbs - vds
    vgd = vgs - vds

    ibs = _diode(vbs, as_, ps, s, card, gmin)
    ibd = _diode(vbd, ad, pd, s, card, gmin)

    # source/drain interchange for Vds < 0
    reverse = vds < 0.0
    channel = _channel(card, s, polarity, _select(reverse, lambda: -vds, lambda: vds),
                       _select(reverse, lambda: vgd, lambda: vgs), _select(reverse, lambda: vbd, lambda: vbs))
    ids = channel["ids"]
    channel_into_drain = _select(reverse, lambda: -ids, lambda: ids)
    drain_total = channel_into_drain + _select(reverse, lambda: 0.0, lambda: channel["isub"]) - ibd

    return Result(
        ids=_signed(polarity, channel_into_drain),
        id=_signed(polarity, drain_total),
        vth=channel["vth"],
        vdsat=channel["vdsat"],
        leff=s["leff"],
        weff=s["weff"],
        weff_bias=channel["weff_bias"],
        vsat_t=np.broadcast_to(s["vsattemp"], ids.shape),
        rds=channel["rds"],
        abulk=channel["abulk"],
        vgsteff=channel["vgsteff"],
        vdseff=channel["vdseff"],
        ueff=channel["ueff"],
        isub=_signed(polarity, channel["isub"]),
        ibd=_signed(polarity, ibd),
        ibs=_signed(polarity, ibs),
        reverse=reverse,
    )
