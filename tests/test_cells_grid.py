"""Table interpolation and the midpoint map that grows the grid."""

import numpy as np
import pytest

from muster_card.cells import grid

SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 50.0]
# every corner of every cell differs, and the table is not bilinear as a whole
TABLE = np.array([[1.0, 3.0, 4.0],
                  [2.0, 7.0, 11.0],
                  [5.0, 6.0, 20.0]])


def test_bilinear_on_the_grid():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert grid.bilinear(SLEWS, LOADS, TABLE, slew, load) == TABLE[i, j]


def test_bilinear_off_the_grid_in_both_axes():
    # slew 1.5 is halfway in [1, 2]; load 12.5 is a quarter into [10, 20]
    # (1 - .5)(1 - .25) 1 + .5 (1 - .25) 2 + (1 - .5) .25 3 + .5 .25 7
    expected = 0.375 * 1 + 0.375 * 2 + 0.125 * 3 + 0.125 * 7
    assert grid.bilinear(SLEWS, LOADS, TABLE, 1.5, 12.5) == pytest.approx(expected, abs=1e-12)


def test_bilinear_in_the_last_interval_of_both_axes():
    # slew 3.5 is 0.75 into [2, 4]; load 44 is 0.8 into [20, 50]
    expected = 0.25 * 0.2 * 7 + 0.75 * 0.2 * 6 + 0.25 * 0.8 * 11 + 0.75 * 0.8 * 20
    assert grid.bilinear(SLEWS, LOADS, TABLE, 3.5, 44.0) == pytest.approx(expected, abs=1e-12)


def test_bilinear_in_the_last_slew_and_first_load_interval():
    # slew 3 is halfway in [2, 4]; load 15 is halfway in [10, 20]
    expected = 0.25 * (2 + 5 + 7 + 6)
    assert grid.bilinear(SLEWS, LOADS, TABLE, 3.0, 15.0) == pytest.approx(expected, abs=1e-12)


def test_bilinear_refuses_a_table_of_another_shape():
    with pytest.raises(ValueError):
        grid.bilinear(SLEWS, LOADS, TABLE[:2], 1.5, 12.5)


def test_bound_takes_the_larger_of_percent_and_floor():
    assert grid.bound(100e-12, 5, 2e-12) == pytest.approx(5e-12, rel=1e-9, abs=0)
    assert grid.bound(10e-12, 5, 2e-12) == pytest.approx(2e-12, rel=1e-9, abs=0)
    assert grid.bound(-100e-12, 5, 2e-12) == pytest.approx(5e-12, rel=1e-9, abs=0)


def test_bound_just_past_the_crossover_in_picoseconds():
    # 5% of 40 ps is the 2 ps floor
    assert grid.bound(39e-12, 5, 2e-12) == 2e-12
    assert grid.bound(41e-12, 5, 2e-12) == pytest.approx(2.05e-12, rel=1e-9, abs=0)
    assert grid.bound(200e-12, 5, 2e-12) == pytest.approx(10e-12, rel=1e-9, abs=0)


def _measured(function, slews, loads):
    return {(kind, i, j): function(slew, load) for kind, i, j, slew, load in grid.midpoints(slews, loads)}


def test_error_map_of_a_bilinear_table_is_zero():
    def function(slew, load):
        return 1 + 2 * slew + 3 * load + 0.5 * slew * load
    table = np.array([[function(s, l) for l in LOADS] for s in SLEWS])
    shares = grid.error_map(SLEWS, LOADS, table, _measured(function, SLEWS, LOADS), 5, 0.0)
    assert max(shares.values()) == pytest.approx(0, abs=1e-12)
    assert len(shares) == 2 * 3 + 3 * 2 + 2 * 2


def test_refinement_splits_only_what_misses_just_past_the_target():
    shares = {("slew", 1, 0): 0.41, ("load", 0, 0): 0.4, ("centre", 0, 0): 0.1}
    slews, loads = grid.refinement(SLEWS, LOADS, shares, 0.4)
    assert slews == [1.0, 2.0, 3.0, 4.0]
    assert loads == LOADS


def test_refinement_of_a_centre_alone_splits_both_axes():
    shares = {("slew", 0, 1): 0.1, ("slew", 0, 2): 0.1, ("load", 0, 1): 0.1, ("load", 1, 1): 0.1, ("centre", 0, 1): 0.9}
    slews, loads = grid.refinement(SLEWS, LOADS, shares, 0.4)
    assert slews == [1.0, 1.5, 2.0, 4.0]
    assert loads == [10.0, 20.0, 35.0, 50.0]


def test_curved_table_gains_points_where_it_bends():
    def function(slew, load):
        return load + 10 * slew ** 3
    slews, loads = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0]
    table = np.array([[function(s, l) for l in loads] for s in slews])
    shares = grid.error_map(slews, loads, table, _measured(function, slews, loads), 5, 0.5)
    new_slews, _ = grid.refinement(slews, loads, shares, 0.4)
    assert 2.5 in new_slews and 1.5 in new_slews


# the CI cut: centre points only, and the study's every other point

def test_centre_points_alone_sit_between_four_grid_points():
    centres = grid.midpoints(SLEWS, LOADS, grid.MIDPOINTS["centre"])
    assert [(i, j, slew, load) for _, i, j, slew, load in centres] == [
        (0, 0, 1.5, 15.0), (0, 1, 1.5, 35.0), (1, 0, 3.0, 15.0), (1, 1, 3.0, 35.0)]
    assert grid.midpoints(SLEWS, LOADS, grid.MIDPOINTS["none"]) == []
    with pytest.raises(ValueError, match="edge"):
        grid.midpoints(SLEWS, LOADS, ("centre", "edge"))


def test_error_map_of_centres_alone_in_the_last_interval():
    # the centre of the last cell, (3, 35), is off the grid in both axes
    measured = {("centre", i, j): 1.0 for i in range(2) for j in range(2)}
    measured["centre", 1, 1] = 11.0
    shares = grid.error_map(SLEWS, LOADS, TABLE, measured, 5, 0.0, grid.MIDPOINTS["centre"])
    assert len(shares) == 4
    table_value = (7.0 + 11.0 + 6.0 + 20.0) / 4
    assert shares["centre", 1, 1] == pytest.approx(abs(table_value - 11.0) / (11.0 * 0.05))


def test_error_map_refuses_a_midpoint_not_measured():
    measured = {("centre", 0, 0): 1.0}
    with pytest.raises(KeyError, match="centre midpoint \\(0, 1\\)"):
        grid.error_map(SLEWS, LOADS, TABLE, measured, 5, 0.0, grid.MIDPOINTS["centre"])


def test_refinement_of_a_centre_whose_edges_were_not_run_splits_both_axes():
    slews, loads = grid.refinement(SLEWS, LOADS, {("centre", 1, 0): 0.41, ("centre", 0, 1): 0.4}, 0.4)
    assert slews == [1.0, 2.0, 3.0, 4.0]
    assert loads == [10.0, 15.0, 20.0, 50.0]


@pytest.mark.parametrize("values, chosen", [
    ([1, 2, 3, 4, 5], [1, 3, 5]),
    ([1, 2, 3, 4, 5, 6], [1, 3, 5, 6]),
    ([1, 2], [1, 2]),
])
def test_every_other_point_keeps_the_last(values, chosen):
    assert grid.every_other(values) == chosen


def test_every_other_point_of_a_single_point_fails():
    with pytest.raises(ValueError, match="two or more"):
        grid.every_other([1.5])
