"""Short ngspice runs of single devices with the kit's models, one thread each."""

import os
import re
import subprocess
from pathlib import Path

LIBRARY = "libs.tech/combined/sky130.lib.spice"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
FIGURE = re.compile(rf"^(\w+) = {NUMBER}\s*$", re.M)
# ngspice reads these before the deck, as the kit's own spinit asks
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
ERROR = re.compile(r"^(?:Error|.*\berror\b|.*could not find a valid modelname).*$", re.M | re.I)


class SpiceError(RuntimeError):
    pass


def library():
    """The kit's model library, with $PDK_ROOT resolved since ngspice does not expand it in .lib."""
    root, kit = os.environ.get("PDK_ROOT"), os.environ.get("PDK", "sky130A")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / kit / LIBRARY
    if not path.is_file():
        raise SpiceError(f"the kit's model library {path} does not exist")
    return path


def run(deck, folder, names):
    """Run a deck in folder and return {name: value} for each name, failing on an error or a missing figure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + "set num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not installed") from error
    text = done.stdout + done.stderr
    (folder / "run.out").write_text(text)
    if done.returncode or (errors := ERROR.findall(text)) and any("warning" not in line.lower() for line in errors):
        raise SpiceError(f"ngspice failed in {folder}: {(ERROR.findall(text) or [text[-300:]])[0]}")
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    if missing := [name for name in names if name not in found]:
        raise SpiceError(f"ngspice printed no {', '.join(missing)} in {folder}")
    return {name: found[name] for name in names}


def operating_point(device, vgs, vds, folder, corner="tt", temp=27):
    """Drain current and gm of one device at a bias, with the source at 0 V (an nfet) or at 1.8 V (a pfet)."""
    if corner not in CORNERS:
        raise SpiceError(f"corner {corner!r} is not one of {CORNERS}")
    sign, rail = (1, 0.0) if device.kind == "nfet" else (-1, 1.8)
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
