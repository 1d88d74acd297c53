"""Card writer and reader, and the positivity of the parameter bounds."""

import dataclasses
import importlib.util

import pytest

from muster_card.bsim3 import card, params

from conftest import CASES

OPTIONS = dict(lengths=(0.15e-6, 100e-6), widths=(0.36e-6, 100e-6), tnom=25.0)


def _make_cards():
    spec = importlib.util.spec_from_file_location("make_cards", CASES / "make_cards.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_round_trip_keeps_every_value(tmp_path):
    values = dict(_make_cards().NMOS, u0=0.0412345678901234, k2=-1.2345678901234e-2)
    path = card.write_card(tmp_path / "round.lib", "roundn", 1, values, **OPTIONS)
    read = card.read_card(path)
    expected = params.complete(values, 1)
    expected.update(lmin=0.15e-6, lmax=100e-6, wmin=0.36e-6, wmax=100e-6, tnom=25.0)
    assert read.name == "roundn" and read.polarity == 1 and read.level == 8 and read.version == "3.3"
    assert read.params == expected
    assert set(read.params) == {parameter.name for parameter in params.TABLE} | set(params.TERM_NAMES)


def test_pmos_round_trip_keeps_sign(tmp_path):
    values = _make_cards().PMOS
    read = card.read_card(card.write_card(tmp_path / "p.lib", "roundp", -1, values, **OPTIONS))
    assert read.polarity == -1
    assert read.params["vth0"] == values["vth0"] < 0.0


def test_first_line_says_generated(tmp_path):
    text = card.format_card("x", 1, {}, command="make it", **OPTIONS)
    first = text.splitlines()[0]
    assert first.startswith("*") and "Generated file" in first and card.WRITER in first
    assert "make it" in first
    assert text.splitlines()[1].startswith(".model x nmos level=8 version=3.3")


def test_committed_cards_are_what_the_script_writes(tmp_path):
    _make_cards().main(tmp_path)
    for name in ("card_nmos.lib", "card_pmos.lib", "card_nmos_negative_pvag.lib", "card_nmos_high_cdscd.lib",
                 "card_nmos_terms.lib", "card_pmos_terms.lib"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name
    first = (CASES / "card_nmos.lib").read_text().splitlines()[0]
    assert "tests/cases/make_cards.py" in first


def test_writer_refuses_bad_input():
    with pytest.raises(ValueError, match="cm\\^2/Vs"):
        card.format_card("x", 1, {"u0": 380.0}, **OPTIONS)
    with pytest.raises(KeyError, match="notaparam"):
        card.format_card("x", 1, {"notaparam": 1.0}, **OPTIONS)
    with pytest.raises(ValueError, match="polarity"):
        card.format_card("x", 0, {}, **OPTIONS)
    with pytest.raises(ValueError, match="geometry"):
        card.format_card("x", 1, {}, lengths=(1e-6, 0.5e-6), widths=(1e-6, 2e-6), tnom=25.0)
    with pytest.raises(ValueError, match="integer"):
        card.format_card("x", 1, {"mobmod": 1.5}, **OPTIONS)


def _model_lines(text):
    return [line for line in text.splitlines() if line.startswith("+ ")]


def test_terms_follow_the_base_parameters_in_a_block():
    """All 54 terms of the fitted parameters, zero unless given, after the base parameters."""
    plain = _model_lines(card.format_card("x", 1, {}, **OPTIONS))
    base = [line for line in plain if not any(f" {term}=" in f" {line[2:]}" for term in params.TERM_NAMES)]
    block = plain[len(base):]
    assert plain[:len(base)] == base and len(block) == -(-len(params.TERM_NAMES) // card.PER_LINE)
    written = [item.split("=")[0] for line in block for item in line[2:].split()]
    assert written == list(params.TERM_NAMES)
    assert all(item.endswith("=0.0") for line in block for item in line[2:].split())
    assert all(len(line[2:].split()) == card.PER_LINE for line in block[:-1])
    assert " binunit=1 " in " ".join(base) + " "


def test_terms_round_trip(tmp_path):
    values = dict(_make_cards().NMOS, lvth0=0.0123456789, wu0=-1.5e-4, ppclm=-0.01, lwr=0.02, pk3b=0.3)
    read = card.read_card(card.write_card(tmp_path / "terms.lib", "termn", 1, values, **OPTIONS)).params
    for name in ("lvth0", "wu0", "ppclm", "lwr", "pk3b"):
        assert read[name] == values[name], name
    assert read["wvth0"] == 0.0 and "wwr" not in read
    # terms outside the 54 come after them, by parameter
    text = card.format_card("x", 1, dict(pwr=1.0, lk3b=2.0, lwr=3.0), **OPTIONS)
    tail = [item.split("=")[0] for line in _model_lines(text) for item in line[2:].split()][-3:]
    assert tail == ["lk3b", "lwr", "pwr"]


def test_writer_refuses_terms_with_another_binunit():
    with pytest.raises(ValueError, match="binunit=0"):
        card.format_card("x", 1, {"binunit": 0, "wk1": 0.01}, **OPTIONS)
    with pytest.raises(ValueError, match="binunit=2"):
        card.format_card("x", 1, {"binunit": 2, "lwr": 0.01}, **OPTIONS)
    assert " binunit=0 " in card.format_card("x", 1, {"binunit": 0}, **OPTIONS)
    with pytest.raises(KeyError, match="lnotaparam"):
        card.format_card("x", 1, {"lnotaparam": 1.0}, **OPTIONS)


@pytest.mark.parametrize("u0, term", [("380", "lu0"), ("380", "wu0"), ("380", "pu0"), ("1.0001", "lu0")])
def test_reader_refuses_u0_terms_with_u0_in_cm2(tmp_path, u0, term):
    path = tmp_path / "cm2.lib"
    path.write_text(f".model n nmos level=8 version=3.3\n+ u0={u0} vth0=0.4\n+ {term}=2.0\n")
    with pytest.raises(card.CardError, match=f"{term} = 2 is given with u0 = {float(u0):g}") as raised:
        card.read_card(path)
    assert f"{path}:3:" in str(raised.value) and "(line 2)" in str(raised.value)


@pytest.mark.parametrize("text, u0, term", [
    ("u0=380 lu0=0", 0.038, 0.0),
    ("u0=0.038 lu0=2e-4", 0.038, 2e-4),
    ("u0=1.0 lu0=2e-4", 1.0, 2e-4),
])
def test_reader_keeps_u0_terms_it_can(text, u0, term):
    read = card.parse_cards(f".model n nmos level=8 version=3.3 {text}\n")[0].params
    assert read["u0"] == pytest.approx(u0, rel=1e-15, abs=0) and read["lu0"] == term


@pytest.mark.parametrize("text, value", [
    ("1.5u", 1.5e-6), ("3n", 3e-9), ("2meg", 2e6), ("2MEG", 2e6), ("4k", 4e3),
    ("1mil", 25.4e-6), ("5m", 5e-3), ("7p", 7e-12), ("2f", 2e-15), ("1t", 1e12),
    ("1g", 1e9), ("3a", 3e-18), ("-0.5", -0.5), ("+2", 2.0), (".5", 0.5),
    ("1e-3", 1e-3), ("1.0E+2", 100.0), ("2.5e-9", 2.5e-9),
])
def test_parse_value(text, value):
    assert card.parse_value(text) == pytest.approx(value, rel=1e-15, abs=0)


@pytest.mark.parametrize("text", ["abc", "", "1.5x", "1..2", "1e", "u1", "1 2", "3.3.0", "--1"])
def test_parse_value_refuses(text):
    with pytest.raises(ValueError):
        card.parse_value(text)


NGSPICE_STYLE = """* a card as a vendor might write it
.MODEL Nfet NMOS ( LEVEL = 8 VERSION=3.3.0
+ TOX=4.1n  Vth0 = 0.42   $ threshold
+ u0 = 380 lint= 15n   ; offset
+ nch=3.2e17 )
"""


def test_reads_ngspice_style(tmp_path):
    path = tmp_path / "style.lib"
    path.write_text(NGSPICE_STYLE)
    read = card.read_card(path)
    assert read.name == "Nfet" and read.polarity == 1 and read.version == "3.3.0"
    assert read.params == pytest.approx({"tox": 4.1e-9, "vth0": 0.42, "u0": 0.038,
                                         "lint": 15e-9, "nch": 3.2e17}, rel=1e-15, abs=0)
    assert read.comments == ["a card as a vendor might write it"]


@pytest.mark.parametrize("u0, expected", [(1.0, 1.0), (1.0001, 1.0001e-4), (0.04, 0.04), (400.0, 0.04)])
def test_u0_above_one_is_cm2(u0, expected):
    read = card.parse_cards(f".model n nmos level=8 version=3.3 u0={u0!r}\n")[0]
    assert read.params["u0"] == pytest.approx(expected, rel=1e-15, abs=0)


def test_vtho_is_vth0():
    read = card.parse_cards(".model n nmos level=8 version=3.3 vtho=0.4\n")[0]
    assert read.params == {"vth0": 0.4}
    with pytest.raises(card.CardError, match="given twice"):
        card.parse_cards(".model n nmos level=8 version=3.3 vtho=0.4 vth0=0.5\n")


def test_level_49_is_bsim3():
    assert card.parse_cards(".model n pmos level=49 version=3.3\n")[0].level == 49


@pytest.mark.parametrize("text, line, message", [
    (".model n nmos level=8 version=3.3\n+ tox=4.1x\n", 2, "not a number"),
    (".model n nmos level=8 version=3.3\n+ tox=\n", 2, "has no value"),
    (".model n nmos level=8 version=3.3\n+ tox\n", 2, "has no value"),
    (".model n nmos level=8 version=3.3 = 4\n", 1, "without a parameter"),
    (".model n nmos version=3.3\n+ tox=4n\n", 1, "no level"),
    (".model n nmos level=8\n+ tox=4n\n", 1, "no version"),
    (".model n nmos level=54 version=3.3\n", 1, "level=54"),
    (".model n nmos level=8 version=3.2.4\n", 1, "version=3.2.4"),
    (".model n npn level=8 version=3.3\n", 1, "not nmos or pmos"),
    (".model n nmos level=8 version=3.3 tox=4n\n+ TOX=5n\n", 2, "given twice"),
    (".model n nmos level=8 level=8 version=3.3\n", 1, "given twice"),
    ("+ tox=4n\n", 1, "nothing to continue"),
    ("* c\nm1 d g s b n\n", 2, "unexpected statement"),
    (".model n\n", 1, "needs a name and a type"),
])
def test_garbled_card_names_file_and_line(tmp_path, text, line, message):
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(card.CardError, match=message) as raised:
        card.read_cards(path)
    assert f"{path}:{line}:" in str(raised.value)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(FileNotFoundError, match="absent.lib"):
        card.read_card(path)


def test_read_card_picks_by_name(tmp_path):
    path = tmp_path / "two.lib"
    path.write_text(".lib tt\n.model a nmos level=8 version=3.3\n.model b pmos level=8 version=3.3\n.endl\n")
    assert card.read_card(path, "B").polarity == -1
    with pytest.raises(card.CardError, match="expected one"):
        card.read_card(path)
    with pytest.raises(card.CardError, match="no model called c"):
        card.read_card(path, "c")
    path.write_text("* nothing here\n")
    with pytest.raises(card.CardError, match="found 0"):
        card.read_card(path)


# parameter table and the positivity of its bound box

def test_table_stages_match_the_plan():
    assert params.stage_parameters(0) == ["tox"]
    assert params.stage_parameters(1) == ["vth0", "k1", "k2", "u0", "ua", "ub", "uc", "voff", "nfactor"]
    assert params.stage_parameters(3) == ["wint", "k3", "k3b", "w0", "dwg", "dwb", "dvt0w", "dvt1w", "dvt2w", "wr"]
    assert len(params.stage_parameters(2)) == 20 and len(params.stage_parameters(4)) == 10
    assert len(params.stage_parameters(5)) == 22
    for parameter in params.TABLE:
        if parameter.stage is None:
            assert parameter.lower is None and parameter.upper is None
        else:
            assert parameter.lower < parameter.upper
            assert parameter.lower <= parameter.neutral <= parameter.upper, parameter.name
            if parameter.neutral_pmos is not None:
                assert parameter.lower <= parameter.neutral_pmos <= parameter.upper, parameter.name
    assert {"nch", "xj", "cdscb"} <= set(params.stage_parameters(2))
    assert params.bounds("vth0", -1) == (-1.3, -0.1)
    assert params.neutral_value("vth0", -1) == -0.45
    with pytest.raises(ValueError):
        params.bounds("tnom", 1)
    with pytest.raises(ValueError):
        params.stage_parameters(6)


def test_bounds_keep_sizes_positive():
    margins = params.positivity_margins()
    assert set(margins) == set(params.POSITIVE_QUANTITIES)
    params.check_positive()
    params.check_positive(temperatures=(-40.0, 25.0, 125.0))


def _with_bound(name, lower=None, upper=None):
    table = []
    for parameter in params.TABLE:
        if parameter.name == name:
            parameter = dataclasses.replace(
                parameter, lower=parameter.lower if lower is None else lower,
                upper=parameter.upper if upper is None else upper)
        table.append(parameter)
    return tuple(table)


@pytest.mark.parametrize("name, lower, upper, quantity", [
    ("lint", None, 0.0751e-6, "leff"),
    ("dlc", None, 0.0751e-6, "leff_cv"),
    ("wint", None, 0.1801e-6, "weff"),
    ("dwc", None, 0.1801e-6, "weff_cv"),
    ("dwg", None, 0.0479e-6, "weff_bias"),
    ("wint", None, 0.1301e-6, "weff_bias"),
    ("vsat", 0.0, None, "vsat"),
    ("rdsw", 0.0, None, "rds"),
    ("prwg", -0.45, None, "rds"),
])
def test_bound_just_past_a_limit_fails(name, lower, upper, quantity):
    with pytest.raises(ValueError, match=quantity):
        params.check_positive(_with_bound(name, lower, upper))


@pytest.mark.parametrize("name, lower, upper", [
    ("lint", None, 0.0749e-6),
    ("wint", None, 0.12995e-6),
    ("dwg", None, 0.0477e-6),
    ("prwg", -0.43, None),
    ("vsat", 1.0, None),
])
def test_bound_just_inside_a_limit_passes(name, lower, upper):
    params.check_positive(_with_bound(name, lower, upper))


def test_least_value_found_in_either_order():
    forward = params.positivity_margins(lengths=(0.15e-6, 100e-6), widths=(0.36e-6, 100e-6))
    backward = params.positivity_margins(lengths=(100e-6, 0.15e-6), widths=(100e-6, 0.36e-6))
    for quantity in params.POSITIVE_QUANTITIES:
        assert forward[quantity][0] == backward[quantity][0]
    assert forward["leff"][1]["l"] == backward["leff"][1]["l"] == 0.15e-6
    assert forward["weff"][1]["w"] == backward["weff"][1]["w"] == 0.36e-6


def test_positivity_refuses_a_table_without_bounds():
    table = tuple(parameter for parameter in params.TABLE if parameter.name != "rdsw")
    with pytest.raises(ValueError, match="rdsw"):
        params.positivity_margins(table)
    with pytest.raises(ValueError, match="lower bound"):
        params.positivity_margins(_with_bound("vsat", 2e5, 1e5))


# fitted values against their ranges

@pytest.mark.parametrize("name, value", [
    ("nch", 2.0e16 * (1 - 1e-9)), ("nch", 3.0e18 * (1 + 1e-9)),
    ("xj", 2.0e-8 * (1 - 1e-9)), ("xj", 4.0e-7 * (1 + 1e-9)),
    ("nch", float("nan")),
])
def test_value_just_past_a_range_is_refused(name, value):
    with pytest.raises(ValueError, match=name):
        params.check_values(params.complete({name: value}, 1), 1)


@pytest.mark.parametrize("name, value", [("nch", 2.0e16), ("nch", 3.0e18), ("xj", 2.0e-8), ("xj", 4.0e-7)])
def test_value_at_the_end_of_its_range_passes(name, value):
    params.check_values(params.complete({name: value}, 1), 1)


def test_pmos_threshold_is_checked_against_its_mirrored_range():
    params.check_values(params.complete({"vth0": -0.45}, -1), -1)
    with pytest.raises(ValueError, match="vth0"):
        params.check_values(params.complete({"vth0": 0.45}, -1), -1)


def test_parameters_at_bounds_are_found_at_either_end_and_on_log_ranges():
    values = params.complete({"eta0": 2.0, "dsub": 0.0, "pscbe1": 1.005e7, "k1": 0.6}, 1)
    found = {name: (side, bound) for name, _, side, bound in params.at_bounds(values, 1)}
    assert found["eta0"] == ("upper", 2.0) and found["dsub"] == ("lower", 0.0)
    assert found["pscbe1"] == ("lower", 1.0e7)
    assert "k1" not in found
    # 2e7 is a tenth of the log range above its lower bound, so it is not at the bound
    assert "pscbe1" not in {name for name, *_ in params.at_bounds(dict(values, pscbe1=2e7), 1)}
    with pytest.raises(ValueError, match="eta0"):
        params.at_bounds(dict(values, eta0=float("inf")), 1)
    assert [name for name, *_ in params.at_bounds(values, 1, ["dsub", "k1"])] == ["dsub"]
