"""The retiming logic of one DAC unit as the sizing code models it: clock buffer and low-swing flip-flops."""

import math

from ammonite_ramp import sizing, spice

UNITS = 4
PERIOD = 20e-9
EDGE = 100e-12
FIRST_EDGE = 1e-9
# the counter outside the block changes its outputs this long after the falling clock edge
DATA_DELAY = 0.5e-9
CLOCK_WIRE = 25e-15
GATE_WIRE = 30e-15
UNIT_CURRENT = 600e-9
PMOS_SWITCH = sizing.Device("pfet", 1.0, 0.35)
# the drains of the out switches sit at the middle of the ramp, 0.714 VDD less half of the 0.49 V span
OUT_FRACTION = 0.714
HALF_SPAN = 0.245
# diffusion length beside the gate, as the kit's xschem symbols write AD, AS, PD and PS
DIFFUSION = 0.29
GRID = 0.01
LOGIC_L = 0.5
OPTIONS = "reltol=1e-4"

# bits 0 and 1 drive PMOS pairs, bits 2 to 4 and the thermometer segments NMOS pairs
LINES = (("bit0", "pfet", 1), ("bit1", "pfet", 2), ("bit2", "nfet", 4), ("bit3", "nfet", 8),
         ("bit4", "nfet", 16)) + tuple((f"segment{index}", "nfet", 32) for index in range(1, 8))
BITS = tuple(f"bit{index}" for index in range(8))
SEGMENT = "segment7"
PMOS_LINE = "bit1"
# the first code of the current bench, so that its window of 16 clocks holds the carry into segment 1
FIRST_CODE = 24
WINDOW = 16

# The PMOS lengths between 0.35 and 0.5 um trade the clock path at ss_hot_low against the leakage at fs_hot_high,
# where an off lvt PMOS of L 0.35 um leaks about 0.5 uA per um of width.
SIZES = {
    # both stages are skewed towards the edges that follow a rising pin, the only edge that captures
    "clock_buffer": {
        "first_n": {"kind": "nfet", "w": 5.0, "l": 0.35},
        "first_p": {"kind": "pfet", "w": 3.0, "l": 0.35},
        "second_n": {"kind": "nfet", "w": 2.0, "l": 0.35},
        "second_p": {"kind": "pfet", "w": 6.0, "l": 0.4},
    },
    "master": {
        "input_n": {"kind": "nfet", "w": 0.42, "l": 0.5},
        "input_p": {"kind": "pfet", "w": 0.42, "l": 0.5},
        "first_n": {"kind": "nfet", "w": 1.0, "l": 0.5},
        "first_p": {"kind": "pfet", "w": 2.0, "l": 0.5},
        "hold_n": {"kind": "nfet", "w": 0.42, "l": 4.0},
        "hold_p": {"kind": "pfet", "w": 0.42, "l": 4.0},
        "second_n": {"kind": "nfet", "w": 1.0, "l": 0.5},
        "second_p": {"kind": "pfet", "w": 2.0, "l": 0.5},
    },
    "slave_n": {
        "pass_p": {"kind": "pfet", "w": 2.0, "l": 0.35},
        "pass_n": {"kind": "nfet", "w": 0.42, "l": 0.35},
        "keep_n": {"kind": "nfet", "w": 0.42, "l": 1.0},
        "keep_p": {"kind": "pfet", "w": 0.42, "l": 1.0},
        "invert_n": {"kind": "nfet", "w": 1.0, "l": 0.35},
        "invert_p": {"kind": "pfet", "w": 1.0, "l": 0.4},
        "buffer_n": {"kind": "nfet", "w": 1.0, "l": 0.35},
        "buffer_p": {"kind": "pfet", "w": 2.0, "l": 0.4},
        "boost_n": {"kind": "nfet", "w": 6.0, "l": 0.35},
        "level_p": {"kind": "pfet", "w": 1.5, "l": 0.35},
        "park_n": {"kind": "nfet", "w": 1.2, "l": 0.35},
    },
    "slave_p": {
        "pass_p": {"kind": "pfet", "w": 1.0, "l": 0.35},
        "pass_n": {"kind": "nfet", "w": 0.42, "l": 0.35},
        "keep_n": {"kind": "nfet", "w": 0.42, "l": 1.0},
        "keep_p": {"kind": "pfet", "w": 0.42, "l": 1.0},
        "invert_n": {"kind": "nfet", "w": 1.0, "l": 0.35},
        "invert_p": {"kind": "pfet", "w": 0.42, "l": 0.45},
        "boost_p": {"kind": "pfet", "w": 4.0, "l": 0.45},
        "level_n": {"kind": "nfet", "w": 1.0, "l": 0.35},
        "park_p": {"kind": "pfet", "w": 0.6, "l": 0.5},
    },
    "decoder": {
        "gate_n": {"kind": "nfet", "w": 0.42, "l": 0.5},
        "gate_p": {"kind": "pfet", "w": 0.42, "l": 0.5},
        "drive_n": {"kind": "nfet", "w": 0.42, "l": 0.5},
        "drive_p": {"kind": "pfet", "w": 1.5, "l": 0.5},
    },
}

