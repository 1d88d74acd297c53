"""Size limits of the kit's binned transistor models, read from the files the measure decks load."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import kits, ngspice
from .bsim3.card import parse_value

LIMITS = ("lmin", "lmax", "wmin", "wmax")

_INLINE_COMMENT = re.compile(r"\s\$|;")
_PAIR = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)")


class BinningError(RuntimeError):
    pass


class UnbinnedModels(BinningError):
    """The kit device's models have no size bins."""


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


def _model_names(path, start, body, device):
    # a MOSFET line reads M<name> drain gate source body model ..., and an OSDI device line
    # (N<name>, as SG13G2's PSP transistors are) the same
    transistors = [line.split() for _, line in body if line[0].lower() in "mn"]
    names = sorted({words[5] for words in transistors if len(words) > 5})
    if not names:
        raise BinningError(f"{path}:{start}: subcircuit {device} holds no transistor line")
    return names


def _plain_models(files, body, names):
    """Those of names that a .model statement names exactly, in the subcircuit or at the top level
    of a file."""
    wanted = {name.lower() for name in names}
    named = re.compile(r"^[ \t]*\.model[ \t]+(" + "|".join(re.escape(name) for name in names) + r")\s", re.I | re.M)
    places = [body] + [_top_level(other) for other in files if named.search(other.read_text(errors="replace"))]
    found = set()
    for statements_found in places:
        for _, line in statements_found:
            words = line.split()
            if words[0].lower() == ".model" and len(words) > 1 and words[1].lower() in wanted:
                found.add(words[1].lower())
    return found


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


_INCLUDE = re.compile(r"^[ \t]*\.(include|inc|lib)[ \t]+(\S+)(?:[ \t]+(\S+))?", re.I | re.M)


def _section(path, name):
    """Text of one .lib section of a library file."""
    body, inside, found = [], False, False
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib" and len(words) == 2 and words[1].lower() == name.lower():
            inside = found = True
        elif keyword == ".endl" and inside:
            inside = False
        elif inside:
            body.append(line)
    if not found:
        raise BinningError(f"{path} has no library section {name}")
    return "\n".join(body)


def opened_model_files(device_list, model_lines=None):
    """Every file that the measure decks' library line opens, following only the sections it names.

    The cache key follows every section of a library, but a kit may define its devices again in
    sections the decks never load (SG13G2's mismatch models), so the bins are read from the loaded
    ones alone.
    """
    lines = device_list.model_lines() if model_lines is None else list(model_lines)
    kit = kits.get(device_list.kit)
    environment = {**os.environ, **kit.environment()}
    found, seen = [], set()

    def visit(text, base):
        for match in _INCLUDE.finditer(text):
            # a .lib line with one word opens a section; it includes nothing
            if match[1].lower() == "lib" and not match[3]:
                continue
            name = ngspice.expand_variables(match[2].strip("\"'"), environment, f"an include line read from {base}")
            path = Path(name) if os.path.isabs(name) else base / name
            if not path.is_file():
                raise BinningError(f"the model files include {name}, which is not a file (from {base})")
            path = path.resolve()
            part = (path, match[3].lower() if match[3] else None)
            if part in seen:
                continue
            seen.add(part)
            if path not in found:
                found.append(path)
            visit(_section(path, match[3]) if match[3] else path.read_text(errors="replace"), path.parent)

    visit("\n".join(lines) + "\n", Path.cwd())
    return found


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
    models = _model_names(path, start, body, family.device)

    # a kit device whose transistors all name a plain .model has no bins
    plain = _plain_models(files, body, models)
    if len(plain) == len(models):
        raise UnbinnedModels(f"{family.name}: the kit's models of {family.device} are unbinned: its subcircuit "
                             f"({path}:{start}) names {', '.join(models)}, each one .model with no size bins")
    if len(models) > 1:
        raise BinningError(f"{path}:{start}: subcircuit {family.device} holds transistors of several models: "
                           f"{', '.join(models)}")
    model = models[0]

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
    """Sorted lengths and widths (um) where the kit's bins meet, strictly inside the fitted range.
    Unbinned models raise UnbinnedModels, which says so."""
    bins = model_bins(device_list, family, model_lines)
    lmin, lmax, wmin, wmax = (round(value, 6) for value in family.fitted_range())
    lengths = sorted({value for found in bins for value in (found.lmin, found.lmax) if lmin < value < lmax})
    widths = sorted({value for found in bins for value in (found.wmin, found.wmax) if wmin < value < wmax})
    return lengths, widths


def check_bin_edges(device_list, family):
    """The device list's bin edges must be those of the models the decks load, so that the edge
    table covers every edge. A family listed as unbinned must have unbinned models."""
    if not family.binned:
        try:
            bins = model_bins(device_list, family)
        except UnbinnedModels:
            return
        raise BinningError(f"{family.name}: {device_list.path} gives binned = false, but the kit models of "
                           f"{family.device} have {len(bins)} bins")
    edges_l, edges_w = model_bin_edges(device_list, family)
    listed_l, listed_w = ([round(value, 6) for value in edges] for edges in (family.edges_l, family.edges_w))
    if listed_l != edges_l or listed_w != edges_w:
        raise BinningError(f"{family.name}: {device_list.path} gives bin_edges_l = {family.edges_l}, "
                           f"bin_edges_w = {family.edges_w}, but the kit models give {edges_l} and {edges_w}")
