import os
import shutil
import subprocess
import sys

import pytest

from muster_card import kits, ngspice, pins

from conftest import CASES

DECK = """* cache probe
.lib {library} typical
.temp 25
vd d 0 1.0
vg g 0 1.0
vm d dx 0
m1 dx g 0 0 nch w=1u l=1u pd=1u ps=1u
.op
.end
"""


@pytest.fixture
def library(tmp_path):
    folder = tmp_path / "library"
    shutil.copytree(CASES / "nested_library", folder)
    return folder


@pytest.mark.ngspice
def test_nested_include_change_misses_cache(build, library):
    deck = DECK.format(library=library / "top.lib")
    first = ngspice.run_deck(deck, "cache", build=build)
    again = ngspice.run_deck(deck, "cache", build=build)
    assert not first.cached and again.cached and again.key == first.key

    deeper = library / "models" / "deeper.spice"
    deeper.write_text(deeper.read_text().replace("vth0=0.45", "vth0=0.46"))
    changed = ngspice.run_deck(deck, "cache", build=build)
    assert not changed.cached and changed.key != first.key


def test_copied_kit_nested_include_changes_key(tmp_path):
    # the model library is copied; the device files it reaches through libs.ref stay linked
    root = kits.get("sky130").root
    copy = tmp_path / "sky130A" / "libs.tech" / "combined"
    shutil.copytree(root / "libs.tech/combined", copy)
    (tmp_path / "sky130A" / "libs.ref").mkdir()
    (tmp_path / "sky130A" / "libs.ref" / "sky130_fd_pr").symlink_to(root / "libs.ref/sky130_fd_pr")
    deck = f"* key probe\n.lib {copy}/sky130.lib.spice tt\n.end\n"
    init = "set num_threads=1\n"
    before = ngspice.cache_key(deck, init, {}, ngspice.opened_files(deck, init, {}))

    nested = copy / "continuous" / "parameters_fet_tt.spice"
    assert nested in ngspice.opened_files(deck, init, {})
    nested.write_text(nested.read_text() + "* touched\n")
    after = ngspice.cache_key(deck, init, {}, ngspice.opened_files(deck, init, {}))
    assert after != before


def test_missing_include_fails(build, tmp_path):
    deck = DECK.format(library=tmp_path / "absent.lib")
    with pytest.raises(ngspice.NgspiceError, match="absent.lib"):
        ngspice.run_deck(deck, "missing", build=build)


@pytest.mark.ngspice
def test_no_home_start_up_file_reaches_a_run(build, library, tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text("echo HOME_MARKER_7731\n")
    deck = DECK.format(library=library / "top.lib")

    # the marker works: ngspice started plainly with this HOME prints it
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    (elsewhere / "deck.sp").write_text(deck)
    plain = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=elsewhere, env={"HOME": str(home), "PATH": "/usr/local/bin:/usr/bin:/bin"},
                           capture_output=True, text=True, check=False)
    assert "HOME_MARKER_7731" in plain.stdout + plain.stderr

    monkeypatch.setenv("HOME", str(home))
    result = ngspice.run_deck(deck, "home", build=build)
    assert "HOME_MARKER_7731" not in result.log


@pytest.mark.ngspice
def test_error_line_fails_the_run(build, library):
    deck = DECK.format(library=library / "top.lib").replace("m1 dx g 0 0 nch", "m1 dx g 0 0 nosuchmodel")
    with pytest.raises(ngspice.NgspiceError, match="deck"):
        ngspice.run_deck(deck, "bad", build=build)
    assert not list((build / "cache").glob("*.raw")) if (build / "cache").exists() else True


def test_unknown_kit_names_itself():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.get("nokit")


def test_error_lines_are_found():
    log = "Note: fine\nWarning: Pd = 0 is less than W.\nError: no such parameter ids.\n"
    assert ngspice.error_lines(log) == ["Error: no such parameter ids."]
    assert ngspice.error_lines("doAnalyses: TRAN:  Timestep too small\n")
    assert ngspice.error_lines("unrecognized parameter (xyz) - ignored\n")
    assert not ngspice.error_lines("Note: No compatibility mode selected!\n")


def test_include_through_an_unset_variable_fails_naming_it(tmp_path, monkeypatch):
    monkeypatch.delenv("MUSTER_NO_SUCH_FOLDER", raising=False)
    deck = "* variable probe\n.include $MUSTER_NO_SUCH_FOLDER/models.spice\n.end\n"
    with pytest.raises(ngspice.NgspiceError, match=r"\$MUSTER_NO_SUCH_FOLDER.*MUSTER_NO_SUCH_FOLDER is not set"):
        ngspice.opened_files(deck, "", dict(os.environ), tmp_path)
    (tmp_path / "models.spice").write_text("* empty\n")
    found = ngspice.opened_files(deck, "", {"MUSTER_NO_SUCH_FOLDER": str(tmp_path)}, tmp_path)
    assert found == [(tmp_path / "models.spice").resolve()]


def test_osdi_line_through_an_unset_variable_fails_naming_it(tmp_path):
    init = "osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n"
    with pytest.raises(ngspice.NgspiceError, match=r"\.spiceinit names \$PDK .*PDK is not set"):
        ngspice.opened_files("* no includes\n.end\n", init, {"PDK_ROOT": str(tmp_path)})


def _worker_facts(names):
    return sys.orig_argv, os.getpid(), {name: os.environ.get(name) for name in names}


def test_pool_workers_are_not_forked_and_see_the_environment_at_the_pool_start(monkeypatch):
    monkeypatch.setenv("MUSTER_POOL_PROBE", "set after the import")
    names = ["MUSTER_POOL_PROBE", *pins.KERNELS]
    with ngspice.process_pool(2) as pool:
        command, worker, environment = pool.submit(_worker_facts, names).result()
    # a forked worker keeps this process's command line; a spawned one is a new interpreter
    assert command != sys.orig_argv
    assert worker != os.getpid()
    assert environment == {"MUSTER_POOL_PROBE": "set after the import", **pins.KERNELS}


def test_pool_of_no_workers_is_refused():
    with pytest.raises(ValueError, match="max_workers"):
        ngspice.process_pool(0)
