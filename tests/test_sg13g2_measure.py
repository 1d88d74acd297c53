import re

import numpy as np
import pandas as pd
import pytest

from muster_card import binning, devices, kits, measure, ngspice
from muster_card.checks import regions

from conftest import ROOT

PROBE = """* PSP channel current probe
{models}
.option gmin=1e-15
.temp 25
vd d 0 {vd}
vm d dx 0
vg g 0 0
vb b 0 {vb}
x1 dx g 0 b {device} {parameters}
.save i(vm) {saves}
.op
.end
"""

PSP_OUTPUTS = ("ids", "ide", "igd", "igs", "igidl", "igisl", "iavl", "ijd")


@pytest.fixture(scope="module")
def device_list():
    return devices.load("sg13g2", ROOT / "devices")


@pytest.fixture(scope="module")
def measured(tmp_path_factory, device_list):
    """Both families measured into a build folder of this module's own."""
    build = tmp_path_factory.mktemp("sg13g2")
    written = measure.measure("sg13g2", build=build, device_folder=ROOT / "devices")
    return build, written


# device list

def test_series_reach_the_kits_minimum_length_and_width(device_list):
    models = kits.get("sg13g2").root / "libs.tech/ngspice/models"
    declared = (models / "sg13g2_moslv_mod.lib").read_text()
    minimum_width = float(re.search(r"\.subckt sg13_lv_nmos .*?wmin=(\S+)", declared, re.S)[1]) * 1e6
    valid = re.search(r"Valid range for model:\s+L = \(([\d.]+) -", (models / "sg13g2_moslv_parm.lib").read_text())
    minimum_length = float(valid[1])
    assert (minimum_length, minimum_width) == (0.13, 0.15)
    for family in device_list.families.values():
        lmin, _, wmin, _ = family.fitted_range()
        assert (lmin, wmin) == (minimum_length, minimum_width)
        assert family.large == (5.0, 2.0)


def test_held_out_sizes_equal_no_training_size(device_list):
    cells = {"lv_nmos": [(0.55, 0.13), (0.74, 0.13)], "lv_pmos": [(0.84, 0.13), (1.12, 0.13)]}
    for name, family in device_list.families.items():
        training = {(g.w, g.l) for g in family.training_geometries()}
        held = [g for g in family.geometries if g.role in ("blind", "between")]
        assert not training & {(g.w, g.l) for g in held}
        assert [(g.w, g.l) for g in family.geometries if g.role == "cell"] == cells[name]
        narrow_mid = [g for g in held if g.w <= 0.3 and 0.25 <= g.l <= 1.0]
        assert len(narrow_mid) >= 2, f"{name}: {narrow_mid}"
        assert not family.binned and family.junction_length == 0.34


@pytest.mark.parametrize("old, new, message", [
    ("junction_length = 0.34\n", "junction_length = -0.34\n", "junction_length must be a positive length"),
    ("binned = false\n", 'binned = "no"\n', "binned must be true or false"),
    ("binned = false\n", "binned = false\nbin_edges_l = [0.5]\n", "names no bin edges"),
    ("scan_subthreshold_vgs = 0.1\n", "", "missing 'scan_subthreshold_vgs'"),
    ('library_section = "mos_tt"\n', 'library_section = \n', "sg13g2.toml"),
])
def test_garbled_device_list_fails(tmp_path, old, new, message):
    text = (ROOT / "devices/sg13g2.toml").read_text()
    assert old in text
    (tmp_path / "sg13g2.toml").write_text(text.replace(old, new, 1))
    with pytest.raises(devices.DeviceListError, match=message):
        devices.load("sg13g2", tmp_path)


