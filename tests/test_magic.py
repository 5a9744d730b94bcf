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
@pytest.mark.parametrize("name", ["unit_n", "cascode_n"])
def test_refused_size_writes_nothing(tmp_path, entry, words, name):
    path = tmp_path / "cells.tcl"
    with pytest.raises(sizing.SizingError, match=words):
        magic.write(path, table(**{name: entry}))
    assert list(tmp_path.iterdir()) == []


def test_smallest_legal_size_is_written(tmp_path):
    path = magic.write(tmp_path / "cells.tcl", table(cascode_n={"kind": "nfet", "w": 0.42, "l": 0.35}))
    assert "sky130_fd_pr__nfet_01v8_lvt M1 w 0.42 l 0.35" in path.read_text().split("load slice_n -silent")[1]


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
    assert ports["slice_n"] == ["OUT", "DUMP", "SW_OUT", "SW_DUMP", "VBN", "VCN", "VSS"]
    assert ports["slice_p"] == ["OUT", "DUMP", "SW_OUT", "SW_DUMP", "VBP", "VDD"]
    assert ports["steer_n"] == ["OUT", "DUMP", "SW_OUT", "SW_DUMP", "TAIL", "VSS"]
    assert ports["steer_p"] == ["OUT", "DUMP", "SW_OUT", "SW_DUMP", "TAIL", "VDD"]
    assert ports["unit_n"] == ["D", "VBN", "VSS"]


# each cell draws the devices of its schematic under the same names, so that the two take one sizing entry
def test_devices_take_the_sizes_of_their_schematics():
    drawn = {cell.name: cell for cell in magic.cells()}
    sizes = sizing.devices()
    for name, devices in sizing.SCHEMATIC_DEVICES.items():
        assert set(drawn[name].devices) == set(devices), name
        for device, entry in devices.items():
            assert drawn[name].devices[device].device == sizes[entry], f"{device} of {name}"


def test_nmos_cascode_lies_between_the_cell_and_the_pair():
    cell = next(cell for cell in magic.cells() if cell.name == "slice_n")
    sizes = sizing.devices()
    _, unit = magic.unit("nfet", sizes["unit_n"])
    _, steer = magic.steer("nfet", sizes["switch_n"])
    box = cell.lines[cell.lines.index("getcell steer_n child 0 0") - 1]
    x_steer = float(box.split()[1].removesuffix("um"))
    cascode = cell.devices["M1"]
    assert cascode.diffusion.x0 - unit["source"].diffusion.x1 == pytest.approx(magic.SLICE_GAP)
    assert steer["out"].diffusion.x0 + x_steer - cascode.diffusion.x1 == pytest.approx(magic.SLICE_GAP, abs=0.001)
    assert cascode.y == 0
    assert "label DRAIN FreeSans" in cell.tcl()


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
