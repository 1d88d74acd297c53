"""Staged extraction: start values, stage bookkeeping, residuals, C-V rows and input frames."""

from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from muster_card import devices, extract
from muster_card.bsim3 import iv, params

VDS_LINEAR = 0.05
PHIS = 0.85


def _family(polarity=1, geometries=None):
    geometries = geometries or [devices.Geometry(5.0, 2.0, "large"), devices.Geometry(5.0, 0.15, "length"),
                                devices.Geometry(0.42, 2.0, "width"), devices.Geometry(0.42, 0.15, "corner"),
                                devices.Geometry(0.52, 0.15, "cell")]
    return devices.Family("test", "testdevice", polarity, geometries, [], [], (5.0, 2.0))


def _square_law_frame(polarity, vt0, gamma, beta=2e-4, body=(0.0, 0.45, 0.9, 1.35, 1.8), theta=0.1):
    """Low-Vds gate sweeps of a square-law device, signed as the kit frames are.

    A small mobility reduction (theta) puts the gm peak just above threshold, as in a real sweep.
    """
    rows = []
    vgs = np.round(np.arange(0.0, 1.8001, 0.05), 6)
    for magnitude in body:
        vt = vt0 + gamma * (np.sqrt(PHIS + magnitude) - np.sqrt(PHIS))
        overdrive = np.maximum(vgs - vt, 0.0)
        current = np.where(overdrive >= VDS_LINEAR, beta * (overdrive - VDS_LINEAR / 2) * VDS_LINEAR,
                           beta / 2 * overdrive ** 2) / (1 + theta * overdrive) + 1e-12
        for gate, ids in zip(vgs, current):
            rows.append({"w": 5.0, "l": 2.0, "role": "large", "plan": "train", "sweep": 1,
                         "vgs": polarity * gate, "vds": polarity * VDS_LINEAR, "vbs": -polarity * magnitude,
                         "id": polarity * ids, "ids": polarity * ids, "heldout": False})
    return pd.DataFrame(rows)


DEVICE_LIST = SimpleNamespace(vds_linear=VDS_LINEAR)


# start values taken from data

@pytest.mark.parametrize("polarity", [1, -1])
def test_vth0_start_is_the_max_gm_threshold_of_a_square_law_sweep(polarity):
    frame = _square_law_frame(polarity, vt0=0.52, gamma=0.6)
    values = extract.start_values(DEVICE_LIST, _family(polarity), frame, 4.1e-9)
    assert values["vth0"] == pytest.approx(polarity * 0.52, abs=1.5e-3)
    assert values["k1"] == pytest.approx(0.6, abs=1.5e-3)


def test_vth0_start_takes_the_zero_bias_sweep_in_either_row_order():
    frame = _square_law_frame(1, vt0=0.45, gamma=0.5)
    forward = extract.start_values(DEVICE_LIST, _family(), frame, 4.1e-9)
    backward = extract.start_values(DEVICE_LIST, _family(), frame.iloc[::-1].reset_index(drop=True), 4.1e-9)
    assert forward["vth0"] == backward["vth0"] == pytest.approx(0.45, abs=1.5e-3)


def test_start_values_refuse_a_frame_without_zero_body_bias():
    frame = _square_law_frame(1, vt0=0.45, gamma=0.5, body=(0.45, 0.9))
    with pytest.raises(extract.FitError, match="zero body bias"):
        extract.start_values(DEVICE_LIST, _family(), frame, 4.1e-9)


# stages and their end states

def _synthetic_stage(vth0=0.5, u0=0.03):
    card = params.complete({"vth0": vth0, "u0": u0}, 1)
    vgs = np.linspace(0.6, 1.8, 13)
    w, l = np.full_like(vgs, 5e-6), np.full_like(vgs, 2e-6)
    ids = iv.evaluate(card, 1, w, l, VDS_LINEAR, vgs, 0.0, 0.0, temp=25.0, gmin=1e-15).ids
    return {"w": w, "l": l, "vd": np.full_like(vgs, VDS_LINEAR), "vg": vgs, "vb": np.zeros_like(vgs),
            "ids": ids, "weight": np.ones_like(vgs)}