def test_junction_length_is_the_cells_own_rule():
    """Every single-finger device of the kit's cells has ad = as = w x 0.34 um and pd = ps = 2 (w + 0.34 um)."""
    text = kits.get("sg13g2").cell_spice().read_text()
    units = {"n": 1e-9, "u": 1e-6, "p": 1e-12}

    def value(word):
        return float(word[:-1]) * units[word[-1]] if word[-1] in units else float(word)

    checked = 0
    for line in text.splitlines():
        if not re.match(r"X\S+ .* sg13_lv_[np]mos ", line):
            continue
        words = dict(word.split("=") for word in line.split() if "=" in word)
        if words["ng"] != "1":
            continue
        w = value(words["w"])
        for area, perimeter in (("ad", "pd"), ("as", "ps")):
            assert value(words[area]) == pytest.approx(w * 0.34e-6, rel=1e-3, abs=0), line
            assert value(words[perimeter]) == pytest.approx(2 * (w + 0.34e-6), rel=1e-3), line
        checked += 1
    assert checked > 500


def test_decks_give_every_instance_the_cells_drain_and_source_geometry(device_list):
    family = device_list.families["lv_nmos"]
    lines = device_list.model_lines()
    decks = [measure.render_iv(device_list, family, "train", lines), measure.render_cv(device_list, family, lines),
             measure.render_scan(device_list, family, lines)]
    pattern = re.compile(r"^x\S+ .* sg13_lv_nmos w=(\S+)u l=(\S+)u ad=(\S+)p as=(\S+)p pd=(\S+)u ps=(\S+)u$", re.M)
    for deck in decks:
        instances = [line for line in deck.splitlines() if line.startswith("x")]
        found = pattern.findall(deck)
        assert instances and len(found) == len(instances)
        for w, _, ad, as_, pd, ps in found:
            w = float(w)
            assert float(ad) == float(as_) == pytest.approx(w * 0.34, rel=1e-9)
            assert float(pd) == float(ps) == pytest.approx(2 * (w + 0.34), rel=1e-9)


def test_sky130_decks_keep_bare_sizes():
    device_list = devices.load("sky130")
    family = device_list.families["nfet_01v8"]
    deck = measure.render_iv(device_list, family, "train", device_list.model_lines())
    assert "x1_0 d1_0 g 0 b sky130_fd_pr__nfet_01v8 w=5.0 l=2.0\n" in deck
    assert " ad=" not in deck


# unbinned models

def test_models_are_unbinned_and_say_so(device_list):
    for family in device_list.families.values():
        with pytest.raises(binning.UnbinnedModels, match=rf"{family.device} are unbinned.*_psp"):
            binning.model_bin_edges(device_list, family)
        binning.check_bin_edges(device_list, family)


def test_unbinned_family_listed_as_binned_or_the_other_way_fails(tmp_path):
    text = (ROOT / "devices/sg13g2.toml").read_text()
    (tmp_path / "sg13g2.toml").write_text(text.replace("binned = false\n", "bin_edges_l = [0.5]\nbin_edges_w = []\n"))
    listed = devices.load("sg13g2", tmp_path)
    with pytest.raises(binning.UnbinnedModels, match="unbinned"):
        binning.check_bin_edges(listed, listed.families["lv_nmos"])

    text = (ROOT / "devices/sky130.toml").read_text()
    text = re.sub(r"bin_edges_l = .*\nbin_edges_w = .*\n", "binned = false\n", text)
    (tmp_path / "sky130.toml").write_text(text)
    listed = devices.load("sky130", tmp_path)
    with pytest.raises(binning.BinningError, match=r"binned = false, but the kit models .* have \d+ bins"):
        binning.check_bin_edges(listed, listed.families["nfet_01v8"])


def test_unbinned_scan_has_thirteen_sizes_on_each_series(device_list):
    for family in device_list.families.values():
        lmin, lmax, wmin, wmax = family.fitted_range()
        series = measure.scan_geometries(family, [], [])
        assert len(series) == 4
        for name, sizes in series.items():
            values = [geometry.l if name.startswith("L") else geometry.w for geometry in sizes]
            assert len(values) == 13 and len(set(values)) == 13
            assert (min(values), max(values)) == ((lmin, lmax) if name.startswith("L") else (wmin, wmax))
        with pytest.raises(measure.MeasureError, match="unbinned"):
            measure.scan_geometries(family, [0.5], [])


def test_edge_table_of_an_unbinned_family_is_refused(build):
    with pytest.raises(measure.MeasureError, match="lv_nmos is unbinned"):
        measure.load_edges("sg13g2", "lv_nmos", build)
    with pytest.raises(measure.MeasureError, match="no measured family nosuch"):
        measure.load_edges("sg13g2", "nosuch", build)


