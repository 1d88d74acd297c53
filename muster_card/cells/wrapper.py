"""Released cards and the subcircuits that put them in place of the kit's devices."""

import hashlib
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

RELEASE = Path("build/release")

# the kit's own length unit in its cell netlists; SG13G2's give w and l in metres
_SCALE = {"sky130": "1.0u", "sg13g2": None}


class ReleaseError(ValueError):
    pass


@dataclass(frozen=True)
class Card:
    family: str
    device: str
    path: Path
    model: str
    kind: str
    sha256: str


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def read_card(family, device, path):
    """The card's .model name and type; one level-8, version-3.3 model per file."""
    path = Path(path)
    if not path.is_file():
        raise ReleaseError(f"card of {family} ({path}) is missing")
    text = path.read_text()
    statements = re.sub(r"\n\+", " ", text)
    models = re.findall(r"^\s*\.model\s+(\S+)\s+(nmos|pmos)\b(.*)$", statements, flags=re.I | re.M)
    if len(models) != 1:
        raise ReleaseError(f"card of {family} ({path}) holds {len(models)} .model statements, not one")
    name, kind, rest = models[0]
    words = dict(re.findall(r"(\w+)\s*=\s*(\S+)", rest.lower()))
    if words.get("level") != "8" or words.get("version") not in ("3.3", "3.3.0"):
        raise ReleaseError(f"card of {family} ({path}) is not level 8, version 3.3")
    expected = "pmos" if re.search(r"pfet|pmos", device) else "nmos"
    if kind.lower() != expected:
        raise ReleaseError(f"card of {family} ({path}) is {kind.lower()}, while {device} is {expected}")
    return Card(family, device, path, name, kind.lower(), sha256(path))


def release_list(kit, release=None):
    """(path, contents) of the kit's release list, which 'muster-card check KIT' writes."""
    path = Path(release) if release else RELEASE / f"{kit}.toml"
    if not path.is_file():
        raise ReleaseError(f"release list {path} is missing; run 'muster-card check {kit}' first")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ReleaseError(f"release list {path} does not read: {error}") from None
    if data.get("kit") != kit:
        raise ReleaseError(f"release list {path} is for kit {data.get('kit')!r}, not {kit}")
    return path, data


def released_cards(kit, release=None, root=Path(".")):
    """{family: Card} for every released family of the kit's release list, each checked against its hash."""
    path, data = release_list(kit, release)
    cards = {}
    for family, entry in data.get("family", {}).items():
        if entry.get("released") is not True:
            continue
        for key in ("device", "card", "sha256"):
            if key not in entry:
                raise ReleaseError(f"release list {path}: family {family} has no {key}")
        card = read_card(family, entry["device"], root / entry["card"])
        if card.sha256 != entry["sha256"]:
            raise ReleaseError(f"card of {family} ({card.path}) has SHA-256 {card.sha256}, "
                               f"the release list {path} gives {entry['sha256']}")
        cards[family] = card
    return cards


def cards_for(kit, families, release=None, root=Path(".")):
    """The released cards of these families; a family that is not released is refused."""
    path = Path(release) if release else RELEASE / f"{kit}.toml"
    cards = released_cards(kit, release, root)
    missing = [family for family in families if family not in cards]
    if missing:
        raise ReleaseError(f"families {', '.join(missing)} are not released in {path}")
    return {family: cards[family] for family in families}


# the BSIM3 instance inside every wrapper
INSTANCE = "m0"


def instance_path(subckt_instance):
    """ngspice's path of the wrapped BSIM3 instance in a subcircuit instance, for @path[value]."""
    return f"m.{subckt_instance}.{INSTANCE}".lower()


