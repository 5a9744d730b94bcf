"""Noise and supply rejection of ramp_gen at a code whose DC state is solved first with the latches forced.

Run by signoff as python3 -m ammonite_ramp.small_signal noise (or psrr) in place of a deck. A first run holds
every phase's code on D and forces every slave latch to it by a source, and writes every node voltage of that
operating point. A second run passes those voltages to the operating point as .nodeset, and fails unless OUT there
lies within OP_TOLERANCE of the first run's OUT, so that the analysis sees the code and not another state of the
latches (second review, case 1).
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from ammonite_ramp import bias, noise, spice, static, transfer

CODE = 510
VREF = 0.5
LOAD = 2e-12
# OUT's LSB for the tolerance, the plan's span over the 1020 steps
LSB = 0.495 / transfer.LAST_CODE
OP_TOLERANCE = 0.25
NOISE_BAND = noise.BAND
PSRR_BAND = (1e3, 100e6)
POINTS_PER_DECADE = 10
LINE_NAMES = static.line_names()


class SmallSignalError(RuntimeError):
    pass


def unit_codes(code=CODE):
    """The code of each unit at a total code, as the interleaving sets them."""
    return [int(transfer.unit_code(code, unit)) for unit in range(transfer.UNITS)]


def generator():
    """The instance of ramp_gen with its ports on the bench's nets."""
    data = " ".join(f"d{unit}_{bit}" for unit in range(transfer.UNITS) for bit in reversed(range(transfer.BITS)))
    return f"xdut vdd 0 vref ck0 ck1 ck2 ck3 {data} out ramp_gen"


def data_levels(code):
    """(input, level) of every D input at a total code of the ramp."""
    return [(f"d{unit}_{bit}", "{vdd}" if value >> bit & 1 else "0")
            for unit, value in enumerate(unit_codes(code)) for bit in range(transfer.BITS)]


def data_sources(code):
    return [f"v{name} {name} 0 {level}" for name, level in data_levels(code)]


def slave_levels(code):
    """(node, level) of the set and set_bar nodes of every slave latch at a total code of the ramp.

    A PMOS line is on when its set node is low, an NMOS line when it is high.
    """
    levels = []
    for unit, value in enumerate(unit_codes(code)):
        on = transfer.on_lines(np.array(value))
        for line, name in enumerate(LINE_NAMES):
            node = f"xdut.xunit{unit}.x{name}"
            high = bool(on[line]) != (transfer.LINES[line].polarity == "pmos")
            levels += [(f"{node}.set", "{vdd}" if high else "0"), (f"{node}.set_bar", "0" if high else "{vdd}")]
    return levels


def slaves_at(code):
    """.ic lines that hold every slave latch at a total code of the ramp through the operating point and free it after.

    .ic rather than .nodeset, since an operating point from .nodeset on the latches alone found the bias block in a
    state with VBP near 0 V and VSWP near VDD, which a transient leaves within 2 us.
    """
    nodes = [f"v({node})={level}" for node, level in slave_levels(code)]
    return [".ic " + " ".join(nodes[index:index + 8]) for index in range(0, len(nodes), 8)]


def slaves_at_zero():
    return slaves_at(0)


def state_file(code):
    return f"state{code}.raw"


def forcing(code):
    """(source, node, level) of the sources that hold D and every slave latch at a code."""
    data = [(f"v{name}", name, level) for name, level in data_levels(code)]
    return data + [(f"vforce{index}", node, level) for index, (node, level) in enumerate(slave_levels(code))]


