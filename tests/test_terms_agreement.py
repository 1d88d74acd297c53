"""Python BSIM3v3.3 against ngspice on the committed cards with L, W and P terms."""

import numpy as np
import pytest

from muster_card.bsim3 import card, iv, params, terms

from conftest import CASES
from test_bsim3_iv import compare, failures, report, simulate

CARDS = {1: CASES / "card_nmos_terms.lib", -1: CASES / "card_pmos_terms.lib"}
BINNED = params.TERM_PARAMETERS + ("wr",)

# (w, l) in metres at the four corners of the cards' bin and between them, and whether the
# instance gets junction areas
GEOMETRIES = (
    (0.42e-6, 0.15e-6, False),
    (5.0e-6, 0.15e-6, True),
    (0.42e-6, 2.0e-6, True),
    (5.0e-6, 2.0e-6, False),
    (1.0e-6, 0.5e-6, True),
    (2.0e-6, 0.25e-6, False),
    (0.7e-6, 1.2e-6, False),
)


def _ranges(values):
    return {key: values[key] for key in ("lmin", "lmax", "wmin", "wmax")}


@pytest.mark.parametrize("polarity", [1, -1], ids=["nmos", "pmos"])
def test_terms_cards_move_every_parameter_inside_its_range(polarity):
    """Each binned parameter has three nonzero terms, stays in its range at the corners of the bin
    and moves by 5% of its value or more from corner to corner."""
    values = card.read_card(CARDS[polarity]).params
    assert (values["lmin"], values["lmax"], values["wmin"], values["wmax"]) == (0.15e-6, 2.0e-6, 0.42e-6, 5.0e-6)
    assert values["binunit"] == 1
    terms.check_corner_bounds(values, polarity, _ranges(values), names=BINNED)
    for row in terms.corner_table(values, _ranges(values), names=BINNED):
        name = row["parameter"]
        assert all(row[term] != 0.0 for term in terms.term_names(name)), name
        corners = np.array([row[f"{length}_{width}"] for length, width in terms.CORNERS])
        assert np.ptp(corners) >= 0.05 * np.max(np.abs(corners)), name


@pytest.mark.ngspice
@pytest.mark.parametrize("polarity, temp", [(1, 25.0), (-1, 25.0), (1, 85.0)], ids=["nmos", "pmos", "nmos-85C"])
def test_terms_cards_match_ngspice(polarity, temp, build, tmp_path):
    """At the corners of the bin and between them, above and below threshold, forward and reverse,
    with body bias: the plan's bounds of 1e-4 relative above threshold, 1e-3 of a decade below,
    and 1e-4 relative on Vth and Vdsat."""
    path = CARDS[polarity]
    rows = simulate(polarity, build, temp=temp, path=path, geometries=GEOMETRIES)
    worst, out = compare(rows, polarity, temp=temp, path=path)
    report(polarity, worst)
    assert not failures(worst), failures(worst)
    assert out.reverse.any() and (~out.reverse).any()

    # without its terms the card is far off ngspice's, so the terms are what agrees
    values = card.read_card(path).params
    bare = {key: value for key, value in values.items()
            if key not in params.TERM_NAMES + terms.term_names("wr")}
    for key in ("lmin", "lmax", "wmin", "wmax", "tnom"):
        bare.pop(key)
    plain = card.write_card(tmp_path / "plain.lib", "plain", polarity, bare, lengths=(0.15e-6, 2.0e-6),
                            widths=(0.42e-6, 5.0e-6), tnom=25.0)
    worst, _ = compare(rows, polarity, temp=temp, path=plain)
    assert max(errors["current"] for region, errors in worst.items() if region != "subthreshold") > 0.01


def test_terms_cards_refuse_another_binunit():
    values = dict(card.read_card(CARDS[1]).params, binunit=0)
    with pytest.raises(ValueError, match="binunit=0"):
        iv.evaluate(values, 1, 1e-6, 0.5e-6, 1.0, 1.0, 0.0, 0.0)