def wrapper(card, kit):
    """A subcircuit with the kit device's name and ports (d g s b) around one BSIM3 instance of the card.

    Fingers become parallel devices of w/nf each, and each carries its share of the areas and
    perimeters. Where a sky130 cell gives no perimeter (the HD cells give w and l only),
    pd = ps = w, so BSIM3 counts the gate-edge sidewall alone. The SG13G2 cells give every
    area and perimeter, which pass on as they are.
    """
    if kit == "sky130":
        return "\n".join([
            f".subckt {card.device} d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0 mult=1",
            f"{INSTANCE} d g s b {card.model} l={{l}} w={{w/nf}} ad={{ad/nf}} as={{as/nf}}",
            "+ pd={pd > 0 ? pd/nf : w/nf} ps={ps > 0 ? ps/nf : w/nf} m={nf*mult}",
            ".ends",
        ])
    if kit == "sg13g2":
        return "\n".join([
            f".subckt {card.device} d g s b w=1u l=1u ng=1 m=1 ad=0 as=0 pd=0 ps=0",
            f"{INSTANCE} d g s b {card.model} l={{l}} w={{w/ng}} ad={{ad/ng}} as={{as/ng}}",
            "+ pd={pd/ng} ps={ps/ng} m={ng*m}",
            ".ends",
        ])
    raise ReleaseError(f"kit {kit}: no card wrapper for it")


def fitted_cards(kit, families, release=None, folder=Path("build/cards")):
    """({family: Card}, {family: released}) of the fit step's own cards, released or not, for the study.

    Each card must be the one that the release list was written for, so the study never pairs a
    card with another card's release state.
    """
    path, data = release_list(kit, release)
    cards, released = {}, {}
    for family in families:
        entry = data.get("family", {}).get(family)
        if entry is None:
            raise ReleaseError(f"release list {path} has no family {family}")
        for key in ("device", "sha256", "released"):
            if key not in entry:
                raise ReleaseError(f"release list {path}: family {family} has no {key}")
        card = read_card(family, entry["device"], Path(folder) / kit / f"{family}.lib")
        if card.sha256 != entry["sha256"]:
            raise ReleaseError(f"card of {family} ({card.path}) has SHA-256 {card.sha256}, but the release list "
                               f"{path} was written for {entry['sha256']}; run 'muster-card check {kit}' again")
        cards[family], released[family] = card, entry["released"] is True
    return cards, released


def bsim3_geometry(kit, w, ad=0.0, as_=0.0, pd=0.0, ps=0.0, fingers=1):
    """Width, areas and perimeters that wrapper() hands its BSIM3 instance, per finger, in the
    units of the subcircuit's parameters (arrays pass through).

    This repeats the rule of the wrapper's instance line, so the Python model can be evaluated on
    the same instance as ngspice: on sky130 a perimeter of zero becomes the finger's width.
    """
    if kit == "sky130":
        w, ad, as_, pd, ps = (np.asarray(value, dtype=float) for value in (w, ad, as_, pd, ps))
        return {"w": w / fingers, "ad": ad / fingers, "as_": as_ / fingers,
                "pd": np.where(pd > 0, pd / fingers, w / fingers), "ps": np.where(ps > 0, ps / fingers, w / fingers)}
    if kit == "sg13g2":
        return {key: np.asarray(value, dtype=float) / fingers
                for key, value in (("w", w), ("ad", ad), ("as_", as_), ("pd", pd), ("ps", ps))}
    raise ReleaseError(f"kit {kit}: no card wrapper for it")


def netlist_scale(kit):
    """The .option scale under which the kit's cell netlists are read, or None where they are in metres."""
    if kit not in _SCALE:
        raise ReleaseError(f"kit {kit}: the scale of its cell netlists is not known")
    return _SCALE[kit]


def card_lines(kit, cards):
    """Deck lines that put the cards in place of the kit's model library."""
    if kit not in _SCALE:
        raise ReleaseError(f"kit {kit}: no card deck lines for it")
    lines = [f".option scale={_SCALE[kit]}"] if _SCALE[kit] else []
    for card in cards.values():
        lines += [f".include {card.path.resolve()}", wrapper(card, kit)]
    return "\n".join(lines)