# measured frames

@pytest.mark.ngspice
def test_measure_writes_no_edge_table_and_signed_channel_parts(measured, device_list):
    build, written = measured
    assert not list((build / "data" / "sg13g2").glob("*.edges.parquet"))
    for name, family in device_list.families.items():
        assert [path.name for path in written[name]] == [f"{name}.parquet", f"{name}.cv.parquet",
                                                          f"{name}.scan.parquet"]
        frame, _ = measure.load("sg13g2", name, build)
        for column in ("id", "ids", "non_channel") + measure.NON_CHANNEL_PARTS["sg13g2"]:
            assert np.isfinite(frame[column]).all()
        on = frame[(frame["sweep"] == 3) & np.isclose(frame["vgs"] * family.polarity, 1.2) & (frame["vbs"] == 0)]
        assert (np.sign(on["ids"]) == family.polarity).all() and (np.sign(on["id"]) == family.polarity).all()
        assert on["ids"].to_numpy() == pytest.approx(on["id"].to_numpy(), rel=1e-3)


@pytest.mark.ngspice
def test_scan_subthreshold_gate_voltage_is_below_every_sizes_threshold(measured, device_list):
    build, _ = measured
    for name, family in device_list.families.items():
        frame, _ = measure.load("sg13g2", name, build)
        table = regions.thresholds(frame, device_list.supply, device_list.vds_linear)
        zero = table[(table["vbs"] == 0) & (table["plan"] == "train")]
        assert len(zero) == len(family.geometries)
        assert zero["vth_linear"].min() > family.scan_subthreshold_vgs + 0.05, name


def _probe(device_list, family, vd, vb, w, l, build):
    path = measure.instance("sg13g2", "x1", family.device)
    deck = PROBE.format(models="\n".join(device_list.model_lines()), vd=vd, vb=vb, device=family.device,
                        parameters=measure.device_parameters("sg13g2", family, w, l),
                        saves=" ".join(f"@{path}[{value}]" for value in PSP_OUTPUTS))
    plot = ngspice.run_deck(deck, "probe", kit="sg13g2", build=build).plot("Operating Point")
    return {value: plot[f"i(@{path}[{value}])"][0] for value in PSP_OUTPUTS}, plot["i(vm)"][0]


@pytest.mark.ngspice
def test_stored_channel_current_is_psps_own_ids_off_and_reverse_biased(measured, device_list, build):
    """lv_nmos 0.74/0.13 um at Vgs = 0, Vds = 1.2 V, Vbs = -1.2 V: the gate current into the drain
    is twice the channel current, and the terminal current three times it."""
    measured_build, _ = measured
    family = device_list.families["lv_nmos"]
    frame, _ = measure.load("sg13g2", "lv_nmos", measured_build)
    row = frame[(frame["w"] == 0.74) & (frame["l"] == 0.13) & (frame["sweep"] == 3) & (frame["plan"] == "train")
                & (frame["vgs"] == 0) & (frame["vbs"] == -1.2)]
    assert len(row) == 1 and row["vds"].iloc[0] == 1.2

    psp, terminal = _probe(device_list, family, 1.2, -1.2, 0.74, 0.13, build)
    assert row["ids"].iloc[0] == pytest.approx(psp["ids"], rel=0.02, abs=0)
    assert row["id"].iloc[0] == pytest.approx(terminal, rel=0.02, abs=0)
    assert row["id"].iloc[0] > 2.5 * row["ids"].iloc[0]
    assert row["ig_drain"].iloc[0] > 2 * row["ids"].iloc[0]
    assert not measure.usable(row).iloc[0]

    # PSP's drain current is its channel, avalanche and GIDL currents, less the gate current
    # from the drain into the gate and the drain junction's current towards the drain
    closed = psp["ids"] + psp["iavl"] + psp["igidl"] - psp["igd"] - psp["ijd"]
    assert psp["ide"] == pytest.approx(closed, rel=1e-6, abs=0)
    assert row["ig_drain"].iloc[0] == pytest.approx(-psp["igd"], rel=0.02, abs=0)


