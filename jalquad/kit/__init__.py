import dataclasses
import os
from pathlib import Path


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    wmin: float
    lmin: float
    wmax: float
    lmax: float
    implant: str
    threshold: str
    well: str


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclasses.dataclass(frozen=True, eq=False)
class Kit:
    name: str
    pdk: str
    grid: int
    layers: dict
    labels: dict
    rules: dict
    devices: dict
    corners: tuple
    vdd: float
    output_level: float
    model_library: str
    model_sections: tuple = ("{process}", "{process}_mm")
    spiceinit: tuple = ()
    metals: dict = dataclasses.field(default_factory=dict)
    pcells: str = ""
    length_suffix: str = ""

    @property
    def pdk_root(self):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise RuntimeError("PDK_ROOT is not set: the kit's models and decks are found under it")
        path = Path(root, self.pdk)
        if not path.is_dir():
            raise RuntimeError(f"PDK_ROOT={root} holds no {self.pdk}")
        return path

    @property
    def models(self):
        path = self.pdk_root / self.model_library
        if not path.is_file():
            raise RuntimeError(f"the model library {path} is missing")
        return path

    def section(self, process, mismatch=False):
        """The section of the model library for a process corner, with or without the kit's mismatch."""
        return self.model_sections[bool(mismatch)].format(process=process)

    def spiceinit_lines(self):
        """The .spiceinit lines, with the kit's folder filled in where a line names it."""
        return [line.format(pdk=self.pdk_root) for line in self.spiceinit]

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise ValueError(f"kit {self.name} has no corner {name!r}; its corners are {', '.join(c.name for c in self.corners)}")

    def device(self, role):
        if role not in self.devices:
            raise ValueError(f"kit {self.name} has no device {role!r}; its devices are {', '.join(self.devices)}")
        return self.devices[role]

    def snap(self, value):
        """A length in nm rounded up to the kit's grid."""
        return -(-int(round(value)) // self.grid) * self.grid


def known():
    from . import sg13g2, sky130
    return {"sky130": sky130.kit, "sg13g2": sg13g2.kit}


def load(name):
    kits = known()
    if not isinstance(name, str) or name not in kits:
        raise ValueError(f"kit = {name!r} is not a known kit; the known kits are {', '.join(sorted(kits))}")
    return kits[name]()


# the kit of each name that a signoff configuration gives
CONFIGURED = {"sky130": "sky130", "ihp-sg13g2": "sg13g2"}


def configured(name):
    """The kit that a signoff configuration names, or a ValueError naming the kits it may name."""
    if name not in CONFIGURED:
        raise ValueError(f"a configuration's kit = {name!r} names no kit of the library; it may name {', '.join(sorted(CONFIGURED))}")
    return load(CONFIGURED[name])
