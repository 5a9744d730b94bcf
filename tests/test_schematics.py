import pathlib

import pytest
from conftest import xschem_netlists

from ammonite_ramp import netlist, sizing

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases"
CELLS = list(sizing.SCHEMATIC_DEVICES)

PORTS = {
    "unit_n": ["D", "VBN", "VSS"],
    "unit_p": ["D", "VBP", "VDD"],
    "steer_n": ["OUT", "DUMP", "SW_OUT", "SW_DUMP", "TAIL", "VSS"],
    "steer_p": ["OUT", "DUMP", "SW_OUT", "SW_DUMP", "TAIL", "VDD"],
    "slice_n": ["OUT", "DUMP", "SW_OUT", "SW_DUMP", "VBN", "VCN", "VSS"],
    "slice_p": ["OUT", "DUMP", "SW_OUT", "SW_DUMP", "VBP", "VDD"],
}

# the kit's transistor symbols write M1 as XM1, because its models are subcircuits
PREFIX = "X"

CONNECTIONS = {
    "unit_n": {"XM1": (["D", "VBN", "VSS", "VSS"], sizing.MODELS["nfet"])},
    "unit_p": {"XM1": (["D", "VBP", "VDD", "VDD"], sizing.MODELS["pfet"])},
    "steer_n": {"XM1": (["OUT", "SW_OUT", "TAIL", "VSS"], sizing.MODELS["nfet"]),
                "XM2": (["DUMP", "SW_DUMP", "TAIL", "VSS"], sizing.MODELS["nfet"])},
    "steer_p": {"XM1": (["OUT", "SW_OUT", "TAIL", "VDD"], sizing.MODELS["pfet"]),
                "XM2": (["DUMP", "SW_DUMP", "TAIL", "VDD"], sizing.MODELS["pfet"])},
    "slice_n": {"x1": (["DRAIN", "VBN", "VSS"], "unit_n"),
                "XM1": (["TAIL", "VCN", "DRAIN", "VSS"], sizing.MODELS["nfet"]),
                "x2": (["OUT", "DUMP", "SW_OUT", "SW_DUMP", "TAIL", "VSS"], "steer_n")},
    "slice_p": {"x1": (["TAIL", "VBP", "VDD"], "unit_p"),
                "x2": (["OUT", "DUMP", "SW_OUT", "SW_DUMP", "TAIL", "VDD"], "steer_p")},
}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    return xschem_netlists(tmp_path_factory, CELLS)


# every definition of a cell, its own netlist's and the copies inside the slices
def definitions(netlists, cell):
    found = [(source, subcircuits[cell]) for source, subcircuits in netlists.items() if cell in subcircuits]
    assert found and found[0][0] == cell, f"{cell}.spice does not define .subckt {cell}"
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_top_is_the_cell(netlists, cell):
    assert next(iter(netlists[cell])) == cell


@pytest.mark.parametrize("cell", CELLS)
def test_port_order(netlists, cell):
    for source, subcircuit in definitions(netlists, cell):
        assert subcircuit.ports == PORTS[cell], f"{cell} in {source}.spice"


@pytest.mark.parametrize("cell", CELLS)
def test_sizes(netlists, cell):
    for source, subcircuit in definitions(netlists, cell):
        transistors = {name for name, device in subcircuit.devices.items() if device.model in sizing.MODELS.values()}
        assert transistors == {PREFIX + name for name in sizing.SCHEMATIC_DEVICES[cell]}, f"{cell} in {source}.spice"
        for name, entry in sizing.SCHEMATIC_DEVICES[cell].items():
            device = subcircuit.devices[PREFIX + name]
            size = sizing.entries()[entry]
            assert device.model == sizing.MODELS[size["kind"]], f"{name} of {cell} in {source}.spice"
            assert device.number("w") == size["w"], f"W of {name} of {cell} in {source}.spice"
            assert device.number("l") == size["l"], f"L of {name} of {cell} in {source}.spice"
            assert device.number("nf") == 1, f"nf of {name} of {cell} in {source}.spice"


@pytest.mark.parametrize("cell", CELLS)
def test_connections(netlists, cell):
    for source, subcircuit in definitions(netlists, cell):
        found = {name: (device.nodes, device.model) for name, device in subcircuit.devices.items()}
        assert found == CONNECTIONS[cell], f"{cell} in {source}.spice"


def test_no_multiplier(netlists):
    for source, subcircuits in netlists.items():
        for subcircuit in subcircuits.values():
            for device in subcircuit.devices.values():
                for key in ("m", "mult"):
                    if key in device.parameters:
                        assert device.number(key) == 1, f"{key} of {device.name} in {source}.spice"


def test_continuation_lines():
    devices = netlist.read(CASES / "continuation.spice")["steer_n"].devices
    assert devices["XM1"].nodes == ["OUT", "SW_OUT", "TAIL", "VSS"]
    assert devices["XM1"].parameters["nrd"] == "'0.29 / W'"
    assert devices["XM1"].number("mult") == 1
    assert devices["XM2"].model == sizing.MODELS["nfet"]
    assert (devices["XM2"].number("w"), devices["XM2"].number("l")) == (2, 0.35)


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "cannot parse"),
    ("garbled_device.spice", "cannot parse the device line"),
    ("unterminated.spice", "has no .ends"),
    ("unterminated_before_subckt.spice", "has no .ends"),
    ("missing_symbol.spice", "IS MISSING"),
    ("absent.spice", "cannot read"),
])
def test_refused(case, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read(CASES / case)


def test_binary_file_refused(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.read(path)
