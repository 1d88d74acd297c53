"""Where each process kit keeps its models, cells and views on this machine."""

import os
from dataclasses import dataclass
from pathlib import Path


class KitError(LookupError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    # start-up lines of our own, after the kit's start-up file where it has one
    settings: tuple
    signoff_kit: str
    # the kit's own ngspice start-up file, relative to its root
    kit_spiceinit: str | None = None
    # appended to w and l in um on a device line; empty where the kit's .option scale=1.0u applies
    length_unit: str = ""

    @property
    def root(self):
        return pdk_root() / self.pdk

    @property
    def spiceinit(self):
        """Lines of the .spiceinit that every run of this kit gets, the kit's own file read afresh."""
        if self.kit_spiceinit is None:
            return self.settings
        path = self.root / self.kit_spiceinit
        if not path.is_file():
            raise KitError(f"kit {self.name}: its ngspice start-up file {path} is missing")
        return tuple(path.read_text().splitlines()) + self.settings

    def model_lines(self, corner):
        if self.name == "sky130":
            return [f".lib {self.root}/libs.tech/combined/sky130.lib.spice {corner}"]
        if self.name == "sg13g2":
            return [f".lib {self.root}/libs.tech/ngspice/models/cornerMOSlv.lib {corner}"]
        raise KitError(f"kit {self.name}: model lines not built yet")

    def cell_spice(self):
        if self.name == "sky130":
            return self.root / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        if self.name == "sg13g2":
            return self.root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        raise KitError(f"kit {self.name}: cell netlists not built yet")

    def liberty(self, corner_name):
        if self.name == "sky130":
            return self.root / f"libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner_name}.lib"
        raise KitError(f"kit {self.name}: shipped Liberty not built yet")

    def lef(self):
        if self.name == "sky130":
            return self.root / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
        raise KitError(f"kit {self.name}: cell LEF not built yet")

    def environment(self):
        """Variables that ngspice runs of this kit need, beyond HOME."""
        return {"PDK_ROOT": str(pdk_root()), "PDK": self.pdk}


# sky130 runs use the same start-up settings as the sign-off's own runs, so
# both simulate the kit devices alike (hsa selects the kit's nf and W rules)
_SKY130_INIT = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa")
# SG13G2 runs start with the kit's own file, which loads the PSP model binaries
_SG13G2_INIT = ("set num_threads=1",)

KITS = {
    "sky130": Kit("sky130", "sky130A", _SKY130_INIT, "sky130hd"),
    "sg13g2": Kit("sg13g2", "ihp-sg13g2", _SG13G2_INIT, "ihp-sg13g2", "libs.tech/ngspice/.spiceinit", "u"),
}

# start-up file of runs that load no kit (cards only)
PLAIN_INIT = ("set num_threads=1",)


def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds the process kits")
    path = Path(value)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT={value} is not a folder")
    return path


def get(name):
    if name not in KITS:
        raise KitError(f"unknown kit '{name}': this machine has {', '.join(sorted(KITS))}")
    kit = KITS[name]
    if not kit.root.is_dir():
        raise KitError(f"kit {name}: {kit.root} is missing")
    return kit
