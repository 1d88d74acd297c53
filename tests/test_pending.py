import tomllib
from pathlib import Path

import pytest

from listed import PENDING, rows
from muster_card import devices

# our own accuracy gates: they fail CI when missed and may never stand on the list
ACCURACY_GATES = ("heldout", "agreement", "paths", "timed-paths", "reference")


def gate_rows(found):
    return [key for key in found if (key.split(":") + ["", ""])[1] in ACCURACY_GATES]


def test_pending_reads_and_every_row_has_a_reason():
    found = rows(PENDING.read_text())
    assert found
    short = [key for key, reason in found.items() if len(reason.split()) < 3]
    assert not short, f"rows without a reason of three words or more: {short}"


def test_no_accuracy_gate_stands_on_the_list():
    assert not gate_rows(rows(PENDING.read_text()))


def test_a_gate_row_is_found_in_either_order():
    assert gate_rows(rows("muster:heldout:nfet  5.2% over\nmuster:unbuilt:x  not built yet\n")) == ["muster:heldout:nfet"]
    assert gate_rows(rows("muster:unbuilt:x  not built yet\nsky130:reference  median 30% off\n")) == ["sky130:reference"]


def test_garbled_list_fails():
    with pytest.raises(ValueError, match="twice"):
        rows("a:b  one two three\na:b  four five six\n")


@pytest.mark.kit
def test_every_family_is_released_or_listed():
    device_list = devices.load("sky130")
    listed = rows(PENDING.read_text())
    release = Path("build/release/sky130.toml")
    released = set()
    if release.is_file():
        released = {name for name, entry in tomllib.loads(release.read_text())["family"].items() if entry["released"]}
    families = list(device_list.families) + list(device_list.unbuilt)
    missing = [name for name in families if name not in released and f"muster:family:sky130/{name}" not in listed]
    assert not missing, f"families neither released nor listed: {missing}"
    stale = [name for name in released if f"muster:family:sky130/{name}" in listed]
    assert not stale, f"released families still listed: {stale}"
