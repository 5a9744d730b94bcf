"""Setup and hold of the DAC unit's D inputs against the rising edge of CK.

The limits stated at the unit's ports are SETUP and HOLD. Run as python3 -m ammonite_ramp.timing to measure the
unit's own setup and hold at the CI corners by bisection on the sizing model of the logic, and to check that the
stated limits hold them with margin. The dac_unit_setup bench of signoff then drives the schematic at the
stated limits.
"""

import argparse
import concurrent.futures
import math
import os
import sys
from pathlib import Path

from ammonite_ramp import logic, sizing, spice

# the limits stated at the unit's ports
SETUP = 2.0e-9
HOLD = 0.5e-9
# the captured code is read this long after the edge, when every line has crossed
READ = 5e-9
# bisection stops when the boundary is known to within this
RESOLUTION = 20e-12
TRANSITIONS = ((31, 32), (127, 128))
CAPTURE_EDGE = 2


class TimingError(ValueError):
    pass


def levels_of(code):
    """The level of each line of logic.LINES for a code: bits 0 to 4, then the thermometer segments."""
    found = {f"bit{bit}": (code >> bit) & 1 for bit in range(5)}
    found.update({f"segment{segment}": int(code >> 5 >= segment) for segment in range(1, 8)})
    return found


def deck(corner, old, new, offset, switch, pmos_switch, vswn, vswp):
    """The logic of one unit with D changing from old to new offset seconds from the capturing edge.

    A negative offset is a setup, a positive one a hold. The deck prints each line's q less q_bar READ after
    the edge.
    """
    for code in (old, new):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 256:
            raise TimingError(f"{code!r} is not a code of 8 bits")
    if not -logic.PERIOD / 2 < offset < logic.PERIOD / 2:
        raise TimingError(f"an offset of {offset!r} s is outside half a period")
    change = logic.edge(CAPTURE_EDGE) + offset
    data = {}
    for index, name in enumerate(logic.BITS):
        before, after = (old >> index) & 1, (new >> index) & 1
        data[name] = (f"PWL(0 {before * corner.vdd:g} {change:.6g} {before * corner.vdd:g} "
                      f"{change + logic.EDGE:.6g} {after * corner.vdd:g})")
    clock = (f"PULSE(0 {{vdd}} {logic.FIRST_EDGE:g} {logic.EDGE:g} {logic.EDGE:g} "
             f"{logic.PERIOD / 2 - logic.EDGE:g} {logic.PERIOD:g})")
    lines = [f"capture of {old} to {new} at {offset:g} s, {corner.name}", spice.header(corner, options=logic.OPTIONS),
             f"VPIN pin 0 {clock}"]
    lines += logic.unit(corner, switch, pmos_switch, vswn, vswp, data)
    read = logic.edge(CAPTURE_EDGE) + READ
    control = [f"tran 10p {read + 1e-9:g}"]
    names = []
    for name, _, _ in logic.LINES:
        control += [f"meas tran {name}_q find v({name}_q) at={read:g}",
                    f"meas tran {name}_q_bar find v({name}_q_bar) at={read:g}",
                    f"let {name}_v = {name}_q - {name}_q_bar", f"print {name}_v"]
        names.append(f"{name}_v")
    lines += [".control", *control, ".endc", ".end", ""]
    return "\n".join(lines), names


def captured(figures, old, new):
    """'new' or 'old' when every line holds that code's level, else None."""
    levels = {name: int(figures[f"{name}_v"] > 0) for name, _, _ in logic.LINES}
    if levels == levels_of(new):
        return "new"
    if levels == levels_of(old):
        return "old"
    return None


def boundary(capture, low, high, want, resolution=RESOLUTION):
    """The offset between low and high where capture(offset) stops being 'new' (want 'new') or starts being 'old'.

    capture(low) must be 'new' and capture(high) 'old'. For want 'new' the result is the latest offset known to
    capture the new code everywhere, and for want 'old' the earliest known to keep the old code everywhere.
    """
    if want not in ("new", "old"):
        raise TimingError(f"want is 'new' or 'old', not {want!r}")
    if not low < high:
        raise TimingError(f"the search needs low below high, not {low!r} and {high!r}")
    if capture(low) != "new" or capture(high) != "old":
        raise TimingError(f"the code at {low:g} s is not the new one or the code at {high:g} s is not the old one")
    while high - low > resolution:
        middle = (low + high) / 2
        if (capture(middle) == "new") if want == "new" else (capture(middle) != "old"):
            low = middle
        else:
            high = middle
    return low if want == "new" else high


def measure(corner, old, new, rails, folder, switch, pmos_switch):
    """(setup, hold) of one transition at one corner, in seconds."""
    count = [0]

    def capture(offset):
        count[0] += 1
        text, names = deck(corner, old, new, offset, switch, pmos_switch, *rails)
        return captured(spice.run(text, Path(folder) / f"run{count[0]}", names), old, new)

    limit = logic.PERIOD / 2 - logic.EDGE
    setup = -boundary(capture, -limit, limit, "new")
    hold = boundary(capture, -limit, limit, "old")
    return setup, hold


def worst(values):
    """(key, value) of the largest value, refused when empty or not numbers."""
    if not values:
        raise TimingError("there is nothing to pick a worst from")
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TimingError(f"{key}: {value!r} is not a number")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def characterise(folder):
    """Setup and hold of each transition at each CI corner, from the rails and switches of the sizing table."""
    table = sizing.load()
    devices = sizing.devices(table["devices"])
    corners = spice.corners()
    jobs = {}
    for name, corner in corners.items():
        rails = (table["rails"]["switch_n_v"][name], table["rails"]["switch_p_v"][name])
        for old, new in TRANSITIONS:
            jobs[(name, old, new)] = (corner, old, new, rails, Path(folder) / name / f"{old}_{new}",
                                      devices["switch_n"], devices["switch_p"])
    with concurrent.futures.ThreadPoolExecutor(max(1, min(len(jobs), os.cpu_count() or 1))) as pool:
        futures = {key: pool.submit(measure, *arguments) for key, arguments in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default="build/timing")
    arguments = parser.parse_args(argv)
    try:
        found = characterise(arguments.folder)
    except (TimingError, spice.SpiceError, sizing.SizingError) as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    for (corner, old, new), (setup, hold) in found.items():
        print(f"{corner} {old} to {new}: setup {setup * 1e9:.3f} ns, hold {hold * 1e9:.3f} ns")
    (setup_key, setup), (hold_key, hold) = (worst({key: value[0] for key, value in found.items()}),
                                            worst({key: value[1] for key, value in found.items()}))
    print(f"worst setup {setup * 1e9:.3f} ns at {setup_key[0]}, {setup_key[1]} to {setup_key[2]}, stated {SETUP * 1e9:g} ns")
    print(f"worst hold {hold * 1e9:.3f} ns at {hold_key[0]}, {hold_key[1]} to {hold_key[2]}, stated {HOLD * 1e9:g} ns")
    return 0 if setup < SETUP and hold < HOLD else 1


if __name__ == "__main__":
    sys.exit(main())
