"""Misses that stand in signoff/pending: such a test passes while the miss is listed, and fails
when it is not listed or when the listed miss has gone."""

from pathlib import Path

import pytest

PENDING = Path("signoff/pending")


def rows():
    found = {}
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            found[key] = reason.strip()
    return found


def judge(key, ok, detail):
    listed = key in rows()
    if ok and listed:
        pytest.fail(f"{key} now passes ({detail}); remove its row from signoff/pending")
    if not ok and not listed:
        pytest.fail(f"{detail}; list it as {key} in signoff/pending, or mend it")
