"""The written Liberty of a synthetic nand2_1 characterisation, read back as text."""

import re

import numpy as np
import pandas as pd
import pytest

from muster_card.cells import characterise, liberty, logic

pytestmark = pytest.mark.kit

CELL = "sky130_fd_sc_hd__nand2_1"
SLEWS, LOADS = [1e-11, 1e-10], [1e-15, 1e-14]
LEAKAGE = {"!A&!B": 1.2e-12, "!A&B": 2.5e-12, "A&!B": 1.9e-12, "A&B": 3.3e-12}
KINDS = {"library", "operating_conditions", "lu_table_template", "power_lut_template", "normalized_driver_waveform",
         "cell", "leakage_power", "pg_pin", "pin", "timing", "internal_power", "cell_rise", "cell_fall",
         "rise_transition", "fall_transition", "rise_power", "fall_power"}
OPENER = re.compile(r'(?P<kind>\w+) \((?P<name>"[^"]*"|)\) \{')


def _frame():
    rows = []
    for related, states in logic.arcs(logic.parse("!(A&B)"), ["A", "B"], "Y").items():
        for state, _ in states:
            for input_edge, edge in (("rise", "fall"), ("fall", "rise")):
                for slew in SLEWS:
                    for load in LOADS:
                        point = {"input_edge": input_edge, "when": logic.when(state), "slew": slew, "load": load,
                                 "where": "grid"}
                        delay = 2e-11 + slew / 2 + load * 5e3
                        for quantity, value in (("delay", delay), ("transition", 2 * delay), ("energy", load * 1.8 ** 2)):
                            rows.append({**point, "quantity": quantity, "pin": "Y", "related_pin": related, "edge": edge,
                                         "value": value})
                        rows.append({**point, "quantity": "charge", "pin": related, "related_pin": "Y", "edge": input_edge,
                                     "value": 2e-15 if input_edge == "rise" else -2e-15})
    for when, watts in LEAKAGE.items():
        rows.append({"quantity": "leakage", "pin": "", "related_pin": "", "edge": "", "input_edge": "", "when": when,
                     "slew": np.nan, "load": np.nan, "where": "state", "value": watts})
    return pd.DataFrame(rows)


@pytest.fixture
def written(build):
    meta = {"kit": "sky130", "model": "kit", "corner": "tt", "cell": CELL, "slews": SLEWS, "loads": LOADS,
            "sources": characterise.current_sources("sky130", "kit", "tt", [CELL])}
    characterise.write_frame(_frame(), meta, build / "char" / "sky130" / "kit" / "tt" / f"{CELL}.parquet")
    return liberty.write_liberty("sky130", "kit", "tt", [CELL], build=build).read_text()


def _body(text):
    comment, body = text.split("*/\n", 1)
    assert comment.startswith("/* Written by")
    return body.splitlines()


def _groups(lines):
    """(kind, name, enclosing kinds) of every group, in file order."""
    groups, open_kinds = [], []
    for line in lines:
        if line.endswith("{"):
            match = OPENER.fullmatch(line.strip())
            assert match, f"not a group opener: {line!r}"
            groups.append((match["kind"], match["name"], tuple(open_kinds)))
            open_kinds.append(match["kind"])
        elif line.strip() == "}":
            assert open_kinds, "a closing brace with no group open"
            open_kinds.pop()
        else:
            assert "{" not in line and "}" not in line, f"a stray brace: {line!r}"
    assert not open_kinds, f"groups left open: {open_kinds}"
    return groups


def test_groups_are_liberty_groups_and_the_pins_are_the_cells(written):
    groups = _groups(_body(written))
    assert {kind for kind, _, _ in groups} <= KINDS
    assert [(name, within) for kind, name, within in groups if kind == "cell"] == [(f'"{CELL}"', ("library",))]
    assert [(name, within) for kind, name, within in groups if kind == "pin"] == [
        ('"A"', ("library", "cell")), ('"B"', ("library", "cell")), ('"Y"', ("library", "cell"))]


def test_leakage_power_is_the_watts_over_the_leakage_unit(written):
    assert '    leakage_power_unit : "1nW";\n' in written
    found = dict(re.findall(r'leakage_power \(\) \{\s*when : "([^"]+)";\s*value : ([^;]+);', written))
    assert set(found) == set(LEAKAGE)
    # 3.3e-12 W in units of 1 nW
    assert float(found["A&B"]) == pytest.approx(0.0033, rel=1e-6, abs=0)
    for when, watts in LEAKAGE.items():
        assert float(found[when]) == pytest.approx(watts / 1e-9, rel=1e-6, abs=0)


def test_indent_is_four_spaces_a_brace_level(written):
    depth, openers, continued = 0, [], False
    for line in _body(written):
        indent = len(line) - len(line.lstrip(" "))
        if line.strip() == "}":
            depth -= 1
            assert openers and indent == openers.pop(), f"closing brace at {indent} spaces"
        else:
            # a continued values line sits one level in
            assert indent == 4 * (depth + continued), f"{indent} spaces at depth {depth}: {line!r}"
        if line.endswith("{"):
            openers.append(indent)
            depth += 1
        continued = line.endswith("\\")
    assert depth == 0
