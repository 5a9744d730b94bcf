"""Short ngspice runs of one unit cell with its switch, and of the kit's resistor, for the hand sizing."""

import re
from pathlib import Path

import numpy as np

from . import spice

POLARITIES = ("nfet", "pfet")
SWEEP_STEP = 0.01
NOISE_POINTS_PER_DECADE = 10
NOISE_START = 1e3
NOISE_STOP = 1e9
RESISTOR_MODEL = "sky130_fd_pr__res_high_po"


def fet(name, drain, gate, source, body, device):
    return f"X{name} {drain} {gate} {source} {body} {device.model} w={device.w:g} l={device.l:g} nf=1"


def _polarity(device):
    if device.kind not in POLARITIES:
        raise spice.SpiceError(f"a {device.kind!r} is neither of {POLARITIES}")
    return device.kind == "nfet"


def _cells(cell, switch, drain, current, vdd, cascode=None):
    """Reference diode, replica that sets the switch rail, and the cell under test with OUT on a source.

    The replica's drain is held at its target by a controlled source of high gain, which
    stands in for the buffered replica of the bias block. With cascode, (device, tail) of an NMOS cell, a cascode
    stands between each cell and its switch, a second source holds the replica cell's drain at drain through the
    cascodes' gate, and the rail holds the common node of the switch at tail.
    """
    if _polarity(cell) and cascode:
        device, tail = cascode
        return "\n".join([
            f"iref vdd bias {current:g}",
            fet("diode", "bias", "bias", "0", "0", cell),
            fet("replica", "replica", "bias", "0", "0", cell),
            fet("replicacascode", "replicatail", "cascode", "replica", "0", device),
            fet("replicaswitch", "vdd", "rail", "replicatail", "0", switch),
            f"vtarget target 0 {drain:g}",
            f"vtailtarget tailtarget 0 {tail:g}",
            "ecascode cascode 0 target replica 1000",
            "erail rail 0 tailtarget replicatail 1000",
            fet("cell", "drain", "bias", "0", "0", cell),
            fet("cascode", "tail", "cascode", "drain", "0", device),
            fet("switch", "out", "rail", "tail", "0", switch),
        ])
    if _polarity(cell):
        return "\n".join([
            f"iref vdd bias {current:g}",
            fet("diode", "bias", "bias", "0", "0", cell),
            fet("replica", "replica", "bias", "0", "0", cell),
            fet("replicaswitch", "vdd", "rail", "replica", "0", switch),
            f"vtarget target 0 {drain:g}",
            "erail rail 0 target replica 1000",
            fet("cell", "tail", "bias", "0", "0", cell),
            fet("switch", "out", "rail", "tail", "0", switch),
        ])
    if cascode:
        raise spice.SpiceError("only an NMOS cell takes a cascode")
    return "\n".join([
        f"iref bias 0 {current:g}",
        fet("diode", "bias", "bias", "vdd", "vdd", cell),
        fet("replica", "replica", "bias", "vdd", "vdd", cell),
        fet("replicaswitch", "0", "rail", "replica", "vdd", switch),
        f"vtarget target 0 {vdd - drain:g}",
        "erail rail 0 target replica 1000",
        fet("cell", "tail", "bias", "vdd", "vdd", cell),
        fet("switch", "out", "rail", "tail", "vdd", switch),
    ])