def state_deck(header, netlist, codes=(CODE,), title=None):
    """The operating points of codes with CK low, D at each code and every slave latch forced to it by a source,
    each of which writes every node voltage to the ASCII raw file of state_file(code).

    The sources take the first code's levels, and the ones that differ are altered before each further operating
    point, so that the netlist is read once. A plain operating point with the latches forced takes some seconds.
    One with the latches held by .ic, as a transient's, falls back to gmin stepping and took about a minute (design
    review R13), and ngspice's .op does not hold .ic at all.
    """
    first, *others = codes
    first_levels = held = forcing(first)
    analyses = ["op", "set filetype=ascii", f"write {state_file(first)}"]
    for code in others:
        wanted = forcing(code)
        analyses += [f"alter {source} dc = {'vdd' if level == '{vdd}' else 0}"
                     for (source, _, level), (_, _, before) in zip(wanted, held) if level != before]
        analyses += ["op", f"write {state_file(code)}"]
        held = wanted
    lines = [title or f"DC state of ramp_gen at code {first}", f".include {header}", f".include {netlist}",
             ".csparam vdd={vdd}", "vdd vdd 0 {vdd}", f"vref vref 0 {VREF:g}", generator(), f"cload out 0 {LOAD:g}",
             *(f"vck{phase} ck{phase} 0 0" for phase in range(transfer.UNITS)),
             *(f"{source} {node} 0 {level}" for source, node, level in first_levels),
             ".options klu method=gear",
             ".control", "set num_threads=1", *analyses, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """The node voltages at the last point of an ASCII raw file, refused when it is missing or garbled."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SmallSignalError(f"cannot read {path}: {error}") from error
    match = re.search(r"^No\. Variables:\s*(\d+)\s*$.*?^No\. Points:\s*(\d+)\s*$.*?^Variables:\s*$(.*?)^Values:\s*$(.*)",
                      text, re.M | re.S)
    if not match:
        raise SmallSignalError(f"{path} is not an ASCII raw file")
    count, points = int(match[1]), int(match[2])
    variables = [line.split() for line in match[3].strip().split("\n")]
    if len(variables) != count or any(len(words) < 3 for words in variables):
        raise SmallSignalError(f"{path} lists {len(variables)} variables, not {count}")
    values = match[4].split()
    if points < 1 or len(values) != points * (count + 1):
        raise SmallSignalError(f"{path} holds {len(values)} values, not {points} points of {count}")
    last = values[-count:]
    try:
        numbers = [float(value.rstrip(",")) for value in last]
    except ValueError as error:
        raise SmallSignalError(f"{path} holds a value that is not a number: {error}") from error
    found = {}
    for (_, name, kind, *_), value in zip(variables, numbers):
        if kind == "voltage" and "#" not in name and name != "time":
            found[name.removeprefix("v(").removesuffix(")")] = value
    if "out" not in found:
        raise SmallSignalError(f"{path} holds no voltage of OUT")
    return found


def nodeset(voltages, keep=()):
    """.nodeset lines of every node voltage but the sources' own nodes and OUT, less any named in keep."""
    fixed = ({"vdd", "vref", "out", "0"} | {f"ck{phase}" for phase in range(transfer.UNITS)}) - set(keep)
    entries = [f"v({name})={value:.9g}" for name, value in sorted(voltages.items())
               if name not in fixed and not re.fullmatch(r"d\d_\d", name)]
    return [".nodeset " + " ".join(entries[index:index + 8]) for index in range(0, len(entries), 8)]


def analysis_deck(header, netlist, voltages, kind, code=CODE):
    """The operating point at the code with the transient's voltages as .nodeset, and the noise or the AC run."""
    clocks = [f"vck{phase} ck{phase} 0 {{vdd}}" for phase in range(transfer.UNITS)]
    supply = "vdd vdd 0 {vdd} ac 1"
    decades = POINTS_PER_DECADE
    if kind == "noise":
        low, high = NOISE_BAND
        analysis = [f"noise v(out) vdd dec {decades} {low:g} {high:g}", "setplot previous",
                    "wrdata noise.txt onoise_spectrum"]
    else:
        low, high = PSRR_BAND
        analysis = [f"ac dec {decades} {low:g} {high:g}", "wrdata psrr.txt vm(out)"]
    lines = [f"ramp_gen at code {code}, {kind}", f".include {header}", f".include {netlist}",
             supply, f"vref vref 0 {VREF:g}", *clocks, *data_sources(code), generator(),
             f"cload out 0 {LOAD:g}", *nodeset(voltages),
             ".control", "set num_threads=1", "op", "print v(out)", "let out_op = v(out)",
             "echo out_op_v = $&out_op", *analysis, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def integrated_noise(frequency, density):
    """RMS noise over the band from an output spectrum in V/sqrt(Hz)."""
    points = noise.grid(NOISE_BAND)
    squared = noise.on_grid(frequency, [value ** 2 for value in density], points)
    return math.sqrt(noise.integrate(points, squared))


def worst_rejection(frequency, magnitude):
    """The least rejection in dB over the band and the frequency where it lies."""
    inside = [(value, f) for f, value in zip(frequency, magnitude) if PSRR_BAND[0] * (1 - 1e-9) <= f <= PSRR_BAND[1] * (1 + 1e-9)]
    if len(inside) < 2:
        raise SmallSignalError("the AC run does not cover the band of the supply rejection")
    gain, where = max(inside)
    if not gain > 0:
        raise SmallSignalError("OUT shows no response to the supply")
    return -20 * math.log10(gain), where


def check_operating_point(out_op, out_state):
    """OUT at the operating point against the forced DC state's, in LSB, refused beyond OP_TOLERANCE."""
    error = (out_op - out_state) / LSB
    if not abs(error) <= OP_TOLERANCE:
        raise SmallSignalError(f"OUT at the operating point is {out_op:.6f} V, {error:+.3f} LSB from the forced "
                               f"state's {out_state:.6f} V at code {CODE}, so the analysis would not see the code")
    return error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ammonite_ramp.small_signal", description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=("noise", "psrr"))
    arguments = parser.parse_args(argv)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    except KeyError as error:
        print(f"small_signal: {error} is not set, so there is no netlist to run", file=sys.stderr)
        return 2
    try:
        spice.run_kept(state_deck(header, netlist), folder / "state", [state_file(CODE)])
        voltages = read_raw(folder / "state" / state_file(CODE))
        found = spice.run(analysis_deck(header, netlist, voltages, arguments.kind), folder / arguments.kind,
                          ["out_op_v"])
        error = check_operating_point(found["out_op_v"], voltages["out"])
        if arguments.kind == "noise":
            frequency, (density,) = bias.table(folder / "noise" / "noise.txt", 1)
            figures = {"vn_uv": integrated_noise(frequency, density) * 1e6}
        else:
            frequency, (magnitude,) = bias.table(folder / "psrr" / "psrr.txt", 1)
            rejection, where = worst_rejection(frequency, magnitude)
            figures = {"psrr_db": rejection, "psrr_worst_hz": where}
    except (SmallSignalError, bias.BiasError, spice.SpiceError, noise.NoiseError) as failure:
        print(f"small_signal: {failure}", file=sys.stderr)
        return 1
    figures.update({"out_v": voltages["out"], "op_error_lsb": error})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
