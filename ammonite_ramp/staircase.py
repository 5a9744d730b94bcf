"""The 200 MHz staircase of ramp_gen at transistor level: settling, carry DNL, supply current and glitch.

Run by signoff in place of a deck as python3 -m ammonite_ramp.staircase carry (the windows at each corner),
glitch (the four units stepping together on one clock edge against the interleaved output at the major carry), ramp
(the whole ramp, make ramp) or timestep (the bottom window against a run at a 10 ps step, make timestep).
Each run starts from the DC state of its first code, with every slave latch held at that code by .ic through the
operating point and that point's own DC state, solved first with the latches forced, given as .nodeset. It is
clocked through the CK pins by XSPICE phase clocks and counters.
"""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import sys
import threading
from pathlib import Path

import numpy as np

from ammonite_ramp import bias, small_signal, spice, static, transfer

STEP = 5e-9
PERIOD = transfer.UNITS * STEP
# the stated limits of D_k against the rising edge of CK_k (doc/ramp_gen.rst)
SETUP = 2.0e-9
HOLD = 0.5e-9
# XSPICE gate delays, taken off the counter's clock delay so that D changes exactly at the limit
GATE_DELAY = 1e-12
EDGE = 100e-12
FIRST_EDGE = 5e-9
LONGEST_STEP = 0.1e-9
# ngspice lowers trtol from 7 to 1 when a deck holds XSPICE models, which took 1.5 times the time; with trtol 7
# and the largest step of 0.1 ns a window agrees with one at 10 ps and trtol 1 (doc/ramp_gen.rst)
XTRTOL = 7
LOAD = 2e-12
BAND = 0.25
VREF = 0.5
FULL = 2**transfer.BITS - 1
RAW = "window.raw"
# ngspice notes these when Newton's method fails from the starting point, which the nodeset is there to prevent
STEPPING = re.compile(r"gmin stepping|source stepping", re.I)
# the largest distance of OUT at a window's operating point from the forced DC state of its first code, in LSB
STATE_AGREEMENT = 0.001
SAVED = ["v(out)", *(f"v(ck{unit})" for unit in range(transfer.UNITS)), "i(vdd)",
         "v(xdut.vswn)", "v(xdut.vswp)", "v(xdut.vbn)"]
# A window takes some minutes of one core, the whole ramp some hours.
WINDOW_TIMEOUT = 3600
RAMP_TIMEOUT = 6 * 3600
PARALLEL = 2


class StaircaseError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Window:
    """A run of the staircase: its first code, what each unit does on each slot's edge, and what is scored.

    Slot s >= 1 begins on the rising edge of unit (first + s) mod 4, and its action is "count", "reset" or
    "hold" for that unit's counter. Slot 0 is the DC state before the first edge. With together, the four clocks
    rise on the same edge once a period, as in a DAC that is not interleaved, and each slot's action is that of
    every counter.
    """

    name: str
    first: int
    actions: tuple
    timing: str
    scored: tuple
    frames: tuple = ()
    together: bool = False

    def unit(self, slot):
        """The unit whose clock begins the slot, unit 0 when the clocks rise together."""
        return 0 if self.together else (self.first + slot) % transfer.UNITS

    def units(self, slot):
        """The units whose counters take the slot's action."""
        return range(transfer.UNITS) if self.together else (self.unit(slot),)

    def unit_codes(self):
        """The four unit codes after each slot, from the counters' presets and actions."""
        codes = [tuple(int(transfer.unit_code(self.first, unit)) for unit in range(transfer.UNITS))]
        for slot, action in enumerate(self.actions, 1):
            held = list(codes[-1])
            for unit in self.units(slot):
                if action == "count":
                    held[unit] = (held[unit] + 1) % (FULL + 1)
                elif action == "reset":
                    held[unit] = 0
                elif action != "hold":
                    raise StaircaseError(f"window {self.name}: slot {slot} has the unknown action {action!r}")
            codes.append(tuple(held))
        return codes

    def codes(self):
        """The total code after each slot."""
        return [sum(units) for units in self.unit_codes()]


