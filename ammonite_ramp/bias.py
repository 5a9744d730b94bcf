"""The bias block of the four DAC units: reference current, mirrors, VBN filter and the switch rails.

Run as python3 -m ammonite_ramp.bias load FOLDER to rewrite the rail load of the bias benches, and as
python3 -m ammonite_ramp.bias noise or rail after a bench, as signoff's post step.
"""

import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from ammonite_ramp import noise, sizing, transfer

RESISTOR_MODEL = "sky130_fd_pr__res_high_po"
# the bias generator's resistor, about 476 kohm: 2 uA into its diode at tt and 1.5 V
GENERATOR_RESISTOR = (0.35, 476.0)
# The NMOS cell's drain target is this tap of R_REF, counted in units from VSS, 0.2935 V, held through the
# cascodes' gate VCN, and the switch pair's common node is held at the second tap, 0.4239 V, through VSWN.
DRAIN_TAP_N = 27
TAIL_TAP_N = 39
# the PMOS cell's drain target is VDD less the drop of this many load units carried by as many NMOS unit cells
DRAIN_UNITS_P = 100
DRAIN_CELLS_P = 8
PASS_CELLS = 8
PMOS_DIODE_CELLS = 4
CAPACITOR = sizing.Device("nfet", 10.0, 10.0)
# gate capacitance of CAPACITOR per um2 with its gate at VBN, 0.67 V, at tt; 7.0 to 7.3 fF at the CI corners
GATE_CAPACITANCE = 7.1e-15
# decoupling of the rails in devices of CAPACITOR: 80 pF on VSWN, 14 pF on VCN beside the cascodes' own gates,
# and about 17 pF on VSWP
VSWN_CAPACITORS = 108
VCN_CAPACITORS = 20
VSWP_CAPACITORS = 24
# VBN holds these beside its filter's capacitors, about 70 pF, since a carry's switching lines kick it through the
# cells' gate-drain capacitance and the kick reaches every cell that is on (design review, rails of the third attempt)
VBN_CAPACITORS = 99

# Every device of the three amplifiers and of their bias generator, by block and entry. Devices that mirror
# one another share an entry and differ in their multiplier, since the kit's models bin on the width.
SIZES = {
    "generator": {
        "diode_n": {"kind": "nfet", "w": 2.0, "l": 2.0},
        "diode_p": {"kind": "pfet", "w": 4.0, "l": 2.0},
        "cascode_n": {"kind": "nfet", "w": 0.5, "l": 4.0},
        "cascode_p": {"kind": "pfet", "w": 2.0, "l": 4.0},
    },
    "ota_reference": {
        "tail": {"kind": "pfet", "w": 4.0, "l": 2.0},
        "input": {"kind": "pfet", "w": 20.0, "l": 1.0},
        "sink": {"kind": "nfet", "w": 2.0, "l": 2.0},
        "cascode_n": {"kind": "nfet", "w": 4.0, "l": 1.0},
        "source": {"kind": "pfet", "w": 4.0, "l": 2.0},
        "cascode_p": {"kind": "pfet", "w": 8.0, "l": 1.0},
    },
    "buffer_vswn": {
        "tail": {"kind": "pfet", "w": 4.0, "l": 2.0},
        "input": {"kind": "pfet", "w": 40.0, "l": 0.5},
        "load": {"kind": "nfet", "w": 4.0, "l": 2.0},
        "mirror": {"kind": "pfet", "w": 4.0, "l": 2.0},
    },
    "ota_vswp": {
        "tail": {"kind": "nfet", "w": 2.0, "l": 2.0},
        "input": {"kind": "nfet", "w": 10.0, "l": 1.0},
        "source": {"kind": "pfet", "w": 4.0, "l": 2.0},
        "cascode_p": {"kind": "pfet", "w": 8.0, "l": 1.0},
        "sink": {"kind": "nfet", "w": 2.0, "l": 2.0},
        "cascode_n": {"kind": "nfet", "w": 2.0, "l": 1.0},
    },
}
# the entries of the amplifiers that copy a diode of the generator, which a test holds to the same size
COPIES = {("ota_reference", "tail"): "diode_p", ("ota_reference", "sink"): "diode_n",
          ("buffer_vswn", "tail"): "diode_p", ("ota_vswp", "tail"): "diode_n", ("ota_vswp", "source"): "diode_p"}