def operating(cell, switch, drain, current, corner, levels, folder, cascode=None):
    """The cell and its steered switch at each OUT level: current, rail, bias, saturation margins and impedance.

    levels maps a name to an OUT voltage. Figures are named by that name, such as i_bottom_a, zout_bottom_ohm,
    margin_cell_bottom_v (V_DS less V_DSsat of the cell) and margin_switch_bottom_v, and with cascode, (device,
    tail) of an NMOS cell, margin_cascode_bottom_v and the cascodes' gate cascode_v.
    """
    nmos = _polarity(cell)
    sign = 1 if nmos else -1
    drain_node = "drain" if cascode else "tail"
    cell_drain = f"{sign} * v({drain_node}) {'- 0' if nmos else f'+ {corner.vdd:g}'}"
    lines, names = [], ["rail_v", "bias_v", "gm_cell_s", "id_diode_a"] + (["cascode_v"] if cascode else [])
    for name, level in levels.items():
        if not re.fullmatch(r"[a-z]\w*", name):
            raise spice.SpiceError(f"level name {name!r} is not a plain word")
        lines += [
            f"alter vout dc = {level:g}",
            "op",
            f"let i_{name}_a = {-sign} * i(vout)",
            f"let margin_cell_{name}_v = {cell_drain} - abs(@m.xcell.m{cell.model}[vdsat])",
            f"let margin_switch_{name}_v = {sign} * (v(out) - v(tail)) - abs(@m.xswitch.m{switch.model}[vdsat])",
            f"let drain_cell_{name}_v = {cell_drain}",
            f"print i_{name}_a margin_cell_{name}_v margin_switch_{name}_v drain_cell_{name}_v",
        ]
        names += [f"i_{name}_a", f"margin_cell_{name}_v", f"margin_switch_{name}_v", f"drain_cell_{name}_v"]
        if cascode:
            lines += [f"let margin_cascode_{name}_v = v(tail) - v(drain) - abs(@m.xcascode.m{cascode[0].model}[vdsat])",
                      f"print margin_cascode_{name}_v"]
            names.append(f"margin_cascode_{name}_v")
        lines += ["ac lin 1 1 1", f"let zout_{name}_ohm = 1 / abs(i(vout))", f"print zout_{name}_ohm"]
        names.append(f"zout_{name}_ohm")
    first = next(iter(levels.values()))
    deck = f"""one unit cell with its switch
{spice.header(corner)}
vdd vdd 0 {corner.vdd:g}
{_cells(cell, switch, drain, current, corner.vdd, cascode)}
vout out 0 dc {first:g} ac 1
.control
op
let rail_v = v(rail)
let bias_v = v(bias)
let gm_cell_s = @m.xcell.m{cell.model}[gm]
let id_diode_a = abs(@m.xdiode.m{cell.model}[id])
print rail_v bias_v gm_cell_s id_diode_a
{"let cascode_v = v(cascode)" + chr(10) + "print cascode_v" if cascode else ""}
{chr(10).join(lines)}
.endc
.end
"""
    return spice.run(deck, folder, names)


def current_table(cell, switch, drain, current, corner, start, stop, folder, cascode=None):
    """The cell's current into OUT against the OUT voltage, from a DC sweep: (volts, amperes)."""
    nmos = _polarity(cell)
    if not start < stop:
        raise spice.SpiceError(f"the sweep from {start} V to {stop} V is empty")
    deck = f"""current of one unit cell against OUT
{spice.header(corner)}
vdd vdd 0 {corner.vdd:g}
{_cells(cell, switch, drain, current, corner.vdd, cascode)}
vout out 0 dc {start:g}
.control
dc vout {start:g} {stop + SWEEP_STEP / 2:g} {SWEEP_STEP:g}
let current = {'-' if nmos else ''}i(vout)
wrdata table.txt current
let points = length(current)
print points
.endc
.end
"""
    figures = spice.run(deck, folder, ["points"])
    table = _table(Path(folder) / "table.txt", 2)
    if len(table) != int(figures["points"]) or len(table) < 2:
        raise spice.SpiceError(f"the sweep in {folder} wrote {len(table)} points, not {int(figures['points'])}")
    return table[:, 0], table[:, 1]


def cell_noise(cell, switch, bias, rail, out, corner, folder, cascode=None):
    """Drain current noise of one steered cell with its switch into OUT held at out: (hertz, A^2/Hz).

    The bias and the rail come from ideal sources at their operating values, so that only the cell and its
    switch are counted. With cascode, (device, gate voltage), a cascode stands between them on an ideal gate too.
    """
    nmos = _polarity(cell)
    body = "0" if nmos else "vdd"
    if cascode:
        device, gate = cascode
        stack = "\n".join([f"vcascode cascode 0 {gate:g}", fet("cell", "drain", "bias", body, body, cell),
                           fet("cascode", "tail", "cascode", "drain", body, device)])
    else:
        stack = fet("cell", "tail", "bias", body, body, cell)
    deck = f"""noise of one unit cell with its switch
{spice.header(corner)}
vdd vdd 0 {corner.vdd:g}
vbias bias 0 {bias:g}
vrail rail 0 {rail:g}
{stack}
{fet("switch", "out", "rail", "tail", body, switch)}
vout out 0 dc {out:g} ac 1
hsense sense 0 vout 1
.control
noise v(sense) vout dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}
setplot noise1
wrdata spectrum.txt onoise_spectrum
let points = length(onoise_spectrum)
print points
.endc
.end
"""
    figures = spice.run(deck, folder, ["points"])
    table = _table(Path(folder) / "spectrum.txt", 2)
    if len(table) != int(figures["points"]):
        raise spice.SpiceError(f"the noise run in {folder} wrote {len(table)} points, not {int(figures['points'])}")
    return table[:, 0], table[:, 1] ** 2


