"""xschem schematics and symbols of the generator, its DAC unit, logic and bias block, written from the sizing table.

Run as python3 -m ammonite_ramp.schematic xschem to rewrite them.
"""

import argparse
import re
import sys
from pathlib import Path

from ammonite_ramp import bias, logic, sizing

HEADER = "v {xschem version=3.4.7 file_version=1.2}"
NOTE = "Written by python3 -m ammonite_ramp.schematic from the sizing table. Rerun it rather than editing this file."
KIT_SYMBOLS = {"nfet": "sky130_fd_pr/nfet_01v8_lvt.sym", "pfet": "sky130_fd_pr/pfet_01v8_lvt.sym"}
# drain, gate, source and body of the kit's symbols, with the direction in which each wire leaves
KIT_PINS = {
    "nfet": ((20, -30, 0, -1), (-20, 0, -1, 0), (20, 30, 0, 1), (20, 0, 1, 0)),
    "pfet": ((20, 30, 0, 1), (-20, 0, -1, 0), (20, -30, 0, -1), (20, 0, 1, 0)),
}
WIRE = 30
SPACING = 200
COLUMNS = 8
SYMBOL_PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\w+)")

# ports of the logic cells in the names of the schematics, in the order of logic.cells
PORT_NAMES = {"pin": "CK", "clock": "CLK", "clock_bar": "CLK_B", "vdd": "VDD", "vss": "VSS", "vswn": "VSWN",
              "vswp": "VSWP", "d": "D", "q": "Q", "q_bar": "Q_B", "b5": "B5", "b6": "B6", "b7": "B7",
              **{f"t{index}": f"T{index}" for index in range(1, 8)}}
OUTPUTS = {"clock_buffer": {"CLK", "CLK_B"}, "flop_n": {"Q", "Q_B"}, "flop_p": {"Q", "Q_B"},
           "decoder": {f"T{index}" for index in range(1, 8)}, "dac_unit": set(),
           "ota_reference": {"OUT"}, "buffer_vswn": {"OUT"}, "ota_vswp": {"OUT"}, "bias": {"VBN", "VBP", "VCN"},
           "ramp_gen": {"OUT"}}
SUPPLIES = {"VDD", "VSS", "VSWN", "VSWP", "OUT"}
RESISTOR_SYMBOL = "sky130_fd_pr/res_high_po.sym"
# plus, minus and body of the kit's resistor symbol, with the direction in which each wire leaves
RESISTOR_PINS = ((0, -30, 0, -1), (0, 30, 0, 1), (-20, 0, -1, 0))
UNIT_PORTS = ("VDD", "VSS", "VBN", "VBP", "VSWN", "VSWP", "VCN", "CK", "D[7:0]", "OUT")
GENERATOR_PORTS = ("VDD", "VSS", "VREF", "CK0", "CK1", "CK2", "CK3", "D0[7:0]", "D1[7:0]", "D2[7:0]", "D3[7:0]", "OUT")


class SchematicError(ValueError):
    pass


def direction(cell, port):
    if port in OUTPUTS[cell]:
        return "out"
    return "inout" if port in SUPPLIES else "in"


def transistor(name, device, nodes, x, y, multiplier=1):
    """A kit transistor with a short wire and a label on each of its four pins."""
    if len(nodes) != 4:
        raise SchematicError(f"{name}: a transistor needs drain, gate, source and body, not {nodes}")
    lines = [f"C {{{KIT_SYMBOLS[device.kind]}}} {x} {y} 0 0 {{name=M{name}",
             f"W={device.w:g}", f"L={device.l:g}", "nf=1", f"mult={multiplier}",
             "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"",
             "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\"",
             "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"",
             "sa=0 sb=0 sd=0",
             f"model={device.model.removeprefix('sky130_fd_pr__')}",
             "spiceprefix=X",
             "}"]
    for (dx, dy, ux, uy), net in zip(KIT_PINS[device.polarity], nodes):
        lines += wired(net, x + dx, y + dy, ux, uy)
    return lines


def resistor(name, size, nodes, x, y):
    """A kit res_high_po of width and length size, with a wire and a label on its plus, minus and body."""
    w, l = size
    lines = [f"C {{{RESISTOR_SYMBOL}}} {x} {y} 0 0 {{name=R{name}", f"W={w:g}", f"L={l:g}", "model=res_high_po",
             "spiceprefix=X", "mult=1", "}"]
    for (dx, dy, ux, uy), net in zip(RESISTOR_PINS, nodes):
        lines += wired(net, x + dx, y + dy, ux, uy)
    return lines