# the symmetrical buffer copies each side of its pair this many times to the rail
BUFFER_GAIN = 8

# Folded cascode with a PMOS input pair: name, entry, drain, gate, source and body, and multiplier. The output
# rises with inp. The tail and each sink carry the generator's 2 uA, so each folded branch 1 uA.
OTA_P = (
    ("tail", "tail", "t pb vdd vdd", 1),
    ("input_plus", "input", "f1 inp t vdd", 1),
    ("input_minus", "input", "f2 inm t vdd", 1),
    ("sink_left", "sink", "f1 nb vss vss", 1),
    ("sink_right", "sink", "f2 nb vss vss", 1),
    ("cascode_left", "cascode_n", "o1 nc f1 vss", 1),
    ("cascode_right", "cascode_n", "out nc f2 vss", 1),
    ("source_left", "source", "u1 o1 vdd vdd", 1),
    ("source_right", "source", "u2 o1 vdd vdd", 1),
    ("mirror_left", "cascode_p", "o1 pc u1 vdd", 1),
    ("mirror_right", "cascode_p", "out pc u2 vdd", 1),
)
# folded cascode with an NMOS input pair; the output rises with inp
OTA_N = (
    ("tail", "tail", "t nb vss vss", 1),
    ("input_plus", "input", "f1 inp t vss", 1),
    ("input_minus", "input", "f2 inm t vss", 1),
    ("source_left", "source", "f1 pb vdd vdd", 1),
    ("source_right", "source", "f2 pb vdd vdd", 1),
    ("cascode_left", "cascode_p", "o1 pc f1 vdd", 1),
    ("cascode_right", "cascode_p", "out pc f2 vdd", 1),
    ("sink_left", "sink", "u1 o1 vss vss", 1),
    ("sink_right", "sink", "u2 o1 vss vss", 1),
    ("mirror_left", "cascode_n", "o1 nc u1 vss", 1),
    ("mirror_right", "cascode_n", "out nc u2 vss", 1),
)
# A symmetrical OTA: a differential pair on diode loads, each side copied BUFFER_GAIN times to the rail, the left
# side by NMOS and the right side through a PMOS mirror. Its only slow node is the decoupled rail.
BUFFER_N = (
    ("tail", "tail", "t pb vdd vdd", 2),
    ("input_plus", "input", "left inp t vdd", 1),
    ("input_minus", "input", "right inm t vdd", 1),
    ("load_left", "load", "left left vss vss", 1),
    ("load_right", "load", "right right vss vss", 1),
    ("copy_right", "load", "mirror right vss vss", 1),
    ("diode_p", "mirror", "mirror mirror vdd vdd", 1),
    ("output_n", "load", "out left vss vss", BUFFER_GAIN),
    ("output_p", "mirror", "out mirror vdd vdd", BUFFER_GAIN),
)
AMPLIFIERS = {"ota_reference": (OTA_P, "inp inm out pb nb pc nc vdd vss"),
              "buffer_vswn": (BUFFER_N, "inp inm out pb vdd vss"),
              "ota_vswp": (OTA_N, "inp inm out pb nb pc nc vdd vss")}

# the generator: a resistor into an NMOS diode, a PMOS diode from a copy, and the two cascode gates
GENERATOR = (
    ("diode_n", "diode_n", "nb nb vss vss", 1),
    ("mirror_n", "diode_n", "pb nb vss vss", 1),
    ("diode_p", "diode_p", "pb pb vdd vdd", 1),
    ("mirror_p", "diode_p", "nc pb vdd vdd", 1),
    ("cascode_n", "cascode_n", "nc nc vss vss", 1),
    ("half_n", "diode_n", "pc nb vss vss", 1),
    ("cascode_p", "cascode_p", "pc pc vdd vdd", 1),
)
PORTS = ("VDD", "VSS", "VREF", "VBN", "VBP", "VSWN", "VSWP", "VCN")

# the rail load: unit steps 5 ns apart, each drawing its switch gates' charge in a pulse after its clock edge
STEP = 5e-9
FIRST_EDGE = 100e-9
PULSE_DELAY = 0.5e-9
PULSE_WIDTH = 0.5e-9
PULSE_EDGE = 0.1e-9
# Charge that a unit draws from VSWN for each NMOS line that changes and for each cell of it, and from VSWP for
# each PMOS line, rounded up from the rails' droop on their decoupling in the generator's carry windows of the
# cascoded lines (doc/bias.rst).
LINE_CHARGE_N = 4e-15
CELL_CHARGE_N = 0.05e-15
LINE_CHARGE_P = 5e-15
# steps at code 0 between the last reset of the four units and the first step of the next ramp, and the steps
# of the next ramp that the bench runs
RESET_HOLD = 16
NEXT_STEPS = 128
LOAD_FILE = "bias_load.txt"


