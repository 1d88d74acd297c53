"""Cell size from a kit's LEF abstracts."""

import re
from pathlib import Path


class LefError(ValueError):
    pass


def cell_size(path, cell):
    """(width, height) in um from the SIZE statement of the cell's MACRO."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"LEF {path} is missing")
    inside = seen = False
    with open(path, errors="replace") as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if words[0] == "MACRO" and len(words) > 1:
                inside = words[1] == cell
                seen = seen or inside
            elif inside and words[:2] == ["END", cell]:
                break
            elif inside and words[0] == "SIZE":
                match = re.fullmatch(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", line.strip())
                if not match:
                    raise LefError(f"{path}:{number}: SIZE of {cell} is garbled: {line.strip()!r}")
                width, height = float(match[1]), float(match[2])
                if width <= 0 or height <= 0:
                    raise LefError(f"{path}:{number}: SIZE of {cell} is not positive")
                return width, height
    if seen:
        raise LefError(f"{path}: MACRO {cell} has no SIZE")
    raise LefError(f"{path}: no MACRO {cell}")


def cell_area(path, cell):
    width, height = cell_size(path, cell)
    return width * height
