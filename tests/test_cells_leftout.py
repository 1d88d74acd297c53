"""Cells left out of the card Liberty by their rows in the pending list."""

import hashlib
import re
from pathlib import Path

import pytest

from muster_card.cells import characterise, leftout, liberty, wrapper

INV = "sky130_fd_sc_hd__inv_4"
NAND = "sky130_fd_sc_hd__nand2_1"
FAMILIES = {INV: ["nfet_01v8", "pfet_01v8_hvt"], NAND: ["nfet_01v8", "pfet_01v8_hvt"]}
HASHES = {family: hashlib.sha256(family.encode()).hexdigest() for family in ("nfet_01v8", "pfet_01v8_hvt")}
OLD = hashlib.sha256(b"an older card").hexdigest()
KEY = f"sky130-card:liberty:{INV}/tt/present"


def row(key=KEY, cards=HASHES):
    entries = ", ".join(f"{family}={digest}" for family, digest in cards.items())
    return f"{key}   delay A-Y fall 7.2% from ngspice (bound 5%), signoff run of commit abc1234; cards: {entries}\n"


def pending(folder, *rows):
    path = Path(folder) / "pending"
    path.write_text("# open items\n\n" + "".join(rows))
    return path


@pytest.fixture
def released(monkeypatch):
    """The released cards of the stubbed release list, by family; a test may change or drop them."""
    cards = {family: wrapper.Card(family, f"sky130_fd_pr__{family}", Path(f"{family}.lib"), family, "nmos", digest)
             for family, digest in HASHES.items()}
    monkeypatch.setattr(wrapper, "released_cards", lambda kit, release=None: dict(cards))
    monkeypatch.setattr(characterise, "cell_table", lambda kit: {"cell": {INV: {}, NAND: {}}})
    monkeypatch.setattr(characterise, "cell_families", lambda kit, cells: FAMILIES[cells[0]])
    return cards


# Rows that hold

def test_a_row_of_the_current_cards_leaves_out_its_cell(released, tmp_path):
    kept, left_out = leftout.card_cells("sky130", "tt", [NAND, INV], pending=pending(tmp_path, row()))
    assert kept == [NAND]
    assert left_out == {INV: KEY}


def test_a_row_of_a_cell_not_asked_for_leaves_out_nothing(released, tmp_path):
    kept, left_out = leftout.card_cells("sky130", "tt", [NAND], pending=pending(tmp_path, row()))
    assert kept == [NAND] and left_out == {}


def test_rows_of_another_kit_corner_or_variant_are_ignored(released, tmp_path):
    others = [f"sg13g2-card:liberty:{INV}/tt/present", f"sky130-card:liberty:{INV}/ss/present",
              f"sky130:liberty:{INV}/tt/present", f"sky130-kit:liberty:{INV}/tt/present"]
    path = pending(tmp_path, *(row(key, {"nfet_01v8": OLD}) for key in others),
                   f"sky130:liberty:{NAND}/tt/present   not characterised yet\n")
    assert leftout.card_cells("sky130", "tt", [INV, NAND], pending=path) == ([INV, NAND], {})


def test_the_project_pending_list_reads():
    text = Path("signoff/pending").read_text()
    for kit in ("sky130", "sg13g2"):
        leftout.rows(text, kit, "tt")


# Rows that no longer hold

def test_a_row_of_an_older_card_fails(released, tmp_path):
    path = pending(tmp_path, row(cards={**HASHES, "pfet_01v8_hvt": OLD}))
    with pytest.raises(leftout.LeftOutError) as error:
        leftout.card_cells("sky130", "tt", [NAND, INV], pending=path)
    message = str(error.value)
    assert KEY in message and "pfet_01v8_hvt" in message
    assert OLD[:12] in message and HASHES["pfet_01v8_hvt"][:12] in message
    assert "renew" in message and "remove" in message


def test_a_row_of_a_family_not_released_fails(released, tmp_path):
    del released["nfet_01v8"]
    with pytest.raises(leftout.LeftOutError, match=re.escape(KEY) + ".*nfet_01v8.*not released"):
        leftout.card_cells("sky130", "tt", [INV], pending=pending(tmp_path, row()))


# Garbled rows and lists

GARBLED = {
    "no cards clause": (f"{KEY}   delay A-Y fall 7.2% from ngspice (bound 5%)\n", "does not end with"),
    "no entry after cards": (f"{KEY}   delay A-Y fall 7.2% from ngspice (bound 5%); cards:\n", "does not end with"),
    "entry without a hash": (row(cards={**HASHES, "pfet_01v8_hvt": ""}), "64 lowercase hex"),
    "short hash": (row(cards={**HASHES, "nfet_01v8": HASHES["nfet_01v8"][:63]}), "64 lowercase hex"),
    "upper-case hash": (row(cards={**HASHES, "nfet_01v8": HASHES["nfet_01v8"].upper()}), "64 lowercase hex"),
    "entry not FAMILY=SHA256": (row().replace("nfet_01v8=", "nfet_01v8 "), "not FAMILY=SHA256"),
    "family missing": (row(cards={"nfet_01v8": HASHES["nfet_01v8"]}), "gives cards of nfet_01v8, while"),
    "family too many": (row(cards={**HASHES, "pfet_01v8": OLD}), "gives cards of .*pfet_01v8, .* while"),
    "cell not in the table": (row(key="sky130-card:liberty:sky130_fd_sc_hd__nor2_1/tt/present"), "not in the sky130 cell table"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_a_garbled_row_fails_naming_its_key(released, tmp_path, case):
    text, says = GARBLED[case]
    with pytest.raises(leftout.LeftOutError, match=re.escape(text.split()[0]) + ".*" + says):
        leftout.card_cells("sky130", "tt", [INV, NAND], pending=pending(tmp_path, text))


def test_a_key_standing_twice_fails(released, tmp_path):
    with pytest.raises(leftout.LeftOutError, match="twice"):
        leftout.card_cells("sky130", "tt", [INV], pending=pending(tmp_path, row(), row()))


def test_a_missing_pending_list_fails(released, tmp_path):
    with pytest.raises(leftout.LeftOutError, match="missing"):
        leftout.card_cells("sky130", "tt", [INV], pending=tmp_path / "pending")


# Liberty writer

@pytest.mark.parametrize("model", ["study", "nokit-model"])
def test_the_liberty_writer_refuses_other_variants(build, model):
    with pytest.raises(liberty.LibertyError, match="writes no Liberty"):
        liberty.write_liberty("sky130", model, "tt", [INV], build=build)


def test_the_card_writer_stops_when_its_only_cell_is_left_out(released, monkeypatch, build, tmp_path):
    def unread(*args, **kwargs):
        raise AssertionError("data read for a cell that is left out")

    monkeypatch.setattr(characterise, "read_frame", unread)
    monkeypatch.setattr(liberty.liberty_header, "read_header", unread)
    with pytest.raises(liberty.LibertyError, match="left out by its row"):
        liberty.write_liberty("sky130", "card", "tt", [INV], build=build, pending=pending(tmp_path, row()))
    assert not any(build.rglob("*.lib"))
