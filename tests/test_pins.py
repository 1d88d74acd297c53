import re
import subprocess
from importlib import metadata
from pathlib import Path

import pytest

from muster_card import pins

# python -m venv puts these in by itself under some interpreters; make setup does not install them
VENV_OWN = {"setuptools", "muster-card"}


def test_make_setup_installs_with_the_constraints_file():
    commands = subprocess.run(["make", "-n", "-B", ".venv/.installed"], capture_output=True, text=True, check=True).stdout
    installs = [line for line in commands.splitlines() if "pip install" in line]
    assert len(installs) == 2
    for line in installs:
        assert "-c constraints.txt" in line, line
    assert "--build-constraint build-constraints.txt" in installs[-1]
    assert "-m muster_card.pins" in commands


def test_makefile_exports_the_pinned_kernels():
    exported = dict(re.findall(r"^export (\w+) := (\S+)$", Path("Makefile").read_text(), re.M))
    assert {name: exported.get(name) for name in pins.KERNELS} == pins.KERNELS


def test_every_package_in_the_venv_is_pinned():
    pinned = pins.read_pins(pins.CONSTRAINTS.read_text())
    found = {pins.normalise(dist.metadata["Name"]) for dist in metadata.distributions()}
    assert sorted(found - set(pinned) - VENV_OWN) == []


def test_the_venv_matches_its_pins():
    pins.check()


PINS = {"numpy": "2.4.6", "scipy": "1.17.1"}


def test_a_package_at_another_version_fails_naming_it():
    versions = {"numpy": "2.5.5", "scipy": "1.17.1"}
    assert pins.package_problems(PINS, versions.get) == ["numpy 2.5.5 is installed, but constraints.txt pins 2.4.6"]
    versions = {"numpy": "2.4.6", "scipy": "1.18.1"}
    assert pins.package_problems(PINS, versions.get) == ["scipy 1.18.1 is installed, but constraints.txt pins 1.17.1"]


def test_a_missing_package_fails(tmp_path):
    path = tmp_path / "constraints.txt"
    path.write_text("numpy==2.4.6\nnokit-solver==1.0\n")
    with pytest.raises(pins.PinError, match="nokit-solver is pinned to 1.0 but not installed"):
        pins.check(path, dict(pins.KERNELS))


def test_a_kernel_setting_off_its_pin_fails(tmp_path):
    path = tmp_path / "constraints.txt"
    path.write_text("numpy==2.4.6\n")
    pins.check(path, dict(pins.KERNELS))
    for name in pins.KERNELS:
        changed = dict(pins.KERNELS, **{name: "2"})
        with pytest.raises(pins.PinError, match=name):
            pins.check(path, changed)
    with pytest.raises(pins.PinError, match="OPENBLAS_CORETYPE=''"):
        pins.check(path, {key: value for key, value in pins.KERNELS.items() if key != "OPENBLAS_CORETYPE"})


@pytest.mark.parametrize("text, message", [("numpy>=2.4\n", "not a pin"),
                                           ("numpy==2.4.6\nNumPy==2.4.6\n", "pinned twice"),
                                           ("# nothing\n", "pins no package"),
                                           ("numpy==\n", "not a pin")])
def test_a_garbled_constraints_file_fails(text, message):
    with pytest.raises(pins.PinError, match=message):
        pins.read_pins(text)


def test_a_missing_constraints_file_fails(tmp_path):
    with pytest.raises(pins.PinError, match="missing"):
        pins.check(tmp_path / "constraints.txt", dict(pins.KERNELS))


def test_numpy_dispatch_left_on_or_unknown_fails():
    off = {"X86_V3": True, "X86_V4": False, "AVX512_ICL": False, "AVX512_SPR": False}
    assert pins.dispatch_problems(off) == []
    assert pins.dispatch_problems(dict(off, X86_V4=True)) == ["numpy still dispatches to X86_V4"]
    assert pins.dispatch_problems(dict(off, AVX512_SPR=True)) == ["numpy still dispatches to AVX512_SPR"]
    renamed = {key: value for key, value in off.items() if key != "AVX512_ICL"}
    assert pins.dispatch_problems(renamed) == ["numpy knows no dispatch target AVX512_ICL"]


def test_numpy_runs_without_its_avx512_paths():
    assert pins.dispatch_problems() == []
