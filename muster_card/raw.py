"""Reader for ngspice raw files, binary and ASCII, real and complex, every plot."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

READER_VERSION = "1"

_HEADER_KEYS = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points", "Dimensions", "Option")
_FLAG_WORDS = {"real", "complex", "padded", "unpadded", "forward", "log", "double"}


_NEXT = re.compile(rb"\S")


class RawError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: set
    variables: list
    vectors: dict = field(default_factory=dict)

    @property
    def complex(self):
        return "complex" in self.flags

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            names = list(self.vectors)
            more = f" and {len(names) - 8} more" if len(names) > 8 else ""
            raise KeyError(f"plot '{self.name}' has no vector {name}; it has {', '.join(names[:8])}{more}")
        return self.vectors[key]


def read(path):
    """All plots of a raw file, in file order."""
    path = Path(path)
    data = path.read_bytes()
    plots = []
    offset = 0
    while True:
        # find the next header without copying the rest of a large file
        found = _NEXT.search(data, offset)
        if found is None:
            break
        plot, offset = _read_plot(path, data, found.start())
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot in file")
    return plots


def plot_named(plots, name):
    """The one plot whose name starts with name (for example 'DC transfer')."""
    found = [plot for plot in plots if plot.name.lower().startswith(name.lower())]
    if len(found) != 1:
        raise RawError(f"expected one plot named {name!r}, found {len(found)}: {[plot.name for plot in plots]}")
    return found[0]


def _line(path, data, offset):
    end = data.find(b"\n", offset)
    if end < 0:
        raise RawError(f"{path}: file ends inside the header at byte {offset}")
    return data[offset:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(path, data, offset):
    header = {}
    while True:
        start = offset
        text, offset = _line(path, data, offset)
        if not text.strip():
            continue
        key, colon, value = text.partition(":")
        if not colon:
            raise RawError(f"{path}: unparsed header line at byte {start}: {text!r}")
        key = key.strip()
        if key == "Variables":
            break
        if key not in _HEADER_KEYS:
            raise RawError(f"{path}: unknown header line at byte {start}: {text!r}")
        header[key] = value.strip()

    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise RawError(f"{path}: plot header before byte {offset} has no '{key}' line")
    flags = set(header["Flags"].split())
    if not flags <= _FLAG_WORDS or not flags & {"real", "complex"}:
        raise RawError(f"{path}: unknown flags {header['Flags']!r} before byte {offset}")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except ValueError:
        raise RawError(f"{path}: unparsed variable or point count before byte {offset}") from None
    if count < 1 or points < 0:
        raise RawError(f"{path}: bad variable or point count before byte {offset}")

    variables = []
    for index in range(count):
        start = offset
        text, offset = _line(path, data, offset)
        words = text.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawError(f"{path}: variable {index} unparsed at byte {start}: {text!r}")
        variables.append((words[1].lower(), words[2]))

    start = offset
    marker, offset = _line(path, data, offset)
    is_complex = "complex" in flags
    if marker.strip() == "Binary:":
        width = 16 if is_complex else 8
        size = points * count * width
        if offset + size > len(data):
            raise RawError(f"{path}: binary data ends at byte {len(data)}, expected {offset + size} "
                           f"for {points} points of {count} variables")
        values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=offset).copy()
        offset += size
        if is_complex:
            values = values[0::2] + 1j * values[1::2]
        table = values.reshape(points, count) if points else np.empty((0, count))
    elif marker.strip() == "Values:":
        table, offset = _read_ascii(path, data, offset, points, count, is_complex)
    else:
        raise RawError(f"{path}: expected 'Binary:' or 'Values:' at byte {start}, found {marker!r}")

    plot = Plot(header.get("Title", ""), header["Plotname"], flags, variables)
    for column, (name, _) in enumerate(variables):
        plot.vectors[name] = table[:, column]
    return plot, offset


def _read_ascii(path, data, offset, points, count, is_complex):
    table = np.zeros((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for column in range(count):
            start = offset
            try:
                text, offset = _line(path, data, offset)
            except RawError:
                raise RawError(f"{path}: ASCII data ends at byte {start}, in point {point} of {points}") from None
            words = text.split()
            if column == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise RawError(f"{path}: point {point} unparsed at byte {start}: {text!r}")
                words = words[1:]
            if len(words) != 1:
                raise RawError(f"{path}: value unparsed at byte {start}: {text!r}")
            try:
                if is_complex:
                    real, imag = words[0].split(",")
                    table[point, column] = complex(float(real), float(imag))
                else:
                    table[point, column] = float(words[0])
            except ValueError:
                raise RawError(f"{path}: value unparsed at byte {start}: {text!r}") from None
    return table, offset