@pytest.mark.ngspice
def test_pmos_parts_are_signed_into_their_terminals(measured, device_list, build):
    measured_build, _ = measured
    family = device_list.families["lv_pmos"]
    frame, _ = measure.load("sg13g2", "lv_pmos", measured_build)
    row = frame[(frame["w"] == 1.12) & (frame["l"] == 0.13) & (frame["sweep"] == 3) & (frame["plan"] == "train")
                & (frame["vgs"] == 0) & (frame["vbs"] == 1.2)]
    psp, terminal = _probe(device_list, family, -1.2, 1.2, 1.12, 0.13, build)
    assert row["ids"].iloc[0] == pytest.approx(-psp["ids"], rel=0.02, abs=0) and psp["ids"] > 0
    assert row["ig_drain"].iloc[0] == pytest.approx(psp["igd"], rel=0.02, abs=0) and row["ig_drain"].iloc[0] < 0
    assert row["igidl"].iloc[0] < 0 and row["id"].iloc[0] == pytest.approx(terminal, rel=0.02, abs=0)
    parts = row[list(measure.DRAIN_PARTS["sg13g2"])].sum(axis=1).iloc[0]
    # what the parts leave of the terminal current is the drain junction's (41 fA) and gmin's (1.2 fA)
    rest = row["id"].iloc[0] - row["ids"].iloc[0] - parts
    assert rest == pytest.approx(psp["ijd"], abs=2e-15) and abs(psp["ijd"]) > 2e-14
    assert row["non_channel"].iloc[0] == pytest.approx(abs(rest) + row[list(measure.NON_CHANNEL_PARTS["sg13g2"])]
                                                       .abs().sum(axis=1).iloc[0], rel=1e-12, abs=0)


@pytest.mark.parametrize("polarity", [1, -1])
def test_psp_parts_make_the_non_channel_current(polarity):
    # NMOS-frame outputs of an off device: 0.4 pA channel, 0.8 pA from the drain into the gate
    values = {"ids": 4e-13, "igd": -8e-13, "igs": -1e-21, "igidl": 6e-15, "igisl": 0.0, "iavl": 1e-18}
    values = {name: np.array([value]) for name, value in values.items()}
    junction = 2e-15
    terminal = polarity * np.array([4e-13 + 8e-13 + 6e-15 + 1e-18 + junction])
    columns = measure.instance_columns("sg13g2", polarity, values.__getitem__, terminal)
    assert columns["ids"][0] == polarity * 4e-13
    assert columns["ig_drain"][0] == pytest.approx(polarity * 8e-13, rel=1e-9, abs=0)
    assert columns["non_channel"][0] == pytest.approx(8e-13 + 1e-21 + 6e-15 + 1e-18 + junction, rel=1e-9, abs=0)
    frame = pd.DataFrame(columns)
    assert not measure.usable(frame).iloc[0]
    # with the gate current into the drain gone, GIDL sets the total at 9.8% and at 10.2% of the channel
    for share, kept in ((0.098, True), (0.102, False)):
        values["igd"] = np.array([0.0])
        values["igidl"] = np.array([share * 4e-13 - junction - 1e-21 - 1e-18])
        terminal = polarity * (4e-13 + values["igidl"] + 1e-18 + junction)
        columns = measure.instance_columns("sg13g2", polarity, values.__getitem__, terminal)
        assert measure.usable(pd.DataFrame(columns)).iloc[0] == kept


@pytest.mark.ngspice
def test_usable_drops_the_points_where_gate_current_rules(measured, device_list):
    build, _ = measured
    for name in device_list.families:
        frame, _ = measure.load("sg13g2", name, build)
        kept = measure.usable(frame)
        dropped = frame[~kept]
        assert 0 < len(dropped) < 0.1 * len(frame)
        above = frame[kept & (frame["sweep"] == 3) & np.isclose(frame["vgs"].abs(), 1.2)]
        assert len(above) == len(frame[(frame["sweep"] == 3) & np.isclose(frame["vgs"].abs(), 1.2)])
