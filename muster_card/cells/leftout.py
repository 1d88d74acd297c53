"""Cells that the card Liberty leaves out while their released cards still miss in signoff.

A cell is left out by a row in the pending list (signoff/pending) whose key is
KIT-card:liberty:CELL/CORNER/present, the key that signoff gives the cell's presence in
the card library. The key is followed by whitespace and a free-text reason, and the reason
ends with the cards the error was measured with, as one or more FAMILY=SHA256 entries
(64 lowercase hex digits each) after "cards:" and separated by commas. For example:

    sky130-card:liberty:sky130_fd_sc_hd__inv_4/tt/present   delay A-Y fall 7.2% from ngspice (bound 5%), signoff run of commit abc1234; cards: nfet_01v8=<64 hex>, pfet_01v8_hvt=<64 hex>

The row holds only while its hashes are those of the released cards in the release list.
A new card of any of the cell's families makes the row fail, so that the cell is judged
again in signoff and the row is either renewed with the new figures and hashes or removed.

Blank lines and lines starting with "#" are skipped, and on any other line the key is the first
word. A key that stands twice fails, and so does a left-out row without a cards clause or
with other families than the cell's.
"""

import re
from pathlib import Path

from . import characterise, wrapper

PENDING = Path("signoff/pending")
ENTRY = re.compile(r"([\w.+-]+)=(\S*)")
SHA256 = re.compile(r"[0-9a-f]{64}")


class LeftOutError(ValueError):
    pass


def _lines(text):
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        key, reason = words[0], (words[1].strip() if len(words) > 1 else "")
        if key in found:
            raise LeftOutError(f"{key} stands twice in the pending list")
        found[key] = reason
    return found


def _cards(key, reason):
    head, clause, tail = reason.rpartition("cards:")
    if not clause or not tail.strip():
        raise LeftOutError(f"{key}: the reason does not end with 'cards: FAMILY=SHA256, ...'")
    cards = {}
    for entry in tail.split(","):
        match = ENTRY.fullmatch(entry.strip())
        if match is None:
            raise LeftOutError(f"{key}: {entry.strip()!r} in its cards clause is not FAMILY=SHA256")
        family, digest = match.groups()
        if not SHA256.fullmatch(digest):
            raise LeftOutError(f"{key}: the hash of {family} is not 64 lowercase hex digits")
        if family in cards:
            raise LeftOutError(f"{key}: {family} stands twice in its cards clause")
        cards[family] = digest
    return cards


def rows(text, kit, corner):
    """{cell: {"key": key, "cards": {family: sha256}}} of the left-out rows of this kit and corner."""
    pattern = re.compile(rf"{re.escape(kit)}-card:liberty:([^/\s]+)/{re.escape(corner)}/present")
    found = {}
    for key, reason in _lines(text).items():
        match = pattern.fullmatch(key)
        if match:
            found[match.group(1)] = {"key": key, "cards": _cards(key, reason)}
    return found


def card_cells(kit, corner, cells, release=None, pending=PENDING):
    """(kept, {cell: key}): the cells to write in order, and those that a current row leaves out."""
    pending = Path(pending)
    if not pending.is_file():
        raise LeftOutError(f"pending list {pending} is missing")
    found = rows(pending.read_text(), kit, corner)
    current = wrapper.released_cards(kit, release)
    table = characterise.cell_table(kit)["cell"]

    # every row of ours must still hold
    for cell, row in found.items():
        key = row["key"]
        if cell not in table:
            raise LeftOutError(f"{key}: {cell} is not in the {kit} cell table")
        families = characterise.cell_families(kit, [cell])
        if sorted(row["cards"]) != sorted(families):
            raise LeftOutError(f"{key}: the row gives cards of {', '.join(sorted(row['cards']))}, "
                               f"while {cell} has {', '.join(families)}")
        for family, digest in sorted(row["cards"].items()):
            card = current.get(family)
            if card is None or card.sha256 != digest:
                now = "not released" if card is None else card.sha256[:12]
                raise LeftOutError(f"{key}: {family} was measured with card {digest[:12]}, now {now}; "
                                   f"judge the cell again and renew the row or remove it")

    cells = list(cells)
    left_out = {cell: row["key"] for cell, row in found.items() if cell in cells}
    return [cell for cell in cells if cell not in left_out], left_out