def test_stage_that_reaches_its_count_is_reported_as_stopped():
    start = params.complete({"vth0": 0.42, "u0": 0.02}, 1)
    _, record = extract.run_stage(start, ["vth0", "u0"], _synthetic_stage(), 1, 25.0, 1e-15, 1, "threshold", 1,
                                  max_evaluations=3)
    assert record.state == extract.STOPPED == "stopped at its count"
    assert record.evaluations <= 3


def test_stage_given_room_converges_on_its_own_data():
    start = params.complete({"vth0": 0.42, "u0": 0.02}, 1)
    fitted, record = extract.run_stage(start, ["vth0", "u0"], _synthetic_stage(), 1, 25.0, 1e-15, 1, "threshold",
                                       1, max_evaluations=500)
    assert record.state == extract.CONVERGED
    assert record.evaluations < 500
    assert fitted["vth0"] == pytest.approx(0.5, abs=1e-6)
    assert fitted["u0"] == pytest.approx(0.03, rel=1e-5)


def test_scaling_maps_log_and_linear_parameters_back():
    values = params.complete({"pscbe1": 4.0e8, "vth0": 0.45}, 1)
    scaling = extract.Scaling(["pscbe1", "vth0"], values, 1)
    assert scaling.kinds["pscbe1"] is None
    back = scaling.values(scaling.vector(scaling.parameters))
    assert back["pscbe1"] == pytest.approx(4.0e8, rel=1e-12)
    assert back["vth0"] == pytest.approx(0.45, rel=1e-12)


# residuals

def test_ln_residual_sign_follows_the_magnitude_for_either_polarity():
    assert extract.log_ratio(2e-6, 1e-6) == pytest.approx(np.log(2))
    assert extract.log_ratio(0.5e-6, 1e-6) == pytest.approx(-np.log(2))
    assert extract.log_ratio(-2e-6, -1e-6) == pytest.approx(np.log(2))
    assert extract.log_ratio(-0.5e-6, -1e-6) == pytest.approx(-np.log(2))


def test_wrong_sign_or_missing_current_carries_the_penalty():
    residual = extract.log_ratio(np.array([-1e-6, 0.0, 1e-6]), np.array([1e-6, 1e-6, -1e-6]))
    assert list(residual) == [extract.WRONG_SIGN_PENALTY] * 3
    assert extract.WRONG_SIGN_PENALTY > abs(np.log(1e-3))


# worst and least, in both orders

def test_worst_residual_in_either_order():
    assert extract.worst([0.1, -0.3, 0.2]) == extract.worst([0.2, -0.3, 0.1]) == pytest.approx(0.3)
    assert extract.worst([-0.31, 0.3]) == extract.worst([0.3, -0.31]) == pytest.approx(0.31)
    with pytest.raises(extract.FitError):
        extract.worst([])


def test_best_point_keeps_the_least_sum_whenever_it_comes():
    for order in ([np.array([0.3]), np.array([0.1])], [np.array([0.1]), np.array([0.3])]):
        best = extract.BestPoint()
        for index, residual in enumerate(order):
            best.offer([float(index)], residual)
        assert best.cost == pytest.approx(0.01)
        assert best.residual[0] == 0.1


def test_best_point_keeps_the_first_of_equal_sums():
    best = extract.BestPoint()
    best.offer([1.0], np.array([0.2]))
    best.offer([2.0], np.array([-0.2]))
    assert best.vector[0] == 1.0


def test_shortest_wide_device_in_either_order():
    geometries = _family().geometries
    assert extract.shortest_wide(_family(geometries=geometries)) == 0.15
    assert extract.shortest_wide(_family(geometries=list(reversed(geometries)))) == 0.15


