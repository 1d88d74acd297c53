"""Misses that stand in signoff/pending: such a test passes while the miss is listed, and fails
when it is not listed or when the listed miss has gone."""

from pathlib import Path

import pytest

PENDING = Path("signoff/pending")


def rows(text=None):
    """{key: reason} of the pending list; a key that stands twice fails."""
    found = {}
    for line in (PENDING.read_text() if text is None else text).splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if key in found:
            raise ValueError(f"{key} stands twice")
        found[key] = reason.strip()
    return found


def judge(key, ok, detail):
    listed = key in rows()
    if ok and listed:
        pytest.fail(f"{key} now passes ({detail}); remove its row from signoff/pending")
    if not ok and not listed:
        pytest.fail(f"{detail}; list it as {key} in signoff/pending, or mend it")
