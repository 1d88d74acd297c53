import math

import numpy as np
import pandas as pd
import pytest

from muster_card import binning, devices, measure, raw
from muster_card.checks import smoothness

# the cubic through neighbours at offsets -2, -1, +1, +2 of evenly spaced x, taken at offset 0,
# weighs them by L_j(0) = product over k != j of (0 - k)/(j - k)
NEIGHBOURS = np.array([-2, -1, 1, 2])
CENTRE_WEIGHTS = np.array([-1 / 6, 2 / 3, 2 / 3, -1 / 6])
X = 1.0 + 0.5 * np.arange(13)
OFFSET = 0.01
SIZES = 1 / X + 2 * OFFSET


def _cubic(x):
    return -9.0 + 0.8 * x - 0.05 * x ** 2 + 0.002 * x ** 3


def _by_hand(y, k):
    """Departure of y at X[k] from the cubic through its two neighbours on each side."""
    return y[k] - np.dot(CENTRE_WEIGHTS, y[k + NEIGHBOURS])


def _zig_zag(amplitude):
    return -9.0 + amplitude * (-1.0) ** np.arange(X.size)


@pytest.fixture(scope="module")
def device_list():
    return devices.load("sky130")


def test_the_centre_weights_are_those_of_the_cubic_through_the_neighbours():
    for j, weight in zip(NEIGHBOURS, CENTRE_WEIGHTS):
        others = NEIGHBOURS[NEIGHBOURS != j]
        assert math.prod((0 - k) / (j - k) for k in others) == pytest.approx(weight, rel=1e-15)
    # so they give 1, k, k^2 and k^3 back at k = 0
    for power in range(4):
        assert np.dot(CENTRE_WEIGHTS, NEIGHBOURS ** power) == pytest.approx(0 ** power, abs=1e-15)


def test_a_cubic_or_a_straight_series_departs_by_nothing():
    for trend in (_cubic(X), -12.0 + 0.3 * X):
        for unit in ("percent", "decades"):
            assert smoothness.departure(SIZES, np.exp(trend), OFFSET, unit).figure < 1e-12
            assert smoothness.departure(SIZES[::-1], np.exp(trend[::-1]), OFFSET, unit).figure < 1e-12


def test_a_zig_zag_departs_by_eight_thirds_of_its_amplitude_at_every_judged_size():
    # y = c + a (-1)^k: the neighbours at -2 and +2 stand at c + a (-1)^k and those at -1 and +1 at
    # c - a (-1)^k, so the trend is c + (-1/6 - 1/6) a (-1)^k - (2/3 + 2/3) a (-1)^k = c - 5/3 a (-1)^k
    # and y stands 8/3 a (-1)^k from it
    amplitude = 0.01
    y = _zig_zag(amplitude)
    for k in range(2, X.size - 2):
        assert _by_hand(y, k) == pytest.approx(8 / 3 * amplitude * (-1) ** k, rel=1e-9)
        # five sizes judge only the middle one, on the same neighbours as the whole series
        window = slice(k - 2, k + 3)
        found = smoothness.departure(SIZES[window], np.exp(y[window]), OFFSET, "decades")
        assert found.figure == pytest.approx(8 / 3 * amplitude / math.log(10), rel=1e-9)
        assert found.where == SIZES[k]
    found = smoothness.departure(SIZES, np.exp(y), OFFSET, "decades")
    assert found.figure == pytest.approx(8 / 3 * amplitude / math.log(10), rel=1e-9)
    # a rise of 8a/3, at even k, is more percent than a fall of 8a/3
    found = smoothness.departure(SIZES, np.exp(y), OFFSET, "percent")
    assert found.figure == pytest.approx(100 * math.expm1(8 / 3 * amplitude), rel=1e-9)
    assert found.where in SIZES[2:-2:2]


def _zig_zag_raised_at(k):
    # A rise d at an even k adds d to its own +8a/3. At the judged sizes beside it, whose neighbour
    # at -1 or +1 it is, it takes 2d/3 from the zig-zag's -8a/3, and two sizes away, as the
    # neighbour at -2 or +2, it adds d/6 to +8a/3. Every other judged size stays at 8a/3 either
    # way, so k stands highest, at 8a/3 + d. The sizes at the ends are not judged.
    amplitude, rise = 0.01, 0.003
    y = _zig_zag(amplitude)
    y[k] += rise
    expected = 8 / 3 * amplitude + rise
    for beside in (k - 1, k + 1):
        if 2 <= beside < X.size - 2:
            assert _by_hand(y, beside) == pytest.approx(-8 / 3 * amplitude - 2 / 3 * rise, rel=1e-9)
    for away in (k - 2, k + 2):
        if 2 <= away < X.size - 2:
            assert _by_hand(y, away) == pytest.approx(8 / 3 * amplitude + rise / 6, rel=1e-9)
    assert _by_hand(y, k) == pytest.approx(expected, rel=1e-9)
    return np.exp(y), expected