class BiasError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Element:
    """One part of a cell: a kit transistor (fet), unit cells (cell), a kit resistor or an amplifier (ota).

    count is the multiplier of a kit device or the number of repeated instances of a cell of the project.
    """

    kind: str
    name: str
    model: object
    nodes: tuple
    count: int = 1


def devices(sizes=None):
    sizes = SIZES if sizes is None else sizes
    return {block: {name: sizing.device(entry, f"{block}.{name}") for name, entry in table.items()}
            for block, table in sizes.items()}


def amplifier(cell, sizes=None):
    """The ports and elements of one of the three amplifiers."""
    if cell not in AMPLIFIERS:
        raise BiasError(f"{cell} is not an amplifier of the bias block, only {', '.join(AMPLIFIERS)}")
    table = devices(sizes)[cell]
    rows, ports = AMPLIFIERS[cell]
    return ports.split(), [Element("fet", name, table[entry], tuple(nodes.split()), count)
                           for name, entry, nodes, count in rows]


def string(name, top, bottom, units, resistor):
    """A series string of unit resistors from top to bottom. Its node name<k> lies k units above the bottom."""
    nodes = [top] + [f"{name}{index}" for index in range(units - 1, 0, -1)] + [bottom]
    return [Element("resistor", f"{name}_{index}", resistor, (high, low, "vss"))
            for index, (high, low) in enumerate(zip(nodes, nodes[1:]))]


def block(table=None, sizes=None):
    """The elements of the bias block from the sizing table, the committed one by default."""
    table = sizing.load() if table is None else table
    found = sizing.devices(table["devices"])
    load, chosen = table["load"], table["filter"]
    unit = (load["resistor_w"], load["resistor_l"])
    switch_n, switch_p = found["switch_n"], found["switch_p"]
    cells, units = load["reference_cells"], load["reference_units"]
    cascode_n = found["cascode_n"]
    generator = devices(sizes)["generator"]
    biases = "pb nb pc nc vdd vss".split()
    filter_count = filter_capacitors(chosen["capacitance_f"])
    parts = [Element("resistor", "generator", GENERATOR_RESISTOR, ("vdd", "nb", "vss"))]
    parts += [Element("fet", name, generator[entry], tuple(nodes.split()), count)
              for name, entry, nodes, count in GENERATOR]

    # reference loop
    parts.append(Element("ota", "reference", "ota_reference", ("reference", "vref", "gate", *biases)))
    parts.append(Element("cell", "pass", "unit_p", ("reference", "gate", "vdd"), PASS_CELLS))
    if not 0 < DRAIN_TAP_N < TAIL_TAP_N < units:
        raise BiasError(f"the drain tap at {DRAIN_TAP_N} units and the common-node tap at {TAIL_TAP_N} units are not "
                        f"in order inside R_REF of {units} units")
    parts += string("reference", "reference", "vss", units, unit)

    # nmos diode behind its cascode and switch, and the vbn filter
    parts.append(Element("cell", "copy", "unit_p", ("diode", "gate", "vdd"), PASS_CELLS))
    parts += stack("diode", "diode", "diode", cells, cascode_n, switch_n)
    parts.append(Element("resistor", "filter", (chosen["resistor_w"], chosen["resistor_l"]), ("diode", "vbn", "vss")))
    parts.append(Element("fet", "filter_capacitor", CAPACITOR, ("vss", "vbn", "vss", "vss"), filter_count))
    parts.append(Element("fet", "vbn_capacitor", CAPACITOR, ("vss", "vbn", "vss", "vss"), VBN_CAPACITORS))

    # pmos diode behind its switch, fed by as many nmos cells
    parts += stack("feed", "vbp", "vbn", PMOS_DIODE_CELLS, cascode_n, switch_n)
    parts.append(Element("fet", "pmos_switch", switch_p, ("vbp", "vswp", "pmos_tail", "vdd"), PMOS_DIODE_CELLS))
    parts.append(Element("cell", "pmos_diode", "unit_p", ("pmos_tail", "vbp", "vdd"), PMOS_DIODE_CELLS))

    # vcn and vswn from a replica of a cell, its cascode and its switch
    parts.append(Element("cell", "replica_n", "unit_n", ("replica_drain", "vbn", "vss")))
    parts.append(Element("fet", "replica_cascode", cascode_n, ("replica_n", "vcn", "replica_drain", "vss")))
    parts.append(Element("fet", "replica_switch_n", switch_n, ("vdd", "vswn", "replica_n", "vss")))
    parts.append(Element("ota", "vcn", "buffer_vswn", (f"reference{DRAIN_TAP_N}", "replica_drain", "vcn", "pb", "vdd", "vss")))
    parts.append(Element("fet", "vcn_capacitor", CAPACITOR, ("vss", "vcn", "vss", "vss"), VCN_CAPACITORS))
    parts.append(Element("ota", "vswn", "buffer_vswn", (f"reference{TAIL_TAP_N}", "replica_n", "vswn", "pb", "vdd", "vss")))
    parts.append(Element("fet", "vswn_capacitor", CAPACITOR, ("vss", "vswn", "vss", "vss"), VSWN_CAPACITORS))

    # vswp from a replica, its target below vdd by the drop of a string carried by nmos cells
    parts += string("target", "vdd", "target_p", DRAIN_UNITS_P, unit)
    parts += stack("target", "target_p", "vbn", DRAIN_CELLS_P, cascode_n, switch_n)
    parts.append(Element("cell", "replica_p", "unit_p", ("replica_p", "vbp", "vdd")))
    parts.append(Element("fet", "replica_switch_p", switch_p, ("vss", "vswp", "replica_p", "vdd")))
    parts.append(Element("ota", "vswp", "ota_vswp", ("target_p", "replica_p", "vswp", *biases)))
    parts.append(Element("fet", "vswp_capacitor", CAPACITOR, ("vss", "vswp", "vss", "vss"), VSWP_CAPACITORS))
    return parts


