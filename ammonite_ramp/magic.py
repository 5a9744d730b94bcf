"""Magic Tcl writers for the cells of the ramp generator.

Single devices come from the kit's Magic device generator. Joining, taps, guard rings and labels are drawn here.
Coordinates are in microns, with each device placed by its centre.
"""

import dataclasses
import os
import sys
import tempfile
from pathlib import Path

from . import sizing

TAP_WIDTH = 0.41
CONTACT_INSET = 0.12
CONTACT_WIDTH = 0.17
LI_OVERHANG = 0.08
METAL_INSET = 0.06
VIA_SIZE = 0.26
WIRE = 0.3
CLEARANCE = 0.4
SLICE_GAP = 0.6
# rule LU.2: no diffusion further than 15 um from a tap of the other type, kept with a margin
LATCHUP_DISTANCE = 14.0

# gate contact row offset from the channel edge, as the kit's generator draws it
GATE_ROW_OFFSET = {"nfet": 0.16, "pfet": 0.205}
GATE_ROW_WIDTH = 0.23
GATE_PAD = 0.07
# generator bounding box beyond the channel: (x beyond L/2, y beyond W/2)
DEVICE_MARGIN = {"nfet": (0.29, 0.44), "pfet": (0.47, 0.5)}
# how far the drawn diffusion and poly reach beyond L/2 and W/2
DIFFUSION_BEYOND_GATE = 0.29
POLY_BEYOND_CHANNEL = {"nfet": 0.44, "pfet": 0.485}
NWELL_BEYOND_DIFFUSION = 0.18

TAP_LAYERS = {"p": ("psd", "psc"), "n": ("nsd", "nsc")}


