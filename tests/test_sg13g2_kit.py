import shutil

import pytest

from muster_card import kits, ngspice

DECK = """* sg13g2 start-up probe
{models}
.temp 25
vd d 0 1.2
vg g 0 1.2
vm d dx 0
x1 dx g 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
.op
.end
"""

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


@pytest.fixture
def copied_kit(tmp_path, monkeypatch):
    """The kit's ngspice folder copied under a PDK_ROOT of the test's own."""
    source = kits.get("sg13g2").root / "libs.tech" / "ngspice"
    root = tmp_path / "pdk"
    shutil.copytree(source, root / "ihp-sg13g2" / "libs.tech" / "ngspice")
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root / "ihp-sg13g2" / "libs.tech" / "ngspice"


def _deck():
    return DECK.format(models="\n".join(kits.get("sg13g2").model_lines("mos_tt")))


def test_model_lines_name_the_typical_section_of_the_kits_corner_library():
    kit = kits.get("sg13g2")
    assert kit.model_lines("mos_tt") == [f".lib {kit.root}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"]
    assert kit.cell_spice().is_file()


def test_start_up_file_is_the_kits_own_read_at_run_time_with_one_thread(copied_kit):
    own = (copied_kit / ".spiceinit").read_text().splitlines()
    assert kits.get("sg13g2").spiceinit == tuple(own) + ("set num_threads=1",)
    (copied_kit / ".spiceinit").write_text("\n".join(own + ["* edited"]) + "\n")
    assert kits.get("sg13g2").spiceinit[-2:] == ("* edited", "set num_threads=1")
    assert sum("osdi" in line.lower() and not line.startswith("*") for line in own) == len(OSDI)


def test_missing_kit_start_up_file_fails_by_name(copied_kit):
    (copied_kit / ".spiceinit").unlink()
    with pytest.raises(kits.KitError, match=r"ngspice/\.spiceinit is missing"):
        kits.get("sg13g2").spiceinit


@pytest.mark.ngspice
def test_run_folder_holds_the_kits_start_up_file(build):
    result = ngspice.run_deck(_deck(), "spiceinit", kit="sg13g2", build=build)
    folder = next((build / "runs").glob("spiceinit-*"))
    kit = kits.get("sg13g2")
    assert (folder / ".spiceinit").read_text() == "\n".join(kit.spiceinit) + "\n"
    assert result.plot("Operating Point")["i(vm)"][0] > 1e-4


@pytest.mark.ngspice
@pytest.mark.parametrize("binary", OSDI)
def test_touched_osdi_binary_misses_the_cache_and_the_unchanged_copy_hits(copied_kit, build, binary):
    deck = _deck()
    first = ngspice.run_deck(deck, "osdi", kit="sg13g2", build=build)
    again = ngspice.run_deck(deck, "osdi", kit="sg13g2", build=build)
    assert not first.cached and again.cached and again.key == first.key

    # extra bytes after the end of the shared object leave it loadable
    path = copied_kit / "osdi" / binary
    path.write_bytes(path.read_bytes() + b"\0")
    changed = ngspice.run_deck(deck, "osdi", kit="sg13g2", build=build)
    assert not changed.cached and changed.key != first.key
    assert changed.plot("Operating Point")["i(vm)"][0] == first.plot("Operating Point")["i(vm)"][0]


def test_key_covers_the_values_of_pdk_and_pdk_root(copied_kit):
    kit = kits.get("sg13g2")
    init = "\n".join(kit.spiceinit) + "\n"
    environment = kit.environment()
    files = ngspice.opened_files(_deck(), init, environment)
    assert {path.name for path in files} >= set(OSDI) | {"cornerMOSlv.lib", "sg13g2_moslv_mod.lib",
                                                          "sg13g2_moslv_parm.lib"}
    key = ngspice.cache_key(_deck(), init, environment, files)
    for name, value in (("PDK", "ihp-sg13g2-copy"), ("PDK_ROOT", environment["PDK_ROOT"] + "/")):
        assert ngspice.cache_key(_deck(), init, {**environment, name: value}, files) != key


def test_run_without_pdk_fails_naming_it(build, monkeypatch):
    monkeypatch.delenv("PDK", raising=False)
    monkeypatch.setattr(kits.Kit, "environment", lambda self: {"PDK_ROOT": str(kits.pdk_root())})
    with pytest.raises(ngspice.NgspiceError, match=r"\$PDK .*but PDK is not set"):
        ngspice.run_deck(_deck(), "no-pdk", kit="sg13g2", build=build)
    assert not (build / "runs").exists()


def test_run_without_pdk_root_fails_naming_it(build, monkeypatch):
    deck = _deck()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kits.KitError, match="PDK_ROOT is not set"):
        ngspice.run_deck(deck, "no-pdk-root", kit="sg13g2", build=build)


def test_missing_osdi_binary_fails_by_name(copied_kit, build):
    (copied_kit / "osdi" / "psp103.osdi").unlink()
    with pytest.raises(ngspice.NgspiceError, match=r"psp103\.osdi, which is not a file"):
        ngspice.run_deck(_deck(), "no-osdi", kit="sg13g2", build=build)
