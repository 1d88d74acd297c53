"""Pinned package versions and numeric kernels, checked before any step runs."""

import os
import re
import sys
from importlib import metadata
from pathlib import Path

CONSTRAINTS = Path(__file__).resolve().parent.parent / "constraints.txt"

# The fit turns the last bit of a residual into another card, so the kernels that decide those
# bits are fixed too: one OpenBLAS thread and core type, and numpy without its AVX-512 paths,
# which any x86-64 host with AVX2 can then match. The Makefile exports exactly these values.
KERNELS = {
    "OPENBLAS_NUM_THREADS": "1",
    "OPENBLAS_CORETYPE": "Haswell",
    "NPY_DISABLE_CPU_FEATURES": "X86_V4,AVX512_ICL,AVX512_SPR",
}

_PIN = re.compile(r"([A-Za-z0-9][A-Za-z0-9._-]*)==([A-Za-z0-9.+!-]+)")


class PinError(RuntimeError):
    pass


def normalise(name):
    return re.sub(r"[-_.]+", "-", name).lower()


def read_pins(text, where="constraints"):
    """{normalised name: version} of a constraints file; every line that is not a pin fails."""
    pins = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = _PIN.fullmatch(line)
        if not match:
            raise PinError(f"{where}:{number}: '{line}' is not a pin of the form name==version")
        name = normalise(match[1])
        if name in pins:
            raise PinError(f"{where}:{number}: {match[1]} is pinned twice")
        pins[name] = match[2]
    if not pins:
        raise PinError(f"{where} pins no package")
    return pins


def installed_version(name):
    try:
        return metadata.version(name)
    except metadata.PackageNotFoundError:
        return None


def package_problems(pins, version_of=installed_version):
    """One line for each pinned package that is missing or at another version."""
    problems = []
    for name, pinned in sorted(pins.items()):
        found = version_of(name)
        if found is None:
            problems.append(f"{name} is pinned to {pinned} but not installed")
        elif found != pinned:
            problems.append(f"{name} {found} is installed, but constraints.txt pins {pinned}")
    return problems


def kernel_problems(environment):
    return [f"{name}={environment.get(name, '')!r}, pinned to {value!r}"
            for name, value in KERNELS.items() if environment.get(name) != value]


def dispatch_problems(features=None):
    """numpy's dispatch targets that the pin switches off but numpy still uses, or does not know."""
    if features is None:
        from numpy._core._multiarray_umath import __cpu_features__ as features
    problems = []
    for name in KERNELS["NPY_DISABLE_CPU_FEATURES"].split(","):
        if name not in features:
            problems.append(f"numpy knows no dispatch target {name}")
        elif features[name]:
            problems.append(f"numpy still dispatches to {name}")
    return problems


def check(path=CONSTRAINTS, environment=None, version_of=installed_version):
    """Raise PinError naming every package or kernel setting that differs from its pin."""
    if not path.is_file():
        raise PinError(f"{path} is missing, so the package versions cannot be checked")
    problems = package_problems(read_pins(path.read_text(), path.name), version_of)
    problems += kernel_problems(os.environ if environment is None else environment)
    if environment is None and not problems:
        problems += dispatch_problems()
    if problems:
        raise PinError("this environment would not give the committed cards bit for bit; run through 'make', "
                       "which installs the pins and sets the kernels:\n  " + "\n  ".join(problems))


if __name__ == "__main__":
    try:
        check()
    except PinError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
    print(f"packages as pinned in {CONSTRAINTS.name}, kernels as pinned")
