"""Write and read ngspice BSIM3v3.3 model cards (level=8, version=3.3)."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from muster_card.bsim3 import iv
from muster_card.bsim3 import params as table

LEVELS = (8, 49)
VERSIONS = ("3.3", "3.3.0", "3.30")
WRITER = "muster_card.bsim3.card"

# ngspice scale factors; MEG and MIL must be tried before M
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(
    r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?$", re.IGNORECASE)
_TOKEN = re.compile(r"=|[^\s=()]+")

PER_LINE = 4

# other spellings that ngspice accepts for the same parameter
ALIASES = {"vtho": "vth0", "lvtho": "lvth0", "wvtho": "wvth0", "pvtho": "pvth0"}


class CardError(ValueError):
    """A card that cannot be parsed; the message names the file and line."""


@dataclass
class Card:
    name: str
    polarity: int
    params: dict[str, float]
    level: int
    version: str
    path: str = "<text>"
    line: int = 0
    comments: list[str] = field(default_factory=list)


def parse_value(text: str) -> float:
    """Number with an optional ngspice scale factor (1.5u, 3n, 2meg); ValueError otherwise."""
    match = _NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= _SCALE[match.group(2).lower()]
    return value


def _format_value(name: str, value: float) -> str:
    if name in table.INTEGER_NAMES:
        if value != int(value):
            raise ValueError(f"{name} must be an integer, not {value}")
        return str(int(value))
    return repr(float(value))


def _other_term(name: str) -> bool:
    """An L, W or P term of a binned parameter outside the fitted ones (LWR, say)."""
    name = name.lower()
    return name not in table.TERM_NAMES and name[:1] in "lwp" and name[1:] in iv.BINNED_NAMES \
        and name[1:] != "vtho"


def format_card(name: str, polarity: int, values: dict[str, float], *,
                lengths: tuple[float, float], widths: tuple[float, float],
                tnom: float, command: str | None = None, note: str | None = None) -> str:
    """Card text with every table parameter and every fitted term given explicitly.

    values may hold any subset of the table and of the L, W and P terms of
    TERM_PARAMETERS; the rest take their neutral values (zero for a term).
    Terms of other binned parameters are written after those, where given.
    U0 must be in m^2/Vs.  command, if given, names the command that wrote the
    file in the first comment line.
    """
    if polarity not in (1, -1):
        raise ValueError(f"polarity must be +1 (nmos) or -1 (pmos), not {polarity!r}")
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_.]*", name):
        raise ValueError(f"bad model name {name!r}")
    others = {key.lower(): float(value) for key, value in values.items() if _other_term(key)}
    card = table.complete({key: value for key, value in values.items() if not _other_term(key)}, polarity)
    if card["u0"] > 1.0:
        raise ValueError(f"u0 = {card['u0']} looks like cm^2/Vs; the card takes m^2/Vs")
    terms = list(table.TERM_NAMES) + sorted(others, key=lambda term: (term[1:], "lwp".index(term[0])))
    card.update(others)
    if card["binunit"] != 1 and any(card[term] != 0.0 for term in terms):
        raise ValueError(f"terms are written with binunit=1 only, not binunit={card['binunit']:g}")
    lmin, lmax = lengths
    wmin, wmax = widths
    if not (0.0 < lmin < lmax and 0.0 < wmin < wmax):
        raise ValueError(f"bad geometry range L {lengths}, W {widths}")
    card.update(lmin=lmin, lmax=lmax, wmin=wmin, wmax=wmax, tnom=tnom)

    order = [parameter.name for parameter in table.TABLE if parameter.origin == "data"]
    for stage in table.STAGES:
        order += table.stage_parameters(stage)
    order += [parameter.name for parameter in table.TABLE
              if parameter.stage is None and parameter.origin != "data"]

    source = f" run by: {command}" if command else ""
    lines = [f"* Generated file, written by {WRITER}{source}; do not edit."]
    if note:
        lines += [f"* {line}" if line else "*" for line in note.splitlines()]
    kind = "nmos" if polarity > 0 else "pmos"
    lines.append(f".model {name} {kind} level=8 version=3.3")
    for block in (order, terms):
        for start in range(0, len(block), PER_LINE):
            chunk = block[start:start + PER_LINE]
            lines.append("+ " + " ".join(f"{key}={_format_value(key, card[key])}" for key in chunk))
    return "\n".join(lines) + "\n"


def write_card(path, name: str, polarity: int, values: dict[str, float], **options) -> Path:
    path = Path(path)
    path.write_text(format_card(name, polarity, values, **options))
    return path


def _statements(text: str, filename: str):
    """Logical statements as lists of (token, line) after joining '+' continuations."""
    statements: list[list[tuple[str, int]]] = []
    comments: list[tuple[str, int]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("*"):
            comments.append((line[1:].strip(), number))
            continue
        line = re.split(r"\s\$|;", " " + line, maxsplit=1)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not statements:
                raise CardError(f"{filename}:{number}: continuation line with nothing to continue")
            statements[-1] += [(token, number) for token in _TOKEN.findall(line[1:])]
        else:
            tokens = [(token, number) for token in _TOKEN.findall(line)]
            if tokens:
                statements.append(tokens)
    return statements, comments


def parse_cards(text: str, filename: str = "<text>") -> list[Card]:
    """Every .model card in an ngspice netlist fragment."""
    statements, comments = _statements(text, filename)
    cards = []
    for tokens in statements:
        keyword, line = tokens[0]
        keyword = keyword.lower()
        if keyword in (".lib", ".endl", ".end"):
            continue
        if keyword != ".model":
            raise CardError(f"{filename}:{line}: unexpected statement {tokens[0][0]!r}")
        cards.append(_parse_model(tokens, filename, comments))
    return cards


def _parse_model(tokens, filename: str, comments) -> Card:
    start = tokens[0][1]
    if len(tokens) < 3:
        raise CardError(f"{filename}:{start}: .model needs a name and a type")
    name = tokens[1][0]
    kind, kind_line = tokens[2][0].lower(), tokens[2][1]
    if kind not in ("nmos", "pmos"):
        raise CardError(f"{filename}:{kind_line}: model {name} has type {tokens[2][0]!r}, "
                        "not nmos or pmos")

    values: dict[str, float] = {}
    lines: dict[str, int] = {}
    level = version = None
    rest = tokens[3:]
    index = 0
    while index < len(rest):
        key, line = rest[index]
        if key == "=":
            raise CardError(f"{filename}:{line}: '=' without a parameter name")
        has_value = (index + 2 < len(rest) and rest[index + 1][0] == "="
                     and rest[index + 2][0] != "=")
        if not has_value:
            raise CardError(f"{filename}:{line}: parameter {key!r} has no value")
        text, value_line = rest[index + 2]
        key = key.lower()
        key = ALIASES.get(key, key)
        index += 3
        if key in values or (key == "level" and level is not None) or \
                (key == "version" and version is not None):
            raise CardError(f"{filename}:{line}: parameter {key!r} given twice")
        if key == "version":
            version = text
            continue
        try:
            value = parse_value(text)
        except ValueError:
            raise CardError(f"{filename}:{value_line}: value {text!r} of {key!r} "
                            "is not a number") from None
        if key == "level":
            level = value
            continue
        values[key] = value
        lines[key] = line

    if level is None:
        raise CardError(f"{filename}:{start}: model {name} gives no level")
    if level not in LEVELS:
        raise CardError(f"{filename}:{start}: model {name} has level={level:g}, "
                        "not a BSIM3 level (8 or 49)")
    if version is None:
        raise CardError(f"{filename}:{start}: model {name} gives no version")
    if version not in VERSIONS:
        raise CardError(f"{filename}:{start}: model {name} has version={version}, not 3.3")

    # ngspice reads U0 above 1 as cm^2/Vs
    if values.get("u0", 0.0) > 1.0:
        # ngspice converts U0 after binning, at each size where the sum is above 1, so the terms
        # are in cm^2/Vs only at some sizes and the reader cannot convert them
        for term in ("lu0", "wu0", "pu0"):
            if values.get(term, 0.0) != 0.0:
                raise CardError(f"{filename}:{lines[term]}: {term} = {values[term]:g} is given with "
                                f"u0 = {values['u0']:g} in cm^2/Vs (line {lines['u0']}); give u0 and its terms "
                                "in m^2/Vs")
        values["u0"] = values["u0"] / 1.0e4
    before = [text for text, line in comments if line < start]
    return Card(name=name, polarity=1 if kind == "nmos" else -1, params=values,
                level=int(level), version=version, path=filename, line=start,
                comments=before)


def read_cards(path) -> list[Card]:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"card file {path} does not exist")
    return parse_cards(path.read_text(), str(path))


def read_card(path, name: str | None = None) -> Card:
    """The one card in a file, or the card called name."""
    cards = read_cards(path)
    if name is not None:
        chosen = [card for card in cards if card.name.lower() == name.lower()]
        if not chosen:
            raise CardError(f"{path}: no model called {name}")
        return chosen[0]
    if len(cards) != 1:
        raise CardError(f"{path}: expected one .model card, found {len(cards)}")
    return cards[0]
