"""Stand-in netlist of slice_n cells, timed with ngspice to plan the run time of the benches."""

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

from ammonite_ramp import sizing, spice

CELLS = 1000
GROUPS = 4
SUPPLY = 1.5
R_TOP = 1.12e3
R_BOT = 2.8e3
LOAD = 2e-12
STOP = 20e-9
STEP = 10e-12
FIRST_EDGE = 2e-9
EDGE_SPACING = 4e-9
EDGE_TIME = 100e-12
CORNER = "tt"

LOAD_FIGURES = {
    "load_s": "Netlist loading time",
    "expand_s": "Subckt and Param expansion time",
    "parse_s": "Netlist parsing time",
    "deck_lines": "Number of lines in the deck",
}
OP_FIGURES = {
    "op_s": "Total analysis time (seconds)",
    "op_elapsed_s": "elapsed time since last call (seconds)",
    "op_iterations": "Total iterations",
    "equations": "Circuit Equations",
}
TRAN_FIGURES = {
    "tran_s": "Transient analysis time",
    "tran_elapsed_s": "elapsed time since last call (seconds)",
    "tran_iterations": "Transient iterations",
    "tran_load_s": "Transient load time",
    "timepoints": "Transient timepoints",
    "rejected_timepoints": "Rejected timepoints",
    "elapsed_s": "Total elapsed time (seconds)",
}
VALUES = {
    "op_out_v": ("op", r"v\(out\)"),
    "op_tail_v": ("op", r"v\(tail1\)"),
    "tran_out_v": ("tran", r"out_final"),
}


class StandinError(RuntimeError):
    pass


def spice_number(value):
    return f"{value:.6g}"


def deck(cells=CELLS, models="sky130.lib.spice", step=STEP, klu=False):
    if cells < 1:
        raise StandinError(f"the stand-in needs at least one cell, not {cells}")
    if not 0 < step <= STOP / 100:
        raise StandinError(f"a step of {step} s does not fit a transient of {STOP} s")
    unit = sizing.devices()["unit_n"]
    switch = sizing.devices()["switch_n"]
    vswn = sizing.load()["rails"]["switch_n_v"][CORNER]
    groups = min(GROUPS, cells)

    def fet(name, drain, gate, source, device):
        return f"{name} {drain} {gate} {source} vss {device.model} W={device.w:g} L={device.l:g} nf=1"

    lines = [
        f"* stand-in of {cells} slice_n cells with their switch pairs",
        f".lib {models} {CORNER}",
        ".options reltol=1e-4" + (" klu" if klu else ""),
        "",
        f"VDD vdd 0 {SUPPLY:g}",
        "VSS vss 0 0",
        f"RTOP vdd out {spice_number(R_TOP)}",
        f"RBOT out vss {spice_number(R_BOT)}",
        f"CLOAD out vss {spice_number(LOAD)}",
        "",
        f"IBIAS vdd vbn {spice_number(sizing.unit_current())}",
        fet("XMBIAS", "vbn", "vbn", "vss", unit),
        "",
    ]

    # each group turns its cells from the dump to OUT on its own edge
    for group in range(groups):
        delay = spice_number(FIRST_EDGE + group * EDGE_SPACING)
        edge = spice_number(EDGE_TIME)
        lines.append(f"VSWOUT{group} swout{group} vss PULSE(0 {vswn:g} {delay} {edge} {edge} 1e-06 2e-06)")
        lines.append(f"VSWDUMP{group} swdump{group} vss PULSE({vswn:g} 0 {delay} {edge} {edge} 1e-06 2e-06)")
    lines.append("")

    for cell in range(1, cells + 1):
        group = (cell - 1) % groups
        lines.append(fet(f"XMUNIT{cell}", f"tail{cell}", "vbn", "vss", unit))
        lines.append(fet(f"XMOUT{cell}", "out", f"swout{group}", f"tail{cell}", switch))
        lines.append(fet(f"XMDUMP{cell}", "vdd", f"swdump{group}", f"tail{cell}", switch))

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "echo standin: load",
        "rusage all",
        "save v(out) v(tail1)",
        "op",
        "echo standin: op",
        "print v(out) v(tail1)",
        "rusage all",
        f"tran {spice_number(step)} {spice_number(STOP)}",
        "echo standin: tran",
        f"meas tran out_final find v(out) at={spice_number(STOP)}",
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def sections(text):
    found = {}
    for part in re.split(r"^standin: ", text, flags=re.MULTILINE)[1:]:
        name, _, body = part.partition("\n")
        found[name.strip()] = body
    return found