def _stage_points():
    rows = []
    for w, l, role in ((5.0, 2.0, "large"), (5.0, 0.15, "length"), (0.42, 2.0, "width"), (0.42, 0.15, "corner")):
        for sweep in (1, 2, 3, 4):
            for region in ("subthreshold", "above"):
                rows.append({"w": w, "l": l, "role": role, "sweep": sweep, "region": region})
    return pd.DataFrame(rows)


def test_earlier_stage_devices_weigh_more_by_stage_number():
    points = _stage_points()
    chosen, weight = extract.stage_data(_family(), points, 2)
    large = (chosen["role"] == "large").to_numpy()
    above = (chosen["region"] == "above").to_numpy()
    assert set(weight[large & above]) == {extract.ANCHOR_WEIGHT}
    assert set(weight[~large & above]) == {1.0}
    assert set(weight[~large & ~above]) == {extract.SUBTHRESHOLD_WEIGHT}

    chosen, weight = extract.stage_data(_family(), points, 3)
    anchored = ((chosen["role"] == "large") | (chosen["role"] == "length")).to_numpy()
    assert set(weight[anchored & (chosen["region"] == "above").to_numpy()]) == {extract.ANCHOR_WEIGHT}
    assert set(chosen["role"]) == {"large", "length", "width", "corner"}


def test_output_resistance_stage_takes_sweep_3_above_threshold_only():
    chosen, weight = extract.stage_data(_family(), _stage_points(), 4)
    assert set(chosen["sweep"]) == {2, 3, 4}
    assert set(chosen.loc[chosen["sweep"] == 3, "region"]) == {"above"}
    assert set(weight) <= {1.0, extract.SUBTHRESHOLD_WEIGHT}


# C-V rows of the charge fit

def _cv_frame():
    rows = []
    for w, l in ((5.0, 2.0), (0.52, 0.15)):
        for vg in (-1.8, -0.2, 0.0, 0.6, 1.8):
            for vd in (0.0, 1.8):
                rows.append({"w": w, "l": l, "vgs": vg, "vds": vd, "vbs": 0.0, "drive": "g",
                             "cgg": 1e-14, "cgd": np.nan, "cbd": np.nan})
                cgd = -1.5e-15 if (vg == 0.0 and vd == 0.0) else 1.2e-15
                rows.append({"w": w, "l": l, "vgs": vg, "vds": vd, "vbs": 0.0, "drive": "d",
                             "cgg": np.nan, "cgd": cgd, "cbd": -2e-17 if cgd < 0 else 1e-15})
    return pd.DataFrame(rows)


def test_cv_rows_keep_strong_inversion_accumulation_and_junction():
    frame = _cv_frame()
    rows = extract.cv_rows(frame, _family(), threshold=0.5)
    chosen = frame.iloc[rows["position"]].assign(quantity=rows["quantity"].to_numpy())
    assert set(zip(chosen["w"], chosen["l"])) == {(5.0, 2.0)}
    assert (rows["measured"] > 0).all()
    gate = chosen[chosen["quantity"] == "cgg"]
    assert set(gate["vgs"]) == {1.8}
    overlap = chosen[chosen["quantity"] == "cgd"]
    assert set(overlap["vgs"]) == {-1.8, 1.8}
    junction = chosen[chosen["quantity"] == "cbd"]
    assert set(zip(junction["vgs"], junction["vds"])) == {(-1.8, 0.0), (-1.8, 1.8), (0.0, 1.8)}
    assert not ((chosen["vgs"] == 0.0) & (chosen["vds"] == 0.0)).any()


@pytest.mark.parametrize("vgs, expected", [(0.9, {"cgg", "cgd"}), (0.89, set()), (-1.0, {"cgd", "cbd"}),
                                           (-0.99, set())])
def test_cv_rows_at_each_limit(vgs, expected):
    frame = pd.DataFrame([{"w": 5.0, "l": 2.0, "vgs": vgs, "vds": 0.0, "vbs": 0.0, "drive": drive,
                           "cgg": 1e-14, "cgd": 1e-15, "cbd": 1e-15} for drive in ("g", "d")])
    rows = extract.cv_rows(frame, _family(), threshold=0.5)
    assert set(rows["quantity"]) == expected