def _assert_worst_at(k):
    currents, expected = _zig_zag_raised_at(k)
    for order in (slice(None), slice(None, None, -1)):
        found = smoothness.departure(SIZES[order], currents[order], OFFSET, "percent")
        assert found.figure == pytest.approx(100 * math.expm1(expected), rel=1e-9)
        assert found.where == SIZES[k]
        found = smoothness.departure(SIZES[order], currents[order], OFFSET, "decades")
        assert found.figure == pytest.approx(expected / math.log(10), rel=1e-9)
        assert found.where == SIZES[k]


def test_a_zig_zag_standing_highest_at_the_first_judged_size():
    _assert_worst_at(2)


def test_a_zig_zag_standing_highest_at_the_last_judged_size():
    _assert_worst_at(X.size - 3)


def test_a_step_between_two_neighbours_shows_as_half_of_it_beside_the_step():
    step = math.log(1.05)
    y = -12.0 + 0.3 * X
    y[7:] += step
    # Below the step, at k = 6, the neighbours at +1 and +2 carry it: 0 - (2/3 - 1/6) s = -s/2. Above
    # it, at k = 7, those at -1 and -2 lack it: s - (2/3 - 1/6) s = +s/2. One size further out only
    # the outer neighbour differs: 0 - (-1/6) s = +s/6 at k = 5 and s - (2/3 + 2/3 - 1/6) s = -s/6
    # at k = 8.
    by_hand = {k: _by_hand(y, k) for k in range(2, X.size - 2)}
    assert by_hand[6] == pytest.approx(-step / 2, rel=1e-9)
    assert by_hand[7] == pytest.approx(step / 2, rel=1e-9)
    assert by_hand[5] == pytest.approx(step / 6, rel=1e-9)
    assert by_hand[8] == pytest.approx(-step / 6, rel=1e-9)
    for k in (2, 3, 4, 9, 10):
        assert abs(by_hand[k]) < 1e-12
    # a rise and a fall of the same size differ in percent, so these check the signs too
    for k, expected in by_hand.items():
        window = slice(k - 2, k + 3)
        found = smoothness.departure(SIZES[window], np.exp(y[window]), OFFSET, "percent")
        assert found.figure == pytest.approx(100 * abs(math.expm1(expected)), rel=1e-9, abs=1e-10)
    # a 5% step shows as sqrt(1.05) - 1, about 2.5%, just above it
    found = smoothness.departure(SIZES, np.exp(y), OFFSET, "percent")
    assert found.figure == pytest.approx(100 * (math.sqrt(1.05) - 1), rel=1e-9)
    assert found.where == SIZES[7]
    # and a 5% fall just below it
    found = smoothness.departure(SIZES, np.exp(-y), OFFSET, "percent")
    assert found.figure == pytest.approx(100 * (math.sqrt(1.05) - 1), rel=1e-9)
    assert found.where == SIZES[6]


def test_a_current_that_goes_as_one_over_leff_follows_the_trend_of_its_density():
    leff = SIZES - 2 * OFFSET
    currents = 3e-4 / leff
    assert smoothness.departure(SIZES, currents, OFFSET, "percent", power=1).figure < 1e-12
    assert smoothness.departure(SIZES, currents * leff ** 2, OFFSET, "percent", power=-1).figure < 1e-12
    # ln(1/Leff) is no cubic in 1/Leff; a plain local cubic misses it most where the neighbours
    # stand farthest apart against 1/Leff, at 1/Leff = 2 between 1, 1.5, 2.5 and 3
    missed = math.log(2) - np.dot(CENTRE_WEIGHTS, np.log([1.0, 1.5, 2.5, 3.0]))
    found = smoothness.departure(SIZES, currents, OFFSET, "percent")
    assert found.figure == pytest.approx(100 * abs(math.expm1(missed)), rel=1e-9)
    assert found.where == SIZES[2]
    assert found.figure > 0.1


def test_a_series_just_past_each_limit_fails():
    currents = np.exp(_cubic(X))
    smoothness.departure(SIZES[:5], currents[:5], OFFSET, "percent")
    with pytest.raises(smoothness.SmoothnessError, match="4 sizes"):
        smoothness.departure(SIZES[:4], currents[:4], OFFSET, "percent")

    # the shortest size sits at 1/7 + 0.02 um
    smoothness.departure(SIZES, currents, (SIZES.min() - 1e-6) / 2, "percent")
    with pytest.raises(smoothness.SmoothnessError, match="twice the offset"):
        smoothness.departure(SIZES, currents, SIZES.min() / 2, "percent")

    for bad in (0.0, -1e-6, np.nan, np.inf):
        changed = currents.copy()
        changed[4] = bad
        with pytest.raises(smoothness.SmoothnessError, match="current"):
            smoothness.departure(SIZES, changed, OFFSET, "decades")
    with pytest.raises(smoothness.SmoothnessError, match="twice"):
        smoothness.departure(np.r_[SIZES[:-1], SIZES[0]], currents, OFFSET, "percent")


