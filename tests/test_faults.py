import difflib
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ammonite_ramp import sizing

ROOT = Path(__file__).resolve().parent.parent


def planted(tmp_path, patch):
    """The schematics that the patched generator writes in a copy of the project."""
    for folder in ("ammonite_ramp", "xschem"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([sys.executable, "-m", "ammonite_ramp.schematic", "xschem"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return tmp_path / "xschem"


def changed(before, after):
    lines = difflib.unified_diff(before.read_text().splitlines(), after.read_text().splitlines(), n=0, lineterm="")
    return [line for line in lines if line[:1] in "+-" and line[:3] not in ("+++", "---")]


@pytest.mark.parametrize("patch", ["msb_double_w.patch", "tail_open.patch", "phase_short.patch"])
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    assert "deliberate test bug" in (ROOT / "tests" / "faults" / patch).read_text().splitlines()[0]


def test_msb_double_w_changes_one_cell_of_unit_0(tmp_path):
    folder = planted(tmp_path, "msb_double_w.patch")
    found = changed(ROOT / "xschem" / "dac_unit.sch", folder / "dac_unit_double.sch")
    unit_n = sizing.devices()["unit_n"]
    assert "-C {unit_n.sym} 1300 3700 0 0 {name=xsegment7_cell[31:0]}" in found
    assert "+C {unit_n.sym} 1300 3700 0 0 {name=xsegment7_cell[30:0]}" in found
    assert "+C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 3700 0 0 {name=Msegment7_double" in found
    assert f"+W={2 * unit_n.w:g}" in found and f"+L={unit_n.l:g}" in found
    assert "+N 1520 3640 1520 3670 {lab=segment7_drain}" in found
    assert not [line for line in found if line.startswith("-")][2:]
    generator = (folder / "ramp_gen.sch").read_text()
    assert "{dac_unit_double.sym} 200 400 0 0 {name=xunit0}" in generator
    assert generator.count("{dac_unit.sym}") == 3


def test_tail_open_moves_the_nmos_cells_of_unit_3(tmp_path):
    folder = planted(tmp_path, "tail_open.patch")
    found = changed(ROOT / "xschem" / "dac_unit.sch", folder / "dac_unit_open.sch")
    removed = [line for line in found if line.startswith("-")]
    added = [line for line in found if line.startswith("+")]
    assert len(removed) == len(added) == 10
    assert all("lab=VSS}" in line and "name=l_vss_1300_" in line for line in removed)
    assert all(line.endswith("lab=strap_open}") for line in added)
    generator = (folder / "ramp_gen.sch").read_text()
    assert "{name=xunit3}" in generator and "{dac_unit_open.sym} 1400 400 0 0 {name=xunit3}" in generator
    assert generator.count("{dac_unit.sym}") == 3


def test_phase_short_joins_the_clock_buffers_of_units_1_and_2(tmp_path):
    folder = planted(tmp_path, "phase_short.patch")
    found = changed(ROOT / "xschem" / "dac_unit.sch", folder / "dac_unit_shorted.sch")
    assert not [line for line in found if line.startswith("-")]
    assert [line for line in found if line.startswith("+")] == [
        "+C {devices/opin.sym} -200 300 0 1 {name=p11 lab=clock}",
        "+C {devices/opin.sym} -200 330 0 1 {name=p12 lab=clock_bar}"]
    generator = (folder / "ramp_gen.sch").read_text()
    for unit in (1, 2):
        assert f"{{name=xunit{unit}}}" in generator
    assert generator.count("{dac_unit_shorted.sym}") == 2 and generator.count("{dac_unit.sym}") == 2
    # a wire and a label on the pin of each unit
    assert generator.count("lab=clock_shorted}") == 4 and generator.count("lab=clock_bar_shorted}") == 4
