"""A transient of the whole ramp_gen, clocked on its four phases through codes 0 to 24 and 500 to 520, against the
levels that the static bench builds from the line currents of the same netlist and corner.

Run as python3 -m ammonite_ramp.crosscheck deck benches to rewrite the deck and its stimulus, and by signoff as
python3 -m ammonite_ramp.crosscheck run in place of a deck, which runs the static deck and this one on the netlist
that signoff hands it and prints the largest difference.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from ammonite_ramp import small_signal, spice, static, transfer

DECK = "crosscheck.sp"
VECTOR = "crosscheck.vec"
DATA = "crosscheck.txt"
CODES = tuple(range(0, 25)) + tuple(range(500, 521))
FIRST_EDGE = 400e-9
# Each code is held for HOLD, since one line turning on dips VSWN by about 2 mV for some hundred ns. The jump from
# code 24 to 500 turns on most of the cells at once and is held for JUMP, since OUT then creeps back by some LSB
# over the next microseconds while VSWN and VBN recover.
HOLD = 400e-9
JUMP = 5e-6
# OUT is read this long before the next edge
BEFORE = 2e-9
# The transient took about 20 minutes of one core at tt, since ngspice lowers trtol to 1 for the XSPICE stimulus, and is
# given up after this many seconds.
TRANSIENT_TIMEOUT = 3600


class CrosscheckError(ValueError):
    pass


def schedule(codes=CODES):
    """(edge time, total code) of each step after the first code, and the time at which each code is read."""
    edges, reads = [], []
    time = FIRST_EDGE
    for previous, code in zip(codes, codes[1:]):
        edges.append((time, code))
        hold = JUMP if code - previous > 1 else HOLD
        reads.append((time + hold - BEFORE, code))
        time += hold
    first_read = (FIRST_EDGE - BEFORE, codes[0])
    return edges, [first_read] + reads, time


def events(codes=CODES):
    """Rows of the d_source file: time, then CK0 to CK3 and the 32 data bits, D0[7] first.

    Each unit's data changes half a hold before its edge and its clock falls half a hold after it. A step of more
    than one code clocks every unit whose code changes on the same edge.
    """
    edges, _, _ = schedule(codes)
    start = [int(transfer.unit_code(codes[0], unit)) for unit in range(transfer.UNITS)]
    held = list(start)
    changes = []
    for time, code in edges:
        for unit in range(transfer.UNITS):
            value = int(transfer.unit_code(code, unit))
            if value != held[unit]:
                held[unit] = value
                changes += [(time - HOLD / 2, "d", unit, value), (time, "ck", unit, 1), (time + HOLD / 2, "ck", unit, 0)]
    # d_source takes strictly rising times, so changes at one time make one row
    clocks, data = [0] * transfer.UNITS, list(start)
    rows = [(0.0, list(clocks), list(data))]
    for time, kind, unit, value in sorted(changes):
        (clocks if kind == "ck" else data)[unit] = value
        if abs(time - rows[-1][0]) < 1e-15:
            rows.pop()
        rows.append((time, list(clocks), list(data)))
    return rows


def vector(codes=CODES):
    lines = ["* time, then CK0 to CK3 and D0[7] to D0[0] up to D3[0]; written by python3 -m ammonite_ramp.crosscheck"]
    for time, clocks, data in events(codes):
        bits = [f"{value}s" for value in clocks]
        for code in data:
            bits += [f"{code >> bit & 1}s" for bit in reversed(range(transfer.BITS))]
        lines.append(f"{time:.6e} " + " ".join(bits))
    return "\n".join(lines) + "\n"


def deck(codes=CODES):
    _, _, end = schedule(codes)
    digital = ["ck0_d", "ck1_d", "ck2_d", "ck3_d"] + [f"d{unit}_{bit}_d" for unit in range(transfer.UNITS)
                                                       for bit in reversed(range(transfer.BITS))]
    analog = [name.removesuffix("_d") for name in digital]
    ic_lines = "\n".join(small_signal.slaves_at_zero())
    return f"""transient of ramp_gen clocked on its four phases through codes {codes[0]} to 24 and 500 to {codes[-1]}
* written by python3 -m ammonite_ramp.crosscheck deck; run by python3 -m ammonite_ramp.crosscheck run

.param vdd=1.5

vdd vdd 0 {{vdd}}
vref vref 0 0.5
astimulus [{" ".join(digital)}] codes
.model codes d_source(input_file="$ROOT/benches/{VECTOR}")
abridge [{" ".join(digital)}] [{" ".join(analog)}] volts
.model volts dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=100p t_fall=100p)
{small_signal.generator()}
cload out 0 2p

* every slave latch is held at code 0 through the operating point and freed after
{ic_lines}

.options klu method=gear

.control
set num_threads=1
tran 10p {end:.6g} 0 1n
wrdata {DATA} v(out)
.endc
.end
"""


def levels_at_reads(path, codes=CODES):
    """OUT of the transient at each code's read, refused when the table is missing, garbled or short."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CrosscheckError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise CrosscheckError(f"{path} is not a rising table of time and OUT")
    _, reads, end = schedule(codes)
    if data[-1, 0] < reads[-1][0]:
        raise CrosscheckError(f"{path} ends at {data[-1, 0]:g} s, before the last read at {reads[-1][0]:g} s")
    return {code: float(np.interp(time, data[:, 0], data[:, 1])) for time, code in reads}


def compare(static_folder, crosscheck_folder, codes=CODES):
    """Each code's transient level against the behavioural level, in LSB of the behavioural ramp's slope."""
    levels, _, _ = static.levels(Path(static_folder) / static.DATA)
    lsb = abs(levels[0] - levels[-1]) / transfer.LAST_CODE
    found = levels_at_reads(Path(crosscheck_folder) / DATA, codes)
    return [(code, found[code], float(levels[code]), (found[code] - levels[code]) / lsb) for code in codes]


def run(folder, header, netlist, root):
    """Both decks in their own folders, and the rows of compare."""
    spice.run(spice.own_deck(static.deck(), header, netlist, root), folder / "static", [])
    spice.run(spice.own_deck(deck(), header, netlist, root), folder / "transient", [], timeout=TRANSIENT_TIMEOUT)
    return compare(folder / "static", folder / "transient")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ammonite_ramp.crosscheck", description=__doc__.splitlines()[0])
    parser.add_argument("task", choices=("deck", "run"))
    parser.add_argument("folder", nargs="?", help="where deck writes the deck and its stimulus")
    arguments = parser.parse_args(argv)
    if arguments.task == "deck":
        if not arguments.folder:
            print("crosscheck: deck needs a folder", file=sys.stderr)
            return 2
        folder = Path(arguments.folder)
        (folder / DECK).write_text(deck())
        (folder / VECTOR).write_text(vector())
        print(folder / DECK)
        return 0
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"crosscheck: {error} is not set, so there is no netlist to run", file=sys.stderr)
        return 2
    try:
        rows = run(Path(os.environ.get("SIGNOFF_DIR", ".")), header, netlist, Path.cwd())
    except (CrosscheckError, static.StaticError, transfer.TransferError, spice.SpiceError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    for code, transient, behavioural, difference in rows:
        print(f"code {code:4d}: transient {transient:.6f} V, behavioural {behavioural:.6f} V, {difference:+.3f} LSB")
    worst = max(rows, key=lambda row: abs(row[3]))
    print(f"difference_lsb = {abs(worst[3]):.4f}")
    print(f"difference_code = {worst[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