# off the clock path, these must be wider than the minimum to overpower the master's keeper
DRIVERS = {"decoder": {"drive_p"}}
# devices that carry the capture edge from the pin to the switch gates, which may use L below 0.5 um
CLOCK_PATH = {
    "clock_buffer": {"first_n", "first_p", "second_n", "second_p"},
    "master": {"first_n", "first_p", "second_n", "second_p"},
    "slave_n": {"pass_p", "pass_n", "keep_n", "invert_n", "invert_p", "buffer_n", "buffer_p", "boost_n", "level_p",
                "park_n"},
    "slave_p": {"pass_p", "pass_n", "keep_n", "invert_n", "invert_p", "boost_p", "level_n", "park_p"},
}

# entry of SIZES, then drain, gate, source and body of each transistor
CLOCK_BUFFER = (
    ("first_n", "clock_bar pin vss vss"),
    ("first_p", "clock_bar pin vdd vdd"),
    ("second_n", "clock clock_bar vss vss"),
    ("second_p", "clock clock_bar vdd vdd"),
)
# The master is transparent while the clock is low and holds through a weak inverter, so only its input is
# clocked. Whatever drives D overpowers that inverter through the input gate, which takes a PMOS of W 1.5 um at
# L 0.5 um and a keeper of L 4 um to finish within about 1.3 ns at the slow corners.
MASTER = (
    ("input_n", "d clock_bar store vss"),
    ("input_p", "d clock store vdd"),
    ("first_n", "master_bar store vss vss"),
    ("first_p", "master_bar store vdd vdd"),
    ("hold_n", "store master_bar vss vss"),
    ("hold_p", "store master_bar vdd vdd"),
    ("second_n", "master master_bar vss vss"),
    ("second_p", "master master_bar vdd vdd"),
)
# Both slave nodes are written through transmission gates, so both output chains start on the same clock stage.
# The gates are mostly PMOS, since clock_bar arrives one stage before clock, and the keepers pull the falling
# node the rest of the way once the other node has risen.
SLAVE = (
    ("pass_p", "set clock_bar master vdd"),
    ("pass_n", "set clock master vss"),
    ("pass_p", "set_bar clock_bar master_bar vdd"),
    ("pass_n", "set_bar clock master_bar vss"),
    ("keep_n", "set_bar set vss vss"),
    ("keep_p", "set_bar set vdd vdd"),
    ("keep_n", "set set_bar vss vss"),
    ("keep_p", "set set_bar vdd vdd"),
)
# An NMOS follower from VDD lifts each output to near VSWN, so that most of the switch gates' charge comes from VDD
# and only the rest from VSWN through the PMOS that sets the final level. Where it stops above VSWN it gives the
# held gate about 0.1 uA at ff_cold_high and some uA at the hot corners of 1.575 V, which the PMOS returns to the
# rail whatever the code and which buffer_vswn cannot sink at sf_hot_high (design review, T5). That
# PMOS turns on with the other output's boost node, as this output's park NMOS turns off, so that the two never
# conduct together. Each output is pulled down from the other output's chain, so that both outputs switch on the
# same stage and the crossing is set by boost against park.
OUTPUT_N = (
    ("invert_n", "turn set vss vss"),
    ("invert_p", "turn set vdd vdd"),
    ("buffer_n", "boost turn vss vss"),
    ("buffer_p", "boost turn vdd vdd"),
    ("boost_n", "vdd boost q vss"),
    ("level_p", "q boost_bar vswn vdd"),
    ("park_n", "q boost_bar vss vss"),
    ("invert_n", "turn_bar set_bar vss vss"),
    ("invert_p", "turn_bar set_bar vdd vdd"),
    ("buffer_n", "boost_bar turn_bar vss vss"),
    ("buffer_p", "boost_bar turn_bar vdd vdd"),
    ("boost_n", "vdd boost_bar q_bar vss"),
    ("level_p", "q_bar boost vswn vdd"),
    ("park_n", "q_bar boost vss vss"),
)
# The mirror image: a PMOS follower pulls each output down towards VSWP and an NMOS sets the final level. The
# park PMOS is narrow so that the pair still crosses below half its swing at sf_cold_low, where it is slow.
OUTPUT_P = (
    ("invert_n", "turn set vss vss"),
    ("invert_p", "turn set vdd vdd"),
    ("boost_p", "vswp turn q_bar vdd"),
    ("level_n", "q_bar set vswp vss"),
    ("park_p", "q_bar set vdd vdd"),
    ("invert_n", "turn_bar set_bar vss vss"),
    ("invert_p", "turn_bar set_bar vdd vdd"),
    ("boost_p", "vswp turn_bar q vdd"),
    ("level_n", "q set_bar vswp vss"),
    ("park_p", "q set_bar vdd vdd"),
)
# Segment k is on when bits 7 to 5 count at least k. Every line passes two stages, so that the seven lines
# reach their flip-flops together. Names, then entry of SIZES, then drain, gate, source and body.
DECODER = (
    ("any_p7", "gate_p", "any_a b7 vdd vdd"),
    ("any_p6", "gate_p", "any_b b6 any_a vdd"),
    ("any_p5", "gate_p", "none b5 any_b vdd"),
    ("any_n7", "gate_n", "none b7 vss vss"),
    ("any_n6", "gate_n", "none b6 vss vss"),
    ("any_n5", "gate_n", "none b5 vss vss"),
    ("t1_p", "drive_p", "t1 none vdd vdd"),
    ("t1_n", "drive_n", "t1 none vss vss"),
    ("upper_p7", "gate_p", "upper_a b7 vdd vdd"),
    ("upper_p6", "gate_p", "below_two b6 upper_a vdd"),
    ("upper_n7", "gate_n", "below_two b7 vss vss"),
    ("upper_n6", "gate_n", "below_two b6 vss vss"),
    ("t2_p", "drive_p", "t2 below_two vdd vdd"),
    ("t2_n", "drive_n", "t2 below_two vss vss"),
    ("three_p7", "gate_p", "three_a b7 vdd vdd"),
    ("three_p6", "gate_p", "below_three b6 three_a vdd"),
    ("three_p5", "gate_p", "below_three b5 three_a vdd"),
    ("three_n7", "gate_n", "below_three b7 vss vss"),
    ("three_n6", "gate_n", "below_three b6 three_b vss"),
    ("three_n5", "gate_n", "three_b b5 vss vss"),
    ("t3_p", "drive_p", "t3 below_three vdd vdd"),
    ("t3_n", "drive_n", "t3 below_three vss vss"),
    ("four_p", "gate_p", "below_four b7 vdd vdd"),
    ("four_n", "gate_n", "below_four b7 vss vss"),
    ("t4_p", "drive_p", "t4 below_four vdd vdd"),
    ("t4_n", "drive_n", "t4 below_four vss vss"),
    ("five_p7", "gate_p", "below_five b7 vdd vdd"),
    ("five_p6", "gate_p", "five_a b6 vdd vdd"),
    ("five_p5", "gate_p", "below_five b5 five_a vdd"),
    ("five_n7", "gate_n", "below_five b7 five_b vss"),
    ("five_n6", "gate_n", "five_b b6 vss vss"),
    ("five_n5", "gate_n", "five_b b5 vss vss"),
    ("t5_p", "drive_p", "t5 below_five vdd vdd"),
    ("t5_n", "drive_n", "t5 below_five vss vss"),
    ("six_p7", "gate_p", "below_six b7 vdd vdd"),
    ("six_p6", "gate_p", "below_six b6 vdd vdd"),
    ("six_n7", "gate_n", "below_six b7 six_a vss"),
    ("six_n6", "gate_n", "six_a b6 vss vss"),
    ("t6_p", "drive_p", "t6 below_six vdd vdd"),
    ("t6_n", "drive_n", "t6 below_six vss vss"),
    ("all_p7", "gate_p", "below_all b7 vdd vdd"),
    ("all_p6", "gate_p", "below_all b6 vdd vdd"),
    ("all_p5", "gate_p", "below_all b5 vdd vdd"),
    ("all_n7", "gate_n", "below_all b7 all_a vss"),
    ("all_n6", "gate_n", "all_a b6 all_b vss"),
    ("all_n5", "gate_n", "all_b b5 vss vss"),
    ("t7_p", "drive_p", "t7 below_all vdd vdd"),
    ("t7_n", "drive_n", "t7 below_all vss vss"),
)