def ramp_window(name, first, last, timing):
    actions = ("count",) * (last - first)
    return Window(name, first, actions, timing, tuple(range(1, last - first + 1)))


def top_window(timing="setup", before=4, after=20):
    """Codes 1020 - before to 1020, the reset of the four units, the stated hold at code 0 and codes 1 to after.

    The frames of the supply current are the last four steps before the reset and the last four of the window.
    """
    hold = bias.RESET_HOLD
    actions = ("count",) * before + ("reset",) * (transfer.UNITS + hold) + ("count",) * after
    resumed = before + transfer.UNITS + hold
    scored = tuple(range(1, before + 1)) + tuple(range(resumed + 1, resumed + after + 1))
    frames = (("bottom", before - transfer.UNITS + 1), ("top", resumed + after - transfer.UNITS + 1))
    return Window("top", transfer.LAST_CODE - before, actions, timing, scored, frames)


# Each window keeps its carries and four steps after them, and starts four steps before them so that the residue
# of earlier steps is there. They are shorter than the plan's windows, to fit the CI time (doc/ramp_gen.rst).
WINDOWS = (
    top_window("setup"),
    ramp_window("major", 505, 516, "hold"),
    ramp_window("bottom", 889, 900, "setup"),
)


def lead(window):
    """Rising edges of each clock before its first change is captured: the counter's change reaches D two
    ns before the next edge at the setup limit, and half a ns after it at the hold limit."""
    if window.timing not in ("setup", "hold"):
        raise StaircaseError(f"window {window.name}: timing {window.timing!r} is neither setup nor hold")
    return 1 if window.timing == "setup" else 2


def edge_time(window, slot):
    """The nominal rising edge of CK_k that begins a slot, counted from the first rising edge of any clock."""
    if window.together:
        return FIRST_EDGE + (slot - 1 + lead(window)) * PERIOD
    return FIRST_EDGE + (slot - 1 + transfer.UNITS * lead(window)) * STEP


def update_time(window, slot):
    """The falling edge at which the counter of the slot's unit takes the state that the slot's edge captures."""
    return edge_time(window, slot) - PERIOD * lead(window) + PERIOD / 2


def end_time(window):
    """One step after the last edge, and a ns more for the edge's delay at the port."""
    return edge_time(window, len(window.actions)) + STEP + 1e-9


def check(window):
    """Refuse a window whose scored codes are not the interleaved codes that the static levels belong to."""
    units = window.unit_codes()
    for slot in window.scored:
        if not 1 <= slot <= len(window.actions):
            raise StaircaseError(f"window {window.name}: scored slot {slot} is not in the window")
        total = sum(units[slot])
        expected = tuple(int(transfer.unit_code(total, unit)) for unit in range(transfer.UNITS))
        if units[slot] != expected or window.actions[slot - 1] != "count":
            raise StaircaseError(f"window {window.name}: slot {slot} is not a step of the ramp into code {total}")
    for name, slot in window.frames:
        if slot < 1 or slot + transfer.UNITS - 1 > len(window.actions):
            raise StaircaseError(f"window {window.name}: frame {name} does not lie in the window")
    return units


def first_edge(window, unit):
    """The first rising edge of a unit's clock in the window, which captures the preset code."""
    if window.together:
        return edge_time(window, 1 - lead(window))
    slot = next(slot for slot in range(1 - transfer.UNITS * lead(window), 1) if window.unit(slot) == unit)
    return edge_time(window, slot)


def controls(window):
    """Rows of the d_source of the clock gates and counters: time, then run, enable and reset of units 0 to 3.

    Each clock is held low until half a step before its first edge, so that every master latch follows the preset
    code through the operating point. Each counter's enable and reset change 10 ns before the falling edge that
    reads them, half way from the one before.
    """
    initial, state = {}, {}
    changes = [(first_edge(window, unit) - STEP / 2, unit, "run", 1) for unit in range(transfer.UNITS)]
    for slot, action in enumerate(window.actions, 1):
        value = (int(action == "count"), int(action == "reset"))
        for unit in window.units(slot):
            if unit not in state:
                initial[unit] = state[unit] = value
            elif state[unit] != value:
                changes.append((update_time(window, slot) - PERIOD / 2, unit, "counter", value))
                state[unit] = value
    current = [[0, *initial.get(unit, (0, 0))] for unit in range(transfer.UNITS)]
    rows = [(0.0, [list(values) for values in current])]
    for time, unit, kind, value in sorted(changes):
        if kind == "run":
            current[unit][0] = value
        else:
            current[unit][1:] = value
        if abs(time - rows[-1][0]) < 1e-15:
            rows.pop()
        rows.append((time, [list(values) for values in current]))
    return rows


