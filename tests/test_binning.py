import re

import pytest

from muster_card import binning, devices, measure, ngspice

DEVICE = "sky130_fd_pr__nfet_01v8"


def _bin(number, lmin, lmax, wmin, wmax="5E-6"):
    limits = f"lmin = {lmin} lmax = {lmax} wmin = {wmin}" + (f"\n+ wmax = {wmax}" if wmax else "")
    return f".model nshort_model.{number} nmos\n+ level = 54 {limits} version = 4.5\n+ vth0 = 0.5\n"


def _tree(folder, bins, device=DEVICE):
    """A library with one section that includes a model file holding device and its bins."""
    (folder / "models.spice").write_text(
        f"* small model tree\n.subckt {device} d g s b mult=1\n.param l = 1 w = 1\n"
        f"M{device} d g s b nshort_model l = {{l}} w = {{w}}\n"
        + "".join(bins) + f".ends {device}\n")
    (folder / "test.lib.spice").write_text(".lib tt\n.include models.spice\n.endl tt\n")
    return [f".lib {folder / 'test.lib.spice'} tt"]


@pytest.fixture
def nfet():
    device_list = devices.load("sky130")
    return device_list, device_list.families["nfet_01v8"]


@pytest.mark.kit
def test_device_list_edges_are_those_of_the_kit_models():
    device_list = devices.load("sky130")
    for family in device_list.families.values():
        assert binning.model_bin_edges(device_list, family) == (family.edges_l, family.edges_w)
        binning.check_bin_edges(device_list, family)


@pytest.mark.kit
def test_a_moved_bin_limit_gives_another_edge_and_measure_refuses(nfet, tmp_path, monkeypatch, build):
    device_list, family = nfet
    source = binning.model_bins(device_list, family)[0].path.read_text()
    start = re.search(rf"^\.subckt\s+{DEVICE}\s", source, re.M).start()
    stop = source.index(f".ends {DEVICE}", start)
    copied = source[start:stop] + f".ends {DEVICE}\n"
    block = copied.index(".model nshort_model.7 ")
    moved = copied[:block] + copied[block:].replace("lmax = 2.5E-7", "lmax = 2.6E-7", 1)
    assert moved != copied
    (tmp_path / "models.spice").write_text(moved)
    (tmp_path / "test.lib.spice").write_text(".lib tt\n.include models.spice\n.endl tt\n")
    lines = [f".lib {tmp_path / 'test.lib.spice'} tt"]

    assert binning.model_bin_edges(device_list, family, lines) == ([0.18, 0.25, 0.26, 0.5, 1.0], [0.55, 1.0, 3.0])

    def no_run(jobs, count=None):
        pytest.fail("measure ran its decks with bin edges that differ from the models'")

    monkeypatch.setattr(devices.DeviceList, "model_lines", lambda device_list: lines)
    monkeypatch.setattr(ngspice, "run_decks", no_run)
    with pytest.raises(binning.BinningError, match=r"nfet_01v8.*\[0\.18, 0\.25, 0\.5, 1\.0\].*0\.26"):
        measure.measure("sky130", build=build)


def test_limits_at_the_range_ends_are_not_edges_and_one_nanometre_inside_is(nfet, tmp_path):
    device_list, family = nfet
    # fitted range: L 0.15 to 2 um, W 0.42 to 5 um
    lines = _tree(tmp_path, [_bin(1, "1.5E-7", "2E-6", "4.2E-7"), _bin(2, "2E-6", "4E-6", "4.2E-7"),
                             _bin(3, "1.5E-7", "1.999E-6", "4.21E-7", "5E-6"), _bin(4, "0.151u", "2E-6", "0.42u")])
    assert binning.model_bin_edges(device_list, family, lines) == ([0.151, 1.999], [0.421])


def test_a_bin_without_wmax_fails(nfet, tmp_path):
    device_list, family = nfet
    lines = _tree(tmp_path, [_bin(1, "1.5E-7", "2E-6", "4.2E-7"), _bin(2, "2E-6", "4E-6", "4.2E-7", wmax=None)])
    with pytest.raises(binning.BinningError, match=rf"models\.spice.*nshort_model\.2 of {DEVICE} gives no wmax"):
        binning.model_bin_edges(device_list, family, lines)