def figure(body, label, name):
    match = re.search(rf"^{re.escape(label)}\s*=\s*{spice.NUMBER}", body, re.MULTILINE)
    if not match:
        raise StandinError(f"ngspice output has no '{label}' for {name}")
    return float(match.group(1))


def parse(text):
    """The figures of one stand-in run from ngspice's output, refused when any is missing."""
    found = sections(text)
    for name in ("load", "op", "tran"):
        if name not in found:
            raise StandinError(f"ngspice output has no '{name}' section, the run did not reach it")

    figures = {}
    for section, table in (("load", LOAD_FIGURES), ("op", OP_FIGURES), ("tran", TRAN_FIGURES)):
        for name, label in table.items():
            figures[name] = figure(found[section], label, name)
    for name, (section, label) in VALUES.items():
        match = re.search(rf"^{label}\s*=\s*{spice.NUMBER}", found[section], re.MULTILINE)
        if not match:
            raise StandinError(f"ngspice output has no value of {label} for {name}")
        figures[name] = float(match.group(1))

    if figures["tran_iterations"] <= 0:
        raise StandinError("ngspice reports no transient iterations")
    figures["load_total_s"] = figures["load_s"] + figures["expand_s"] + figures["parse_s"]
    figures["ms_per_iteration"] = 1e3 * figures["tran_s"] / figures["tran_iterations"]
    figures["iterations_per_ns"] = figures["tran_iterations"] / (STOP * 1e9)
    return figures


def check_swing(figures, cells):
    """Refuses a run in which OUT did not step, since its timing would not be that of switching cells."""
    expected = cells * sizing.unit_current() * R_TOP * R_BOT / (R_TOP + R_BOT)
    swing = figures["op_out_v"] - figures["tran_out_v"]
    if swing < 0.5 * expected:
        raise StandinError(f"OUT moved {swing:.4g} V in the transient instead of about {expected:.4g} V")


def run(cells=CELLS, folder="build/runtime", step=STEP, klu=False):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stem = f"standin_{cells}_{spice_number(step)}" + ("_klu" if klu else "")
    netlist = folder / f"{stem}.spice"
    log = folder / f"{stem}.log"
    text = deck(cells, spice.library(), step, klu)
    netlist.write_text(text)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()

    # the run is bounded by its time points, which the step and the stop time fix
    try:
        result = subprocess.run(["ngspice", "-b", netlist.name], cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise StandinError("ngspice is not installed or not on PATH") from None
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(result.stdout + result.stderr)

    if result.returncode != 0:
        raise StandinError(f"ngspice failed with exit code {result.returncode}, see {log}")
    if re.search(r"^\s*Error", result.stdout + result.stderr, re.MULTILINE):
        raise StandinError(f"ngspice reported an error, see {log}")
    solver = "KLU" if klu else "SPARSE"
    if not re.search(rf"^Using {solver}", result.stdout, re.MULTILINE):
        raise StandinError(f"ngspice did not report {solver} as its solver, see {log}")

    figures = {"cells": cells, "devices": len(re.findall(r"^XM", text, re.MULTILINE))}
    figures.update(parse(result.stdout))
    check_swing(figures, cells)
    figures["wall_s"] = wall
    figures["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ammonite_ramp.standin", description=__doc__)
    parser.add_argument("--cells", type=int, default=CELLS, help="number of slice_n cells")
    parser.add_argument("--folder", default="build/runtime", help="folder for the deck and the ngspice log")
    parser.add_argument("--step", type=float, default=STEP, help="transient step in seconds, also its largest step")
    parser.add_argument("--klu", action="store_true", help="use KLU instead of ngspice's default solver, Sparse 1.3")
    arguments = parser.parse_args(argv)
    try:
        figures = run(arguments.cells, arguments.folder, arguments.step, arguments.klu)
    except StandinError as error:
        print(f"standin: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
