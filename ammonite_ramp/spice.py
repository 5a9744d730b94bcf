"""Short ngspice runs of single devices with the kit's models, one thread each."""

import concurrent.futures
import contextlib
import dataclasses
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

LIBRARY = "libs.tech/combined/sky130.lib.spice"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "low", "high")
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "ramp.limits.toml"
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
FIGURE = re.compile(rf"^(\w+) = {NUMBER}\s*$", re.M)
# ngspice reads these before the deck, as the kit's own spinit asks
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
ERROR = re.compile(r"^(?:Error|.*\berror\b|.*could not find a valid modelname).*$", re.M | re.I)
# how often a run waiting for a free core looks again, in s
SLOT_POLL = 0.2
# the folder in which the runs of one sign-off run leave the results of their decks for each other, set by make signoff
STORE = "AMMONITE_RAMP_STORE"


class SpiceError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"

    def __post_init__(self):
        if self.process not in CORNERS:
            raise SpiceError(f"corner {self.name}: process {self.process!r} is not one of {CORNERS}")
        if self.res not in PASSIVES:
            raise SpiceError(f"corner {self.name}: res {self.res!r} is not one of {PASSIVES}")
        for key in ("vdd", "temp"):
            value = getattr(self, key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SpiceError(f"corner {self.name}: {key} = {value!r} is not a number")


def corners(path=LIMITS):
    """The corners of a limits file by name, in the file's order."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the corners of {path}: {error}") from error
    found = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"], entry.get("res", "typ"))
        except (KeyError, TypeError) as error:
            raise SpiceError(f"{path}: a corner lacks {error}") from error
        found[corner.name] = corner
    if not found:
        raise SpiceError(f"{path} names no corner")
    return found


def _section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise SpiceError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def models(corner, mismatch=False):
    """The lines that load the kit's models at a corner.

    The kit pairs its resistor and capacitor corners with typical transistors only,
    so the passive files are swapped into the transistor corner's section by name.
    """
    section = corner.process + ("_mm" if mismatch else "")
    text = "\n".join(_section(library(), section))
    if corner.res != "typ":
        if "res_nom" not in text:
            raise SpiceError(f"section {section} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.res}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.res}")
    return text


def header(corner, seed=None, options="reltol=1e-6"):
    """Models, temperature and supply of a corner. A seed draws one mismatch sample."""
    lines = [models(corner, seed is not None), f".option seed={seed or 1} {options}", f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def library():
    """The kit's model library, with $PDK_ROOT resolved since ngspice does not expand it in .lib."""
    root, kit = os.environ.get("PDK_ROOT"), os.environ.get("PDK", "sky130A")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / kit / LIBRARY
    if not path.is_file():
        raise SpiceError(f"the kit's model library {path} does not exist")
    return path


def slot_folder():
    """The lock files of the cores that this process may run on, shared by every process on the same cores."""
    cores = sorted(os.sched_getaffinity(0))
    return Path(tempfile.gettempdir()) / f"ammonite-ramp-cores-{'-'.join(map(str, cores))}", len(cores)


def take_slot(folder, count):
    """An open lock file of one of count slots that no other process holds, or None when all are held."""
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(count):
        handle = open(folder / f"slot{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


@contextlib.contextmanager
def core():
    """Hold one of the cores of this process's affinity for the time of a run.

    signoff counts a command bench as one core, while the staircase benches run two ngspice processes each, and
    two processes on one core took 16% more CPU time each than one alone. Every run of this package therefore
    waits for a core that none of its other runs holds, on a lock that the kernel frees when a process ends.
    """
    folder, count = slot_folder()
    while (handle := take_slot(folder, count)) is None:
        time.sleep(SLOT_POLL)
    try:
        yield
    finally:
        handle.close()


def run(deck, folder, names, timeout=600):
    """Run a deck in folder and return {name: value} for each name, failing on an error or a missing figure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + "set num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    try:
        with core():
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                  timeout=timeout)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice ran longer than {timeout} s in {folder}") from error
    text = done.stdout + done.stderr
    (folder / "run.out").write_text(text)
    if done.returncode or (errors := ERROR.findall(text)) and any("warning" not in line.lower() for line in errors):
        raise SpiceError(f"ngspice failed in {folder}: {(ERROR.findall(text) or [text[-300:]])[0]}")
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    if missing := [name for name in names if name not in found]:
        raise SpiceError(f"ngspice printed no {', '.join(missing)} in {folder}")
    return {name: found[name] for name in names}


def expanded(deck):
    """The deck's lines with the lines of each file that it includes in place, one level deep, without comment lines.

    signoff heads the netlist of each bench with a comment that names the bench, so comments are left out.
    """
    lines = []
    for line in deck.split("\n"):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            try:
                lines += Path(words[1].strip("\"'")).read_text().split("\n")
            except (OSError, UnicodeDecodeError) as error:
                raise SpiceError(f"cannot read {words[1]}, which the deck includes: {error}") from error
        else:
            lines.append(line)
    return "\n".join(line for line in lines if not line.lstrip().startswith("*"))


def run_kept(deck, folder, kept, timeout=600):
    """Run a deck and keep the files that it writes, or take them from a run of the same deck earlier in this
    sign-off run, and return the folder of that run or None.

    Two decks are the same when their texts with the files that they include are. Without STORE every call runs
    its deck. A run of the same deck by another process is waited for, on a lock that the kernel frees when that
    process ends. A deck taken from another run is named on standard error.
    """
    folder = Path(folder)
    if not os.environ.get(STORE):
        run(deck, folder, [], timeout)
        return None
    place = Path(os.environ[STORE]) / hashlib.sha256(expanded(deck).encode()).hexdigest()
    place.mkdir(parents=True, exist_ok=True)
    source = place / "source"
    with open(place / "lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if source.exists():
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.sp").write_text(deck)
            for name in kept:
                try:
                    shutil.copyfile(place / name, folder / name)
                except OSError as error:
                    raise SpiceError(f"the store {place} lacks {name} of the run that it names: {error}") from error
            earlier = Path(source.read_text().strip())
            print(f"{', '.join(kept)} of {folder} taken from the run in {earlier}, whose deck and included files are "
                  f"the same", file=sys.stderr)
            return earlier
        run(deck, folder, [], timeout)
        for name in kept:
            try:
                shutil.copyfile(folder / name, place / name)
            except OSError as error:
                raise SpiceError(f"ngspice wrote no {name} in {folder}: {error}") from error
        source.write_text(f"{folder.resolve()}\n")
    return None


def own_deck(text, header, netlist, root):
    """A bench deck as signoff would hand it over: its title, the corner's header and netlist, and its own lines."""
    title, *lines = text.split("\n")
    lines = [line.replace("$ROOT", str(root)) for line in lines if not re.match(r"\.param vdd=", line)]
    return "\n".join([title, f".include {header}", f".include {netlist}", *lines])


def run_all(jobs, workers=None):
    """Run (deck, folder, names) jobs on separate ngspice processes, one thread each, in the order given."""
    workers = workers or max(1, min(len(jobs), os.cpu_count() or 1))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def operating_point(device, vgs, vds, folder, corner="tt", temp=27):
    """Drain current and gm of one device at a bias, with the source at 0 V (an nfet) or at 1.8 V (a pfet)."""
    if corner not in CORNERS:
        raise SpiceError(f"corner {corner!r} is not one of {CORNERS}")
    sign, rail = (1, 0.0) if device.polarity == "nfet" else (-1, 1.8)
    deck = f"""single {device.kind} at one bias
.lib "{library()}" {corner}
.temp {temp}
.options reltol=1e-6
vs s 0 {rail}
vg g 0 {rail + sign * vgs}
vd d 0 {rail + sign * vds}
xm1 d g s s {device.model} w={device.w} l={device.l} nf=1
.control
op
let id_a = abs(i(vd))
let gm_s = abs(@m.xm1.m{device.model}[gm])
print id_a gm_s
.endc
.end
"""
    return run(deck, folder, ["id_a", "gm_s"])
