import os
import shutil
import subprocess
from pathlib import Path

import pytest

from ammonite_ramp import netlist

ROOT = Path(__file__).resolve().parent.parent
NETLIST_OPTIONS = "set top_is_subckt 1; set lvs_netlist 1; set undo_type memory"


def netlist_command(cell, folder):
    return ["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc", "--tcl", NETLIST_OPTIONS,
            "-l", str(folder / f"{cell}.log"), "-o", str(folder), "-N", f"{cell}.spice", f"xschem/{cell}.sch"]


def xschem_netlists(tmp_path_factory, cells):
    """The committed schematics of cells netlisted by xschem with the kit's xschemrc, read back by cell."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")
    for variable in ("PDK_ROOT", "PDK"):
        if not os.environ.get(variable):
            pytest.fail(f"{variable} is not set, so xschem cannot find the kit's symbols")
    folder = tmp_path_factory.mktemp("netlist")
    environment = dict(os.environ, HOME=str(tmp_path_factory.mktemp("home")))
    found = {}
    for cell in cells:
        result = subprocess.run(netlist_command(cell, folder), cwd=ROOT, env=environment, capture_output=True,
                                text=True, timeout=120)
        log = (folder / f"{cell}.log").read_text() if (folder / f"{cell}.log").exists() else ""
        if result.returncode != 0 or "Error" in log:
            pytest.fail(f"xschem failed on {cell} with exit code {result.returncode}:\n{log}{result.stderr}")
        found[cell] = netlist.read(folder / f"{cell}.spice")
    return found