def stack(name, top, gate, count, cascode, switch):
    """NMOS unit cells with their gates on gate, under a cascode for each cell on VCN and a switch on VSWN into top,
    as a line of the array is."""
    return [Element("fet", f"{name}_switch", switch, (top, "vswn", f"{name}_tail", "vss"), count),
            Element("fet", f"{name}_cascode", cascode, (f"{name}_tail", "vcn", f"{name}_drain", "vss"), count),
            Element("cell", name, "unit_n", (f"{name}_drain", gate, "vss"), count)]


def filter_capacitors(capacitance):
    """Devices of CAPACITOR that make up a capacitance, from the gate oxide of the kit's lvt NMOS."""
    if isinstance(capacitance, bool) or not isinstance(capacitance, (int, float)) or capacitance <= 0:
        raise BiasError(f"a filter capacitance of {capacitance!r} F cannot be built")
    return max(1, math.ceil(capacitance / (CAPACITOR.w * CAPACITOR.l * GATE_CAPACITANCE) - 1e-9))


def drain_targets(vref):
    """The voltages that the rails hold: the NMOS cell's drain and its switch pair's common node above VSS, and the
    PMOS cell's drain below VDD."""
    table = sizing.load()["load"]
    units, cells = table["reference_units"], table["reference_cells"]
    return (vref * DRAIN_TAP_N / units, vref * TAIL_TAP_N / units,
            vref * DRAIN_UNITS_P * DRAIN_CELLS_P / (units * cells))


def spice_line(element):
    """One element as SPICE, with repeated instances of the project's cells, in the names and order xschem writes."""
    nodes = " ".join(element.nodes)
    if element.kind == "fet":
        device = element.model
        return [f"XM{element.name} {nodes} {device.model} L={device.l:g} W={device.w:g} nf=1 m={element.count}"]
    if element.kind == "resistor":
        w, l = element.model
        plus, minus, body = element.nodes
        return [f"XR{element.name} {minus} {plus} {body} {RESISTOR_MODEL} W={w:g} L={l:g} mult=1 m=1"]
    if element.kind == "ota":
        return [f"x{element.name} {nodes} {element.model}"]
    if element.kind == "cell" and element.count == 1:
        return [f"x{element.name} {nodes} {element.model}"]
    if element.kind == "cell":
        return [f"x{element.name}{index} {nodes} {element.model}" for index in range(element.count)]
    raise BiasError(f"{element.name}: no kind {element.kind!r}")