def control_file(window):
    lines = ["* time, then run, enable and reset of units 0 to 3; written by python3 -m ammonite_ramp.staircase"]
    for time, values in controls(window):
        lines.append(f"{time:.6e} " + " ".join(f"{bit}s" for unit in values for bit in unit))
    return "\n".join(lines) + "\n"


def phase(window, unit):
    """init_phase of a d_osc whose first rising edge is the unit's first edge in the window.

    d_osc rises at 180 degrees of its phase, so a first rise at t needs an initial phase of 180 - 360 t / period.
    """
    first = first_edge(window, unit)
    if not STEP / 2 < first <= PERIOD:
        raise StaircaseError(f"window {window.name}: unit {unit} first rises at {first:g} s, not within a period")
    return (180 - 360 * first / PERIOD) % 360


def counter(unit, preset):
    """An 8-bit synchronous counter with enable and synchronous reset, clocked on the falling edge of CK_k."""
    lines = [f"ainvert{unit} clock{unit}_d clock{unit}_bar gate",
             f"areset_bar{unit} reset{unit}_d reset{unit}_bar gate"]
    toggle = f"enable{unit}_d"
    for bit in range(transfer.BITS):
        q = f"q{unit}_{bit}"
        lines += [f"axor{unit}_{bit} [{q} {toggle}] flip{unit}_{bit} xor",
                  f"anext{unit}_{bit} [flip{unit}_{bit} reset{unit}_bar] next{unit}_{bit} and",
                  f"aflop{unit}_{bit} next{unit}_{bit} clock{unit}_bar null null {q} {q}_bar "
                  f"flop{preset >> bit & 1}"]
        if bit + 1 < transfer.BITS:
            lines.append(f"acarry{unit}_{bit} [{q} {toggle}] carry{unit}_{bit} and")
            toggle = f"carry{unit}_{bit}"
    return lines


def stimulus(window, controls_path):
    """The XSPICE phase clocks and counters of a window, and the bridges onto CK0 to CK3 and D0 to D3."""
    check(window)
    delay = (PERIOD / 2 - SETUP if window.timing == "setup" else PERIOD / 2 + HOLD) - 2 * GATE_DELAY
    presets = [int(transfer.unit_code(window.first, unit)) for unit in range(transfer.UNITS)]
    clocks = []
    for unit in range(transfer.UNITS):
        clocks += [f"aclock{unit} control free{unit}_d clock{unit}",
                   f"agate{unit} [free{unit}_d run{unit}_d] clock{unit}_d and",
                   f".model clock{unit} d_osc(cntl_array=[0 2] freq_array=[{1 / PERIOD:g} {1 / PERIOD:g}] "
                   f"duty_cycle=0.5 init_phase={phase(window, unit):.6g} rise_delay={GATE_DELAY:g} "
                   f"fall_delay={GATE_DELAY:g})"]
    counters = [line for unit in range(transfer.UNITS) for line in counter(unit, presets[unit])]
    inputs = " ".join(f"run{unit}_d enable{unit}_d reset{unit}_d" for unit in range(transfer.UNITS))
    digital = [f"clock{unit}_d" for unit in range(transfer.UNITS)]
    digital += [f"q{unit}_{bit}" for unit in range(transfer.UNITS) for bit in reversed(range(transfer.BITS))]
    analog = [f"ck{unit}" for unit in range(transfer.UNITS)]
    analog += [f"d{unit}_{bit}" for unit in range(transfer.UNITS) for bit in reversed(range(transfer.BITS))]
    return ["* phase clocks, each held low until its first edge", "vcontrol control 0 1", *clocks,
            "", "* counters on the falling edge of CK_k, preset to the window's first code",
            f"acontrols [{inputs}] controls", f".model controls d_source(input_file=\"{controls_path}\")",
            *counters,
            f".model gate d_inverter(rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})",
            f".model xor d_xor(rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})",
            f".model and d_and(rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})",
            *(f".model flop{value} d_dff(clk_delay={delay:.6g} ic={value} rise_delay={GATE_DELAY:g} "
              f"fall_delay={GATE_DELAY:g})" for value in (0, 1)),
            f"abridge [{' '.join(digital)}] [{' '.join(analog)}] volts",
            f".model volts dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={EDGE:g} t_fall={EDGE:g})"]


