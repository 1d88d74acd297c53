import re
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


KITS = ("sky130", "sg13g2")


@pytest.mark.kit
@pytest.mark.parametrize("kit", KITS)
def test_every_family_is_released_or_listed(kit):
    device_list = devices.load(kit)
    listed = rows(PENDING.read_text())
    release = Path(f"build/release/{kit}.toml")
    if not release.is_file():
        pytest.fail(f"{release} is missing; run 'muster-card check {kit}' first")
    released = {name for name, entry in tomllib.loads(release.read_text())["family"].items() if entry["released"]}
    families = list(device_list.families) + list(device_list.unbuilt)
    missing = [name for name in families if name not in released and f"muster:family:{kit}/{name}" not in listed]
    assert not missing, f"families neither released nor listed: {missing}"
    stale = [name for name in released if f"muster:family:{kit}/{name}" in listed]
    assert not stale, f"released families still listed: {stale}"


def test_a_kit_without_a_cell_table_has_its_liberty_listed():
    from muster_card import cli
    listed = rows(PENDING.read_text())
    for kit in KITS:
        if not cli.has_cells(kit):
            assert f"muster:unbuilt:{kit}-liberty" in listed, f"{kit} has no cells and no pending row for them"


def family_figures(entry):
    """The figures a family row must quote, as the release list gives them."""
    return [f"held-out worst {entry['above_threshold_worst_pct']:.1f}% above threshold",
            f"and {entry['below_threshold_worst_decades']:.2f} decades below",
            f"tuning set {entry['tuning_above_threshold_worst_pct']:.1f}% and "
            f"{entry['tuning_below_threshold_worst_decades']:.2f} decades"]


def stale_rows(listed, families, kit="sky130"):
    """Family rows whose reason does not quote the release list's figures."""
    stale = []
    for name, entry in families.items():
        reason = listed.get(f"muster:family:{kit}/{name}")
        if reason is None or entry["released"]:
            continue
        missing = [figure for figure in family_figures(entry) if figure not in reason]
        if missing:
            stale.append(f"{name}: the row does not say {missing[0]!r}")
    return stale


ENTRY = {"released": False, "above_threshold_worst_pct": 94.0990, "below_threshold_worst_decades": 1.4711,
         "tuning_above_threshold_worst_pct": 39.0631, "tuning_below_threshold_worst_decades": 0.7895}
ROW = ("muster:family:sky130/nfet_01v8  not released: held-out worst 94.1% above threshold (bound 5%) and 1.47 "
       "decades below (bound 0.03); tuning set 39.1% and 0.79 decades\n")


def test_a_family_row_quoting_the_release_figures_passes():
    assert stale_rows(rows(ROW), {"nfet_01v8": ENTRY}) == []


@pytest.mark.parametrize("key, value", [("above_threshold_worst_pct", 94.16),
                                        ("below_threshold_worst_decades", 1.4649),
                                        ("tuning_above_threshold_worst_pct", 39.2),
                                        ("tuning_below_threshold_worst_decades", 0.7951)])
def test_a_family_row_of_older_figures_is_stale(key, value):
    assert stale_rows(rows(ROW), {"nfet_01v8": dict(ENTRY, **{key: value})})


def test_a_family_row_without_its_measured_error_is_stale():
    row = "muster:family:sky130/nfet_01v8  not released: misses the held-out bound of 5% above threshold\n"
    assert stale_rows(rows(row), {"nfet_01v8": ENTRY}) == [
        "nfet_01v8: the row does not say 'held-out worst 94.1% above threshold'"]


MEASURED = re.compile(r"held-out worst \d+(\.\d)?% above threshold .*and \d+\.\d\d decades below")


def rows_without_measured_error(listed):
    return [key for key, reason in listed.items() if key.startswith("muster:family:") and not MEASURED.search(reason)]


def test_a_family_row_must_give_its_measured_error():
    assert rows_without_measured_error(rows(ROW)) == []
    assert rows_without_measured_error(rows("muster:family:sky130/nfet_01v8  not released yet, see the report\n")) \
        == ["muster:family:sky130/nfet_01v8"]
    assert rows_without_measured_error(rows(PENDING.read_text())) == []


@pytest.mark.kit
@pytest.mark.parametrize("kit", KITS)
def test_every_family_row_quotes_the_current_release_list(kit):
    release = Path(f"build/release/{kit}.toml")
    if not release.is_file():
        pytest.fail(f"{release} is missing; run 'muster-card check {kit}' first")
    families = tomllib.loads(release.read_text())["family"]
    stale = stale_rows(rows(PENDING.read_text()), families, kit)
    assert not stale, "rows of signoff/pending that quote older figures: " + "; ".join(stale)


def card_liberty_row_problem(written, listed):
    """What is wrong when the card Liberty's row and the library disagree, or None."""
    if written and listed:
        return "a card Liberty is written, so muster:unbuilt:sky130-card-liberty must go"
    if not written and not listed:
        return "no card Liberty is written, so muster:unbuilt:sky130-card-liberty must stand"
    return None


def test_card_liberty_row_problem_in_every_case():
    assert card_liberty_row_problem(True, True).startswith("a card Liberty is written")
    assert card_liberty_row_problem(False, False).startswith("no card Liberty")
    assert card_liberty_row_problem(True, False) is None
    assert card_liberty_row_problem(False, True) is None


@pytest.mark.kit
def test_card_liberty_row_stands_exactly_while_no_card_liberty_is_written():
    if not Path("build/release/sky130.toml").is_file():
        pytest.fail("build/release/sky130.toml is missing; run 'muster-card all sky130' first")
    problem = card_liberty_row_problem(Path("build/lib/sky130/card/tt.lib").is_file(),
                                       "muster:unbuilt:sky130-card-liberty" in rows(PENDING.read_text()))
    assert problem is None, problem