def subcircuits(table=None, sizes=None):
    """The three amplifiers and the bias block as SPICE, for runs of the block before it is netlisted."""
    texts = []
    for cell in AMPLIFIERS:
        ports, parts = amplifier(cell, sizes)
        lines = [f".subckt {cell} {' '.join(ports)}"] + [line for part in parts for line in spice_line(part)]
        texts.append("\n".join(lines + [".ends"]))
    lines = [f".subckt bias {' '.join(port.lower() for port in PORTS)}"]
    lines += [line for part in block(table, sizes) for line in spice_line(part)]
    texts.append("\n".join(lines + [".ends"]))
    return "\n\n".join(texts) + "\n"


def schedule():
    """The unit steps of the rail load: a ramp, the reset of the four units, a hold at code 0 and the next ramp's start.

    Each step is (time of its clock edge, total code after it, unit, unit code before, unit code after). The step
    into total code n is made by unit n mod 4, as in the generator.
    """
    last = transfer.LAST_CODE
    rows = []
    for code in range(1, last + 1):
        unit = code % transfer.UNITS
        rows.append((code, unit, *(int(transfer.unit_code(value, unit)) for value in (code - 1, code))))
    full = 2**transfer.BITS - 1
    resets = [(full * (transfer.UNITS - 1 - index), (last + 1 + index) % transfer.UNITS, full, 0)
              for index in range(transfer.UNITS)]
    slots = list(range(last + transfer.UNITS))
    slots += list(range(slots[-1] + 1 + RESET_HOLD, slots[-1] + 1 + RESET_HOLD + NEXT_STEPS))
    return [(FIRST_EDGE + slot * STEP, *row) for slot, row in zip(slots, rows + resets + rows[:NEXT_STEPS])]


def charges(before, after):
    """Charge drawn from VSWN and given to VSWP when one unit steps from code before to code after."""
    changed = transfer.on_lines(before) != transfer.on_lines(after)
    nmos = changed & ~transfer.PMOS
    charge_n = LINE_CHARGE_N * int(nmos.sum()) + CELL_CHARGE_N * int(transfer.CELLS[nmos].sum())
    return charge_n, LINE_CHARGE_P * int((changed & transfer.PMOS).sum())


def load_text():
    """The filesource table of the rail load: time, current drawn from VSWN, current given to VSWP."""
    lines = ["# time, then the currents drawn from VSWN and given to VSWP, written by python3 -m ammonite_ramp.bias load",
             "0 0 0"]
    flat = PULSE_WIDTH + PULSE_EDGE
    for time, _, _, before, after in schedule():
        charge_n, charge_p = charges(before, after)
        start = time + PULSE_DELAY
        for offset, scale in ((0, 0), (PULSE_EDGE, 1), (PULSE_EDGE + PULSE_WIDTH, 1), (2 * PULSE_EDGE + PULSE_WIDTH, 0)):
            lines.append(f"{start + offset:.7e} {scale * charge_n / flat:.4e} {scale * charge_p / flat:.4e}")
    return "\n".join(lines) + "\n"


def on_cells(code):
    """NMOS and PMOS cells steered to OUT at a total code."""
    on = transfer.on_lines(transfer.unit_code(np.full(transfer.UNITS, code), np.arange(transfer.UNITS)))
    return int((on * np.where(transfer.PMOS, 0, transfer.CELLS)).sum()), int((on * np.where(transfer.PMOS, transfer.CELLS, 0)).sum())


def average_loads():
    """Mean currents drawn from VSWN and given to VSWP over one ramp, in amperes."""
    steps = [step for step in schedule() if step[4] > step[3]][:transfer.LAST_CODE]
    charge = np.sum([charges(before, after) for _, _, _, before, after in steps], axis=0)
    return tuple(float(value) / (transfer.LAST_CODE * STEP) for value in charge)


FIGURE = re.compile(r"^(\w+) = (\S+)$")