def state_deck(windows, header, netlist):
    """The DC states of the windows' first codes with every slave latch, CK and D forced, as ASCII raw files."""
    codes = list(dict.fromkeys(window.first for window in windows))
    names = ", ".join(window.name for window in windows)
    return small_signal.state_deck(header, netlist, codes, f"DC states of ramp_gen at the first codes of windows {names}")


def solve_states(windows, folder, header, netlist, timeout=WINDOW_TIMEOUT):
    """{first code: node voltages} of the forced DC states of the windows, solved in one ngspice run."""
    place = Path(folder) / "states"
    spice.run(state_deck(windows, header, netlist), place, [], timeout)
    return {window.first: small_signal.read_raw(place / small_signal.state_file(window.first)) for window in windows}


def deck(window, header, netlist, controls_path, longest=LONGEST_STEP, xtrtol=XTRTOL, nodeset=()):
    """The transient of one window, which writes the vectors that the measures read to a raw file.

    nodeset holds the .nodeset lines of the DC state of the window's first code, from which the operating point
    starts.
    """
    codes = window.codes()
    lines = [f"staircase window {window.name} of ramp_gen, codes {codes[0]} to {codes[-1]}, D at the {window.timing} limit",
             f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", f"vref vref 0 {VREF:g}", small_signal.generator(), f"cload out 0 {LOAD:g}", "",
             *stimulus(window, controls_path),
             "", "* every slave latch held at the first code through the operating point and freed after",
             *small_signal.slaves_at(codes[0]), *nodeset,
             f".options klu method=gear xtrtol={xtrtol}",
             ".control", "set num_threads=1", "save " + " ".join(SAVED),
             f"tran 10p {end_time(window):.6g} 0 {longest:g}", f"write {RAW}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """The saved vectors of a window's raw file by name, refused when missing, garbled or short."""
    from spicelib import RawRead

    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        names = {name.lower(): name for name in raw.get_trace_names()}
        if "time" not in names:
            raise StaircaseError(f"{path} holds no time")
        time = np.abs(np.asarray(raw.get_trace(names["time"]).get_wave(), dtype=float))
        vectors = {}
        for wanted in SAVED:
            key = wanted.lower()
            if key not in names and key.startswith("i("):
                key = key[2:-1] + "#branch"
            if key not in names:
                raise StaircaseError(f"{path} holds no vector {wanted}")
            vectors[wanted] = np.asarray(raw.get_trace(names[key]).get_wave(), dtype=float)
    except StaircaseError:
        raise
    except Exception as error:
        raise StaircaseError(f"cannot read {path}: {error}") from error
    if len(time) < 2 or np.any(np.diff(time) < 0) or not np.all(np.isfinite(time)):
        raise StaircaseError(f"the time of {path} does not rise")
    for name, values in vectors.items():
        if len(values) != len(time) or not np.all(np.isfinite(values)):
            raise StaircaseError(f"{path}: {name} has {len(values)} points or values that are not numbers")
    return time, vectors


def rising(time, values, level):
    """The times at which values cross level upwards, interpolated between points."""
    below = values < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def port_edges(window, time, vectors):
    """The rising edge of each slot's own CK_k at the port, its half-swing crossing nearest the nominal time."""
    found = []
    for slot in range(1, len(window.actions) + 1):
        clock = vectors[f"v(ck{window.unit(slot)})"]
        crossings = rising(time, clock, (clock.max() + clock.min()) / 2)
        nominal = edge_time(window, slot)
        near = crossings[np.abs(crossings - nominal) < STEP / 2]
        if len(near) != 1:
            raise StaircaseError(f"window {window.name}: CK{window.unit(slot)} has {len(near)} rising edges near "
                                 f"{nominal * 1e9:.2f} ns, where slot {slot} begins")
        found.append(float(near[0]))
    return found


def settle_time(time, out, start, end, level, lsb, tau):
    """Time from start until OUT stays within BAND LSB of level up to end, in s.

    A step still outside the band at end is given the slot's length plus the time that the output pole tau
    would take to bring its error into the band, so that the figure exceeds the slot and grows with the error.
    """
    inside = (time > start) & (time < end)
    times = np.concatenate([[start], time[inside], [end]])
    errors = (np.interp(times, time, out) - level) / lsb
    if abs(errors[-1]) > BAND:
        return end - start + tau * math.log(abs(errors[-1]) / BAND)
    outside = np.nonzero(np.abs(errors) > BAND)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    before, after = abs(errors[last]), abs(errors[last + 1])
    share = (before - BAND) / (before - after)
    return times[last] + share * (times[last + 1] - times[last]) - start


@dataclasses.dataclass(frozen=True)
class Step:
    window: str
    slot: int
    code: int
    settle: float
    error: float
    dnl: float


def average(time, values, start, end):
    """The mean of values from start to end, by the trapezoidal rule on the run's points."""
    if not time[0] <= start < end <= time[-1]:
        raise StaircaseError(f"the run from {time[0]:g} to {time[-1]:g} s does not hold {start:g} to {end:g} s")
    inside = (time > start) & (time < end)
    times = np.concatenate([[start], time[inside], [end]])
    samples = np.interp(times, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(times)) / (end - start))


