import numpy as np
import pytest
from conftest import xschem_netlists

from ammonite_ramp import sizing, spice, static, transfer

UNIT_CURRENT = 600e-9
V_TH = 1.0714
R_TH = 800.0


# A ramp of eight levels with a planted step of +0.6 and one of -0.6 of the nominal step, worked by hand. The levels
# 0, 1, 2.6, 3.6, 4.6, 5, 6, 7 have a mean of 3.725 and a best-fit slope of 41.1 / 42 = 0.978571, so the steps
# 1.6 and 0.4 read +0.63504 and -0.59124 LSB, and the level at code 4 lies 0.385714 above the line, +0.39416 LSB.
# Swapped, the levels 0, 1, 1.4, 2.4, 3.4, 5, 6, 7 have a slope of 42.9 / 42 = 1.021429 and the steps read
# -0.60839 and +0.56643 LSB.
PLANTED = [0, 1, 2.6, 3.6, 4.6, 5, 6, 7]
SWAPPED = [0, 1, 1.4, 2.4, 3.4, 5, 6, 7]


def test_dnl_of_eight_levels_by_hand():
    found = transfer.dnl(PLANTED)
    assert found[1] == pytest.approx(0.63504, abs=1e-5)
    assert found[4] == pytest.approx(-0.59124, abs=1e-5)
    assert found[0] == pytest.approx(1 / 0.978571 - 1, abs=1e-5)
    assert transfer.worst(found) == (pytest.approx(0.63504, abs=1e-5), 1)


def test_dnl_of_the_swapped_steps_by_hand():
    found = transfer.dnl(SWAPPED)
    assert found[1] == pytest.approx(-0.60839, abs=1e-5)
    assert found[4] == pytest.approx(0.56643, abs=1e-5)
    assert transfer.worst(found) == (pytest.approx(-0.60839, abs=1e-5), 1)


def test_inl_of_eight_levels_by_hand():
    found = transfer.best_fit_inl(PLANTED)
    assert found[0] == pytest.approx(-0.30657, abs=1e-5)
    assert found[4] == pytest.approx(0.39416, abs=1e-5)
    assert found[7] == pytest.approx(-0.15328, abs=1e-5)
    assert transfer.worst(found) == (pytest.approx(0.39416, abs=1e-5), 4)


def flat_lines(scale=1.0):
    """Line currents of ideal cells at two levels of OUT, as magnitudes."""
    currents = np.broadcast_to(transfer.CELLS * UNIT_CURRENT * scale, (transfer.UNITS, len(transfer.LINES)))
    return np.repeat(currents[..., np.newaxis], 2, axis=2).copy()


def test_levels_by_line_of_ideal_cells():
    levels = transfer.levels_by_line(flat_lines(), [0.4, 1.2], V_TH, R_TH)
    # code 0 has the 12 PMOS cells on, code 1020 the 1008 NMOS cells
    assert levels[0] == pytest.approx(V_TH + 12 * UNIT_CURRENT * R_TH, abs=1e-9)
    assert levels[-1] == pytest.approx(V_TH - 1008 * UNIT_CURRENT * R_TH, abs=1e-9)
    assert np.allclose(np.diff(levels), -UNIT_CURRENT * R_TH, atol=1e-9)


def test_levels_by_line_follow_a_sloped_line():
    # one NMOS segment of unit 0 carries 1% more per volt above 0.4 V; at code 1020 OUT solves
    # V = V_TH - R_TH I (1008 + 32 * 0.01 * (V - 0.4)), which is linear in V
    lines = flat_lines()
    lines[0, 11, 1] *= 1 + 0.01 * 0.8
    levels = transfer.levels_by_line(lines, [0.4, 1.2], V_TH, R_TH)
    k = R_TH * UNIT_CURRENT
    expected = (V_TH - k * 1008 + k * 32 * 0.01 * 0.4) / (1 + k * 32 * 0.01)
    assert levels[-1] == pytest.approx(expected, abs=1e-9)


def test_levels_by_line_refuse_an_out_of_range_level():
    with pytest.raises(transfer.TransferError, match="outside the line currents"):
        transfer.levels_by_line(flat_lines(), [0.7, 1.2], V_TH, R_TH)


@pytest.mark.parametrize("voltages, message", [([1.2, 0.4], "rising"), ([0.4], "shape")])
def test_levels_by_line_refuse_bad_voltages(voltages, message):
    with pytest.raises(transfer.TransferError, match=message):
        transfer.levels_by_line(flat_lines(), voltages, V_TH, R_TH)


def bench_table(lines=None, v_th=V_TH, r_th=R_TH, drop=None):
    """The table that the static deck writes, for line currents (4, 12, levels) as signed port currents."""
    voltages = [0.714 * 1.5 + 0.006 + static.MARGIN - (0.495 + 2 * static.MARGIN) * share for share in static.LEVELS]
    if lines is None:
        lines = flat_lines()[..., :1].repeat(len(voltages), axis=2)
        lines = lines * np.where(transfer.PMOS, 1.0, -1.0)[np.newaxis, :, np.newaxis]
    rows = []
    for state, which in enumerate(static.states()):
        for level, voltage in enumerate(voltages):
            current = (v_th - voltage) / r_th
            if which is not None:
                current += lines[which[0], which[1], level]
            time = static.read_time(state, level) * static.STATE
            rows += [(time - 0.02 * static.STATE, current, voltage), (time + 0.02 * static.STATE, current, voltage)]
    rows.sort()
    rows = [(0.0, rows[0][1], rows[0][2])] + rows
    if drop is not None:
        rows = rows[:drop]
    return np.array([(time, current, time, out) for time, current, out in rows])