def test_cv_rows_follow_the_polarity():
    frame = _cv_frame()
    frame["vgs"] = -frame["vgs"]
    frame["vds"] = -frame["vds"]
    rows = extract.cv_rows(frame, _family(-1), threshold=0.5)
    gate = frame.iloc[rows.loc[rows["quantity"] == "cgg", "position"]]
    assert set(gate["vgs"]) == {-1.8}


def test_cv_values_map_each_row_to_its_quantity():
    rows = pd.DataFrame({"position": [3, 3, 7], "quantity": ["cgd", "cbd", "cgg"], "measured": [1.0, 1.0, 1.0]})
    run = pd.DataFrame({"cgg": [np.nan, 5.0], "cgd": [1.0, np.nan], "cbd": [2.0, np.nan]})
    assert list(extract.cv_values(run, rows)) == [1.0, 2.0, 5.0]
    with pytest.raises(extract.FitError, match="rows"):
        extract.cv_values(run.iloc[:1], rows)


# input frames

def test_missing_iv_column_fails_by_name():
    frame = _square_law_frame(1, 0.5, 0.5).drop(columns=["ids"])
    with pytest.raises(extract.FitError, match="no column ids"):
        extract.check_iv_frame(frame, "sky130 test")


@pytest.mark.parametrize("change, message", [
    (lambda frame: frame.assign(ids=np.where(frame.index == 3, np.nan, frame["ids"])), "not finite"),
    (lambda frame: frame.assign(vgs="high"), "not numeric"),
    (lambda frame: frame.assign(sweep=7), "sweep 7"),
    (lambda frame: frame.assign(heldout=True), "no training point"),
    (lambda frame: frame.assign(heldout="no"), "true/false"),
])
def test_garbled_iv_frame_fails(change, message):
    with pytest.raises(extract.FitError, match=message):
        extract.check_iv_frame(change(_square_law_frame(1, 0.5, 0.5)), "sky130 test")


def test_garbled_cv_frame_fails():
    with pytest.raises(extract.FitError, match="no column cbd"):
        extract.check_cv_frame(_cv_frame().drop(columns=["cbd"]), "sky130 test")
    with pytest.raises(extract.FitError, match="drive"):
        extract.check_cv_frame(_cv_frame().assign(drive="s"), "sky130 test")
    with pytest.raises(extract.FitError, match="empty"):
        extract.check_cv_frame(_cv_frame().iloc[:0], "sky130 test")


def test_missing_measurement_names_the_command(build):
    with pytest.raises(extract.FitError, match="muster-card measure sky130"):
        extract.load_frames("sky130", "nfet_01v8", build)


def test_unreadable_measurement_fails(build):
    folder = build / "data" / "sky130"
    folder.mkdir(parents=True)
    (folder / "test.parquet").write_bytes(b"not a frame")
    (folder / "test.cv.parquet").write_bytes(b"not a frame")
    with pytest.raises(extract.FitError, match="do not read"):
        extract.load_frames("sky130", "test", build)


# stage 0 through ngspice

@pytest.mark.ngspice
@pytest.mark.kit
def test_oxide_stage_finds_the_oxide_of_a_card_made_target(build, tmp_path):
    device_list = devices.load("sky130")
    family = device_list.families["nfet_01v8"]
    runner = extract.CardRunner(device_list, family, tmp_path / "work", build)
    values = params.complete({}, 1)
    points = [{"w": 5.0, "l": length, "vg": 1.8, "vd": 0.0, "vb": 0.0, "drive": "g"} for length in (2.0, 0.15)]
    made = runner.capacitances(dict(values, tox=4.3e-9, toxm=4.3e-9), points)
    target = pd.DataFrame({"w": made["w"], "l": made["l"], "drive": "g", "vds": 0.0, "vgs": 1.8,
                           "cgg": made["cgg"]})
    tox, record = extract.fit_oxide(device_list, family, target, runner, values)
    assert record.state == extract.CONVERGED
    assert tox == pytest.approx(4.3e-9, rel=1e-3)
