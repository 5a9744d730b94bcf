"""The static bench of ramp_gen: the current of each of its 48 lines at several levels of OUT, and the ramp they make.

Run by signoff as python3 -m ammonite_ramp.static in place of a deck, which runs the deck on the netlist that signoff
hands it and prints the figures of the ramp.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from ammonite_ramp import spice, transfer

DATA = "static.txt"
# one run takes about 90 s of one core, and the wait for a free core before it is not counted
TIMEOUT = 1800
# OUT is held at these shares of the span below the top of the ramp, with MARGIN added at both ends so that the
# levels of every corner fall between them. The line currents are straight in OUT within 0.01% of a line, so
# three levels are ample.
LEVELS = (0.0, 0.5, 1.0)
MARGIN = 0.02
# Each state lasts STATE seconds: the latch states change in its first nanosecond, like a clock edge, and OUT
# holds each level in turn and is read at the end of each hold, at these shares of the state. Odd states take
# the levels from the bottom up, so that a state begins at the level that the one before ended on. OUT comes
# from a voltage source whose corners are breakpoints, so that the simulator computes a point at every read and
# may take long steps between them. The states are a transient rather than a DC sweep, since the bias block's
# loops need gmin stepping at every point of a DC sweep, some seconds each.
STATE = 1e-6
STATE_CHANGE = 0.001
LEVEL_CHANGE = 0.05
READ = (0.4, 0.7, 0.99)
# A line whose current is of the other polarity by more than this share of its own nominal current is refused as
# out of order. A state out of order shows a whole line of the wrong sign, while a dead line with its source strap
# open carried up to 0.8 of one cell the other way at the bottom of the ramp, which is a measurement, not an order.
POLARITY_TOLERANCE = 0.1


class StaticError(ValueError):
    pass


def states():
    """Which line is on in each state, as (unit, line index) or None: all off, each line alone, all off again."""
    return [None] + [(unit, line) for unit in range(transfer.UNITS) for line in range(len(transfer.LINES))] + [None]


def line_names():
    """The instance names of the 12 flip-flops of a unit, in the order of transfer.LINES."""
    return ["bit0", "bit1", "bit2", "bit3", "bit4"] + [f"segment{index}" for index in range(1, 8)]


def pwl(points):
    """Breakpoints in units of one state, as the arguments of a B source's pwl of the state count."""
    return ", ".join(f"{x:g}, {y:g}" for x, y in points)


def forced(unit, line):
    """Breakpoints of a flip-flop's slave state over the run: 1 where its set node is at VDD, else 0.

    A PMOS line is on when its set node is low, an NMOS line when it is high. The last point closes the run, since
    a B source's pwl carries its last slope on past its last point.
    """
    pmos = transfer.LINES[line].polarity == "pmos"
    values = [int(state == (unit, line)) != pmos for state in states()]
    points = [(0, int(values[0]))]
    for index, value in enumerate(values[1:], 1):
        points += [(index, int(values[index - 1])), (index + STATE_CHANGE, int(value))]
    return points + [(len(values), int(values[-1]))]


def holds(state):
    """The indices of LEVELS in the order that a state holds them."""
    order = list(range(len(LEVELS)))
    return order if state % 2 == 0 else order[::-1]


def read_time(state, level):
    """When a level of a state is read, in units of one state."""
    return state + READ[holds(state).index(level)]


def out_levels():
    """Corners of OUT's share of the span below its top over the run, with a corner at every read."""
    points = [(0, LEVELS[holds(0)[0]])]
    for index in range(len(states())):
        order = holds(index)
        for position, level in enumerate(order):
            points.append((index + READ[position], LEVELS[level]))
            if position + 1 < len(order):
                points.append((index + READ[position] + LEVEL_CHANGE, LEVELS[order[position + 1]]))
    return points


def deck():
    """The static deck, with a B source on the set and set_bar nodes of every slave latch, as a function of time."""
    sources = []
    for unit in range(transfer.UNITS):
        for line, name in enumerate(line_names()):
            node = f"xdut.xunit{unit}.x{name}"
            sources.append(f"bset{unit}_{name} {node}.set 0 v = {{vdd}} * pwl(time * {1 / STATE:g}, "
                           f"{pwl(forced(unit, line))})")
            sources.append(f"bbar{unit}_{name} {node}.set_bar 0 v = {{vdd}} * (1 - pwl(time * {1 / STATE:g}, "
                           f"{pwl(forced(unit, line))}))")
    end = len(states())
    return f"""static bench of ramp_gen: the current of each line into OUT held at three levels of the ramp

.param vdd=1.5
.param vref=0.5
.param ramp_top={{0.714*vdd+0.006}}
.param span=0.495

vdd vdd 0 {{vdd}}
vref vref 0 {{vref}}

* the clock is held low, so that every slave latch holds what its set and set_bar nodes are forced to, and each
* state turns one line on; the data inputs stay at 0
vck ck 0 0
vdata data 0 0
xdut vdd 0 vref ck ck ck ck data data data data data data data data data data data data data data data data
+ data data data data data data data data data data data data data data data data out ramp_gen

* OUT held just above the top of the ramp, just below its bottom and at two levels between, in each state
vout out 0 pwl({" ".join(f"{x * STATE:.6g} {{ramp_top + {MARGIN:g} - {share:.6f} * (span + {2 * MARGIN:g})}}" for x, share in out_levels())})

{chr(10).join(sources)}

* Gear integration, since the trapezoidal rule rings by some uA in the current of the OUT source
.options klu method=gear

.control
set num_threads=1
tran {STATE / 10:g} {end * STATE:g}
wrdata {DATA} i(vout) v(out)
.endc
.end
"""


