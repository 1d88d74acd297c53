"""One arc of inv_4 characterised with the kit's models and with the test cards, and the Liberty written from it."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from muster_card.cells import characterise, liberty
from test_cells_wrapper import CARDS, release_list

CELL = "sky130_fd_sc_hd__inv_4"
# two slews and two loads, one pass: the centre of the grid runs too
START = ([0.01, 0.1], [0.001, 0.01])

pytestmark = [pytest.mark.ngspice, pytest.mark.kit]


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    release = release_list(folder)
    paths = {model: characterise.characterise_cell("sky130", model, "tt", CELL, build=folder / "build",
                                                   release=release, passes=1, start=START)
             for model in ("card", "kit")}
    return folder, release, paths


@pytest.fixture
def no_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# no left-out row\n")
    return path


def test_variants_give_two_files_each_naming_its_source(both):
    _, _, paths = both
    assert paths["card"] != paths["kit"]
    assert paths["card"].parts[-3:] == ("card", "tt", f"{CELL}.parquet")
    assert paths["kit"].parts[-3:] == ("kit", "tt", f"{CELL}.parquet")
    frames = {model: characterise.read_frame(path) for model, path in paths.items()}
    card_files, kit_files = (frames[model][1]["sources"]["files"] for model in ("card", "kit"))
    assert frames["card"][1]["model"] == "card" and frames["kit"][1]["model"] == "kit"
    assert any(name.startswith("card:nfet_01v8:") for name in card_files)
    assert any(name.startswith("card:pfet_01v8_hvt:") for name in card_files)
    assert not any("sky130.lib.spice" in name for name in card_files)
    assert any(name.endswith("libs.tech/combined/sky130.lib.spice") for name in kit_files)
    assert frames["card"][1]["sources"]["sha256"] != frames["kit"][1]["sources"]["sha256"]
    delays = [frame[(frame.quantity == "delay") & (frame["where"] == "grid")].sort_values(["edge", "slew", "load"])["value"].to_numpy()
              for frame, _ in frames.values()]
    assert len(delays[0]) == len(delays[1]) == 8
    assert not np.allclose(delays[0], delays[1], rtol=1e-3, atol=0)


def test_kit_variant_measures_what_a_slow_inverter_should(both):
    _, _, paths = both
    frame, meta = characterise.read_frame(paths["kit"])
    grid = frame[frame["where"] == "grid"].assign(slew=lambda f: f.slew.round(15), load=lambda f: f.load.round(18))
    delay = grid[grid.quantity == "delay"].set_index(["edge", "slew", "load"])["value"]
    # a heavier load is slower on both edges
    for edge in ("rise", "fall"):
        assert delay[edge, 1e-11, 1e-14] > delay[edge, 1e-11, 1e-15] > 0
    # the hvt PMOS pulls up more slowly than the NMOS pulls down
    assert delay["rise", 1e-11, 1e-14] > delay["fall", 1e-11, 1e-14]
    leakage = frame[frame.quantity == "leakage"].set_index("when")["value"]
    assert set(leakage.index) == {"A", "!A"}
    assert 1e-13 < leakage["!A"] < leakage["A"] < 1e-10
    charge = grid[(grid.quantity == "charge") & (grid.slew == 1e-11) & (grid.load == 1e-15)]["value"].abs() / 1.8
    assert np.all((charge > 4e-15) & (charge < 16e-15))
    assert meta["worst_midpoint_share"] > 0 and len(meta["passes"]) == 1


def test_liberty_written_from_the_card_variant(both, no_rows):
    folder, release, _ = both
    path = liberty.write_liberty("sky130", "card", "tt", [CELL], build=folder / "build", release=release,
                                 pending=no_rows)
    text = path.read_text()
    assert text.startswith("/* Written by muster_card.cells.liberty")
    assert "released cards" in text
    assert 'cell ("sky130_fd_sc_hd__inv_4")' in text and "area : 6.256;" in text
    assert 'timing_sense : negative_unate;' in text and 'function : "(!A)";' in text
    assert 'normalized_driver_waveform ("driver_waveform_template")' in text


def test_liberty_writer_refuses_data_from_other_cards(both, tmp_path, no_rows):
    folder, _, _ = both
    other = tmp_path / "card_nmos.lib"
    other.write_text(Path(CARDS["nfet_01v8"][1]).read_text().replace("vth0=0.42", "vth0=0.43"))
    changed = release_list(tmp_path, {**CARDS, "nfet_01v8": ("sky130_fd_pr__nfet_01v8", other)})
    with pytest.raises(liberty.LibertyError, match="other released cards"):
        liberty.write_liberty("sky130", "card", "tt", [CELL], build=folder / "build", release=changed,
                              pending=no_rows)


def test_liberty_writer_refuses_data_from_other_kit_files(both, tmp_path):
    folder, _, paths = both
    build = tmp_path / "build"
    target = build / "char" / "sky130" / "kit" / "tt" / f"{CELL}.parquet"
    target.parent.mkdir(parents=True)
    frame, meta = characterise.read_frame(paths["kit"])
    name = next(name for name in meta["sources"]["files"] if name.endswith("models_fet.spice"))
    meta["sources"]["files"][name] = "0" * 64
    meta["sources"]["sha256"] = characterise._digest(meta["sources"]["files"])
    characterise.write_frame(frame, meta, target)
    with pytest.raises(liberty.LibertyError, match="models_fet.spice"):
        liberty.write_liberty("sky130", "kit", "tt", [CELL], build=build)


def test_liberty_writer_refuses_data_of_the_other_variant(both, tmp_path, no_rows):
    _, release, paths = both
    build = tmp_path / "build"
    target = build / "char" / "sky130" / "card" / "tt" / f"{CELL}.parquet"
    target.parent.mkdir(parents=True)
    shutil.copy(paths["kit"], target)
    with pytest.raises(liberty.LibertyError, match="model 'kit'"):
        liberty.write_liberty("sky130", "card", "tt", [CELL], build=build, release=release, pending=no_rows)