def printed(path, names):
    """The values that a bench printed as NAME = value, refused when one is missing, garbled or given twice."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BiasError(f"cannot read {path}: {error}") from error
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BiasError(f"{path}, line {number}: {line!r} holds no number") from None
        if match.group(1) in found or not math.isfinite(value):
            raise BiasError(f"{path}, line {number}: {match.group(1)} is given twice or is not finite")
        found[match.group(1)] = value
    if missing := [name for name in names if name not in found]:
        raise BiasError(f"{path} lacks {', '.join(missing)}")
    return found


def table(path, columns):
    """The columns of a wrdata file, refused when missing, garbled, short or not rising in time."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BiasError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * columns or len(data) < 2:
        raise BiasError(f"{path} holds {data.shape[1]} columns of {len(data)} rows, not {2 * columns} columns")
    if not np.all(np.isfinite(data)):
        raise BiasError(f"{path} holds a value that is not a number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise BiasError(f"the times of {path} do not rise")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def noise_at_out(frequency, density, gm_cell, r_unit, table_entries=None):
    """RMS noise at OUT of the VBN noise density (V^2/Hz), through the gm of the NMOS cells on at code 510."""
    load = (sizing.load() if table_entries is None else table_entries)["load"]
    if gm_cell <= 0 or r_unit <= 0:
        raise BiasError(f"a cell gm of {gm_cell} S or a unit of {r_unit} ohm is not a bias point")
    top, bottom = load["top_units"] * r_unit, load["bottom_units"] * r_unit
    cells, _ = on_cells(transfer.LAST_CODE // 2)
    gain = (cells * gm_cell) ** 2
    total, _ = noise.output({"bias": (frequency, np.asarray(density) * gain)}, top * bottom / (top + bottom),
                            sizing.LOAD_CAPACITANCE + sizing.OUT_PARASITICS)
    return total


def rail_errors(time, current_n, current_p, reference_n, reference_p):
    """OUT error in LSB at the end of each ramp step of the rail load, from the currents of one sensing cell of each
    polarity and their currents under the average load, with the cells on at each step: (codes, errors).

    PMOS cells push OUT up and NMOS cells pull it down, so the two errors are taken with opposite signs.
    """
    if reference_n <= 0 or reference_p <= 0:
        raise BiasError("a sensing cell carries no current under the average load")
    steps = [step for step in schedule() if step[4] > step[3]]
    ends = np.array([start + STEP for start, *_ in steps])
    if ends[-1] > time[-1] or ends[0] < time[0]:
        raise BiasError(f"the run from {time[0]:g} s to {time[-1]:g} s does not cover the ramp's steps")
    codes = np.array([step[1] for step in steps])
    counts = np.array([on_cells(code) for code in codes])
    relative_n = np.interp(ends, time, current_n) / reference_n - 1
    relative_p = np.interp(ends, time, current_p) / reference_p - 1
    return codes, counts[:, 1] * relative_p - counts[:, 0] * relative_n


def worst(values):
    """Index of the largest magnitude; of two equal magnitudes the first."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise BiasError("there is no value to take the worst of")
    return int(np.argmax(np.abs(values)))


def noise_post(folder):
    found = printed(Path(folder) / "run.log", ["gm_cell_s", "r_unit_ohm"])
    frequency, (density,) = table(Path(folder) / "spectrum.txt", 1)
    total = noise_at_out(frequency, density ** 2, found["gm_cell_s"], found["r_unit_ohm"])
    return {"noise_uv": total * 1e6}


def rail_post(folder):
    found = printed(Path(folder) / "run.log", ["reference_n_a", "reference_p_a"])
    time, (current_n, current_p) = table(Path(folder) / "rail.txt", 2)
    codes, errors = rail_errors(time, current_n, current_p, found["reference_n_a"], found["reference_p_a"])
    index = worst(errors)
    return {"rail_out_lsb": abs(float(errors[index])), "rail_out_code": int(codes[index])}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ammonite_ramp.bias", description=__doc__.splitlines()[0])
    parser.add_argument("task", choices=("load", "noise", "rail"))
    parser.add_argument("folder", nargs="?", help="where load writes its table")
    arguments = parser.parse_args(argv)
    try:
        if arguments.task == "load":
            if not arguments.folder:
                raise BiasError("load needs the benches folder")
            (Path(arguments.folder) / LOAD_FILE).write_text(load_text())
            print(LOAD_FILE)
            return 0
        folder = os.environ.get("SIGNOFF_DIR", ".")
        found = (noise_post if arguments.task == "noise" else rail_post)(folder)
    except (BiasError, noise.NoiseError, sizing.SizingError, transfer.TransferError) as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
