"""Writes card_nmos.lib, card_pmos.lib, card_nmos_negative_pvag.lib, card_nmos_terms.lib and card_pmos_terms.lib, test cards of a made-up 0.15 um, 1.8 V process.

Run from the project root: .venv/bin/python tests/cases/make_cards.py
"""

from pathlib import Path

from muster_card.bsim3 import card, params, terms

COMMAND = ".venv/bin/python tests/cases/make_cards.py"
HERE = Path(__file__).resolve().parent

# Values are chosen to be plausible for the class and to take every branch the
# test decks reach: negative K2 on NMOS and positive on PMOS (both Vbsc limits),
# A1 above zero on NMOS and zero on PMOS, and non-zero bias terms throughout.
COMMON = {
    "tox": 4.1e-9,
    "nch": 3.2e17, "xj": 1.0e-7,
    "nfactor": 1.3, "voff": -0.09,
    "lint": 1.5e-8, "wint": 2.0e-8, "dlc": 1.2e-8, "dwc": 2.0e-8,
    "dvt0": 2.4, "dvt1": 0.62, "dvt2": -0.04, "nlx": 1.6e-7,
    "eta0": 0.06, "etab": -0.05, "dsub": 0.65,
    "cdsc": 2.4e-4, "cdscd": 1.0e-4,
    "k3": 12.0, "k3b": 1.5, "w0": 1.8e-6,
    "dvt0w": 0.4, "dvt1w": 5.3e6, "dvt2w": -0.03,
    "dwg": -4.0e-9, "dwb": 3.0e-9,
    "a0": 1.3, "ags": 0.25, "keta": -0.03,
    "prwg": 0.15, "prwb": -0.08,
    "pclm": 1.1, "pdiblc1": 0.25, "pdiblc2": 0.004, "pdiblcb": -0.05, "drout": 0.6,
    "pscbe1": 5.0e8, "pscbe2": 1.0e-5, "pvag": 0.4,
    "cgso": 3.2e-10, "cgdo": 3.2e-10, "cgbo": 1.0e-12, "cf": 1.0e-10,
    "clc": 1.0e-7, "cle": 0.6, "ckappa": 0.6,
    "cj": 1.0e-3, "mj": 0.38, "pb": 0.78,
    "cjsw": 2.2e-10, "mjsw": 0.3, "pbsw": 0.8,
    "cjswg": 2.6e-10, "mjswg": 0.3, "pbswg": 0.8,
    "js": 1.0e-6, "jsw": 2.0e-12,
}

NMOS = dict(COMMON, vth0=0.42, k1=0.56, k2=-0.025, u0=0.038,
            ua=-8.0e-10, ub=2.2e-18, uc=3.0e-11,
            vsat=9.5e4, rdsw=260.0, a1=0.03, a2=0.92)

PMOS = dict(COMMON, vth0=-0.44, k1=0.52, k2=0.012, u0=0.0095,
            ua=1.2e-9, ub=1.0e-18, uc=-4.0e-11,
            vsat=8.0e4, rdsw=620.0, a1=0.0, a2=0.95)

# The fit keeps PVAG at zero or above, so no fitted card reaches the lower branch of the gate
# factor in the Early voltage (PVAG Vgsteff / EsatL at -0.9 or below). At PVAG = -1 the 1/0.15 um
# test device gets there in strong inversion (Vgs of 1.5 V and above), and the longer ones never do.
NEGATIVE_PVAG = dict(NMOS, pvag=-1.0)

# CDSCD past its bound: the swing factor then rises with the drain enough to lower Vgsteff above
# threshold, and gds turns negative at 1/0.15 um (the gds rule's test card)
HIGH_CDSCD = dict(NMOS, cdscd=0.02)

# The terms cards bin every parameter that the fit bins, and WR, over one bin of 0.15 to 2 um by
# 0.42 to 5 um. Each parameter is set by its values at the four corners of the bin, in the order of
# terms.CORNERS, as fractions away from the plain card's value. The fractions differ along L, along
# W and across the diagonal, so all three terms come out nonzero, and the parameter moves 16% of its
# value from corner to corner while staying inside its range.
TERM_LENGTHS = (0.15e-6, 2.0e-6)
TERM_WIDTHS = (0.42e-6, 5.0e-6)
RISING = (0.10, 0.04, -0.02, -0.06)
FALLING = tuple(-shift for shift in RISING)
TERM_SHIFTS = {name: RISING if index % 2 == 0 else FALLING
               for index, name in enumerate(params.TERM_PARAMETERS + ("wr",))}


def with_terms(values, polarity):
    """values with the L, W and P terms of TERM_SHIFTS, rounded to four digits."""
    result = params.complete(values, polarity)
    ranges = dict(lmin=TERM_LENGTHS[0], lmax=TERM_LENGTHS[1], wmin=TERM_WIDTHS[0], wmax=TERM_WIDTHS[1])
    inverse_l, inverse_w = terms.corner_inverses(result, ranges)
    for name, shifts in TERM_SHIFTS.items():
        corners = [result[name] * (1.0 + shift) for shift in shifts]
        result = terms.from_corners(result, name, corners, inverse_l, inverse_w)
        for key in (name,) + terms.term_names(name):
            result[key] = float(f"{result[key]:.4g}")
    return result


NMOS_TERMS = with_terms(NMOS, 1)
PMOS_TERMS = with_terms(PMOS, -1)


def main(folder: Path = HERE) -> None:
    options = dict(lengths=(0.15e-6, 100e-6), widths=(0.36e-6, 100e-6), tnom=25.0,
                   command=COMMAND, note="Test card of a made-up 0.15 um, 1.8 V process.")
    card.write_card(folder / "card_nmos.lib", "testn", 1, NMOS, **options)
    card.write_card(folder / "card_pmos.lib", "testp", -1, PMOS, **options)
    card.write_card(folder / "card_nmos_negative_pvag.lib", "testv", 1, NEGATIVE_PVAG, **options)
    card.write_card(folder / "card_nmos_high_cdscd.lib", "testd", 1, HIGH_CDSCD, **options)
    options.update(lengths=TERM_LENGTHS, widths=TERM_WIDTHS,
                   note="Test card of a made-up 0.15 um, 1.8 V process, with L, W and P terms.")
    card.write_card(folder / "card_nmos_terms.lib", "testnt", 1, NMOS_TERMS, **options)
    card.write_card(folder / "card_pmos_terms.lib", "testpt", -1, PMOS_TERMS, **options)


if __name__ == "__main__":
    main()
