"""Biases of the Python-side transfer sweeps."""

import numpy as np

from muster_card.checks import invariants
from test_invariants import committed_card


def test_transfer_sweeps_cover_the_drain_and_body_biases(monkeypatch):
    card = committed_card(1)
    supply, step = card.supply, invariants.DIFFERENCE_STEP
    drains, bodies = set(), set()
    evaluate = invariants._device_current

    def recording(fitted, w, l, vds, vgs, vbs):
        if np.shape(vgs)[-1:] == (invariants.DENSE_POINTS,):
            drains.add(tuple(np.round(np.ravel(vds), 9).tolist()))
            bodies.add(tuple(np.round(np.ravel(vbs), 9).tolist()))
        return evaluate(fitted, w, l, vds, vgs, vbs)

    monkeypatch.setattr(invariants, "_device_current", recording)
    invariants.python_checks(card)
    # each transfer sweep and the gds difference one step either side of it
    biases = np.array([0.05, supply / 2, supply])
    assert drains == {tuple(np.round(biases + shift, 9).tolist()) for shift in (0.0, step, -step)}
    assert bodies == {tuple(np.round([0.0, -supply / 2, -supply], 9).tolist())}