def _scan(family, lint_um=0.0, wint_um=0.0):
    """A scan frame whose ln|ids Leff / Weff| is a cubic in 1/Leff plus a cubic in 1/Weff."""
    rows = []
    for geometry in measure.scan_sizes(family):
        for scale, current in zip((1.0, 0.1, 1e-5), measure.SCAN_CURRENTS):
            leff, weff = geometry.l - 2 * lint_um, geometry.w - 2 * wint_um
            exponent = _cubic(1 / leff) + 0.5 * _cubic(1 / weff)
            value = scale * weff / leff * math.exp(exponent)
            rows.append({"family": family.name, "w": geometry.w, "l": geometry.l, "current": current,
                         "ids": family.polarity * value})
    return pd.DataFrame(rows)


def test_table_of_a_smooth_scan_has_a_row_per_series_and_current(device_list):
    family = device_list.families["pfet_01v8_hvt"]
    frame = _scan(family, 0.01, 0.02)
    table = smoothness.smoothness_table(frame, family, 1e-8, 2e-8)
    assert len(table) == 12
    assert set(table["series"]) == {"L at W = 5 um", "L at W = 0.42 um", "W at L = 2 um", "W at L = 0.15 um"}
    assert (table["figure"] < 1e-9).all()
    assert list(table[table["series"] == "L at W = 5 um"]["unit"]) == ["percent", "percent", "decades"]
    # both ends of each series count, shared with the crossing series
    assert list(table.drop_duplicates("series")["sizes"]) == [17, 17, 14, 14]
    # without the offsets the same currents no longer follow the trend exactly; the local trend
    # absorbs most of that smooth distortion, so the figures only leave zero
    assert (smoothness.smoothness_table(frame, family, 0.0, 0.0)["figure"] > 1e-8).all()


def test_a_current_of_the_wrong_sign_fails(device_list):
    for name in ("nfet_01v8", "pfet_01v8_hvt"):
        family = device_list.families[name]
        frame = _scan(family)
        frame.loc[5, "ids"] = -frame.loc[5, "ids"]
        with pytest.raises(smoothness.SmoothnessError, match="wrong sign"):
            smoothness.smoothness_table(frame, family, 0.0, 0.0)
        frame.loc[5, "ids"] = 0.0
        with pytest.raises(smoothness.SmoothnessError, match="wrong sign"):
            smoothness.smoothness_table(frame, family, 0.0, 0.0)


def test_a_missing_or_garbled_column_fails(device_list):
    family = device_list.families["nfet_01v8"]
    frame = _scan(family)
    with pytest.raises(smoothness.SmoothnessError, match="no column ids"):
        smoothness.smoothness_table(frame.drop(columns="ids"), family, 0.0, 0.0)
    with pytest.raises(smoothness.SmoothnessError, match="not numeric"):
        smoothness.smoothness_table(frame.assign(ids=frame["ids"].astype(str)), family, 0.0, 0.0)


def _scan_file(build, frame):
    folder = build / "data" / "sky130"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "nfet_01v8.scan.parquet"
    frame.to_parquet(path, index=False)
    return path


def test_a_missing_or_garbled_scan_file_fails(build):
    with pytest.raises(measure.MeasureError, match="run 'muster-card measure sky130'"):
        measure.load_scan("sky130", "nfet_01v8", build)
    frame = pd.DataFrame({"w": [1.0], "l": [0.15], "current": ["on"], "vgs": [1.8], "vds": [1.8], "vbs": [0.0],
                          "id": [1e-4], "ids": [1e-4], "igidl": [0.0], "isub": [0.0], "non_channel": [0.0]})
    _scan_file(build, frame)
    assert len(measure.load_scan("sky130", "nfet_01v8", build)) == 1
    for column in ("isub", "non_channel"):
        _scan_file(build, frame.drop(columns=column))
        with pytest.raises(measure.MeasureError, match=f"no column {column}"):
            measure.load_scan("sky130", "nfet_01v8", build)
    _scan_file(build, frame.assign(ids=["1e-4 A"]))
    with pytest.raises(measure.MeasureError, match="ids is not numeric"):
        measure.load_scan("sky130", "nfet_01v8", build)
    _scan_file(build, frame).write_text("w,l,ids\n1,0.15,1e-4\n")
    with pytest.raises(measure.MeasureError, match="does not read"):
        measure.load_scan("sky130", "nfet_01v8", build)