def wired(net, x, y, ux, uy):
    """A wire from a pin outwards and a label at its end, the label's text away from the pin."""
    end_x, end_y = x + ux * WIRE, y + uy * WIRE
    flip = 1 if ux > 0 else 0
    return [f"N {min(x, end_x)} {min(y, end_y)} {max(x, end_x)} {max(y, end_y)} {{lab={net}}}",
            f"C {{devices/lab_pin.sym}} {end_x} {end_y} 0 {flip} {{name=l_{label(net)}_{x}_{y} lab={net}}}"]


def label(net):
    return re.sub(r"\W", "_", net).strip("_").lower()


def ports_block(cell, ports):
    """The port pins of a schematic in a column at its left, in the order of the subcircuit."""
    symbols = {"in": "ipin", "out": "opin", "inout": "iopin"}
    lines = []
    for index, port in enumerate(ports):
        kind = direction(cell, port)
        flip = 1 if kind != "in" else 0
        lines.append(f"C {{devices/{symbols[kind]}.sym}} -200 {index * 30} 0 {flip} {{name=p{index + 1} lab={port}}}")
    return lines


def text(x, y, words):
    return f"T {{{words}}} {x} {y} 0 0 0.3 0.3 {{}}"


def logic_schematic(cell, sizes=None):
    """The schematic of one logic cell from the rows of ammonite_ramp.logic."""
    found = logic.cells(sizes)
    if cell not in found:
        raise SchematicError(f"{cell} is not a logic cell, only {', '.join(found)}")
    ports, rows = found[cell]
    names = {node: PORT_NAMES.get(node, node) for name, device, nodes in rows for node in nodes.split()}
    lines = [HEADER, "G {}", "K {}", "V {}", "S {}", "E {}", text(-200, -120, NOTE)]
    lines += ports_block(cell, [PORT_NAMES[port] for port in ports.split()])
    for index, (name, device, nodes) in enumerate(rows):
        x, y = (index % COLUMNS) * SPACING, (index // COLUMNS) * SPACING + 100
        lines += transistor(name, device, [names[node] for node in nodes.split()], x, y)
    return "\n".join(lines) + "\n"


def symbol(cell, ports):
    """A box with the inputs on its left and the other ports on its right, pins in the order given."""
    left = [port for port in ports if direction(cell, port) == "in"]
    right = [port for port in ports if direction(cell, port) != "in"]
    height = 20 * max(len(left), len(right)) + 20
    lines = [HEADER, "G {}", "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"', "}",
             "V {}", "S {}", "E {}",
             f"L 4 -80 0 80 0 {{}}", f"L 4 80 0 80 {height} {{}}", f"L 4 -80 {height} 80 {height} {{}}",
             f"L 4 -80 0 -80 {height} {{}}"]
    places = {}
    for side, column in ((left, -1), (right, 1)):
        for index, port in enumerate(side):
            places[port] = (column * 100, 20 + 20 * index)
    for port in ports:
        x, y = places[port]
        inner = x - 20 if x > 0 else x + 20
        lines.append(f"L 4 {min(x, inner)} {y} {max(x, inner)} {y} {{}}")
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={port} dir={direction(cell, port)}}}")
        anchor = f"{inner + 5} {y - 6}" if x < 0 else f"{inner - 5} {y - 6}"
        lines.append(f"T {{{port}}} {anchor} 0 {0 if x < 0 else 1} 0.2 0.2 {{}}")
    lines += [f"T {{@symname}} 0 {height / 2 - 10:g} 0 0 0.3 0.3 {{hcenter=true}}",
              "T {@name} 85 -20 0 0 0.25 0.25 {}"]
    return "\n".join(lines) + "\n"


def symbol_pins(path):
    """Pin name to (x, y, direction) of an xschem symbol, in the symbol's order, refused when it has none."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SchematicError(f"cannot read the symbol {path}: {error}") from error
    pins = {}
    for line in lines:
        match = SYMBOL_PIN.match(line)
        if match:
            x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
            pins[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        raise SchematicError(f"{path} has no pins")
    return pins


def instance(symbol_name, name, connections, x, y, folder):
    """An instance of one of the project's symbols with a wire and a label on each pin."""
    pins = symbol_pins(Path(folder) / symbol_name)
    if set(connections) != set(pins):
        raise SchematicError(f"{name}: {symbol_name} has pins {sorted(pins)}, not {sorted(connections)}")
    lines = [f"C {{{symbol_name}}} {x} {y} 0 0 {{name={name}}}"]
    for pin, (px, py) in pins.items():
        if px != 0:
            ux, uy = (1 if px > 0 else -1), 0
        else:
            ux, uy = 0, (1 if py > 0 else -1)
        lines += wired(connections[pin], int(x + px), int(y + py), ux, uy)
    return lines