def supply_currents(window, time, vectors):
    """The mean current from VDD over each 20 ns frame of the window, from the edge of its first slot, in A."""
    edges = port_edges(window, time, vectors)
    found = {}
    for name, slot in window.frames:
        start = edges[slot - 1]
        found[name] = -average(time, vectors["i(vdd)"], start, start + PERIOD)
    return found


def glitch(time, out, start, end):
    """The area of OUT outside the band between its levels at start and end, in V s."""
    inside = (time > start) & (time < end)
    times = np.concatenate([[start], time[inside], [end]])
    values = np.interp(times, time, out)
    low, high = sorted((values[0], values[-1]))
    beyond = np.clip(values - high, 0, None) + np.clip(low - values, 0, None)
    return float(np.sum((beyond[1:] + beyond[:-1]) / 2 * np.diff(times)))


def slot_ends(window, time, vectors):
    """The port edge that begins each slot, the time each slot ends and OUT there, slot 0 ending on the first edge."""
    edges = port_edges(window, time, vectors)
    ends = edges[1:] + [edges[-1] + STEP]
    out = vectors["v(out)"]
    return edges, ends, [float(np.interp(time_, time, out)) for time_ in [edges[0]] + ends]


def steps(window, time, vectors, levels, lsb, tau):
    """Each scored step with its settling time, its error at the end of its slot and its DNL, in s and LSB.

    The end of a slot is the next slot's edge at the port, or one step after the last edge. The DNL compares the
    ends of a step's slot and of the slot before.
    """
    codes = window.codes()
    edges, ends, at_end = slot_ends(window, time, vectors)
    found = []
    for slot in window.scored:
        code = codes[slot]
        settle = settle_time(time, vectors["v(out)"], edges[slot - 1], ends[slot - 1], levels[code], lsb, tau)
        error = (at_end[slot] - levels[code]) / lsb
        dnl = (at_end[slot - 1] - at_end[slot]) / lsb - 1
        found.append(Step(window.name, slot, code, settle, error, dnl))
    return found


def static_lsb(levels):
    """The LSB of the static levels, the magnitude of their best-fit slope."""
    _, slope, _ = transfer.best_fit(levels)
    return abs(float(np.ravel(slope)[0]))