def test_scan_deck_carries_the_measure_decks_library_line(device_list):
    lines = device_list.model_lines()
    assert lines
    for family in device_list.families.values():
        deck = measure.render_scan(device_list, family, lines).splitlines()
        for line in lines:
            assert line in deck


class _Result:
    def __init__(self, vectors):
        self.vectors = vectors

    def plot(self, name):
        assert name == "Operating Point"
        return raw.Plot("scan", name, {"real"}, list(self.vectors), self.vectors)


def test_scan_frame_signs_the_channel_current_and_drops_unusable_points(device_list):
    for name in ("nfet_01v8", "pfet_01v8_hvt"):
        family = device_list.families[name]
        sign = family.polarity
        vectors = {"v(gon)": np.array([1.8 * sign]), "v(gsub)": np.array([0.3 * sign]),
                   "v(don)": np.array([1.8 * sign]), "v(dlin)": np.array([0.05 * sign])}
        for index, _ in enumerate(measure.scan_sizes(family)):
            for copy in (1, 2, 3):
                path = measure.instance("sky130", f"x{copy}_{index}", family.device)
                vectors[f"i(vm{copy}_{index})"] = np.array([sign * 1e-6])
                vectors[f"@{path}[id]"] = np.array([1e-6])
                vectors[f"@{path}[igidl]"] = np.array([0.0])
                vectors[f"@{path}[isub]"] = np.array([0.0])
        # junction current a tenth of the channel current at the first size's subthreshold copy
        vectors["i(vm3_0)"] = np.array([sign * 1.1e-6])
        frame = measure.scan_frame(_Result(vectors), device_list, family)
        assert len(frame) == 3 * len(measure.scan_sizes(family)) - 1
        assert (np.sign(frame["ids"]) == sign).all()
        first = frame[(frame["w"] == family.large[0]) & (frame["l"] == min(g.l for g in family.geometries))]
        assert list(first["current"]) == ["on", "linear"]
        assert list(frame[frame["current"] == "subthreshold"]["vgs"].unique()) == [0.3 * sign]


@pytest.mark.kit
def test_every_bin_holds_two_scan_sizes_clear_of_its_edges(device_list):
    for family in device_list.families.values():
        edges_l, edges_w = binning.model_bin_edges(device_list, family)
        lmin, lmax, wmin, wmax = family.fitted_range()
        ranges = {"L": (lmin, lmax, edges_l), "W": (wmin, wmax, edges_w)}
        for series, sizes in measure.scan_geometries(family, edges_l, edges_w).items():
            low, high, edges = ranges[series[0]]
            values = [geometry.l if series[0] == "L" else geometry.w for geometry in sizes]
            assert values == [round(value, 3) for value in values]
            assert min(values) == low and max(values) == high
            bounds = [low] + edges + [high]
            for start, stop in zip(bounds[:-1], bounds[1:]):
                inside = [value for value in values if start + 0.01 - 1e-9 <= value <= stop - 0.01 + 1e-9]
                assert len(inside) >= 2, f"{family.name} {series}: {start} to {stop} um holds {inside}"
            for edge in edges:
                assert min(abs(value - edge) for value in values) >= 0.01 - 1e-9


def test_a_bin_too_narrow_or_an_edge_outside_the_range_fails(device_list):
    family = device_list.families["nfet_01v8"]
    with pytest.raises(measure.MeasureError, match="too narrow"):
        measure.scan_geometries(family, [0.18, 0.19], [0.55])
    measure.scan_geometries(family, [0.18, 0.203], [0.55])
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.scan_geometries(family, [0.18, 2.0], [0.55])


@pytest.mark.kit
def test_kit_scan_stays_near_a_smooth_trend():
    """Reads the scan that 'muster-card measure sky130' wrote."""
    device_list = devices.load("sky130")
    for name, family in device_list.families.items():
        table = smoothness.smoothness_table(measure.load_scan("sky130", name), family, 0.0, 0.0)
        print(f"\n{name}\n{table.to_string(index=False)}")
        assert np.isfinite(table["figure"]).all() and len(table) == 12
    family = device_list.families["nfet_01v8"]
    table = smoothness.smoothness_table(measure.load_scan("sky130", "nfet_01v8"), family, 0.0, 0.0)
    on = table[table["current"] == "on"]
    worst = on.loc[on["figure"].idxmax()]
    assert worst["figure"] < 5.0, f"nfet_01v8 on current {worst['figure']:.2f}% off the trend, {worst['series']}, " \
                                  f"at {worst['where']:g} um"