def unit_schematic(folder, entries=None):
    """The 8-bit DAC unit: clock buffer, decoder, 12 flip-flops, a switch pair per line and its unit cells, with a
    cascode for each NMOS cell between the cells and the pair.

    entries are the [devices] of a sizing table, the committed table's by default.
    """
    devices = sizing.devices(entries)
    switch_n, switch_p, cascode_n = devices["switch_n"], devices["switch_p"], devices["cascode_n"]
    lines = [HEADER, "G {}", "K {}", "V {}", "S {}", "E {}", text(-200, -120, NOTE)]
    lines += ports_block("dac_unit", UNIT_PORTS)
    lines += instance("clock_buffer.sym", "xclock", {"CK": "CK", "CLK": "clock", "CLK_B": "clock_bar",
                                                     "VDD": "VDD", "VSS": "VSS"}, 200, 0, folder)
    decoded = {f"T{index}": f"segment{index}_d" for index in range(1, 8)}
    lines += instance("decoder.sym", "xdecoder", {"B5": "D[5]", "B6": "D[6]", "B7": "D[7]", "VDD": "VDD",
                                                 "VSS": "VSS", **decoded}, 600, 0, folder)
    for row, (line, kind, cells) in enumerate(logic.LINES):
        y = 400 + row * 300
        data = f"D[{line[3:]}]" if line.startswith("bit") else f"{line}_d"
        rail = "VSWN" if kind == "nfet" else "VSWP"
        flop = "flop_n" if kind == "nfet" else "flop_p"
        lines += instance(f"{flop}.sym", f"x{line}", {"D": data, "CLK": "clock", "CLK_B": "clock_bar",
                                                     "Q": f"{line}_q", "Q_B": f"{line}_q_bar", "VDD": "VDD",
                                                     "VSS": "VSS", rail: rail}, 200, y, folder)
        # one unit switch for each cell of the line, since the kit bins its models on the whole width
        pair = switch_n if kind == "nfet" else switch_p
        tail = f"{line}_tail"
        if kind == "nfet":
            out = [("OUT", f"{line}_q", tail, "VSS"), ("VDD", f"{line}_q_bar", tail, "VSS")]
        else:
            # pmos cells are steered to OUT when their bit is 0, which keeps the ramp falling
            out = [("OUT", f"{line}_q", tail, "VDD"), ("VSS", f"{line}_q_bar", tail, "VDD")]
        lines += transistor(f"{line}_out", pair, out[0], 600, y, cells)
        lines += transistor(f"{line}_dump", pair, out[1], 800, y, cells)
        drain = tail
        if kind == "nfet":
            drain = f"{line}_drain"
            lines += transistor(f"{line}_cascode", cascode_n, (tail, "VCN", drain, "VSS"), 1000, y, cells)
        cell = "unit_n" if kind == "nfet" else "unit_p"
        bias = {"unit_n": {"VBN": "VBN", "VSS": "VSS"}, "unit_p": {"VBP": "VBP", "VDD": "VDD"}}[cell]
        name = f"x{line}_cell[{cells - 1}:0]" if cells > 1 else f"x{line}_cell"
        lines += instance(f"{cell}.sym", name, {"D": drain, **bias}, 1300, y, folder)
    return "\n".join(lines) + "\n"