class LayoutError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise LayoutError(f"rectangle {self} is inside out")

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def joined(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    @property
    def centre(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


def square(x, y, size):
    return Rect(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


@dataclasses.dataclass(frozen=True)
class Placed:
    """A generated device: its metal1 terminals and outlines, in the parent's coordinates."""
    name: str
    device: sizing.Device
    x: float
    y: float

    def _at(self, rect):
        return rect.moved(self.x, self.y)

    @property
    def left(self):
        half_l = self.device.l / 2
        return self._at(Rect(-half_l - 0.26, -self.device.w / 2, -half_l - 0.03, self.device.w / 2))

    @property
    def right(self):
        half_l = self.device.l / 2
        return self._at(Rect(half_l + 0.03, -self.device.w / 2, half_l + 0.26, self.device.w / 2))

    def gate(self, side="top"):
        half = max(self.device.l / 2 - 0.02, 0.155)
        low = self.device.w / 2 + GATE_ROW_OFFSET[self.device.kind]
        row = Rect(-half, low, half, low + GATE_ROW_WIDTH)
        if side == "bottom":
            row = Rect(row.x0, -row.y1, row.x1, -row.y0)
        return self._at(row)

    @property
    def outline(self):
        margin_x, margin_y = DEVICE_MARGIN[self.device.kind]
        half_x, half_y = self.device.l / 2 + margin_x, self.device.w / 2 + margin_y
        return self._at(Rect(-half_x, -half_y, half_x, half_y))

    @property
    def diffusion(self):
        half_x = self.device.l / 2 + DIFFUSION_BEYOND_GATE
        return self._at(Rect(-half_x, -self.device.w / 2, half_x, self.device.w / 2))

    @property
    def extent(self):
        """Diffusion and poly together: what taps and rings keep their clearance from."""
        half_y = self.device.w / 2 + POLY_BEYOND_CHANNEL[self.device.kind]
        return self.diffusion.joined(self._at(Rect(0, -half_y, 0, half_y)))


def fmt(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


class Cell:
    """The Tcl of one cell, built up by drawing calls."""

    def __init__(self, name):
        self.name = name
        self.lines = [f"load {name} -silent"]
        self.devices = {}
        self.ports = []

    def box(self, rect):
        self.lines.append(f"box {fmt(rect.x0)}um {fmt(rect.y0)}um {fmt(rect.x1)}um {fmt(rect.y1)}um")

    def paint(self, layer, rect):
        self.box(rect)
        self.lines.append(f"paint {layer}")

    def step(self, label):
        self.lines.extend(["", f"# {label}"])

    def device(self, name, device, x, y):
        """Place one device of the kit's generator centred on (x, y), with its cell renamed after this one."""
        placed = Placed(name, device, x, y)
        outline = placed.outline
        self.box(Rect(outline.x0, outline.y0, outline.x0, outline.y0))
        self.lines.append(f"magic::gencell sky130::{device.model} {name} w {fmt(device.w)} l {fmt(device.l)} "
                          f"nf 1 m 1 guard 0 topc 1 botc 1 full_metal 1")
        self.lines.append(f"cellname rename [instance list celldef {name}] {self.name}_{name.lower()}")
        self.devices[name] = placed
        return placed

    def instance(self, cell, name, x, y):
        self.box(Rect(x, y, x, y))
        self.lines.append(f"getcell {cell} child 0 0")
        self.lines.append(f"identify {name}")

    def via(self, x, y):
        self.paint("m1", square(x, y, VIA_SIZE + 0.14))
        self.paint("m2", square(x, y, VIA_SIZE + 0.14))
        self.paint("via1", square(x, y, VIA_SIZE))

    def gate_pads(self, placed):
        """Lengthen both gate contact rows away from the channel, since a short gate leaves them under metal1's least area."""
        top, bottom = placed.gate("top"), placed.gate("bottom")
        self.paint("m1", Rect(top.x0, top.y0, top.x1, top.y1 + GATE_PAD))
        self.paint("m1", Rect(bottom.x0, bottom.y0 - GATE_PAD, bottom.x1, bottom.y1))

    def tap(self, kind, rect):
        """A strip of substrate or well contacts, joined up to metal1."""
        diffusion, contact = TAP_LAYERS[kind]
        along_x = rect.width >= rect.height
        self.paint(diffusion, rect)
        cut = rect.grown(-CONTACT_INSET)
        self.paint(contact, cut)
        self.paint("li", cut.grown(LI_OVERHANG, 0) if along_x else cut.grown(0, LI_OVERHANG))
        self.paint("viali", cut)
        self.paint("m1", rect.grown(-METAL_INSET))

    def ring(self, kind, inner, width=TAP_WIDTH):
        """A closed guard ring of taps around inner, with contacts and metal1 all the way round."""
        diffusion, contact = TAP_LAYERS[kind]
        outer = inner.grown(width)
        sides = [Rect(outer.x0, outer.y0, outer.x1, inner.y0), Rect(outer.x0, inner.y1, outer.x1, outer.y1),
                 Rect(outer.x0, inner.y0, inner.x0, inner.y1), Rect(inner.x1, inner.y0, outer.x1, inner.y1)]
        for side in sides:
            self.paint(diffusion, side)
        middle = (width - CONTACT_WIDTH) / 2
        cut_outer, cut_inner = outer.grown(-middle), inner.grown(middle)
        for layer, spread in ((contact, 0), ("li", LI_OVERHANG), ("viali", 0)):
            band_outer, band_inner = cut_outer.grown(spread), cut_inner.grown(-spread)
            for side in frame(band_outer, band_inner):
                self.paint(layer, side)
        for side in sides:
            self.paint("m1", side)
        return outer

    def label(self, text, layer, rect, port=None):
        """A label on a patch of its own layer, so that it names paint of this cell and not only a child's."""
        self.paint(layer, rect)
        self.box(rect)
        self.lines.append(f"label {text} FreeSans 0.2 0 0 0 c {layer}")
        if port is not None:
            self.ports.append(text)
            self.lines.append(f"port make {len(self.ports)}")

    def tcl(self):
        return "\n".join(self.lines) + "\n"


def frame(outer, inner):
    return [Rect(outer.x0, outer.y0, outer.x1, inner.y0), Rect(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect(outer.x0, inner.y0, inner.x0, inner.y1), Rect(inner.x1, inner.y0, outer.x1, inner.y1)]


def bar(a, b, half):
    """A horizontal metal1 bar from terminal a to terminal b, half as high as given, at a's centre height."""
    y = a.centre[1]
    return Rect(min(a.x0, b.x0), y - half, max(a.x1, b.x1), y + half)


def bar_half(device):
    return min(0.2, device.w / 2)


def unit(kind, device):
    """One unit current source with a tap strip beside its source, tied to it."""
    polarity = "n" if kind == "nfet" else "p"
    cell = Cell(f"unit_{polarity}")
    supply, bias = ("VSS", "VBN") if kind == "nfet" else ("VDD", "VBP")

    cell.step("unit device")
    source = cell.device("M1", device, 0, 0)

    cell.step("body tap")
    edge = source.diffusion.x0
    half = max(device.w / 2 + 0.3, 0.6)
    tap = Rect(edge - CLEARANCE - TAP_WIDTH, -half, edge - CLEARANCE, half)
    strip = None
    if source.diffusion.x1 - tap.x1 > LATCHUP_DISTANCE:
        # a long device also gets a strip below it, joined to the side tap, since its drain is out of reach
        top = min(source.extent.y0, source.gate("bottom").y0 - GATE_PAD) - CLEARANCE
        tap = Rect(tap.x0, top - TAP_WIDTH, tap.x1, tap.y1)
        strip = Rect(tap.x0, top - TAP_WIDTH, source.diffusion.x1, top)
        cell.tap("n" if kind == "pfet" else "p", strip)
    cell.tap("n" if kind == "pfet" else "p", tap)
    if kind == "pfet":
        well = tap.grown(NWELL_BEYOND_DIFFUSION).joined(source.outline)
        cell.paint("nwell", well.joined(strip.grown(NWELL_BEYOND_DIFFUSION)) if strip else well)
    cell.paint("m1", bar(source.left, tap.grown(-METAL_INSET), bar_half(device)))

    cell.step("ports")
    cell.label("D", "m1", source.right, port=True)
    cell.label(bias, "m1", source.gate("top"), port=True)
    cell.label(supply, "m1", tap.grown(-METAL_INSET), port=True)
    return cell, {"source": source, "tap": tap}


def steer(kind, device):
    """A differential switch pair: M1 steers the tail to OUT, M2 to the dump, with a body tap below."""
    polarity = "n" if kind == "nfet" else "p"
    cell = Cell(f"steer_{polarity}")
    supply = "VSS" if kind == "nfet" else "VDD"
    pitch = device.l / 2 + DIFFUSION_BEYOND_GATE + 0.235

    cell.step("switch pair")
    out = cell.device("M1", device, -pitch, 0)
    dump = cell.device("M2", device, pitch, 0)
    tail = bar(out.right, dump.left, min(0.3, device.w / 2))
    cell.paint("m1", tail)
    cell.gate_pads(out)
    cell.gate_pads(dump)

    cell.step("body tap")
    bottom = min(out.extent.y0, dump.extent.y0)
    tap = Rect(out.diffusion.x0, bottom - 0.3 - TAP_WIDTH, dump.diffusion.x1, bottom - 0.3)
    cell.tap("n" if kind == "pfet" else "p", tap)
    if kind == "pfet":
        cell.paint("nwell", tap.grown(NWELL_BEYOND_DIFFUSION).joined(out.outline).joined(dump.outline))

    cell.step("ports")
    cell.label("OUT", "m1", out.left, port=True)
    cell.label("DUMP", "m1", dump.right, port=True)
    cell.label("SW_OUT", "m1", out.gate("top"), port=True)
    cell.label("SW_DUMP", "m1", dump.gate("top"), port=True)
    cell.label("TAIL", "m1", tail, port=True)
    cell.label(supply, "m1", tap.grown(-METAL_INSET), port=True)
    return cell, {"tail": tail, "tap": tap, "out": out, "dump": dump}


def slice_cell(kind, unit_device, switch_device, cascode_device=None):
    """One unit source joined to its switch pair, through a cascode when given, inside a closed guard ring."""
    polarity = "n" if kind == "nfet" else "p"
    cell = Cell(f"slice_{polarity}")
    supply, bias = ("VSS", "VBN") if kind == "nfet" else ("VDD", "VBP")
    unit_cell, unit_parts = unit(kind, unit_device)
    steer_cell, steer_parts = steer(kind, switch_device)
    source, unit_tap = unit_parts["source"], unit_parts["tap"]

    cell.step("unit")
    cell.instance(unit_cell.name, "x1", 0, 0)
    drain = source.right
    right = source.diffusion.x1

    cascode = None
    if cascode_device is not None:
        cell.step("cascode")
        x_cascode = right + SLICE_GAP + cascode_device.l / 2 + DIFFUSION_BEYOND_GATE
        cascode = cell.device("M1", cascode_device, x_cascode, 0)
        cell.gate_pads(cascode)
        cell_drain = bar(drain, cascode.left, min(bar_half(unit_device), bar_half(cascode_device)))
        cell.paint("m1", cell_drain)
        drain = cascode.right
        right = cascode.diffusion.x1

    cell.step("switch pair")
    x_steer = right + SLICE_GAP - steer_parts["out"].diffusion.x0
    y_steer = 0
    cell.instance(steer_cell.name, "x2", x_steer, y_steer)
    tail = steer_parts["tail"].moved(x_steer, y_steer)
    steer_tap = steer_parts["tap"].moved(x_steer, y_steer)
    out = Placed("M1", switch_device, steer_parts["out"].x + x_steer, y_steer)
    dump = Placed("M2", switch_device, steer_parts["dump"].x + x_steer, y_steer)

    cell.step("tail")
    x_via = drain.x0 + VIA_SIZE / 2 + 0.07
    cell.via(x_via, 0)
    x_tail, y_tail = tail.centre
    cell.via(x_tail, y_tail)
    cell.paint("m2", Rect(x_via - WIRE / 2, min(0, y_tail) - WIRE / 2, x_via + WIRE / 2, max(0, y_tail) + WIRE / 2))
    cell.paint("m2", Rect(min(x_via, x_tail) - WIRE / 2, y_tail - WIRE / 2, max(x_via, x_tail) + WIRE / 2, y_tail + WIRE / 2))

    cell.step("guard ring")
    bottom = min(source.extent.y0, steer_tap.y0, unit_tap.y0)
    top = max(source.extent.y1, out.extent.y1 + GATE_PAD)
    if cascode:
        bottom = min(bottom, cascode.gate("bottom").y0 - GATE_PAD)
        top = max(top, cascode.extent.y1 + GATE_PAD)
    content = Rect(unit_tap.x0, bottom, max(steer_tap.x1, dump.outline.x1), top)
    inner = content.grown(CLEARANCE)
    outer = cell.ring("n" if kind == "pfet" else "p", inner)
    if kind == "pfet":
        cell.paint("nwell", outer.grown(NWELL_BEYOND_DIFFUSION))

    cell.step("taps to the ring")
    cell.paint("m1", Rect(inner.x0 - 0.1, -bar_half(unit_device), unit_tap.x1 - METAL_INSET, bar_half(unit_device)))
    strap = steer_tap.grown(-METAL_INSET)
    cell.paint("m1", Rect(strap.x1 - 0.1, strap.y0, inner.x1 + 0.1, strap.y1))

    cell.step("ports")
    cell.label("OUT", "m1", out.left, port=True)
    cell.label("DUMP", "m1", dump.right, port=True)
    cell.label("SW_OUT", "m1", out.gate("top"), port=True)
    cell.label("SW_DUMP", "m1", dump.gate("top"), port=True)
    cell.label(bias, "m1", source.gate("top"), port=True)
    if cascode:
        cell.label("VCN", "m1", cascode.gate("top"), port=True)
    cell.label(supply, "m1", Rect(outer.x0, inner.y0, inner.x0, inner.y1), port=True)
    cell.label("TAIL", "m2", square(x_tail, y_tail, WIRE))
    if cascode:
        cell.label("DRAIN", "m1", cell_drain)
    return cell, unit_cell, steer_cell


def cells(table=None, kit=sizing.KIT):
    """Every cell of this release in the order Magic must draw them: children first."""
    sizing.check_kit(kit)
    devices = sizing.devices(table)
    slice_n, unit_n, steer_n = slice_cell("nfet", devices["unit_n"], devices["switch_n"], devices["cascode_n"])
    slice_p, unit_p, steer_p = slice_cell("pfet", devices["unit_p"], devices["switch_p"])
    return [unit_n, steer_n, slice_n, unit_p, steer_p, slice_p]


def script(drawn, gds_folder="../gds"):
    """One Magic script that draws every cell, then saves each and writes its GDS."""
    parts = ["drc off", ""]
    for cell in drawn:
        parts.append(cell.tcl())
        parts.append(f"save {cell.name}\n")
    for cell in drawn:
        parts.append(f"load {cell.name}\ngds write {gds_folder}/{cell.name}.gds\n")
    parts.append("quit -noprompt\n")
    return "\n".join(parts)


def write(path, table=None, kit=sizing.KIT):
    """Write the script to path, or nothing at all when a size or the kit is refused."""
    text = script(cells(table, kit))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".partial")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, path)
    return path


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: python3 -m ammonite_ramp.magic SCRIPT.tcl")
    try:
        write(argv[0])
    except (sizing.SizingError, LayoutError) as error:
        sys.exit(f"magic: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