def mismatch_currents(device, gate, drain, corner, count, seed, folder):
    """Drain currents of count instances of one device at one bias, each with its own draw of the kit's mismatch."""
    nmos = _polarity(device)
    rail = 0.0 if nmos else corner.vdd
    sign = 1 if nmos else -1
    instances = []
    for index in range(count):
        instances.append(fet(f"m{index}", f"d{index}", "g", "s", "s", device))
        instances.append(f"vd{index} d{index} 0 {rail + sign * drain:g}")
    prints = [f"let i{index} = abs(i(vd{index}))\nprint i{index}" for index in range(count)]
    deck = f"""mismatch of one device size
{spice.header(corner, seed=seed)}
vs s 0 {rail:g}
vg g 0 {rail + sign * gate:g}
{chr(10).join(instances)}
.control
op
{chr(10).join(prints)}
.endc
.end
"""
    figures = spice.run(deck, folder, [f"i{index}" for index in range(count)])
    return np.array([figures[f"i{index}"] for index in range(count)])


def resistance(w, l, corner, folder):
    """Resistance of one res_high_po of width w and length l in microns, from a 1 mV DC run."""
    deck = f"""one res_high_po
{spice.header(corner)}
vr r 0 1m
xr r 0 0 {RESISTOR_MODEL} w={w:g} l={l:g}
.control
op
let resistance_ohm = 1m / abs(i(vr))
print resistance_ohm
.endc
.end
"""
    return spice.run(deck, folder, ["resistance_ohm"])["resistance_ohm"]


def _table(path, columns):
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        table = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise spice.SpiceError(f"cannot read the table {path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise spice.SpiceError(f"the table {path} is not {columns} columns of numbers")
    return table


def bias_noise(cell_n, cell_p, reference_cells, resistor, reference_units, vref, filter_resistance,
               filter_capacitance, ota_resistance, corner, folder):
    """Noise voltage of VBN after its filter, from the reference resistor, the PMOS master and its copy,
    the NMOS diode and the filter resistor: (hertz, V^2/Hz), with the DC value of VBN.

    The regulating amplifier is a controlled source of high gain, and its input noise is the thermal noise
    of ota_resistance in series with VREF, so that the amplifier's own design is left to the bias block.
    The filter capacitor is ideal.
    """
    w, l = resistor
    count = int(reference_cells)
    if count < 1 or int(reference_units) < 1:
        raise spice.SpiceError("the reference needs at least one cell and one resistor unit")
    if min(filter_resistance, filter_capacitance, ota_resistance) <= 0:
        raise spice.SpiceError("the filter and the amplifier's noise resistance must be positive")
    lines = [f"vref vrefin 0 dc {vref:g} ac 1", f"rota vrefin vrefnoisy {ota_resistance:g}",
             "eamp gate 0 ref vrefnoisy 1000"]
    for index in range(count):
        lines.append(fet(f"master{index}", "ref", "gate", "vdd", "vdd", cell_p))
        lines.append(fet(f"copy{index}", "raw", "gate", "vdd", "vdd", cell_p))
        lines.append(fet(f"diode{index}", "raw", "raw", "0", "0", cell_n))
    nodes = ["ref"] + [f"r{index}" for index in range(1, int(reference_units))] + ["0"]
    for index, (top, bottom) in enumerate(zip(nodes, nodes[1:])):
        lines.append(f"xr{index} {top} {bottom} 0 {RESISTOR_MODEL} w={w:g} l={l:g}")
    lines += [f"rfilter raw vbn {filter_resistance:g}", f"cfilter vbn 0 {filter_capacitance:g}"]
    deck = f"""noise of the bias chain at VBN
{spice.header(corner)}
vdd vdd 0 {corner.vdd:g}
{chr(10).join(lines)}
.control
op
let vbn_v = v(vbn)
let reference_a = abs(i(vdd)) / 2
print vbn_v reference_a
noise v(vbn) vref dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}
setplot noise1
wrdata spectrum.txt onoise_spectrum
let points = length(onoise_spectrum)
print points
.endc
.end
"""
    figures = spice.run(deck, folder, ["vbn_v", "reference_a", "points"])
    table = _table(Path(folder) / "spectrum.txt", 2)
    if len(table) != int(figures["points"]):
        raise spice.SpiceError(f"the noise run in {folder} wrote {len(table)} points, not {int(figures['points'])}")
    return table[:, 0], table[:, 1] ** 2, figures
