import subprocess
import os
from pathlib import Path

import klayout.db as db
import pytest

from ammonite_ramp import magic, sizing

MAGICRC = Path(os.environ.get("PDK_ROOT", "")) / os.environ.get("PDK", "sky130A") / "libs.tech/magic/sky130A.magicrc"


def table(**changes):
    entries = {name: dict(entry) for name, entry in sizing.entries().items()}
    for name, entry in changes.items():
        entries[name] = entry
    return entries


@pytest.mark.parametrize("entry, words", [
    ({"kind": "nfet", "w": 0.41, "l": 12.0}, "below the kit's minimum"),
    ({"kind": "nfet", "w": 1.0, "l": 0.34}, "below the project's minimum"),
    ({"kind": "nfet", "w": "1u", "l": 12.0}, "not a number"),
    ({"kind": "nfet", "w": 1.0}, "exactly kind, w and l"),
    ({"kind": "resistor", "w": 1.0, "l": 12.0}, "kind"),
    ({"kind": "nfet", "w": float("nan"), "l": 12.0}, "not a number"),
])
def test_refused_size_writes_nothing(tmp_path, entry, words):
    path = tmp_path / "cells.tcl"
    with pytest.raises(sizing.SizingError, match=words):
        magic.write(path, table(unit_n=entry))
    assert list(tmp_path.iterdir()) == []


def test_smallest_legal_size_is_written(tmp_path):
    path = magic.write(tmp_path / "cells.tcl", table(switch_n={"kind": "nfet", "w": 0.42, "l": 0.35}))
    assert "w 0.42 l 0.35" in path.read_text()


def test_other_kit_is_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="nokit"):
        magic.write(tmp_path / "cells.tcl", kit="nokit")
    assert list(tmp_path.iterdir()) == []


def test_script_draws_every_cell_before_its_parent():
    names = [cell.name for cell in magic.cells()]
    assert names.index("unit_n") < names.index("slice_n") and names.index("steer_n") < names.index("slice_n")
    assert names.index("unit_p") < names.index("slice_p") and names.index("steer_p") < names.index("slice_p")


def test_ports_are_labelled_in_order():
    ports = {cell.name: cell.ports for cell in magic.cells()}
    assert ports["slice_n"] == ["OUT", "DUMP", "SW_OUT", "SW_DUMP", "VBN", "VSS"]
    assert ports["steer_p"] == ["OUT", "DUMP", "SW_OUT", "SW_DUMP", "TAIL", "VDD"]
    assert ports["unit_n"] == ["D", "VBN", "VSS"]


def metal1(path, cell_name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    region = db.Region(cell.begin_shapes_rec(layout.layer(68, 20)))
    return region.merged(), layout.dbu


@pytest.mark.parametrize("kind, w, l", [("nfet", 1.0, 12.0), ("pfet", 3.0, 9.0), ("nfet", 0.42, 0.35), ("pfet", 2.0, 0.5)])
def test_terminal_model_matches_the_kit_generator(tmp_path, kind, w, l):
    """The writer places wires by its own model of the generator's terminals, so the model is held to what Magic draws."""
    device = sizing.Device(kind, w, l)
    cell = magic.Cell("probe")
    placed = cell.device("M1", device, 1.5, -2.0)
    text = cell.tcl() + "save probe\ngds write probe.gds\nquit -noprompt\n"
    (tmp_path / "probe.tcl").write_text("drc off\n" + text)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "probe.tcl"], cwd=tmp_path,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=120, check=True)
    drawn, dbu = metal1(tmp_path / "probe.gds", "probe")

    def region(rect):
        return db.Region(db.Box(round(rect.x0 / dbu), round(rect.y0 / dbu), round(rect.x1 / dbu), round(rect.y1 / dbu)))

    expected = [placed.left, placed.right, placed.gate("top"), placed.gate("bottom")]
    for rect in expected:
        assert (region(rect) - drawn).is_empty(), f"{rect} is not all metal1 in the generator's {kind} W {w} L {l}"
    union = db.Region()
    for rect in expected:
        union += region(rect)
    assert (drawn - union.merged()).is_empty(), "the generator draws metal1 that the model does not know"
    box = db.Layout()
    box.read(str(tmp_path / "probe.gds"))
    instance = next(box.cell("probe").each_inst())
    assert instance.bbox().center().x * dbu == pytest.approx(1.5, abs=0.006)
    assert instance.bbox().center().y * dbu == pytest.approx(-2.0, abs=0.006)


@pytest.mark.parametrize("length, strips", [(12.0, 1), (16.0, 2)])
def test_long_unit_gets_a_second_tap_within_latch_up_reach(length, strips):
    devices = sizing.devices(table(unit_n={"kind": "nfet", "w": 1.5, "l": length}))
    cell, parts = magic.unit("nfet", devices["unit_n"])
    assert cell.tcl().count("paint psd") == strips
    reach = parts["source"].diffusion.x1 - parts["tap"].x1
    assert (reach > magic.LATCHUP_DISTANCE) is (strips == 2)