class LogicError(ValueError):
    pass


def devices(sizes=None):
    """The sized devices of each block by entry, refused when garbled, below the kit's minimum or off the grid."""
    sizes = SIZES if sizes is None else sizes
    found = {}
    for block, table in sizes.items():
        found[block] = {}
        for name, entry in table.items():
            device = sizing.device(entry, f"{block}.{name}")
            for key in ("w", "l"):
                value = getattr(device, key)
                if abs(value / GRID - round(value / GRID)) > 1e-6:
                    raise LogicError(f"{block}.{name}: {key} = {value} um is off the {GRID} um grid")
            found[block][name] = device
    return found


def transistor(name, nodes, model, w, l, m=1):
    area = w * DIFFUSION
    perimeter = 2 * (w + DIFFUSION)
    return (f"X{name} {nodes} {model} W={w:.4g} L={l:.4g} nf=1 "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}" + (f" m={m}" if m != 1 else ""))


def named(rows):
    """Rows of (entry, nodes) as (name, entry, nodes), the second transistor of an entry named with _bar."""
    seen, found = set(), []
    for entry, nodes in rows:
        found.append((f"{entry}_bar" if entry in seen else entry, entry, nodes))
        seen.add(entry)
    return tuple(found)


def cells(sizes=None):
    """Each logic cell by name as (ports, rows of name, device and nodes), the nodes in lower case."""
    table = devices(sizes)
    master = tuple((f"master_{name}", table["master"][entry], nodes) for name, entry, nodes in named(MASTER))

    def sized(rows, block):
        return tuple((name, table[block][entry], nodes) for name, entry, nodes in rows)

    return {
        "clock_buffer": ("pin clock clock_bar vdd vss", sized(named(CLOCK_BUFFER), "clock_buffer")),
        "flop_n": ("d clock clock_bar q q_bar vdd vss vswn", master + sized(named(SLAVE + OUTPUT_N), "slave_n")),
        "flop_p": ("d clock clock_bar q q_bar vdd vss vswp", master + sized(named(SLAVE + OUTPUT_P), "slave_p")),
        "decoder": ("b5 b6 b7 t1 t2 t3 t4 t5 t6 t7 vdd vss", sized(DECODER, "decoder")),
    }


