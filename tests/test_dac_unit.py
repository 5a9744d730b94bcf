import shutil
from pathlib import Path

import pytest
from conftest import xschem_netlists

from ammonite_ramp import logic, schematic, sizing

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["clock_buffer", "flop_n", "flop_p", "decoder", "dac_unit"]
UNIT_PORTS = ["VDD", "VSS", "VBN", "VBP", "VSWN", "VSWP", "VCN", "CK"] + [f"D[{bit}]" for bit in range(7, -1, -1)] + ["OUT"]


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    return xschem_netlists(tmp_path_factory, CELLS)


def test_committed_views_are_fresh(tmp_path):
    for name in ("unit_n.sym", "unit_p.sym"):
        shutil.copy(ROOT / "xschem" / name, tmp_path / name)
    for name in schematic.write(tmp_path):
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name


@pytest.mark.parametrize("cell", ["clock_buffer", "flop_n", "flop_p", "decoder"])
def test_logic_cells_are_the_sizing_model(netlists, cell):
    ports, rows = logic.cells()[cell]
    subcircuit = netlists[cell][cell]
    assert subcircuit.ports == [schematic.PORT_NAMES[port] for port in ports.split()]
    assert set(subcircuit.devices) == {f"XM{name}" for name, _, _ in rows}
    for name, device, nodes in rows:
        found = subcircuit.devices[f"XM{name}"]
        assert found.model == device.model, name
        assert found.nodes == [schematic.PORT_NAMES.get(node, node) for node in nodes.split()], name
        assert (found.number("w"), found.number("l"), found.number("nf")) == (device.w, device.l, 1), name


def test_unit_ports(netlists):
    assert netlists["dac_unit"]["dac_unit"].ports == UNIT_PORTS


def test_unit_lines(netlists):
    devices = netlists["dac_unit"]["dac_unit"].devices
    switches = sizing.devices()
    for line, kind, cells in logic.LINES:
        tail = f"{line}_tail"
        drain = f"{line}_drain" if kind == "nfet" else tail
        cell = "unit_n" if kind == "nfet" else "unit_p"
        members = [device for device in devices.values() if device.model == cell and device.nodes[0] == drain]
        assert len(members) == cells, line
        bias, rail = ("VBN", "VSS") if kind == "nfet" else ("VBP", "VDD")
        assert all(device.nodes[1:] == [bias, rail] for device in members), line
        switch = switches["switch_n" if kind == "nfet" else "switch_p"]
        out, dump = devices[f"XM{line}_out"], devices[f"XM{line}_dump"]
        for device in (out, dump):
            assert (device.number("w"), device.number("l"), device.number("m")) == (switch.w, switch.l, cells), line
            assert device.model == switch.model and device.nodes[2] == tail, line
        # nmos cells go to OUT on a 1 and dump into VDD, under a cascode of their own; pmos cells go to OUT on a 0
        # and dump into VSS
        if kind == "nfet":
            cascode, size = devices[f"XM{line}_cascode"], switches["cascode_n"]
            assert cascode.nodes == [tail, "VCN", drain, "VSS"], line
            assert (cascode.number("w"), cascode.number("l"), cascode.number("m")) == (size.w, size.l, cells), line
            assert cascode.model == size.model, line
            assert (out.nodes[:2], dump.nodes[:2]) == (["OUT", f"{line}_q"], ["VDD", f"{line}_q_bar"]), line
        else:
            assert (out.nodes[:2], dump.nodes[:2]) == (["OUT", f"{line}_q"], ["VSS", f"{line}_q_bar"]), line


def test_unit_holds_255_cells(netlists):
    devices = netlists["dac_unit"]["dac_unit"].devices.values()
    assert sum(device.model == "unit_n" for device in devices) == 252
    assert sum(device.model == "unit_p" for device in devices) == 3


def test_unit_data_paths(netlists):
    devices = netlists["dac_unit"]["dac_unit"].devices
    assert devices["xdecoder"].nodes[:3] == ["D[5]", "D[6]", "D[7]"]
    for bit in range(5):
        assert devices[f"xbit{bit}"].nodes[0] == f"D[{bit}]"
    for segment in range(1, 8):
        assert devices[f"xsegment{segment}"].nodes[0] == devices["xdecoder"].nodes[2 + segment]
        assert devices[f"xsegment{segment}"].model == "flop_n"
    assert devices["xbit0"].model == devices["xbit1"].model == "flop_p"


def test_symbol_without_pins_fails(tmp_path):
    (tmp_path / "empty.sym").write_text("v {xschem version=3.4.7 file_version=1.2}\n")
    with pytest.raises(schematic.SchematicError, match="no pins"):
        schematic.symbol_pins(tmp_path / "empty.sym")


def test_unknown_logic_cell_fails():
    with pytest.raises(schematic.SchematicError):
        schematic.logic_schematic("nokit_cell")


def test_instance_with_wrong_pins_fails():
    with pytest.raises(schematic.SchematicError, match="pins"):
        schematic.instance("unit_n.sym", "x1", {"D": "a", "VBN": "b"}, 0, 0, ROOT / "xschem")