def workers(jobs):
    """At most two ngspice runs at once. signoff runs several benches side by side and each run of the generator
    holds about 1.2 GB, and four runs for each of eight benches ran the machine out of memory."""
    return max(1, min(len(jobs), len(os.sched_getaffinity(0)), PARALLEL))


def run_window(window, folder, header, netlist, state, timeout=WINDOW_TIMEOUT, **settings):
    """Run a window from the forced DC state of its first code, and return the window's time, vectors and state
    error.

    Fails when the window's operating point fell back to gmin or source stepping, or when OUT there lies further
    than STATE_AGREEMENT from the state's.
    """
    place = Path(folder) / window.name
    place.mkdir(parents=True, exist_ok=True)
    controls = place / "controls.vec"
    controls.write_text(control_file(window))
    lines = small_signal.nodeset(state, keep=("out",))
    spice.run(deck(window, header, netlist, controls.resolve(), nodeset=lines, **settings), place, [], timeout)
    started(window, place / "run.out")
    time, vectors = read_raw(place / RAW)
    return time, vectors, state_error(window, state, vectors)


def started(window, log):
    """Refuse a window whose ngspice log is missing or notes that its operating point fell back to stepping."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise StaircaseError(f"window {window.name}: cannot read its log: {error}") from error
    if found := STEPPING.search(text):
        raise StaircaseError(f"window {window.name}: the operating point fell back to {found[0]}, so it did not "
                             f"start from the DC state of code {window.first}")


def state_error(window, state, vectors):
    """OUT at the window's operating point less OUT of the forced DC state, in LSB of the plan, refused beyond
    STATE_AGREEMENT."""
    error = (vectors["v(out)"][0] - state["out"]) / small_signal.LSB
    if not abs(error) <= STATE_AGREEMENT:
        raise StaircaseError(f"window {window.name}: OUT at the operating point lies {error:+.4f} LSB from the DC "
                             f"state of code {window.first}, beyond {STATE_AGREEMENT} LSB")
    return error


def in_parallel(tasks):
    """Each task on its own thread, at most workers() at once, in the order given, and what each returns."""
    with concurrent.futures.ThreadPoolExecutor(workers(tasks)) as pool:
        futures = [pool.submit(task) for task in tasks]
    return [future.result() for future in futures]


def simulate(folder, header, netlist, root, windows, timeout=WINDOW_TIMEOUT, with_static=True, settings=None):
    """The static deck and each window on their own ngspice processes, one thread each, and what they give.

    Returns the static levels with their LSB and the output pole R_TH C, or None without the static deck,
    {window name: (time, vectors)} and the largest state error of the windows in LSB. settings gives a window's
    own deck settings by name. The forced DC states of all windows are solved in one run before the first window,
    and the static deck runs second, so that the longest window, first in the list, runs beside it and the rest.
    """
    folder, settings = Path(folder), settings or {}
    solved, lock = [], threading.Lock()

    # The first window's task solves the states of all, while the static deck runs beside it. A failure is kept,
    # so that the other windows fail with it rather than run the states again.
    def state(window):
        with lock:
            if not solved:
                try:
                    solved.append(solve_states(windows, folder, header, netlist, timeout))
                except (spice.SpiceError, small_signal.SmallSignalError) as error:
                    solved.append(error)
        if isinstance(solved[0], Exception):
            raise solved[0]
        return solved[0][window.first]

    tasks = [lambda window=window: run_window(window, folder, header, netlist, state(window), timeout,
                                              **settings.get(window.name, {}))
             for window in windows]
    if with_static:
        deck_text = spice.own_deck(static.deck(), header, netlist, root)
        tasks.insert(1, lambda: spice.run_kept(deck_text, folder / "static", [static.DATA], timeout))
    done = in_parallel(tasks)
    if with_static:
        done.pop(1)
    found = {window.name: (time, vectors) for window, (time, vectors, _) in zip(windows, done)}
    agreement = max((error for *_, error in done), key=abs)
    if not with_static:
        return None, found, agreement
    levels, _, r_th = static.levels(folder / "static" / static.DATA)
    return (levels, static_lsb(levels), r_th * LOAD), found, agreement


def write_steps(path, found):
    lines = ["# window slot code settle_ns end_error_lsb dnl_lsb, written by python3 -m ammonite_ramp.staircase"]
    lines += [f"{step.window} {step.slot} {step.code} {step.settle * 1e9:.4f} {step.error:+.4f} {step.dnl:+.4f}"
              for step in found]
    Path(path).write_text("\n".join(lines) + "\n")


def carry(folder, header, netlist, root, windows=WINDOWS):
    """The figures of the carry bench over the windows."""
    for window in windows:
        check(window)
    (levels, lsb, tau), runs, agreement = simulate(folder, header, netlist, root, windows)
    found, supply = [], {}
    for window in windows:
        time, vectors = runs[window.name]
        found += steps(window, time, vectors, levels, lsb, tau)
        supply.update(supply_currents(window, time, vectors))
    if not found or len(supply) < 2:
        raise StaircaseError("the windows hold no scored step or fewer than two supply frames")
    write_steps(Path(folder) / "steps.txt", found)
    slowest = max(found, key=lambda step: step.settle)
    widest = max(found, key=lambda step: abs(step.dnl))
    furthest = max(found, key=lambda step: abs(step.error))
    figures = {"t_settle_ns": slowest.settle * 1e9, "settle_code": slowest.code,
               "dnl_lsb": abs(widest.dnl), "dnl_code": widest.code,
               "end_error_lsb": abs(furthest.error), "end_error_code": furthest.code,
               "idd_ma": max(supply.values()) * 1e3, "lsb_uv": lsb * 1e6, "state_error_lsb": agreement}
    figures.update({f"idd_{name}_ma": value * 1e3 for name, value in supply.items()})
    return found, figures


GLITCH_FIRST = 508
GLITCH_CODES = (509, 510, 511, 512)


def glitch_windows():
    """The four units stepping from 127 to 128 together on one edge of clocks that rise together and holding a
    period after, and the four units through the same carries in turn, codes 509 to 512 (design review R14)."""
    together = Window("together", GLITCH_FIRST, ("count", "hold"), "setup", (), together=True)
    interleaved = ramp_window("interleaved", GLITCH_FIRST - 4, GLITCH_CODES[-1] + 1, "setup")
    return together, interleaved


def glitch_ratio(together, interleaved, runs):
    """The glitch of the four units stepping together over the largest glitch of an interleaved carry, and both
    in V s. The step together is measured over its whole clock period, each interleaved step over its slot."""
    time, vectors = runs[together.name]
    edges, ends, _ = slot_ends(together, time, vectors)
    combined = glitch(time, vectors["v(out)"], edges[0], ends[0])
    time, vectors = runs[interleaved.name]
    edges, ends, _ = slot_ends(interleaved, time, vectors)
    codes = interleaved.codes()
    each = [glitch(time, vectors["v(out)"], edges[slot - 1], ends[slot - 1])
            for slot in range(1, len(codes)) if codes[slot] in GLITCH_CODES]
    if len(each) != len(GLITCH_CODES):
        raise StaircaseError("the interleaved run does not hold every step of the major carry")
    if not max(each) > 0:
        raise StaircaseError("the interleaved output shows no glitch at the major carry, so the ratio is undefined")
    return combined / max(each), combined, max(each)


def ramp_figures(levels, lsb, found, at_end):
    """Dynamic DNL and INL from the slot-end levels of the whole ramp, against the static figures."""
    dynamic = np.array(at_end)
    figures = {}
    for name, values in (("dynamic", dynamic), ("static", levels)):
        dnl, dnl_index = transfer.worst(transfer.dnl(values))
        inl, inl_index = transfer.worst(transfer.best_fit_inl(values))
        figures.update({f"{name}_dnl_lsb": abs(dnl), f"{name}_dnl_code": dnl_index + 1,
                        f"{name}_inl_lsb": abs(inl), f"{name}_inl_code": inl_index})
    figures["dnl_difference_lsb"] = figures["dynamic_dnl_lsb"] - figures["static_dnl_lsb"]
    figures["inl_difference_lsb"] = figures["dynamic_inl_lsb"] - figures["static_inl_lsb"]
    slowest = max(found, key=lambda step: step.settle)
    figures.update({"t_settle_ns": slowest.settle * 1e9, "settle_code": slowest.code,
                    "steps_outside": sum(abs(step.error) > BAND for step in found)})
    return figures


# the reference of the time-step check, as fine as the ngspice defaults with XSPICE allow
REFERENCE_STEP = 10e-12
REFERENCE_TRTOL = 1


def timestep(folder, header, netlist, root):
    """The bottom window at the chosen step against the reference step, and the largest differences."""
    window = WINDOWS[-1]
    reference = dataclasses.replace(window, name="reference")
    settings = {reference.name: {"longest": REFERENCE_STEP, "xtrtol": REFERENCE_TRTOL}}
    (levels, lsb, tau), runs, _ = simulate(folder, header, netlist, root, (reference, window), settings=settings)
    chosen = steps(window, *runs[window.name], levels, lsb, tau)
    fine = steps(reference, *runs[reference.name], levels, lsb, tau)
    return chosen, step_differences(chosen, fine)


def step_differences(chosen, fine):
    """The largest differences of settling time and slot-end level between two runs of the same steps."""
    if [step.code for step in chosen] != [step.code for step in fine]:
        raise StaircaseError("the two runs of the time-step check do not hold the same steps")
    settle = max(abs(a.settle - b.settle) for a, b in zip(chosen, fine))
    level = max(abs(a.error - b.error) for a, b in zip(chosen, fine))
    return {"settle_difference_ns": settle * 1e9, "level_difference_lsb": level}


def ramp_window_whole():
    return ramp_window("ramp", 0, transfer.LAST_CODE, "setup")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ammonite_ramp.staircase", description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=("carry", "glitch", "ramp", "timestep"))
    arguments = parser.parse_args(argv)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"staircase: {error} is not set, so there is no netlist to run", file=sys.stderr)
        return 2
    folder, root = Path(os.environ.get("SIGNOFF_DIR", ".")), Path.cwd()
    try:
        if arguments.bench == "carry":
            found, figures = carry(folder, header, netlist, root)
        elif arguments.bench == "glitch":
            together, interleaved = glitch_windows()
            _, runs, agreement = simulate(folder, header, netlist, root, (interleaved, together), with_static=False)
            ratio, combined, worst = glitch_ratio(together, interleaved, runs)
            found, figures = [], {"ratio": ratio, "together_pvs": combined * 1e12, "interleaved_pvs": worst * 1e12,
                                  "state_error_lsb": agreement}
        elif arguments.bench == "timestep":
            found, figures = timestep(folder, header, netlist, root)
        else:
            window = ramp_window_whole()
            (levels, lsb, tau), runs, agreement = simulate(folder, header, netlist, root, (window,), RAMP_TIMEOUT)
            time, vectors = runs[window.name]
            found = steps(window, time, vectors, levels, lsb, tau)
            _, _, at_end = slot_ends(window, time, vectors)
            figures = ramp_figures(levels, lsb, found, at_end) | {"state_error_lsb": agreement}
            write_ramp(folder / "ramp.txt", levels, at_end, found)
    except (StaircaseError, static.StaticError, transfer.TransferError, spice.SpiceError,
            small_signal.SmallSignalError) as error:
        print(f"staircase: {error}", file=sys.stderr)
        return 1
    for step in found:
        print(f"{step.window} slot {step.slot:4d} code {step.code:4d}: settle {step.settle * 1e9:6.3f} ns, "
              f"end {step.error:+7.3f} LSB, DNL {step.dnl:+7.3f} LSB")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def write_ramp(path, levels, at_end, found):
    settle = {step.code: step.settle for step in found}
    lines = ["# code static_v slot_end_v settle_ns, written by python3 -m ammonite_ramp.staircase ramp"]
    lines += [f"{code} {levels[code]:.7f} {at_end[code]:.7f} {settle.get(code, 0.0) * 1e9:.4f}"
              for code in range(len(at_end))]
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