def read(path):
    """State count, port current and OUT of the deck's table, refused when missing, garbled, short or out of order."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise StaticError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise StaticError(f"{path} holds {data.shape[1]} columns or values that are not numbers")
    if np.any(np.diff(data[:, 0]) < 0) or not np.allclose(data[:, 0], data[:, 2]):
        raise StaticError(f"the times of {path} do not rise or its two columns differ")
    position = data[:, 0] / STATE
    if position[0] > 0 or position[-1] < len(states()) - 1 + max(READ):
        raise StaticError(f"{path} runs from state {position[0]:g} to {position[-1]:g}, not over all {len(states())} states")
    return position, data[:, 1], data[:, 3]


def sample(position, values, state, level):
    """The value read in a state at a level, interpolated between the run's time points."""
    return float(np.interp(read_time(state, level), position, values))


def measure(position, current, out):
    """Line currents (4, 12, levels) as magnitudes, the OUT levels they were read at, and V_TH and R_TH.

    A line's current is the port current with it alone on less the mean of the two states with all lines off,
    at the same level of OUT. The load divider's Thevenin source is the line through those two states. A current of
    the other polarity within POLARITY_TOLERANCE counts as no current, since the transfer takes magnitudes.
    """
    count = len(LEVELS)
    voltages = np.array([sample(position, out, 0, level) for level in range(count)])
    for state in range(len(states())):
        found = np.array([sample(position, out, state, level) for level in range(count)])
        if np.max(np.abs(found - voltages)) > 1e-6:
            raise StaticError(f"OUT in state {state} is not at the levels of the first state")
    base = np.array([[sample(position, current, state, level) for level in range(count)] for state in (0, len(states()) - 1)])
    off = base.mean(axis=0)

    # the port current is that leaving OUT into the bench's source, (V_TH - V) / R_TH with every line off
    slope, intercept = np.polyfit(voltages, off, 1)
    if slope >= 0:
        raise StaticError("the port current with every line off does not fall with OUT, so it gives no load divider")
    r_th, v_th = -1 / slope, intercept * (-1 / slope)

    lines = np.zeros((transfer.UNITS, len(transfer.LINES), count))
    for state, which in enumerate(states()):
        if which is None:
            continue
        unit, line = which
        lines[unit, line] = [sample(position, current, state, level) for level in range(count)] - off
    signs = np.where(transfer.PMOS, 1.0, -1.0)[np.newaxis, :, np.newaxis]
    magnitudes = lines * signs
    per_cell = np.median(magnitudes / transfer.CELLS[np.newaxis, :, np.newaxis])
    if not per_cell > 0:
        raise StaticError("the lines carry no current of their polarity")
    wrong = magnitudes < -POLARITY_TOLERANCE * per_cell * transfer.CELLS[np.newaxis, :, np.newaxis]
    if np.any(wrong):
        unit, line, level = np.argwhere(wrong)[0]
        raise StaticError(f"line {transfer.LINES[line].name} of unit {unit} carries current of the other polarity "
                          f"at level {level}, so the states are out of order")
    order = np.argsort(voltages)
    return np.clip(magnitudes[..., order], 0, None), voltages[order], v_th, r_th


def figures(position, current, out):
    """DNL, INL and span of the 1021 levels built from the measured line currents."""
    lines, voltages, v_th, r_th = measure(position, current, out)
    levels = transfer.levels_by_line(lines, voltages, v_th, r_th)
    dnl_value, dnl_index = transfer.worst(transfer.dnl(levels))
    inl_value, inl_index = transfer.worst(transfer.best_fit_inl(levels))
    return {"dnl_lsb": abs(dnl_value), "dnl_code": dnl_index + 1, "inl_lsb": abs(inl_value), "inl_code": inl_index,
            "span_v": abs(levels[0] - levels[-1]), "v_th_v": v_th, "r_th_ohm": r_th}


def levels(path):
    """The 1021 levels that the line currents of a table give, with the load divider's V_TH and R_TH."""
    lines, voltages, v_th, r_th = measure(*read(path))
    return transfer.levels_by_line(lines, voltages, v_th, r_th), v_th, r_th


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ammonite_ramp.static", description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"static: {error} is not set, so there is no netlist to run", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        spice.run_kept(spice.own_deck(deck(), header, netlist, Path.cwd()), folder, [DATA], TIMEOUT)
        found = figures(*read(folder / DATA))
    except (StaticError, transfer.TransferError, spice.SpiceError) as error:
        print(f"static: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
