"""CPU time of every ngspice run of a CI run, for the budget of doc/runtime.rst.

python3 -m ammonite_ramp.budget wrap FOLDER writes FOLDER/ngspice, which runs the real ngspice under GNU time and
appends its CPU time and folder to FOLDER/ngspice.times. With FOLDER first on PATH, .ci/run then logs every ngspice
run that it makes, those of signoff, of the benches' own scripts and of the tests alike. python3 -m
ammonite_ramp.budget table FOLDER/ngspice.times prints the runs by group, bench and corner with their CPU seconds.
"""

import argparse
import collections
import re
import shutil
import sys
from pathlib import Path

TIMES = "ngspice.times"
LINE = re.compile(r"^(\d+\.\d+) (\d+\.\d+) (\d+\.\d+) (\d+) (/.*)$")
# GNU time writes this before the line of a run that failed, which carries the exit code itself
FAILED = re.compile(r"^Command (exited with non-zero status \d+|terminated by signal \d+)$")
# a mismatch sample's folder carries its number after the corner
SAMPLE = re.compile(r"^(\w+?)_sample_(\d+)$")


class BudgetError(ValueError):
    pass


def wrapper(timer, real, log):
    """The shell script that stands for ngspice and logs user, system and elapsed seconds, exit code and folder."""
    return f"#!/bin/sh\nexec {timer} -a -o {log} -f \"%U %S %e %x $PWD\" {real} \"$@\"\n"


def wrap(folder):
    real, timer = shutil.which("ngspice"), shutil.which("time")
    if real is None:
        raise BudgetError("ngspice is not installed")
    if timer is None:
        raise BudgetError("GNU time is not installed")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if Path(real).resolve().parent == folder:
        raise BudgetError(f"ngspice on PATH is already the wrapper in {folder}")
    script = folder / "ngspice"
    script.write_text(wrapper(Path(timer).resolve(), Path(real).resolve(), folder / TIMES))
    script.chmod(0o755)
    return script


def place(path):
    """(group, bench, corner, part) of a run folder under build/signoff/NAME, or of a test's folder."""
    parts = Path(path).parts
    starts = [index for index in range(len(parts) - 2) if parts[index:index + 2] == ("build", "signoff")]
    if not starts:
        return ("tests", "pytest", "", "")
    tail = list(parts[starts[-1] + 3:])
    group = "spec"
    if tail and tail[0] == "faults":
        group = f"faults/{tail[1]}" if len(tail) > 1 else "faults"
        tail = tail[tail.index("spec") + 1:] if "spec" in tail else []
    elif tail and tail[0] == "spec":
        tail = tail[1:]
    else:
        return (tail[0] if tail else "other", "", "", "")
    bench = tail[0] if tail else ""
    corner = tail[1] if len(tail) > 1 else ""
    part = "/".join(tail[2:])
    return (group, bench, corner, part)


def read(path):
    """The runs of a times file as (user + system seconds, exit code, folder), refused when missing or garbled."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error}") from error
    runs = []
    for number, line in enumerate(text.splitlines(), 1):
        if FAILED.match(line):
            continue
        match = LINE.match(line)
        if not match:
            raise BudgetError(f"{path}, line {number}: {line!r} is not user, system, elapsed, exit code and folder")
        runs.append((float(match[1]) + float(match[2]), int(match[4]), match[5]))
    if not runs:
        raise BudgetError(f"{path} holds no run")
    return runs


def table(runs):
    """Rows of (group, bench, corners, part, count, CPU seconds), in the order first met, and the total."""
    rows = collections.OrderedDict()
    for seconds, _, folder in runs:
        group, bench, corner, part = place(folder)
        sample = SAMPLE.match(corner)
        key = (group, bench, "samples" if sample else corner, part)
        count, total = rows.get(key, (0, 0.0))
        rows[key] = (count + 1, total + seconds)
    return [(*key, count, total) for key, (count, total) in rows.items()], sum(seconds for seconds, *_ in runs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ammonite_ramp.budget", description=__doc__.splitlines()[0])
    parser.add_argument("task", choices=("wrap", "table"))
    parser.add_argument("path")
    arguments = parser.parse_args(argv)
    try:
        if arguments.task == "wrap":
            print(wrap(arguments.path))
            return 0
        runs = read(arguments.path)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    rows, total = table(runs)
    for group, bench, corner, part, count, seconds in rows:
        print(f"{group:28} {bench:10} {corner:14} {part:18} {count:4d} {seconds:9.1f}")
    print(f"{'total':75} {len(runs):4d} {total:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