def write(tmp_path, table):
    path = tmp_path / static.DATA
    np.savetxt(path, table)
    return path


def test_measure_recovers_the_load_and_the_lines(tmp_path):
    found = static.figures(*static.read(write(tmp_path, bench_table())))
    assert found["v_th_v"] == pytest.approx(V_TH, abs=1e-9)
    assert found["r_th_ohm"] == pytest.approx(R_TH, rel=1e-9)
    assert found["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["span_v"] == pytest.approx(1020 * UNIT_CURRENT * R_TH, rel=1e-6)


def test_a_doubled_cell_breaks_dnl(tmp_path):
    lines = flat_lines()[..., :1].repeat(len(static.LEVELS), axis=2)
    lines = lines * np.where(transfer.PMOS, 1.0, -1.0)[np.newaxis, :, np.newaxis]
    lines[0, 11] *= 33 / 32
    found = static.figures(*static.read(write(tmp_path, bench_table(lines))))
    assert found["dnl_lsb"] == pytest.approx(1.0, abs=0.01)


def test_a_line_of_the_other_polarity_is_out_of_order(tmp_path):
    lines = flat_lines()[..., :1].repeat(len(static.LEVELS), axis=2)
    lines = lines * np.where(transfer.PMOS, 1.0, -1.0)[np.newaxis, :, np.newaxis]
    lines[2, 5] *= -1
    with pytest.raises(static.StaticError, match="out of order"):
        static.figures(*static.read(write(tmp_path, bench_table(lines))))


@pytest.mark.parametrize("share, refused", [(0.11, True), (0.09, False)])
@pytest.mark.parametrize("line", [5, 11])
def test_a_line_of_the_other_polarity_against_its_own_current(tmp_path, share, refused, line):
    lines = flat_lines()[..., :1].repeat(len(static.LEVELS), axis=2)
    lines = lines * np.where(transfer.PMOS, 1.0, -1.0)[np.newaxis, :, np.newaxis]
    lines[3, line, -1] *= -share
    path = write(tmp_path, bench_table(lines))
    if refused:
        with pytest.raises(static.StaticError, match="out of order"):
            static.figures(*static.read(path))
    else:
        # the line's current falls toward none at the bottom of the ramp, which bends the ramp far beyond 1 LSB
        assert static.figures(*static.read(path))["inl_lsb"] > 1.0


def test_a_short_run_is_refused(tmp_path):
    with pytest.raises(static.StaticError, match="not over all"):
        static.read(write(tmp_path, bench_table(drop=200)))


def test_a_garbled_table_is_refused(tmp_path):
    path = tmp_path / static.DATA
    path.write_text("0 1e-6 0 0.8\n1e-9 one 1e-9 0.8\n")
    with pytest.raises(static.StaticError, match="cannot read"):
        static.read(path)


def test_a_missing_table_is_refused(tmp_path):
    with pytest.raises(static.StaticError, match="cannot read"):
        static.read(tmp_path / static.DATA)


def test_forced_states():
    states = static.states()
    assert len(states) == 2 + transfer.UNITS * len(transfer.LINES)
    # with every line off a PMOS slave holds 1 and an NMOS slave 0; the state of unit 1, bit 2 raises only it
    index = states.index((1, 2))
    assert dict(static.forced(1, 2))[index + static.STATE_CHANGE] == 1
    assert dict(static.forced(1, 2))[index] == 0
    assert dict(static.forced(1, 0))[index + static.STATE_CHANGE] == 1
    assert dict(static.forced(1, 0))[states.index((1, 0)) + static.STATE_CHANGE] == 0


def test_the_bench_without_a_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    assert static.main([]) == 2


def test_the_deck_includes_the_corner_and_the_netlist_and_drops_its_own_supply():
    text = spice.own_deck(static.deck(), "header.spice", "cells.spice", "/root")
    lines = text.split("\n")
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert not any(line.startswith(".param vdd=") for line in lines)
    assert "tran " in text and f"wrdata {static.DATA} i(vout) v(out)" in text


@pytest.fixture(scope="module")
def generator(tmp_path_factory):
    return xschem_netlists(tmp_path_factory, ["ramp_gen"])["ramp_gen"]["ramp_gen"]


def test_generator_ports(generator):
    expected = ["VDD", "VSS", "VREF", "CK0", "CK1", "CK2", "CK3"]
    expected += [f"D{unit}[{bit}]" for unit in range(4) for bit in range(7, -1, -1)] + ["OUT"]
    assert generator.ports == expected


def test_generator_parts(generator):
    load = sizing.load()["load"]
    units = {name: device for name, device in generator.devices.items() if device.model == "dac_unit"}
    assert sorted(units) == [f"xunit{index}" for index in range(4)]
    for index in range(4):
        nodes = units[f"xunit{index}"].nodes
        assert nodes[6] == "vcn" and nodes[7] == f"CK{index}" and nodes[8] == f"D{index}[7]" and nodes[-1] == "OUT"
    assert [device.model for device in generator.devices.values()].count("bias") == 1
    resistors = [device for device in generator.devices.values() if device.name.startswith("XR")]
    assert len(resistors) == load["top_units"] + load["bottom_units"]
    assert all((device.number("w"), device.number("l")) == (load["resistor_w"], load["resistor_l"])
               for device in resistors)
