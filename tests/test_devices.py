import pytest

from muster_card import devices


def _list_with(tmp_path, old, new):
    text = (devices.DEVICES / "sky130.toml").read_text()
    assert old in text
    (tmp_path / "sky130.toml").write_text(text.replace(old, new, 1))
    return tmp_path


def test_a_family_no_cell_uses_takes_its_tuning_sizes():
    family = devices.load("sky130").families["pfet_01v8"]
    tuning = [(g.w, g.l) for g in family.geometries if g.role == "tuning"]
    assert tuning == [(0.7, 0.2), (1.8, 0.4), (0.75, 0.8), (3.5, 1.5)]
    assert not any(g.role == "cell" for g in family.geometries)
    assert all(not g.training for g in family.geometries if g.role == "tuning")


def test_a_family_without_cell_or_tuning_sizes_fails(tmp_path):
    folder = _list_with(tmp_path, "tuning_sizes = [[0.7, 0.2], [1.8, 0.4], [0.75, 0.8], [3.5, 1.5]]",
                        "tuning_sizes = []")
    with pytest.raises(devices.DeviceListError, match="no tuning set"):
        devices.load("sky130", folder)
    folder = _list_with(tmp_path, "tuning_sizes = [[0.7, 0.2], [1.8, 0.4], [0.75, 0.8], [3.5, 1.5]]",
                        "tuning_size = [[0.7, 0.2]]")
    with pytest.raises(devices.DeviceListError, match="no tuning set"):
        devices.load("sky130", folder)


def test_a_tuning_size_that_is_also_trained_fails(tmp_path):
    folder = _list_with(tmp_path, "tuning_sizes = [[0.7, 0.2], [1.8, 0.4], [0.75, 0.8], [3.5, 1.5]]",
                        "tuning_sizes = [[0.42, 0.25]]")
    with pytest.raises(devices.DeviceListError, match="both a training and a held-out size"):
        devices.load("sky130", folder)


def test_an_unbinned_family_names_no_edges_and_a_garbled_flag_fails(tmp_path):
    folder = _list_with(tmp_path, "bounds = { tox = [2.5e-9, 6.0e-9] }\nlarge",
                        "bounds = { tox = [2.5e-9, 6.0e-9] }\nbinned = false\nlarge")
    with pytest.raises(devices.DeviceListError, match="names no bin edges"):
        devices.load("sky130", folder)
    folder = _list_with(tmp_path, "bounds = { tox = [2.5e-9, 6.0e-9] }\nlarge",
                        'bounds = { tox = [2.5e-9, 6.0e-9] }\nbinned = "no"\nlarge')
    with pytest.raises(devices.DeviceListError, match="true or false"):
        devices.load("sky130", folder)


@pytest.mark.parametrize("value", ["0", "-0.34", '"0.34"'])
def test_a_junction_length_that_is_not_a_positive_length_fails(tmp_path, value):
    folder = _list_with(tmp_path, "bounds = { tox = [2.5e-9, 6.0e-9] }\nlarge",
                        "bounds = { tox = [2.5e-9, 6.0e-9] }\njunction_length = " + value + "\nlarge")
    with pytest.raises(devices.DeviceListError, match="junction_length"):
        devices.load("sky130", folder)


def test_a_family_may_only_narrow_the_tables_bounds(tmp_path):
    family = devices.load("sky130").families["nfet_01v8"]
    assert family.bounds == {"tox": (2.5e-9, 6.0e-9)}
    for text, message in (("tox = [1.0e-9, 6.0e-9]", "does not narrow"), ("tox = [4.0e-9, 3.0e-9]", "does not narrow"),
                          ('vth0 = [0.3, 0.6]', "no range"), ("tnom = [20.0, 30.0]", "no range"),
                          ("tox = [2.5e-9]", "expected"), ("nosuch = [0.0, 1.0]", "nosuch")):
        folder = _list_with(tmp_path, "bounds = { tox = [2.5e-9, 6.0e-9] }", "bounds = { " + text + " }")
        with pytest.raises(devices.DeviceListError, match=message):
            devices.load("sky130", folder)


def test_narrowed_bounds_reach_the_fit_and_the_box_check():
    import dataclasses

    from muster_card import extract
    from muster_card.bsim3 import params
    family = devices.load("sg13g2").families["lv_nmos"]
    assert params.bounds("wint", 1, family.bounds) == (-5.0e-8, 4.0e-8)
    assert params.bounds("wint", 1) == (-5.0e-8, 8.0e-8)
    extract.check_bounds_box(family)
    # the table's own WINT range lets Weff reach zero at the kit's 0.15 um minimum width
    with pytest.raises(extract.FitError, match="weff"):
        extract.check_bounds_box(dataclasses.replace(family, bounds={}))
    with pytest.raises(ValueError, match="wint"):
        params.check_values(dict(params.complete({}, 1), wint=5.0e-8), 1, family.bounds)
