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
        "hold_n": {"kind": "nfet", "w": 0.42, "l": 2.0},
        "hold_p": {"kind": "pfet", "w": 0.42, "l": 2.0},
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
        "park_n": {"kind": "nfet", "w": 1.5, "l": 0.35},
    },
    "slave_p": {
        "pass_p": {"kind": "pfet", "w": 1.0, "l": 0.35},
        "pass_n": {"kind": "nfet", "w": 0.42, "l": 0.35},
        "keep_n": {"kind": "nfet", "w": 0.42, "l": 1.0},
        "keep_p": {"kind": "pfet", "w": 0.42, "l": 1.0},
        "invert_n": {"kind": "nfet", "w": 1.0, "l": 0.35},
        "invert_p": {"kind": "pfet", "w": 0.42, "l": 0.45},
        "boost_p": {"kind": "pfet", "w": 3.0, "l": 0.45},
        "level_n": {"kind": "nfet", "w": 1.0, "l": 0.35},
        "park_p": {"kind": "pfet", "w": 1.0, "l": 0.5},
    },
}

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
# the master is transparent while the clock is low and holds through a weak inverter, so only its input is clocked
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
# An NMOS follower from VSWN lifts each output, since a PMOS with only VSWN on its gate is about five times
# weaker, and the PMOS then sets the final level. Each output is pulled down from the other output's chain,
# so that both outputs switch on the same stage and the crossing is set by boost against park.
OUTPUT_N = (
    ("invert_n", "turn set vss vss"),
    ("invert_p", "turn set vdd vdd"),
    ("buffer_n", "boost turn vss vss"),
    ("buffer_p", "boost turn vdd vdd"),
    ("boost_n", "vswn boost q vss"),
    ("level_p", "q turn vswn vdd"),
    ("park_n", "q boost_bar vss vss"),
    ("invert_n", "turn_bar set_bar vss vss"),
    ("invert_p", "turn_bar set_bar vdd vdd"),
    ("buffer_n", "boost_bar turn_bar vss vss"),
    ("buffer_p", "boost_bar turn_bar vdd vdd"),
    ("boost_n", "vswn boost_bar q_bar vss"),
    ("level_p", "q_bar turn_bar vswn vdd"),
    ("park_n", "q_bar boost vss vss"),
)
# the mirror image: a PMOS follower pulls each output down towards VSWP and an NMOS sets the final level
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


def transistor(name, nodes, model, w, l):
    area = w * DIFFUSION
    perimeter = 2 * (w + DIFFUSION)
    return (f"X{name} {nodes} {model} W={w:.4g} L={l:.4g} nf=1 "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def subcircuit(name, ports, rows, table):
    """A subcircuit of rows of (entry, nodes), the second transistor of an entry named with _bar."""
    lines = [f".subckt {name} {ports}"]
    seen = set()
    for entry, nodes in rows:
        label = f"{entry}_bar" if entry in seen else entry
        seen.add(entry)
        device = table[entry]
        lines.append(transistor(label, nodes, device.model, device.w, device.l))
    lines.append(f".ends {name}")
    return "\n".join(lines)


def subcircuits(sizes=None):
    """The clock buffer and the flip-flops with NMOS-pair and PMOS-pair output stages as SPICE text."""
    table = devices(sizes)
    master = {f"master_{name}": device for name, device in table["master"].items()}
    rows = tuple((f"master_{entry}", nodes) for entry, nodes in MASTER)
    return "\n\n".join([
        subcircuit("clock_buffer", "pin clock clock_bar vdd vss", CLOCK_BUFFER, table["clock_buffer"]),
        subcircuit("flop_n", "d clock clock_bar q q_bar vdd vss vswn", rows + SLAVE + OUTPUT_N,
                   master | table["slave_n"]),
        subcircuit("flop_p", "d clock clock_bar q q_bar vdd vss vswp", rows + SLAVE + OUTPUT_P,
                   master | table["slave_p"]),
    ]) + "\n"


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
    """The switch pair of a line as its gate load, with its tail and drains on sources of their own."""
    w, current = round(cells * switch.w, 4), cells * UNIT_CURRENT
    if kind == "nfet":
        lines = [
            transistor(f"{name}_out", f"out {name}_q {name}_common vss", switch.model, w, switch.l),
            transistor(f"{name}_dump", f"dump {name}_q_bar {name}_common vss", switch.model, w, switch.l),
            f"I{name} {name}_common vss {current:.4g}",
        ]
    else:
        # pmos cells are steered to OUT on a 0
        lines = [
            transistor(f"{name}_out", f"out {name}_q_bar {name}_common cell", switch.model, w, switch.l),
            transistor(f"{name}_dump", f"vss {name}_q {name}_common cell", switch.model, w, switch.l),
            f"I{name} cell {name}_common {current:.4g}",
        ]
    return lines + [f"C{name}_q {name}_q vss {GATE_WIRE:.4g}", f"C{name}_q_bar {name}_q_bar vss {GATE_WIRE:.4g}"]


def unit(corner, switch, pmos_switch, vswn, vswp, data, cells=None):
    """Testbench lines of one unit: supplies, clock buffer, and the 12 flip-flops with their loads and data."""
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
    ]
    for name, kind, weight in LINES:
        rail, variant, device = ("vswn", "flop_n", switch) if kind == "nfet" else ("vswp", "flop_p", pmos_switch)
        lines.append(f"V{name} {name}_d 0 {data[name]}")
        lines.append(f"X{name} {name}_d clock clock_bar {name}_q {name}_q_bar vdd vss {rail} {variant}")
        lines += load(name, kind, cells.get(name, weight), device)
    return lines


def edge(index):
    """Start of the rising clock edge of the given index at the pin."""
    return FIRST_EDGE + index * PERIOD


def path_deck(corner, switch, cells, vswn, vswp, pmos_switch=PMOS_SWITCH):
    """The clock-path testbench and the names of its figures.

    Every line takes the same data, so that all 12 flip-flops switch on the measured edges.
    Edge 0 sets the flip-flops to 0, edge 1 captures a rising and edge 2 a falling data bit.
    """
    check(corner, switch, pmos_switch, vswn, vswp)
    if isinstance(cells, bool) or not isinstance(cells, int) or cells < 1:
        raise LogicError(f"a line needs a whole number of cells, not {cells!r}")
    clock = f"PULSE(0 {{vdd}} {FIRST_EDGE:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})"
    data = f"PULSE(0 {{vdd}} {edge(0) + PERIOD / 2 + DATA_DELAY:g} {EDGE:g} {EDGE:g} {PERIOD - EDGE:g} {2 * PERIOD:g})"
    lines = [f"clock path of a unit at {corner.name}", spice.header(corner, options=OPTIONS), f"VPIN pin 0 {clock}"]
    lines += unit(corner, switch, pmos_switch, vswn, vswp, {name: data for name, _, _ in LINES}, {SEGMENT: cells})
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
    """The line levels of a counter that starts at first and counts by one per clock."""
    levels = {name: [] for name, _, _ in LINES}
    for code in range(first, first + count):
        for index in range(5):
            levels[f"bit{index}"].append((code >> index) & 1)
        for index in range(1, 8):
            levels[f"segment{index}"].append(int(code >> 5 >= index))
    return levels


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