def amplifier_schematic(cell, sizes=None):
    """The schematic of one amplifier of the bias block from the rows of ammonite_ramp.bias."""
    ports, parts = bias.amplifier(cell, sizes)
    lines = [HEADER, "G {}", "K {}", "V {}", "S {}", "E {}", text(-200, -120, NOTE)]
    lines += ports_block(cell, [port.upper() for port in ports])
    for index, part in enumerate(parts):
        x, y = (index % COLUMNS) * SPACING, (index // COLUMNS) * SPACING + 100
        nets = [node.upper() if node in ports else node for node in part.nodes]
        lines += transistor(part.name, part.model, nets, x, y, part.count)
    return "\n".join(lines) + "\n"


def bias_schematic(folder, table=None):
    """The bias block from the sizing table: reference loop, diodes, filter and the two rail buffers."""
    ports = [port.lower() for port in bias.PORTS]
    lines = [HEADER, "G {}", "K {}", "V {}", "S {}", "E {}", text(-200, -120, NOTE)]
    lines += ports_block("bias", list(bias.PORTS))
    for index, part in enumerate(bias.block(table)):
        x, y = (index % COLUMNS) * SPACING * 2, (index // COLUMNS) * SPACING + 100
        nets = [node.upper() if node in ports else node for node in part.nodes]
        if part.kind == "fet":
            lines += transistor(part.name, part.model, nets, x, y, part.count)
        elif part.kind == "resistor":
            lines += resistor(part.name, part.model, nets, x, y)
        elif part.kind == "ota":
            symbol_ports = bias.AMPLIFIERS[part.model][1].split()
            lines += instance(f"{part.model}.sym", f"x{part.name}",
                              {port.upper(): net for port, net in zip(symbol_ports, nets)}, x, y, folder)
        else:
            pins = {"unit_n": ("D", "VBN", "VSS"), "unit_p": ("D", "VBP", "VDD")}[part.model]
            name = f"x{part.name}[{part.count - 1}:0]" if part.count > 1 else f"x{part.name}"
            lines += instance(f"{part.model}.sym", name, dict(zip(pins, nets)), x, y, folder)
    return "\n".join(lines) + "\n"


def generator_schematic(folder, table=None):
    """ramp_gen: the four DAC units on their own clocks and codes, the bias block and the load divider."""
    table = sizing.load() if table is None else table
    load = table["load"]
    unit = (load["resistor_w"], load["resistor_l"])
    lines = [HEADER, "G {}", "K {}", "V {}", "S {}", "E {}", text(-200, -120, NOTE)]
    lines += ports_block("ramp_gen", GENERATOR_PORTS)
    rails = {"VDD": "VDD", "VSS": "VSS", "VBN": "vbn", "VBP": "vbp", "VSWN": "vswn", "VSWP": "vswp", "VCN": "vcn"}
    lines += instance("bias.sym", "xbias", {**rails, "VREF": "VREF"}, 200, 0, folder)
    for index in range(4):
        lines += instance("dac_unit.sym", f"xunit{index}", {**rails, "CK": f"CK{index}", "D[7:0]": f"D{index}[7:0]",
                                                           "OUT": "OUT"}, 200 + 400 * index, 400, folder)

    # the load divider in whole units of the reference resistor, R_TOP from VDD and R_BOT to VSS
    for name, top, bottom, units in (("top", "VDD", "OUT", load["top_units"]),
                                     ("bottom", "OUT", "VSS", load["bottom_units"])):
        nodes = [top] + [f"{name}{index}" for index in range(1, units)] + [bottom]
        for index, (high, low) in enumerate(zip(nodes, nodes[1:])):
            lines += resistor(f"{name}_{index}", unit, [high, low, "VSS"], 200 + 200 * index,
                              800 + 200 * (name == "bottom"))
    return "\n".join(lines) + "\n"


def views(folder):
    """Every generated file by name, the symbols first, since the unit reads its instances' pins."""
    folder = Path(folder)
    found = {}
    for cell, (ports, _) in logic.cells().items():
        found[f"{cell}.sym"] = symbol(cell, [PORT_NAMES[port] for port in ports.split()])
        found[f"{cell}.sch"] = logic_schematic(cell)
    found["dac_unit.sym"] = symbol("dac_unit", list(UNIT_PORTS))
    for cell, (_, ports) in bias.AMPLIFIERS.items():
        found[f"{cell}.sym"] = symbol(cell, [port.upper() for port in ports.split()])
        found[f"{cell}.sch"] = amplifier_schematic(cell)
    found["bias.sym"] = symbol("bias", list(bias.PORTS))
    found["ramp_gen.sym"] = symbol("ramp_gen", list(GENERATOR_PORTS))
    return found


def write(folder):
    folder = Path(folder)
    found = views(folder)
    for name, text in found.items():
        (folder / name).write_text(text)
    (folder / "dac_unit.sch").write_text(unit_schematic(folder))
    (folder / "bias.sch").write_text(bias_schematic(folder))
    (folder / "ramp_gen.sch").write_text(generator_schematic(folder))
    return sorted(found) + ["dac_unit.sch", "bias.sch", "ramp_gen.sch"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="the xschem folder")
    arguments = parser.parse_args(argv)
    try:
        for name in write(arguments.folder):
            print(name)
    except SchematicError as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
