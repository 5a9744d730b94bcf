"""Digital stimulus files of the DAC unit benches for the XSPICE d_source model.

Run as python3 -m ammonite_ramp.stimulus benches to rewrite them.
"""

import argparse
import sys
from pathlib import Path

PERIOD = 20e-9
# The line-current bench holds each code for 14 ns with OUT at the bottom of the ramp, then 12 ns at the middle
# and 12 ns at the top. A line that has just turned on is about 0.5 LSB short 7 ns after the edge at sf_cold_low,
# and after a step of OUT the current of every on-cell takes as long to settle.
LINE_PERIOD = 38e-9
# the first rising clock edge, late enough for the operating point to settle
FIRST_EDGE = 5e-9
BITS = 8
# the outputs of the source, CK first and then D[7] down to D[0], as the unit's ports are ordered
COLUMNS = ("ck",) + tuple(f"d{index}" for index in reversed(range(BITS)))

# codes of the line-current bench: 0, each binary bit alone, then each segment added to the ones below it
LINE_CODES = (0, 1, 2, 4, 8, 16) + tuple(32 * segment for segment in range(1, 8))
# the line-current bench steps OUT through the bottom, the middle and the top of the ramp within each code
LEVELS = ("bottom", "middle", "top")
# codes of the clock-path bench: every line turns on, off, then the carry into segment 4 both ways
PATH_CODES = (0, 0, 255, 0, 127, 128, 127, 127)
# codes of the logic-current and glitch bench: the carry into segment 4 on edge 2, then a quiet period
STEP_CODES = (127, 127, 128, 128)
# the setup and hold transitions, each from a settled old code
TRANSITIONS = ((31, 32), (127, 128))


class StimulusError(ValueError):
    pass


def edge(index, period=PERIOD):
    """Time of the rising clock edge of the given index."""
    return FIRST_EDGE + index * period


def check_codes(codes):
    if not codes:
        raise StimulusError("there are no codes")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2**BITS:
            raise StimulusError(f"{code!r} is not a code of {BITS} bits")


def events(codes, offsets=None, period=PERIOD):
    """(time, column, level) of the clock and of every data bit.

    Code k is captured on rising edge k. The data of edge k changes on the falling edge before it, or offset
    seconds after rising edge k when offsets gives one, so that a setup is a negative offset and a hold a positive one.
    """
    check_codes(codes)
    if isinstance(period, bool) or not isinstance(period, (int, float)) or not 2 * FIRST_EDGE <= period <= 1e-6:
        raise StimulusError(f"a period of {period!r} s is outside {2 * FIRST_EDGE:g} to 1e-6 s")
    offsets = offsets or {}
    found = []
    for index in range(len(codes) + 1):
        found += [(edge(index, period), "ck", 1), (edge(index, period) + period / 2, "ck", 0)]
    last = -1.0
    for index, code in enumerate(codes):
        change = offsets.get(index, -period / 2)
        if index == 0 and change != -period / 2:
            raise StimulusError("the first code is there from the start and takes no offset")
        if not -period < change < period / 2:
            raise StimulusError(f"the data of edge {index} changes {change:g} s from it, outside the period before it")
        time = 0.0 if index == 0 else edge(index, period) + change
        if time <= last:
            raise StimulusError(f"the data of edge {index} changes before the data of the edge before it")
        last = time
        for bit in range(BITS):
            found.append((time, f"d{bit}", (code >> bit) & 1))
    return sorted(found)


def vector(codes, offsets=None, period=PERIOD):
    """The d_source text: one row per instant at which anything changes, with every column's state."""
    state = {column: 0 for column in COLUMNS}
    rows = {}
    for time, column, level in events(codes, offsets, period):
        state[column] = level
        rows[round(time * 1e15)] = dict(state)
    lines = ["* time, then CK and D[7] to D[0]; written by python3 -m ammonite_ramp.stimulus"]
    for femtoseconds, levels in sorted(rows.items()):
        lines.append(f"{femtoseconds * 1e-15:.6e} " + " ".join(f"{levels[column]}s" for column in COLUMNS))
    return "\n".join(lines) + "\n"


def setup_hold_codes(setup, hold):
    """Codes and data offsets of the setup and hold bench.

    Each transition is held at its old code for two periods, then its new code arrives setup seconds before an
    edge and is held, then the old code returns, and the new code arrives hold seconds after an edge.
    """
    for name, value in (("setup", setup), ("hold", hold)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < PERIOD / 2:
            raise StimulusError(f"the {name} time {value!r} is not between 0 and half a period")
    codes, offsets = [], {}
    for old, new in TRANSITIONS:
        start = len(codes)
        codes += [old, old, new, new, old, old, new, new]
        offsets[start + 2] = -setup
        # the new code of edge 6 lands hold after edge 5, so edge 5 must still take the old code
        offsets[start + 6] = -PERIOD + hold
    return codes, offsets


def clock(count, period=PERIOD):
    """The d_source text of a clock alone, with count rising edges."""
    lines = ["* time, then CK; written by python3 -m ammonite_ramp.stimulus", "0.000000e+00 0s"]
    for index in range(count):
        lines += [f"{edge(index, period):.6e} 1s", f"{edge(index, period) + period / 2:.6e} 0s"]
    return "\n".join(lines) + "\n"


def files(setup, hold):
    codes, offsets = setup_hold_codes(setup, hold)
    return {
        "dac_unit_clock.vec": clock(2**BITS + 1),
        "dac_unit_lines.vec": vector([0, *LINE_CODES], period=LINE_PERIOD),
        "dac_unit_path.vec": vector(list(PATH_CODES)),
        "dac_unit_step.vec": vector(list(STEP_CODES)),
        "dac_unit_setup.vec": vector(codes, offsets),
    }


def main(argv=None):
    from ammonite_ramp import timing

    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="the benches folder")
    arguments = parser.parse_args(argv)
    for name, text in files(timing.SETUP, timing.HOLD).items():
        (Path(arguments.folder) / name).write_text(text)
        print(name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
