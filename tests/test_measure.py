import numpy as np
import pandas as pd
import pytest

from muster_card import devices, kits, measure, ngspice

PROBE = """* channel current probe
{models}
.option gmin=1e-15
.temp 25
vd d 0 {vd}
vm d dx 0
vg g 0 {vg}
vb b 0 0
x1 dx g 0 b {device} w={w} l={l}
.save i(vm) @m.x1.m{device}[id]
.op
.end
"""


@pytest.mark.kit
@pytest.mark.ngspice
def test_fit_uses_the_hvt_pmos_channel_current_not_its_gidl(build):
    """1.0/0.15 um hvt PMOS at Vgs = 0, Vds = -1.8 V: GIDL is hundreds of times the channel current."""
    device_list = devices.load("sky130")
    frame, _ = measure.load("sky130", "pfet_01v8_hvt")
    row = frame[(frame["w"] == 1.0) & (frame["l"] == 0.15) & (frame["sweep"] == 3) & (frame["plan"] == "train")
                & (frame["vbs"] == 0) & (frame["vgs"] == 0)]
    assert len(row) == 1

    deck = PROBE.format(models="\n".join(device_list.model_lines()), vd=-1.8, vg=0.0,
                        device="sky130_fd_pr__pfet_01v8_hvt", w=1.0, l=0.15)
    plot = ngspice.run_deck(deck, "probe", kit="sky130", build=build).plot("Operating Point")
    channel = plot["i(@m.x1.msky130_fd_pr__pfet_01v8_hvt[id])"][0]
    terminal = plot["i(vm)"][0]

    assert abs(terminal) > 100 * abs(channel)
    assert row["ids"].iloc[0] == pytest.approx(-abs(channel), rel=0.02, abs=0)
    assert row["id"].iloc[0] == pytest.approx(terminal, rel=0.02, abs=0)
    # such a point is left out of the fit and the held-out checks
    assert not measure.usable(row).iloc[0]


def test_usable_keeps_points_below_a_tenth_of_non_channel_current():
    frame = pd.DataFrame({"ids": [1e-9, 1e-9, -1e-9, -1e-9, 0.0], "non_channel": [0.99e-10, 1.01e-10, 0.99e-10, 1.01e-10, 0.0]})
    assert list(measure.usable(frame)) == [True, False, True, False, False]


@pytest.mark.parametrize("change, message", [
    (lambda frame: frame.drop(columns="non_channel"), "no column non_channel"),
    (lambda frame: frame.drop(columns="ids"), "no column ids"),
    (lambda frame: frame.assign(ids=frame["ids"].astype(str)), "ids .*not a finite number"),
    (lambda frame: frame.assign(non_channel=[np.nan, 0.0]), "non_channel .*not a finite number"),
    (lambda frame: frame.assign(non_channel=[-1e-12, 0.0]), "negative"),
])
def test_usable_refuses_a_missing_or_garbled_column(change, message):
    frame = pd.DataFrame({"ids": [1e-9, 1e-9], "non_channel": [0.0, 0.0]})
    with pytest.raises(measure.MeasureError, match=message):
        measure.usable(change(frame))


@pytest.mark.parametrize("polarity", [1, -1])
def test_sky130_parts_and_junction_rest_make_the_non_channel_current(polarity):
    # BSIM4 reports the NMOS-frame magnitudes: 1 nA channel, 50 pA GIDL, 1 pA substrate current;
    # the terminal current holds 60 pA of junction and gmin current besides
    values = {"id": np.array([1e-9]), "igidl": np.array([5e-11]), "isub": np.array([1e-12])}
    terminal = polarity * np.array([1e-9 + 5e-11 + 1e-12 + 6e-11])
    columns = measure.instance_columns("sky130", polarity, values.__getitem__, terminal)
    assert columns["ids"][0] == polarity * 1e-9
    assert columns["igidl"][0] == pytest.approx(polarity * 5e-11, rel=1e-9, abs=0)
    assert columns["non_channel"][0] == pytest.approx(5e-11 + 1e-12 + 6e-11, rel=1e-9, abs=0)
    assert not measure.usable(pd.DataFrame(columns)).iloc[0]


def test_missing_instance_output_fails():
    values = {"id": np.array([1e-9]), "igidl": np.array([0.0])}

    def read(name):
        if name not in values:
            raise measure.MeasureError(f"plot 'dc' has no vector {name}")
        return values[name]

    with pytest.raises(measure.MeasureError, match="isub"):
        measure.instance_columns("sky130", 1, read, np.array([1e-9]))
    with pytest.raises(measure.MeasureError, match="nokit"):
        measure.instance_columns("nokit", 1, read, np.array([1e-9]))


