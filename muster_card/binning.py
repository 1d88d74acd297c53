"""Size limits of the kit's binned transistor models, read from the files the measure decks load."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import kits, measure, ngspice
from .bsim3.card import parse_value

LIMITS = ("lmin", "lmax", "wmin", "wmax")

_INLINE_COMMENT = re.compile(r"\s\$|;")
_PAIR = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)")


class BinningError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bin:
    """One binned model and its size limits in um."""
    name: str
    path: Path
    line: int
    lmin: float
    lmax: float
    wmin: float
    wmax: float


def statements(text, path):
    """(line number, text) of each statement: '+' lines joined, comments dropped."""
    found = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = _INLINE_COMMENT.split(" " + line, maxsplit=1)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not found:
                raise BinningError(f"{path}:{number}: continuation line with nothing to continue")
            found[-1][1] += " " + line[1:].strip()
        else:
            found.append([number, line])
    return [(number, line) for number, line in found]


def _subcircuits(path, device):
    """Bodies of every .subckt called device in one file, each as its own statements (nested
    subcircuits left out)."""
    bodies = []
    body, depth = None, 0
    for number, line in statements(path.read_text(errors="replace"), path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if body is None and depth == 0 and len(words) > 1 and words[1].lower() == device.lower():
                body, depth = [], 1
                start = number
                continue
            depth += 1
        elif keyword == ".ends":
            depth -= 1
            if body is not None and depth == 0:
                bodies.append((start, body))
                body = None
            depth = max(depth, 0)
            continue
        if body is not None and depth == 1:
            body.append((number, line))
    if body is not None:
        raise BinningError(f"{path}:{start}: subcircuit {device} has no .ends")
    return bodies


def _top_level(path):
    """Statements of one file that stand outside every subcircuit."""
    found, depth = [], 0
    for number, line in statements(path.read_text(errors="replace"), path):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth = max(depth - 1, 0)
        elif depth == 0:
            found.append((number, line))
    return found


def _model_name(path, start, body, device):
    # a MOSFET line reads M<name> drain gate source body model ...
    transistors = [line.split() for _, line in body if line[0].lower() == "m"]
    names = {words[5] for words in transistors if len(words) > 5}
    if not names:
        raise BinningError(f"{path}:{start}: subcircuit {device} holds no transistor line")
    if len(names) > 1:
        raise BinningError(f"{path}:{start}: subcircuit {device} holds transistors of several models: "
                           f"{', '.join(sorted(names))}")
    return names.pop()


def _bins(path, found, model, device):
    pattern = re.compile(rf"{re.escape(model)}\.\d+", re.I)
    bins = []
    for number, line in found:
        words = line.split()
        if words[0].lower() != ".model" or len(words) < 2 or not pattern.fullmatch(words[1]):
            continue
        limits = {}
        for key, text in _PAIR.findall(line):
            key = key.lower()
            if key not in LIMITS:
                continue
            if key in limits:
                raise BinningError(f"{path}:{number}: model {words[1]} of {device} gives {key} twice")
            try:
                limits[key] = round(parse_value(text) * 1e6, 6)
            except ValueError:
                raise BinningError(f"{path}:{number}: model {words[1]} of {device} has {key} = {text}, "
                                   "not a number") from None
        missing = [key for key in LIMITS if key not in limits]
        if missing:
            raise BinningError(f"{path}:{number}: model {words[1]} of {device} gives no {', '.join(missing)}")
        bins.append(Bin(words[1], path, number, **limits))
    return bins


def opened_model_files(device_list, model_lines=None):
    """Every file that the measure decks' library line opens."""
    lines = measure.kit_model_lines(device_list) if model_lines is None else list(model_lines)
    kit = kits.get(device_list.kit)
    spiceinit = "\n".join(kit.spiceinit) + "\n"
    return ngspice.opened_files("\n".join(lines) + "\n", spiceinit, {**os.environ, **kit.environment()})


def model_bins(device_list, family, model_lines=None):
    """The binned models behind family.device, as the measure decks load them."""
    files = opened_model_files(device_list, model_lines)
    declared = re.compile(rf"^[ \t]*\.subckt[ \t]+{re.escape(family.device)}\s", re.I | re.M)
    places = []
    for path in files:
        if declared.search(path.read_text(errors="replace")):
            places += [(path, start, body) for start, body in _subcircuits(path, family.device)]
    if not places:
        raise BinningError(f"{family.name}: no .subckt {family.device} in the {len(files)} files that "
                           f"{files[0] if files else 'the model lines'} opens")
    if len(places) > 1:
        where = ", ".join(f"{path}:{start}" for path, start, _ in places)
        raise BinningError(f"{family.name}: {family.device} is defined more than once ({where})")
    path, start, body = places[0]
    model = _model_name(path, start, body, family.device)

    # ngspice looks for a model in its subcircuit first, then at the top level of the deck
    bins = _bins(path, body, model, family.device)
    if not bins:
        named = re.compile(rf"^[ \t]*\.model[ \t]+{re.escape(model)}\.\d+\s", re.I | re.M)
        for other in files:
            if named.search(other.read_text(errors="replace")):
                bins += _bins(other, _top_level(other), model, family.device)
    if not bins:
        raise BinningError(f"{path}:{start}: no binned model {model}.<n> for {family.device}")
    return bins


def model_bin_edges(device_list, family, model_lines=None):
    """Sorted lengths and widths (um) where the kit's bins meet, strictly inside the fitted range."""
    bins = model_bins(device_list, family, model_lines)
    lmin, lmax, wmin, wmax = (round(value, 6) for value in family.fitted_range())
    lengths = sorted({value for found in bins for value in (found.lmin, found.lmax) if lmin < value < lmax})
    widths = sorted({value for found in bins for value in (found.wmin, found.wmax) if wmin < value < wmax})
    return lengths, widths
