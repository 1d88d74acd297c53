import os
import shutil
from pathlib import Path

import pytest

from muster_card import pins

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def build(tmp_path):
    """A build folder of the test's own, so no test reads another's cache."""
    folder = tmp_path / "build"
    folder.mkdir()
    return folder


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="session", autouse=True)
def tools():
    for tool in ("ngspice",):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH; the tests need it")
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set; the tests need the process kits")
    pins.check()
