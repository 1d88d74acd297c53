"""Stage 4b geometry terms: L, W and P terms with BINUNIT = 1 and one bin over the fitted range.

An effective value is p + lp/Leff + wp/Weff + pp/(Leff Weff), with Leff and Weff in um, so it is
bilinear in 1/Leff and 1/Weff and takes its extremes at the four corners of the fitted range.
The fit therefore moves the four corner values of each parameter, each bounded by the
parameter's range, and the card's terms follow from them.
"""

from __future__ import annotations

import numpy as np

from . import params as table

NAMES = table.TERM_PARAMETERS
PREFIXES = ("l", "w", "p")

# corners of the fitted range, as (length, width) ends
CORNERS = (("lmin", "wmin"), ("lmin", "wmax"), ("lmax", "wmin"), ("lmax", "wmax"))


class TermError(ValueError):
    pass


def term_names(name):
    """The L, W and P term names of one parameter."""
    return tuple(prefix + name for prefix in PREFIXES)


TERM_NAMES = table.TERM_NAMES


def inverse_size(values, w, l):
    """1/Leff and 1/Weff in 1/um (BINUNIT = 1) of drawn sizes w and l in metres, from the card's offsets.

    These are the size-dependent Leff and Weff of ngspice's setup, before any bias term.
    """
    from . import iv
    leff, weff = iv.geometry(values, w, l)
    leff, weff = np.asarray(leff, dtype=float), np.asarray(weff, dtype=float)
    if np.any(leff <= 0) or np.any(weff <= 0):
        raise TermError("Leff or Weff is not positive, so the terms have no value there")
    return 1.0e-6 / leff, 1.0e-6 / weff


def effective(values, name, inverse_l, inverse_w):
    """Effective value of one parameter at sizes given by their 1/Leff and 1/Weff in 1/um."""
    lterm, wterm, pterm = (float(values.get(term, 0.0)) for term in term_names(name))
    return values[name] + lterm * inverse_l + wterm * inverse_w + pterm * inverse_l * inverse_w


def corner_sizes(ranges):
    """Drawn (w, l) in metres of the four corners, from a fitted range {lmin, lmax, wmin, wmax} in metres."""
    missing = [key for key in ("lmin", "lmax", "wmin", "wmax") if key not in ranges]
    if missing:
        raise TermError(f"the fitted range gives no {', '.join(missing)}")
    if not (0 < ranges["lmin"] < ranges["lmax"] and 0 < ranges["wmin"] < ranges["wmax"]):
        raise TermError(f"the fitted range {ranges} is empty or not positive")
    return [(ranges[width], ranges[length]) for length, width in CORNERS]


def corner_inverses(values, ranges):
    """1/Leff and 1/Weff at the four corners, as two arrays in CORNERS order."""
    sizes = corner_sizes(ranges)
    return inverse_size(values, np.array([w for w, _ in sizes]), np.array([l for _, l in sizes]))


def basis(inverse_l, inverse_w):
    """Rows [1, 1/Leff, 1/Weff, 1/(Leff Weff)] that multiply (p, lp, wp, pp)."""
    inverse_l, inverse_w = np.broadcast_arrays(np.asarray(inverse_l, dtype=float),
                                               np.asarray(inverse_w, dtype=float))
    return np.stack([np.ones_like(inverse_l), inverse_l, inverse_w, inverse_l * inverse_w], axis=-1)


def corner_weights(corners_l, corners_w, inverse_l, inverse_w):
    """Weights that give each size's effective value from the four corner values.

    They are the bilinear weights in 1/Leff and 1/Weff, so they are all between 0 and 1 inside
    the fitted range and sum to one; a size's column of the Jacobian for one corner value is the
    parameter's own column times that corner's weight.
    """
    to_terms = np.linalg.inv(basis(corners_l, corners_w))
    return basis(inverse_l, inverse_w) @ to_terms


def from_corners(values, name, corner_values, corners_l, corners_w):
    """values with name and its three terms set so that its effective values at the corners are corner_values."""
    coefficients = np.linalg.solve(basis(corners_l, corners_w), np.asarray(corner_values, dtype=float))
    result = dict(values)
    result[name] = float(coefficients[0])
    for term, coefficient in zip(term_names(name), coefficients[1:]):
        result[term] = float(coefficient)
    return result


def corner_table(values, ranges, names=NAMES):
    """One row per parameter: its terms and its effective value at each corner of the fitted range."""
    inverse_l, inverse_w = corner_inverses(values, ranges)
    rows = []
    for name in names:
        row = {"parameter": name, "value": float(values[name])}
        for term in term_names(name):
            row[term] = float(values.get(term, 0.0))
        for (length, width), value in zip(CORNERS, effective(values, name, inverse_l, inverse_w)):
            row[f"{length}_{width}"] = float(value)
        rows.append(row)
    return rows


def check_corner_bounds(values, polarity, ranges, narrowed=None, names=NAMES):
    """Refuse a card whose effective value of a binned parameter leaves its range at a corner."""
    inverse_l, inverse_w = corner_inverses(values, ranges)
    failures = []
    for name in names:
        lower, upper = table.bounds(name, polarity, narrowed)
        for (length, width), value in zip(CORNERS, effective(values, name, inverse_l, inverse_w)):
            if not np.isfinite(value) or not lower <= value <= upper:
                failures.append(f"{name} = {value:g} at the {length}, {width} corner (range {lower:g} to {upper:g})")
    if failures:
        raise TermError("geometry terms leave the parameter range: " + "; ".join(failures))