def test_unknown_kit_fails_with_its_name():
    with pytest.raises(kits.KitError, match="nokit"):
        devices.load("nokit")


def test_garbled_device_list_fails(tmp_path):
    (tmp_path / "sky130.toml").write_text('kit = "sky130"\n[sweeps]\nvds_linear = \n')
    with pytest.raises(devices.DeviceListError, match="sky130.toml"):
        devices.load("sky130", tmp_path)


def test_device_list_missing_key_fails(tmp_path):
    text = (devices.DEVICES / "sky130.toml").read_text().replace("large = [5.0, 2.0]\n", "", 1)
    (tmp_path / "sky130.toml").write_text(text)
    with pytest.raises(devices.DeviceListError, match="missing 'large'"):
        devices.load("sky130", tmp_path)


def test_a_size_both_trained_and_held_out_fails(tmp_path):
    text = (devices.DEVICES / "sky130.toml").read_text().replace(
        "cell_sizes = [[0.52, 0.15], [0.65, 0.15]]", "cell_sizes = [[0.55, 0.15], [0.65, 0.15]]", 1)
    (tmp_path / "sky130.toml").write_text(text)
    with pytest.raises(devices.DeviceListError, match="both a training and a held-out size"):
        devices.load("sky130", tmp_path)


def test_held_out_biases_lie_between_training_points():
    device_list = devices.load("sky130")
    train, held = device_list.vgs_training(), device_list.vgs_heldout()
    assert not np.intersect1d(np.round(train, 6), np.round(held, 6)).size
    assert np.all((held > train.min()) & (held < train.max()))
    vbs_train, vbs_held = device_list.vbs_training(), device_list.vbs_heldout()
    assert not np.intersect1d(np.round(vbs_train, 6), np.round(vbs_held, 6)).size


def test_uneven_sweep_fails():
    with pytest.raises(measure.MeasureError, match="evenly"):
        measure._sweep([0.6, 0.9, 1.3], 1)


def _edge_frame(sizes, current):
    rows = []
    for geometry in sizes:
        for vgs, region in ((0.2, "subthreshold"), (1.0, "above")):
            value = current(geometry.l, region)
            rows.append({"w": geometry.w, "l": geometry.l, "sweep": 1, "vgs": vgs, "vds": 0.05, "vbs": 0.0,
                         "ids": value, "id": value, "non_channel": 0.0, "region": region})
    return pd.DataFrame(rows)


def test_edge_jump_extrapolates_each_side_to_the_edge():
    sides = [[devices.Geometry(1.0, 0.176, "edge"), devices.Geometry(1.0, 0.178, "edge")],
             [devices.Geometry(1.0, 0.182, "edge"), devices.Geometry(1.0, 0.184, "edge")]]

    # a steep slope in L and a jump of 10% at 0.18 um, both below and above threshold
    def current(length, region):
        base = (1e-9 if region == "subthreshold" else 1e-4) * 10 ** (-5.0 * (length - 0.18))
        return base * (1.1 if length > 0.18 else 1.0)

    frame = _edge_frame(sides[0] + sides[1], current)
    table = measure.edge_jumps(frame.drop(columns="region"), [(0.18, sides)], frame["region"])
    assert table["decades"].iloc[0] == pytest.approx(np.log10(1.1), rel=1e-6)
    assert table["percent"].iloc[0] == pytest.approx(10.0, rel=1e-6)

    # the same jump downwards gives the same magnitude
    frame = _edge_frame(sides[0] + sides[1], lambda length, region: 1 / current(length, region))
    table = measure.edge_jumps(frame.drop(columns="region"), [(0.18, sides)], frame["region"])
    assert table["decades"].iloc[0] == pytest.approx(np.log10(1.1), rel=1e-6)


def test_no_bin_edge_fails():
    with pytest.raises(measure.MeasureError, match="no bin edge"):
        measure.edge_jumps(pd.DataFrame(), [], [])
    family = devices.load("sky130").families["nfet_01v8"]
    with pytest.raises(measure.MeasureError, match="names no bin edge"):
        measure.edge_geometries(family, [], [])


def test_edge_without_points_on_both_sides_below_threshold_fails():
    sides = [[devices.Geometry(1.0, 0.176, "edge"), devices.Geometry(1.0, 0.178, "edge")],
             [devices.Geometry(1.0, 0.182, "edge"), devices.Geometry(1.0, 0.184, "edge")]]
    frame = _edge_frame(sides[0] + sides[1], lambda length, region: 1e-4)
    region = frame["region"].replace("subthreshold", "above")
    with pytest.raises(measure.MeasureError, match="no common point below"):
        measure.edge_jumps(frame.drop(columns="region"), [(0.18, sides)], region)
