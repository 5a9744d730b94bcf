"""Device sizes of the ramp generator, the one source that schematics, layouts and benches read.

These are the first sizes of the plan. The hand sizing recomputes them from the kit's models.
"""

import dataclasses
import math

KIT = "sky130"
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8_lvt", "pfet": "sky130_fd_pr__pfet_01v8_lvt"}
MINIMUM_W = 0.42
MINIMUM_L = 0.35

UNIT_CURRENT = 600e-9


class SizingError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float

    @property
    def model(self):
        return MODELS[self.kind]


DEVICES = {
    "unit_n": {"kind": "nfet", "w": 1.0, "l": 12.0},
    "unit_p": {"kind": "pfet", "w": 3.0, "l": 9.0},
    "switch_n": {"kind": "nfet", "w": 2.0, "l": 0.35},
    "switch_p": {"kind": "pfet", "w": 1.0, "l": 0.35},
}

# which entry sizes each transistor of each schematic
SCHEMATIC_DEVICES = {
    "unit_n": {"M1": "unit_n"},
    "unit_p": {"M1": "unit_p"},
    "steer_n": {"M1": "switch_n", "M2": "switch_n"},
    "steer_p": {"M1": "switch_p", "M2": "switch_p"},
    "slice_n": {},
    "slice_p": {},
}


def check_kit(kit):
    if kit != KIT:
        raise SizingError(f"kit {kit!r} is not supported, only {KIT!r}")


def device(entry, name="device"):
    """A Device from a table entry, refused when garbled or below the kit's minimum."""
    if not isinstance(entry, dict) or set(entry) != {"kind", "w", "l"}:
        raise SizingError(f"{name}: an entry needs exactly kind, w and l, not {entry!r}")
    kind, w, l = entry["kind"], entry["w"], entry["l"]
    if kind not in MODELS:
        raise SizingError(f"{name}: kind {kind!r} is not one of {sorted(MODELS)}")
    for key, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{name}: {key} = {value!r} is not a number of microns")
    if w < MINIMUM_W:
        raise SizingError(f"{name}: W {w} um is below the kit's minimum of {MINIMUM_W} um")
    if l < MINIMUM_L:
        raise SizingError(f"{name}: L {l} um is below the project's minimum of {MINIMUM_L} um")
    return Device(kind, float(w), float(l))


def devices(table=None):
    table = DEVICES if table is None else table
    return {name: device(entry, name) for name, entry in table.items()}