def subcircuits(sizes=None):
    """The clock buffer, the flip-flops with NMOS-pair and PMOS-pair output stages and the decoder as SPICE text."""
    texts = []
    for cell, (ports, rows) in cells(sizes).items():
        lines = [f".subckt {cell} {ports}"]
        lines += [transistor(name, nodes, device.model, device.w, device.l) for name, device, nodes in rows]
        texts.append("\n".join(lines + [f".ends {cell}"]))
    return "\n\n".join(texts) + "\n"


def check(corner, switch, pmos_switch, vswn, vswp):
    if not isinstance(corner, spice.Corner):
        raise spice.SpiceError(f"{corner!r} is not a corner of the kit")
    for device, kind in ((switch, "nfet"), (pmos_switch, "pfet")):
        if getattr(device, "kind", None) != kind:
            raise LogicError(f"the switch {device!r} is not an {kind}")
    for name, value in (("VSWN", vswn), ("VSWP", vswp)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < corner.vdd:
            raise LogicError(f"{name} = {value!r} is not a level between 0 and {corner.vdd} V")


def load(name, kind, cells, switch):
    """The switch pair of a line as its gate load, with its tail and drains on sources of their own.

    Each switch of the pair is one unit switch per cell in parallel, as in the DAC unit. The kit selects its
    model bins on the whole width, so a device of many fingers would not be the unit switch that the sizing
    characterised, and at W 4 um, L 0.5 um with 4 fingers its bin fails ngspice's parameter check.
    """
    current = cells * UNIT_CURRENT
    w, l = switch.w, switch.l
    if kind == "nfet":
        lines = [
            transistor(f"{name}_out", f"out {name}_q {name}_common vss", switch.model, w, l, m=cells),
            transistor(f"{name}_dump", f"dump {name}_q_bar {name}_common vss", switch.model, w, l, m=cells),
            f"I{name} {name}_common vss {current:.4g}",
        ]
    else:
        # pmos cells are steered to OUT when their bit is 0, which keeps the ramp falling
        lines = [
            transistor(f"{name}_out", f"out {name}_q {name}_common cell", switch.model, w, l, m=cells),
            transistor(f"{name}_dump", f"vss {name}_q_bar {name}_common cell", switch.model, w, l, m=cells),
            f"I{name} cell {name}_common {current:.4g}",
        ]
    return lines + [f"C{name}_q {name}_q vss {GATE_WIRE:.4g}", f"C{name}_q_bar {name}_q_bar vss {GATE_WIRE:.4g}"]


def unit(corner, switch, pmos_switch, vswn, vswp, data, cells=None):
    """Testbench lines of one unit: supplies, clock buffer, decoder, and the 12 flip-flops with their loads.

    data holds a source for each of the eight bits, and cells may change the cell count of a line.
    """
    cells = cells or {}
    lines = [
        subcircuits(),
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"VSWN vswn 0 {vswn:g}",
        f"VSWP vswp 0 {vswp:g}",
        f"VOUT out 0 {OUT_FRACTION * corner.vdd - HALF_SPAN:.4g}",
        "VDUMP dump 0 {vdd}",
        "VCELL cell 0 {vdd}",
        "Xclock_buffer pin clock clock_bar vdd vss clock_buffer",
        f"Cclock clock vss {CLOCK_WIRE:.4g}",
        f"Cclock_bar clock_bar vss {CLOCK_WIRE:.4g}",
        "Xdecoder bit5_d bit6_d bit7_d " + " ".join(f"segment{index}_d" for index in range(1, 8)) + " vdd vss decoder",
    ]
    lines += [f"V{name} {name}_d 0 {data[name]}" for name in BITS]
    for name, kind, weight in LINES:
        rail, variant, device = ("vswn", "flop_n", switch) if kind == "nfet" else ("vswp", "flop_p", pmos_switch)
        lines.append(f"X{name} {name}_d clock clock_bar {name}_q {name}_q_bar vdd vss {rail} {variant}")
        lines += load(name, kind, cells.get(name, weight), device)
    return lines


def edge(index):
    """Start of the rising clock edge of the given index at the pin."""
    return FIRST_EDGE + index * PERIOD


def path_deck(corner, switch, cells, vswn, vswp, pmos_switch=PMOS_SWITCH):
    """The clock-path testbench and the names of its figures.

    Every bit takes the same data, so that the code steps between 0 and 255 and all 12 flip-flops switch on the
    measured edges.
    Edge 0 sets the flip-flops to 0, edge 1 captures a rising and edge 2 a falling data bit.
    """
    check(corner, switch, pmos_switch, vswn, vswp)
    if isinstance(cells, bool) or not isinstance(cells, int) or cells < 1:
        raise LogicError(f"a line needs a whole number of cells, not {cells!r}")
    clock = f"PULSE(0 {{vdd}} {FIRST_EDGE:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})"
    data = f"PULSE(0 {{vdd}} {edge(0) + PERIOD / 2 + DATA_DELAY:g} {EDGE:g} {EDGE:g} {PERIOD - EDGE:g} {2 * PERIOD:g})"
    lines = [f"clock path of a unit at {corner.name}", spice.header(corner, options=OPTIONS), f"VPIN pin 0 {clock}"]
    lines += unit(corner, switch, pmos_switch, vswn, vswp, {name: data for name in BITS}, {SEGMENT: cells})
    names, control = [], [f"tran 5p {edge(2) + PERIOD / 4:g}"]
    for number, data_edge in ((1, "rise"), (2, "fall")):
        start = edge(number)
        control.append(f"meas tran pin{number} when v(pin)={corner.vdd / 2:g} td={start:g} rise=1")
        for label, line in (("segment", SEGMENT), ("pmos", PMOS_LINE)):
            name = f"{label}_{data_edge}"
            condition = f"when v({line}_q)=v({line}_q_bar) td={start:g} cross=1"
            control += [f"meas tran {name}_at {condition}",
                        f"meas tran {name}_v find v({line}_q) {condition}",
                        f"let {name}_s = {name}_at - pin{number}",
                        f"print {name}_s {name}_v"]
            names += [f"{name}_s", f"{name}_v"]
    lines += [".control", *control, ".endc", ".end", ""]
    return "\n".join(lines), names


def clock_path(corner, switch, cells, vswn, vswp, folder, pmos_switch=PMOS_SWITCH):
    """Delays from the clock pin to the crossing of the gates of the segment line and of the PMOS line.

    Each delay comes with the level of its crossing as a fraction of the pair's swing, from its low rail.
    """
    deck, names = path_deck(corner, switch, cells, vswn, vswp, pmos_switch)
    found = spice.run(deck, folder, names)
    figures = {}
    for label, low, high in (("segment", 0.0, vswn), ("pmos", vswp, corner.vdd)):
        for data_edge in ("rise", "fall"):
            name = f"{label}_{data_edge}"
            figures[f"{name}_s"] = found[f"{name}_s"]
            figures[f"{name}_crossing"] = (found[f"{name}_v"] - low) / (high - low)
    figures["worst_s"] = worst({name: value for name, value in figures.items() if name.endswith("_s")})[1]
    return figures


def codes(first, count):
    """The bit levels of a counter that starts at first and counts by one per clock."""
    return {name: [(code >> index) & 1 for code in range(first, first + count)] for index, name in enumerate(BITS)}


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def current_deck(corner, switch, vswn, vswp, pmos_switch=PMOS_SWITCH, first=FIRST_CODE, window=WINDOW):
    """The logic-current testbench of one unit and the names of its figures.

    Two edges start the flip-flops up, and the currents are averaged over the next window clocks. From code 24
    the 16 clocks hold 31 toggles of bits 0 to 4 and the carry into segment 1, close to the average of a ramp
    of 255 counts. One more edge captures the last code, then clock and data stop and the leakage is averaged
    with the clock low. The pin's current is the charge that its driver delivers on a rising edge.
    """
    check(corner, switch, pmos_switch, vswn, vswp)
    edges = window + 3
    data = {}
    for name, values in codes(first, edges).items():
        points = [(0, values[0] * corner.vdd)]
        for index in range(1, edges):
            if values[index] != values[index - 1]:
                change = edge(index - 1) + PERIOD / 2 + DATA_DELAY
                points += [(change, values[index - 1] * corner.vdd), (change + EDGE, values[index] * corner.vdd)]
        data[name] = pwl(points)
    clock = [(0, 0)]
    for index in range(edges):
        clock += [(edge(index), 0), (edge(index) + EDGE, corner.vdd),
                  (edge(index) + PERIOD / 2, corner.vdd), (edge(index) + PERIOD / 2 + EDGE, 0)]
    start = edge(2) - PERIOD / 4
    stop = start + window * PERIOD
    still = edge(edges - 1) + PERIOD / 2 + 5e-9
    end = still + 10e-9
    last = edge(edges - 1)

    lines = [f"logic current of a unit at {corner.name}", spice.header(corner, options=OPTIONS),
             f"VPIN pin 0 {pwl(clock)}"]
    lines += unit(corner, switch, pmos_switch, vswn, vswp, data)
    control = [f"tran 20p {end:g}",
               f"meas tran pin_charge integ i(vpin) from={last:g} to={last + PERIOD / 2:g}",
               f"let pin_a = -{UNITS} * pin_charge / {PERIOD:g}",
               "print pin_a"]
    names = ["pin_a"]
    for source in ("vdd", "vswn", "vswp"):
        control += [f"meas tran {source}_clocked avg i({source}) from={start:g} to={stop:g}",
                    f"meas tran {source}_still avg i({source}) from={still:g} to={end:g}",
                    f"let {source}_a = -{UNITS} * {source}_clocked",
                    f"let {source}_leakage_a = -{UNITS} * {source}_still",
                    f"print {source}_a {source}_leakage_a"]
        names += [f"{source}_a", f"{source}_leakage_a"]
    lines += [".control", *control, ".endc", ".end", ""]
    return "\n".join(lines), names


def logic_current(corner, switch, vswn, vswp, folder, pmos_switch=PMOS_SWITCH):
    """Average currents of the logic of all four units while ramping, and with the clock stopped.

    The rails' buffers draw what they deliver from VDD and sink what they take into VSS, so a rail counts towards
    the total only when it delivers.
    """
    deck, names = current_deck(corner, switch, vswn, vswp, pmos_switch)
    found = spice.run(deck, folder, names)
    found["total_a"] = found["vdd_a"] + found["pin_a"] + max(found["vswn_a"], 0) + max(found["vswp_a"], 0)
    found["leakage_a"] = (found["vdd_leakage_a"] + max(found["vswn_leakage_a"], 0)
                          + max(found["vswp_leakage_a"], 0))
    return found


def worst(figures):
    """(name, value) of the largest of figures, refused when empty or not numbers."""
    if not figures:
        raise LogicError("there is nothing to pick a worst from")
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LogicError(f"{name}: {value!r} is not a number")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]