def test_a_bin_limit_that_is_not_a_number_fails(nfet, tmp_path):
    device_list, family = nfet
    lines = _tree(tmp_path, [_bin(1, "1.5E-7", "{2E-6*scale_l}", "4.2E-7")])
    with pytest.raises(binning.BinningError, match=rf"models\.spice.*{DEVICE} has lmax"):
        binning.model_bin_edges(device_list, family, lines)


def test_a_device_not_in_the_files_fails(nfet, tmp_path):
    device_list, family = nfet
    lines = _tree(tmp_path, [_bin(1, "1.5E-7", "2E-6", "4.2E-7")], device="sky130_fd_pr__pfet_01v8_hvt")
    with pytest.raises(binning.BinningError, match=rf"no \.subckt {DEVICE} .*test\.lib\.spice"):
        binning.model_bin_edges(device_list, family, lines)


def test_a_device_with_one_plain_model_is_called_unbinned(nfet, tmp_path):
    device_list, family = nfet
    lines = _tree(tmp_path, [".model nshort_model nmos level = 54 lmin = 1.5E-7 lmax = 2E-6\n"])
    with pytest.raises(binning.UnbinnedModels, match=rf"{DEVICE} are unbinned.*models\.spice.*nshort_model"):
        binning.model_bin_edges(device_list, family, lines)


def test_a_device_whose_model_is_nowhere_fails(nfet, tmp_path):
    device_list, family = nfet
    lines = _tree(tmp_path, [".model other_model.1 nmos level = 54 lmin = 1.5E-7 lmax = 2E-6\n"])
    with pytest.raises(binning.BinningError, match=rf"models\.spice.*no binned model nshort_model.*{DEVICE}") as error:
        binning.model_bin_edges(device_list, family, lines)
    assert not isinstance(error.value, binning.UnbinnedModels)


def test_models_of_a_section_the_decks_do_not_load_are_not_read(nfet, tmp_path):
    device_list, family = nfet
    lines = _tree(tmp_path, [_bin(1, "1.5E-7", "2E-6", "4.2E-7")])
    # a second section defines the device again, as SG13G2's mismatch section does
    (tmp_path / "other.spice").write_text(f".subckt {DEVICE} d g s b\nM1 d g s b nshort_model\n.ends\n")
    library = tmp_path / "test.lib.spice"
    library.write_text(library.read_text() + ".lib mismatch\n.include other.spice\n.endl mismatch\n")
    assert binning.model_bin_edges(device_list, family, lines) == ([], [])
    with pytest.raises(binning.BinningError, match="defined more than once"):
        binning.model_bin_edges(device_list, family, lines + [f".lib {library} mismatch"])


def test_a_missing_library_section_or_include_fails(nfet, tmp_path):
    device_list, family = nfet
    lines = _tree(tmp_path, [_bin(1, "1.5E-7", "2E-6", "4.2E-7")])
    with pytest.raises(binning.BinningError, match="test.lib.spice has no library section ff"):
        binning.model_bin_edges(device_list, family, [lines[0].replace(" tt", " ff")])
    (tmp_path / "models.spice").unlink()
    with pytest.raises(binning.BinningError, match="models.spice, which is not a file"):
        binning.model_bin_edges(device_list, family, lines)


def test_a_model_inside_an_outer_subcircuit_is_not_top_level(nfet, tmp_path):
    # the outer subcircuit holds a nested one before the model, so the model's depth is one
    device_list, family = nfet
    inside = (".subckt outer a b\n.subckt inner a b\n.ends inner\n"
              + _bin(1, "1.5E-7", "2E-6", "4.2E-7") + ".ends outer\n")
    lines = _tree(tmp_path, [])
    models = tmp_path / "models.spice"
    models.write_text(models.read_text() + inside)
    with pytest.raises(binning.BinningError, match="no binned model nshort_model"):
        binning.model_bin_edges(device_list, family, lines)

    models.write_text(models.read_text() + _bin(2, "1.5E-7", "2E-6", "4.2E-7"))
    assert [found.name for found in binning.model_bins(device_list, family, lines)] == ["nshort_model.2"]
