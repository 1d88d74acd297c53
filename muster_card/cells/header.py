"""Library header of a shipped Liberty file: units, thresholds, conditions, driver waveform and templates."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class HeaderError(ValueError):
    pass


# Liberty statements

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    @property
    def name(self):
        return self.args[0] if self.args else ""


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    for match in _TOKEN.finditer(text):
        yield match[0]


def _unquote(word):
    return word[1:-1] if len(word) >= 2 and word[0] == word[-1] == '"' else word


def parse_statements(text, source, stop_at=None):
    """The outer group of text. Parsing ends early, with the group still open, at a group named stop_at."""
    tokens = list(_tokens(text))
    position = 0

    def fail(message):
        near = " ".join(tokens[max(0, position - 4):position + 4])
        raise HeaderError(f"{source}: {message} near '{near}'")

    def arguments():
        nonlocal position
        if tokens[position] != "(":
            fail("expected '('")
        position += 1
        found, current = [], []
        while position < len(tokens) and tokens[position] != ")":
            token = tokens[position]
            if token == ",":
                found.append(" ".join(current))
                current = []
            else:
                current.append(_unquote(token))
            position += 1
        if position >= len(tokens):
            fail("unclosed '('")
        position += 1
        if current or found:
            found.append(" ".join(current))
        return found

    def body(group):
        nonlocal position
        while position < len(tokens):
            word = tokens[position]
            if word == "}":
                position += 1
                return True
            position += 1
            if position >= len(tokens):
                fail(f"statement {word} ends the file")
            if tokens[position] == ":":
                position += 1
                value = []
                while position < len(tokens) and tokens[position] not in (";", "}"):
                    value.append(_unquote(tokens[position]))
                    position += 1
                if position < len(tokens) and tokens[position] == ";":
                    position += 1
                if not value:
                    fail(f"attribute {word} has no value")
                group.attributes[word] = " ".join(value)
            elif tokens[position] == "(":
                args = arguments()
                if position < len(tokens) and tokens[position] == "{":
                    position += 1
                    child = Group(word, args)
                    group.groups.append(child)
                    if stop_at and word == stop_at:
                        return False
                    if not body(child):
                        return False
                else:
                    if position < len(tokens) and tokens[position] == ";":
                        position += 1
                    group.complex.setdefault(word, []).append(args)
            else:
                fail(f"statement {word} is neither an attribute nor a group")
        return False

    if len(tokens) < 3:
        raise HeaderError(f"{source}: no library group")
    kind = tokens[0]
    position = 1
    args = arguments()
    if position >= len(tokens) or tokens[position] != "{":
        fail("expected '{' after the library name")
    position += 1
    outer = Group(kind, args)
    body(outer)
    return outer


# Header

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
UNITS = ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit")
_UNIT = re.compile(r"^([0-9.eE+-]+)\s*(f|p|n|u|m|k|)(s|V|W|A|ohm)$")
_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


@dataclass
class Template:
    name: str
    kind: str
    variables: list
    indices: list


@dataclass
class DriverWaveform:
    template: str
    name: str
    slews: np.ndarray
    voltages: np.ndarray
    times: np.ndarray

    def edge(self, slew):
        """Times at which the normalised voltages are reached for a slew, interpolated along the slew index."""
        if not self.slews[0] <= slew <= self.slews[-1]:
            raise HeaderError(f"slew {slew:g} lies outside the driver waveform {self.name} "
                              f"({self.slews[0]:g} to {self.slews[-1]:g})")
        times = np.array([np.interp(slew, self.slews, column) for column in self.times.T])
        return times - times[0], self.voltages.copy()


@dataclass
class Header:
    source: Path
    name: str
    attributes: dict
    units: dict
    capacitive_load_unit: tuple
    thresholds: dict
    slew_derate: float
    operating_conditions: dict
    default_operating_conditions: str
    voltage_map: list
    templates: dict
    waveform: DriverWaveform | None
    text: dict

    def scale(self, unit):
        """Seconds, volts, watts, amperes or ohms per library unit; farads for capacitive_load."""
        if unit == "capacitive_load":
            value, prefix = self.capacitive_load_unit
            return value * {"ff": 1e-15, "pf": 1e-12}[prefix]
        return self.units[unit]

    def template_for(self, kind, variables):
        """The first template of a kind whose variables are these."""
        for template in self.templates.values():
            if template.kind == kind and template.variables == list(variables):
                return template
        raise HeaderError(f"{self.source}: no {kind} with variables {', '.join(variables)}")


def _number(group, name, source):
    if name not in group.attributes:
        raise HeaderError(f"{source}: attribute {name} is missing")
    text = group.attributes[name]
    try:
        return float(text)
    except ValueError:
        raise HeaderError(f"{source}: attribute {name} is not a number: {text!r}") from None


def _numbers(text, name, source):
    try:
        return np.array([float(word) for word in text.replace(",", " ").split()])
    except ValueError:
        raise HeaderError(f"{source}: {name} holds a value that is not a number: {text!r}") from None


def _unit(group, name, source):
    if name not in group.attributes:
        raise HeaderError(f"{source}: attribute {name} is missing")
    text = group.attributes[name].replace(" ", "")
    match = _UNIT.match(text)
    if not match:
        raise HeaderError(f"{source}: attribute {name} is not a unit: {group.attributes[name]!r}")
    return float(match[1]) * _PREFIX[match[2]]


def _head_text(path):
    lines = []
    with open(path, errors="replace") as stream:
        for line in stream:
            if re.match(r"\s*cell\s*\(", line):
                break
            lines.append(line)
    return "".join(lines)


def read_header(path):
    path = Path(path)
    if not path.is_file():
        raise HeaderError(f"shipped Liberty {path} is missing")
    library = parse_statements(_head_text(path), path, stop_at="cell")

    units = {name: _unit(library, name, path) for name in UNITS}
    load_unit = library.complex.get("capacitive_load_unit")
    if not load_unit:
        raise HeaderError(f"{path}: attribute capacitive_load_unit is missing")
    try:
        value, prefix = float(load_unit[0][0]), load_unit[0][1].strip().lower()
    except (ValueError, IndexError):
        raise HeaderError(f"{path}: attribute capacitive_load_unit is garbled: {load_unit[0]}") from None
    if prefix not in ("ff", "pf"):
        raise HeaderError(f"{path}: attribute capacitive_load_unit has unit {prefix!r}")

    thresholds = {name: _number(library, name, path) for name in THRESHOLDS}
    for name, value_ in thresholds.items():
        if not 0 < value_ < 100:
            raise HeaderError(f"{path}: attribute {name} is {value_}, outside 0 to 100")
    derate = _number(library, "slew_derate_from_library", path)
    if not 0 < derate <= 1:
        raise HeaderError(f"{path}: attribute slew_derate_from_library is {derate}, outside 0 to 1")

    default = library.attributes.get("default_operating_conditions")
    if not default:
        raise HeaderError(f"{path}: attribute default_operating_conditions is missing")
    conditions = {group.name: group for group in library.all("operating_conditions")}
    if default not in conditions:
        raise HeaderError(f"{path}: operating_conditions {default} is missing")
    operating = {"name": default, **{name: _number(conditions[default], name, path) for name in ("voltage", "process", "temperature")}}
    if "tree_type" in conditions[default].attributes:
        operating["tree_type"] = conditions[default].attributes["tree_type"]

    voltage_map = []
    for args in library.complex.get("voltage_map", []):
        if len(args) != 2:
            raise HeaderError(f"{path}: attribute voltage_map is garbled: {args}")
        try:
            voltage_map.append((args[0], float(args[1])))
        except ValueError:
            raise HeaderError(f"{path}: attribute voltage_map of {args[0]} is not a number: {args[1]!r}") from None
    if not voltage_map:
        raise HeaderError(f"{path}: attribute voltage_map is missing")

    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.all(kind):
            variables = [group.attributes[f"variable_{k}"] for k in (1, 2, 3) if f"variable_{k}" in group.attributes]
            indices = [_numbers(group.complex[f"index_{k}"][0][0], f"{group.name} index_{k}", path)
                       for k in (1, 2, 3) if f"index_{k}" in group.complex]
            templates[group.name] = Template(group.name, kind, variables, indices)

    waveform = None
    drivers = library.all("normalized_driver_waveform")
    if len(drivers) > 1:
        raise HeaderError(f"{path}: more than one normalized_driver_waveform")
    if drivers:
        group = drivers[0]
        for name in ("index_1", "index_2", "values"):
            if name not in group.complex:
                raise HeaderError(f"{path}: normalized_driver_waveform has no {name}")
        slews = _numbers(group.complex["index_1"][0][0], "normalized_driver_waveform index_1", path)
        voltages = _numbers(group.complex["index_2"][0][0], "normalized_driver_waveform index_2", path)
        rows = [_numbers(row, "normalized_driver_waveform values", path) for row in group.complex["values"][0]]
        if len(rows) != len(slews) or any(len(row) != len(voltages) for row in rows):
            raise HeaderError(f"{path}: normalized_driver_waveform values do not match its indices")
        times = np.array(rows)
        if np.any(np.diff(slews) <= 0) or np.any(np.diff(voltages) <= 0) or np.any(np.diff(times, axis=1) < 0):
            raise HeaderError(f"{path}: normalized_driver_waveform is not increasing")
        if voltages[0] != 0 or voltages[-1] != 1:
            raise HeaderError(f"{path}: normalized_driver_waveform voltages run from {voltages[0]} to {voltages[-1]}, not 0 to 1")
        waveform = DriverWaveform(group.name, group.attributes.get("driver_waveform_name", ""), slews, voltages, times)

    keep = ("delay_model", "default_max_transition", "nom_process", "nom_temperature", "nom_voltage", "in_place_swap_mode")
    text = {name: library.attributes[name] for name in keep if name in library.attributes}
    if text.get("delay_model") != "table_lookup":
        raise HeaderError(f"{path}: attribute delay_model is {text.get('delay_model')!r}, not table_lookup")
    return Header(path, library.name, library.attributes, units, (value, prefix), thresholds, derate, operating,
                  default, voltage_map, templates, waveform, text)
