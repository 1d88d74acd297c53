"""Device lists: kit, corner, families, geometry sets and bias plans."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kits
from .bsim3 import params

DEVICES = Path("devices")

TRAINING_ROLES = ("large", "length", "width", "corner", "minimum_length", "minimum_width")
HELDOUT_ROLES = ("cell", "tuning", "blind", "between")
# sizes judged apart at the training biases: the proof cells' own, or stand-ins for a family no cell uses
TUNING_ROLES = ("cell", "tuning")


class DeviceListError(ValueError):
    pass


@dataclass(frozen=True)
class Geometry:
    w: float
    l: float
    role: str

    @property
    def training(self):
        return self.role in TRAINING_ROLES

    @property
    def label(self):
        return f"{self.w:g}/{self.l:g}"


@dataclass
class Family:
    name: str
    device: str
    polarity: int
    geometries: list
    output_vgs: list
    heldout_output_vgs: list
    large: tuple
    edges_l: list = field(default_factory=list)
    edges_w: list = field(default_factory=list)
    scan_subthreshold_vgs: float = 0.0
    # the kit's models for this device are binned in size
    binned: bool = True
    # drain and source length in um that sets ad = w x length and pd = 2 (w + length), as the
    # kit's cells give them; None where the cells give no drain or source geometry
    junction_length: float | None = None
    # parameter ranges narrower than the table's, {name: (lower, upper)}
    bounds: dict = field(default_factory=dict)

    @property
    def kind(self):
        return "nmos" if self.polarity > 0 else "pmos"

    def training_geometries(self):
        return [geometry for geometry in self.geometries if geometry.training]

    def heldout_geometries(self):
        return [geometry for geometry in self.geometries if not geometry.training]

    def fitted_range(self):
        train = self.training_geometries()
        return (min(g.l for g in train), max(g.l for g in train), min(g.w for g in train), max(g.w for g in train))


@dataclass
class DeviceList:
    kit: str
    path: Path
    library_section: str
    corner: str
    temperature: float
    supply: float
    gmin: float
    vds_linear: float
    vgs_step: float
    vds_step: float
    vbs_steps: int
    heldout_vbs_fractions: list
    families: dict
    unbuilt: list = field(default_factory=list)

    def model_lines(self):
        """The library line of the kit's models at this list's section, as every measure deck loads it."""
        return kits.get(self.kit).model_lines(self.library_section)

    def vgs_training(self):
        return _grid(0.0, self.supply, self.vgs_step)

    def vgs_heldout(self):
        return _grid(0.0, self.supply, self.vgs_step)[:-1] + self.vgs_step / 2

    def vds_training(self):
        return _grid(0.0, self.supply, self.vds_step)

    def vds_heldout(self):
        return _grid(0.0, self.supply, self.vds_step)[:-1] + self.vds_step / 2

    def vbs_training(self):
        """Body bias magnitudes, zero first; the sign follows the polarity."""
        return np.linspace(0.0, self.supply, self.vbs_steps + 1)

    def vbs_heldout(self):
        return np.array(self.heldout_vbs_fractions) * self.supply


def _grid(start, stop, step):
    count = int(round((stop - start) / step))
    if not np.isclose(start + count * step, stop):
        raise DeviceListError(f"step {step} does not divide {start} to {stop}")
    return np.linspace(start, stop, count + 1)


def _pair(value, where):
    if not (isinstance(value, list) and len(value) == 2 and all(isinstance(x, (int, float)) for x in value)):
        raise DeviceListError(f"{where}: expected [w, l] in um, found {value!r}")
    w, l = float(value[0]), float(value[1])
    if w <= 0 or l <= 0:
        raise DeviceListError(f"{where}: geometry must be positive, found {value!r}")
    return w, l


def _need(table, key, where):
    if key not in table:
        raise DeviceListError(f"{where}: missing '{key}'")
    return table[key]


def load(kit, folder=None):
    kits.get(kit)
    path = Path(folder or DEVICES) / f"{kit}.toml"
    if not path.is_file():
        raise DeviceListError(f"no device list for kit {kit} at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DeviceListError(f"{path}: {error}") from None
    if data.get("kit") != kit:
        raise DeviceListError(f"{path}: names kit {data.get('kit')!r}, expected {kit!r}")

    sweeps = _need(data, "sweeps", str(path))
    families = {}
    unbuilt = []
    for name, table in _need(data, "family", str(path)).items():
        where = f"{path} family {name}"
        polarity = {"nmos": 1, "pmos": -1}.get(_need(table, "polarity", where))
        if polarity is None:
            raise DeviceListError(f"{where}: polarity must be nmos or pmos")
        if table.get("built", True) is False:
            unbuilt.append(name)
            continue
        large = _pair(_need(table, "large", where), where + " large")
        geometries = [Geometry(*large, "large")]
        for l in _need(table, "length_series", where):
            geometries.append(Geometry(large[0], float(l), "length"))
        for w in _need(table, "width_series", where):
            geometries.append(Geometry(float(w), large[1], "width"))
        geometries.append(Geometry(*_pair(_need(table, "corner_device", where), where), "corner"))
        minimum_length = min(float(l) for l in table["length_series"])
        for w in _need(table, "minimum_length_widths", where):
            geometries.append(Geometry(float(w), minimum_length, "minimum_length"))

        # the length series again at the narrowest width, where the kit's narrow devices part from its wide ones
        minimum_width = min(g.w for g in geometries)
        for l in table["length_series"]:
            geometries.append(Geometry(minimum_width, float(l), "minimum_width"))
        for role, key in (("cell", "cell_sizes"), ("blind", "blind_sizes"), ("between", "between_sizes")):
            for value in _need(table, key, where):
                geometries.append(Geometry(*_pair(value, f"{where} {key}"), role))
        for value in table.get("tuning_sizes", []):
            geometries.append(Geometry(*_pair(value, f"{where} tuning_sizes"), "tuning"))
        if not any(geometry.role in TUNING_ROLES for geometry in geometries):
            raise DeviceListError(f"{where}: no cell_sizes and no tuning_sizes, so the fit has no tuning set")

        binned = table.get("binned", True)
        if not isinstance(binned, bool):
            raise DeviceListError(f"{where}: binned must be true or false")
        if binned:
            edges_l, edges_w = _need(table, "bin_edges_l", where), _need(table, "bin_edges_w", where)
        elif "bin_edges_l" in table or "bin_edges_w" in table:
            raise DeviceListError(f"{where}: a family with binned = false names no bin edges")
        else:
            edges_l, edges_w = [], []
        narrowed = table.get("bounds", {})
        try:
            params.check_narrowed(narrowed)
        except (ValueError, KeyError) as error:
            raise DeviceListError(f"{where} bounds: {error}") from None
        junction_length = table.get("junction_length")
        if junction_length is not None and not (isinstance(junction_length, (int, float)) and junction_length > 0):
            raise DeviceListError(f"{where}: junction_length must be a positive length in um")

        # one entry per size, training roles first
        unique = {}
        for geometry in geometries:
            key = (round(geometry.w, 6), round(geometry.l, 6))
            if key in unique:
                if unique[key].training != geometry.training:
                    raise DeviceListError(f"{where}: {geometry.label} is both a training and a held-out size")
                continue
            unique[key] = geometry
        families[name] = Family(name, _need(table, "device", where), polarity, list(unique.values()),
                                [float(v) for v in _need(table, "output_vgs", where)],
                                [float(v) for v in _need(table, "heldout_output_vgs", where)], large,
                                [float(v) for v in edges_l], [float(v) for v in edges_w],
                                float(_need(table, "scan_subthreshold_vgs", where)), binned,
                                None if junction_length is None else float(junction_length),
                                {name: (float(pair[0]), float(pair[1])) for name, pair in narrowed.items()})

    devices = DeviceList(kit, path, _need(data, "library_section", str(path)), _need(data, "corner", str(path)),
                         float(_need(data, "temperature", str(path))), float(_need(data, "supply", str(path))),
                         float(_need(data, "gmin", str(path))),
                         float(_need(sweeps, "vds_linear", "sweeps")), float(_need(sweeps, "vgs_step", "sweeps")),
                         float(_need(sweeps, "vds_step", "sweeps")), int(_need(sweeps, "vbs_steps", "sweeps")),
                         [float(v) for v in _need(sweeps, "heldout_vbs_fractions", "sweeps")], families, unbuilt)
    devices.vgs_training()
    devices.vds_training()
    return devices
