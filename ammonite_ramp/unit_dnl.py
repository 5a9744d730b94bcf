"""Line currents and DNL of one DAC unit from the OUT currents of the line-current bench."""

import math
import re

import numpy as np

from ammonite_ramp import stimulus

CODES = stimulus.LINE_CODES
LEVELS = stimulus.LEVELS
# each line by name with the two codes whose difference in pulled current is the line's current
LINES = (("bit0", 1, 0), ("bit1", 2, 0), ("bit2", 4, 0), ("bit3", 8, 0), ("bit4", 16, 0)) + tuple(
    (f"segment{segment}", 32 * segment, 32 * (segment - 1)) for segment in range(1, 8))


CURRENT = re.compile(r"^line_current(\d+) = (\S+)$")
TRANSFER = re.compile(r"^code_current(\d+) = (\S+)$")


class UnitError(ValueError):
    pass


def printed(path, pattern, count):
    """Values of the lines NAME<index> = value that a bench printed, for indices 0 to count - 1 in order."""
    try:
        text = open(path).read()
    except OSError as error:
        raise UnitError(f"cannot read {path}: {error}") from error
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = pattern.match(line.strip())
        if not match:
            continue
        index = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise UnitError(f"{path}, line {number}: {line!r} holds no number") from None
        if index >= count or index in found:
            raise UnitError(f"{path}, line {number}: value {index} is out of place or given twice")
        found[index] = value
    if len(found) != count:
        raise UnitError(f"{path} lacks the values {sorted(set(range(count)) - set(found))}")
    return [found[index] for index in range(count)]


def read(path):
    """The OUT currents of the line-current bench in the order of the levels and codes."""
    return printed(path, CURRENT, len(CODES) * len(LEVELS))


def line_currents(pulled):
    """Current of each line from the current pulled out of OUT at each code of CODES.

    The pulled current is that of the NMOS lines on less that of the PMOS lines on. A PMOS line is on when its
    bit is 0, so a bit that turns on either line pulls more.
    """
    if len(pulled) != len(CODES):
        raise UnitError(f"there are {len(pulled)} currents for {len(CODES)} codes")
    for value in pulled:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise UnitError(f"{value!r} is not a current")
    at = dict(zip(CODES, pulled))
    return {name: at[code] - at[base] for name, code, base in LINES}


def levels(currents):
    """Pulled current of every code from 0 to 255, by superposition of the line currents on code 0."""
    names = [name for name, _, _ in LINES]
    if set(currents) != set(names):
        raise UnitError(f"the lines are {sorted(currents)}, not {sorted(names)}")
    found = []
    for code in range(256):
        on = [f"bit{bit}" for bit in range(5) if (code >> bit) & 1]
        on += [f"segment{segment}" for segment in range(1, 8) if code >> 5 >= segment]
        found.append(sum(currents[name] for name in on))
    return np.array(found)


def dnl(values):
    """DNL of each step in LSB, entry i being the step into code i + 1, with the LSB the endpoint slope."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise UnitError("the levels must be a row of at least three finite numbers")
    lsb = (values[-1] - values[0]) / (values.size - 1)
    if lsb <= 0:
        raise UnitError("the levels do not rise from the first code to the last")
    return np.diff(values) / lsb - 1


def worst(values):
    """(index, value) of the entry of largest magnitude, the first one of a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise UnitError("there is no finite value to pick a worst from")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def figures(currents):
    """The bench's figures from its OUT currents in amperes, with the current into OUT's source positive."""
    found = {}
    count = len(CODES)
    for number, level in enumerate(LEVELS):
        # the source takes the current that the unit pushes, so the unit pulls its negative
        pulled = [-value for value in currents[number * count:(number + 1) * count]]
        lines = line_currents(pulled)
        steps = dnl(levels(lines))
        index, value = worst(steps)
        found[f"dnl_{level}_lsb"] = abs(value)
        found[f"dnl_{level}_code"] = index + 1
        found[f"cell_{level}_na"] = (levels(lines)[-1] - levels(lines)[0]) / 255 * 1e9
        for name, current in lines.items():
            found[f"{name}_{level}_na"] = current * 1e9
    return found


def transfer(currents):
    """Figures of the 256-code transfer: its own DNL, and how far it is from the DNL of its line currents.

    currents are the currents into OUT's source at codes 0 to 255. The line currents are taken from the same
    run at the codes of CODES, so the difference is that of superposition alone.
    """
    if len(currents) != 256:
        raise UnitError(f"the transfer holds {len(currents)} codes, not 256")
    pulled = [-value for value in currents]
    for value in pulled:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise UnitError(f"{value!r} is not a current")
    measured = dnl(pulled)
    predicted = dnl(levels(line_currents([pulled[code] for code in CODES])))
    index, value = worst(measured)
    difference_index, difference = worst(measured - predicted)
    return {"dnl_lsb": abs(value), "dnl_code": index + 1,
            "difference_lsb": abs(difference), "difference_code": difference_index + 1}


def read_transfer(path):
    """The currents at codes 0 to 255 of the transfer bench."""
    return printed(path, TRANSFER, 256)


def main(argv=None):
    """Post script of a bench: prints the figures of the lines or transfer bench from run.log in $SIGNOFF_DIR."""
    import os
    import sys

    argv = sys.argv[1:] if argv is None else argv
    benches = {"lines": lambda path: figures(read(path)), "transfer": lambda path: transfer(read_transfer(path))}
    if len(argv) != 1 or argv[0] not in benches:
        print(f"unit_dnl: name one bench of {', '.join(benches)}", file=sys.stderr)
        return 2
    try:
        found = benches[argv[0]](os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log"))
    except UnitError as error:
        print(f"unit_dnl: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
