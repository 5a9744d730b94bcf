import math
import re
from pathlib import Path

import numpy as np
import pytest
from conftest import xschem_netlists

from ammonite_ramp import bias, noise, sizing, spice, transfer

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELLS = ["ota_reference", "buffer_vswn", "ota_vswp", "bias"]


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    return xschem_netlists(tmp_path_factory, CELLS)


def expected(cell):
    """Devices of a cell as bias.subcircuits writes them: name to (nodes in upper case at the ports, line)."""
    text = bias.subcircuits()
    block = re.search(rf"^\.subckt {cell} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    ports = block.group(1).split()
    found = {}
    for line in block.group(2).strip().splitlines():
        words = line.split()
        if words[0].startswith("x"):
            nodes = [word.upper() if word in ports else word for word in words[1:-1]]
            name = re.sub(r"(\d+)$", r"[\1]", words[0]) if words[-1] in ("unit_n", "unit_p") else words[0]
            found[name] = (nodes, words[-1], {})
            continue
        count = 4 if words[0].startswith("XM") else 3
        nodes = [word.upper() if word in ports else word for word in words[1:1 + count]]
        parameters = {key.lower(): value for key, value in (word.split("=") for word in words[2 + count:] if "=" in word)}
        found[words[0]] = (nodes, words[1 + count], parameters)
    return [port.upper() for port in ports], found


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_is_the_model(netlists, cell):
    ports, devices = expected(cell)
    subcircuit = netlists[cell][cell]
    assert subcircuit.ports == ports
    assert set(subcircuit.devices) == set(devices)
    for name, (nodes, model, parameters) in devices.items():
        found = subcircuit.devices[name]
        assert found.nodes == nodes, name
        assert found.model == model, name
        for key, value in parameters.items():
            assert found.number(key) == pytest.approx(float(value)), f"{key} of {name}"


def test_block_ports_and_cells(netlists):
    subcircuit = netlists["bias"]["bias"]
    assert subcircuit.ports == list(bias.PORTS)
    cells = [device for device in subcircuit.devices.values() if device.model in ("unit_n", "unit_p")]
    table = sizing.load()["load"]
    diode = [device for device in cells if device.nodes[0] == "diode_drain"]
    assert len(diode) == table["reference_cells"]
    resistors = [device for device in subcircuit.devices.values() if device.name.startswith("XRreference_")]
    assert len(resistors) == table["reference_units"]
    assert all((device.number("w"), device.number("l")) == (table["resistor_w"], table["resistor_l"])
               for device in resistors)


def test_sizes_are_in_the_table():
    entries = sizing.load()["bias"]
    assert entries == bias.SIZES


def test_copies_share_the_generator_size():
    for (block, entry), diode in bias.COPIES.items():
        assert bias.SIZES[block][entry] == bias.SIZES["generator"][diode], f"{block}.{entry}"


def test_drain_targets_are_the_tables():
    drain_n, tail_n, drain_p = bias.drain_targets(sizing.VREF)
    assert sizing.CELL_DRAIN_N == round(drain_n, 4)
    assert sizing.load()["rails"]["cell_drain_n_v"] == round(drain_n, 4)
    assert sizing.TAIL_N == round(tail_n, 4)
    assert sizing.load()["rails"]["tail_n_v"] == round(tail_n, 4)
    assert abs(drain_p - sizing.CELL_DRAIN_P) < 2e-3


def test_filter_capacitors():
    # 20 pF is 28.2 devices of 0.71 pF, so 29, the count that reaches the capacitance
    assert bias.filter_capacitors(20e-12) == 29
    assert bias.filter_capacitors(7.1e-13) == 1
    assert bias.filter_capacitors(7.2e-13) == 2
    for value in (0, -1e-12, "20p", True):
        with pytest.raises(bias.BiasError):
            bias.filter_capacitors(value)


def test_gate_capacitance_against_the_kit():
    deck = f"""gate capacitance
{spice.header(spice.corners()["tt"])}
vg g 0 0.67 ac 1
xc 0 g 0 0 {bias.CAPACITOR.model} w={bias.CAPACITOR.w:g} l={bias.CAPACITOR.l:g} nf=1
.control
ac lin 1 1meg 1meg
let capacitance_f = abs(imag(i(vg))) / (2 * pi * 1meg)
print capacitance_f
.endc
.end
"""
    found = spice.run(deck, ROOT / "build" / "tests" / "gate_capacitance", ["capacitance_f"])["capacitance_f"]
    assert found == pytest.approx(bias.CAPACITOR.w * bias.CAPACITOR.l * bias.GATE_CAPACITANCE, rel=0.02)


def test_schedule():
    steps = bias.schedule()
    assert len(steps) == transfer.LAST_CODE + transfer.UNITS + bias.NEXT_STEPS
    times = np.array([step[0] for step in steps])
    assert np.all(np.diff(times) >= bias.STEP * (1 - 1e-9))
    gap = steps[transfer.LAST_CODE + transfer.UNITS][0] - steps[transfer.LAST_CODE + transfer.UNITS - 1][0]
    assert gap == pytest.approx((bias.RESET_HOLD + 1) * bias.STEP)
    codes = [0] * transfer.UNITS
    for _, total, unit, before, after in steps:
        assert codes[unit] == before
        codes[unit] = after
        assert sum(codes) == total
    assert [step[1] for step in steps[:4]] == [1, 2, 3, 4]
    resets = [step for step in steps if step[4] < step[3]]
    assert [step[1] for step in resets] == [765, 510, 255, 0]
    assert {(step[3], step[4]) for step in resets} == {(255, 0)}


def test_charges():
    # 127 to 128: bits 2, 3 and 4 and segment 4 change, 60 cells, and both PMOS bits
    assert bias.charges(127, 128) == pytest.approx((4 * bias.LINE_CHARGE_N + 60 * bias.CELL_CHARGE_N,
                                                    2 * bias.LINE_CHARGE_P))
    assert bias.charges(255, 0) == pytest.approx((10 * bias.LINE_CHARGE_N + 252 * bias.CELL_CHARGE_N,
                                                  2 * bias.LINE_CHARGE_P))
    assert bias.charges(0, 1) == pytest.approx((0, bias.LINE_CHARGE_P))
    assert bias.charges(3, 4) == pytest.approx((bias.LINE_CHARGE_N + 4 * bias.CELL_CHARGE_N,
                                                2 * bias.LINE_CHARGE_P))


def test_committed_load_is_fresh():
    assert (ROOT / "benches" / bias.LOAD_FILE).read_text() == bias.load_text()


def test_rail_bench_holds_the_mean_load():
    text = (ROOT / "benches" / "bias_rail.sp").read_text()
    load_n = float(re.search(r"^\.param load_n=(\S+)u$", text, re.M).group(1)) * 1e-6
    load_p = float(re.search(r"^\.param load_p=(\S+)u$", text, re.M).group(1)) * 1e-6
    assert (load_n, load_p) == pytest.approx(bias.average_loads(), rel=1e-4)


def test_dc_bench_holds_the_tables_counts():
    text = (ROOT / "benches" / "bias_dc.sp").read_text()
    table = sizing.load()["load"]
    assert f"v(vref) / ({table['reference_units']} * r_unit_ohm)" in text
    assert f"* 32 / ideal_reference" in text and table["reference_cells"] == 32
    assert f"W={table['resistor_w']:g} L={table['resistor_l']:g}" in text


def test_on_cells():
    assert bias.on_cells(0) == (0, 12)
    assert bias.on_cells(510) == (504, 6)
    assert bias.on_cells(transfer.LAST_CODE) == (1008, 0)
    assert bias.on_cells(16) == (16, 12)


def sensed(errors_at=None, scale_p=None):
    """Constant sensing currents over the bench's run, with one step's end moved by a relative error."""
    steps = [step for step in bias.schedule() if step[4] > step[3]]
    time = np.arange(0, steps[-1][0] + 2 * bias.STEP, 0.1e-9)
    current_n = np.full_like(time, 600e-9)
    current_p = np.full_like(time, 600e-9)
    for index, relative in (errors_at or {}).items():
        end = steps[index][0] + bias.STEP
        window = np.abs(time - end) < 0.3e-9
        current_n[window] *= 1 + relative
    for index, relative in (scale_p or {}).items():
        end = steps[index][0] + bias.STEP
        current_p[np.abs(time - end) < 0.3e-9] *= 1 + relative
    return time, current_n, current_p


def test_rail_errors_quiet():
    time, current_n, current_p = sensed()
    codes, errors = bias.rail_errors(time, current_n, current_p, 600e-9, 600e-9)
    assert len(codes) == transfer.LAST_CODE + bias.NEXT_STEPS
    assert np.max(np.abs(errors)) == pytest.approx(0, abs=1e-12)


def test_rail_errors_weigh_the_cells_on():
    # an NMOS cell 1e-4 low at the end of the step into code 1020 lifts OUT by 1008 cells of 1e-4 LSB
    time, current_n, current_p = sensed({transfer.LAST_CODE - 1: -1e-4})
    codes, errors = bias.rail_errors(time, current_n, current_p, 600e-9, 600e-9)
    index = bias.worst(errors)
    assert codes[index] == transfer.LAST_CODE
    assert errors[index] == pytest.approx(1008 * 1e-4, rel=1e-6)


def test_rail_errors_sign_of_the_pmos_cells():
    # a PMOS cell 1e-3 high at code 1 (11 PMOS cells on) pushes OUT up, as fewer NMOS current would
    time, current_n, current_p = sensed(scale_p={0: 1e-3})
    codes, errors = bias.rail_errors(time, current_n, current_p, 600e-9, 600e-9)
    assert codes[0] == 1
    assert errors[0] == pytest.approx(11 * 1e-3, rel=1e-6)


def test_rail_errors_refuse_a_short_run():
    time, current_n, current_p = sensed()
    keep = time < 3e-6
    with pytest.raises(bias.BiasError, match="does not cover"):
        bias.rail_errors(time[keep], current_n[keep], current_p[keep], 600e-9, 600e-9)


def test_rail_errors_refuse_no_reference():
    time, current_n, current_p = sensed()
    with pytest.raises(bias.BiasError, match="no current"):
        bias.rail_errors(time, current_n, current_p, 0, 600e-9)


@pytest.mark.parametrize("values, index", [([0.2, -0.3], 1), ([-0.3, 0.2], 0), ([0.05, 0.11, -0.09], 1)])
def test_worst_in_both_orders(values, index):
    assert bias.worst(values) == index


def test_worst_of_nothing():
    with pytest.raises(bias.BiasError):
        bias.worst([])


def test_noise_at_out_against_a_white_density_by_hand():
    # white noise at VBN through 504 cells of gm into R_TH parallel with 2.6 pF, integrated in closed form
    frequency = np.logspace(2, 10, 81)
    density = np.full_like(frequency, 1e-16)
    gm, r_unit = 5e-6, 560.0
    found = bias.noise_at_out(frequency, density, gm, r_unit)
    table = sizing.load()["load"]
    top, bottom = table["top_units"] * r_unit, table["bottom_units"] * r_unit
    r_th = top * bottom / (top + bottom)
    pole = 1 / (2 * math.pi * r_th * (sizing.LOAD_CAPACITANCE + sizing.OUT_PARASITICS))
    low, high = noise.BAND
    band = pole * (math.atan(high / pole) - math.atan(low / pole))
    assert found == pytest.approx(math.sqrt(1e-16 * (504 * gm * r_th) ** 2 * band), rel=0.01)


def test_noise_at_out_refuses_a_bad_bias():
    with pytest.raises(bias.BiasError):
        bias.noise_at_out(np.array([1e3, 1e9]), np.array([1e-16, 1e-16]), 0, 560)


def test_noise_of_the_chain_against_the_filter_by_hand(tmp_path):
    # Above 100 kHz VBN's noise is the filter resistor's and the diode node's, each through the filter's pole, and
    # the amplifiers' and the cells' flicker noise, which no hand figure holds, has fallen away. The block's .noise
    # over that band, through the on-cells' gm, must land within 20% of those added by hand. Over the whole band
    # the block gives 15.4 uV at tt where the same sources by hand give 12.8 uV.
    corner = spice.corners()["tt"]
    devices = sizing.devices()
    deck = f"""noise of the bias chain
{spice.header(corner)}
{bias.subcircuits()}
.subckt unit_n d g s
XM1 d g s s {devices['unit_n'].model} W={devices['unit_n'].w:g} L={devices['unit_n'].l:g} nf=1
.ends
.subckt unit_p d g s
XM1 d g s s {devices['unit_p'].model} W={devices['unit_p'].w:g} L={devices['unit_p'].l:g} nf=1
.ends
vdd vdd 0 {corner.vdd:g}
vref vref 0 0.5 ac 1
xdut vdd 0 vref vbn vbp vswn vswp vcn bias
egate gate_follow 0 vbn 0 1
vstep gate_step gate_follow 0
xgm gm_drain gate_step 0 unit_n
vgm gm_drain 0 0.2935
xunit unit 0 0 {bias.RESISTOR_MODEL} W={sizing.load()['load']['resistor_w']:g} L={sizing.load()['load']['resistor_l']:g}
vunit unit 0 0.5
icopy copy 0 {sizing.load()['load']['reference_current'] / bias.PASS_CELLS:g}
xcopy copy copy vdd unit_p
ecopy copy_follow 0 copy 0 1
vcopy_step copy_step copy_follow 0
xgmp gmp_drain copy_step vdd unit_p
vgmp gmp_drain 0 0.7
.control
op
let before = abs(i(vgm))
let before_p = abs(i(vgmp))
let r_unit_ohm = 0.5 / abs(i(vunit))
print r_unit_ohm
alter vstep dc = 1m
alter vcopy_step dc = -1m
op
let gm_cell_s = (abs(i(vgm)) - op1.before) / 1m
let gm_copy_s = (abs(i(vgmp)) - op1.before_p) / 1m
print gm_cell_s gm_copy_s
alter vstep dc = 0
alter vcopy_step dc = 0
noise v(vbn) vref dec 20 1k 1g
setplot previous
wrdata spectrum.txt onoise_spectrum
.endc
.end
"""
    found = spice.run(deck, tmp_path, ["r_unit_ohm", "gm_cell_s", "gm_copy_s"])
    frequency, (density,) = bias.table(tmp_path / "spectrum.txt", 1)

    table = sizing.load()
    load = table["load"]
    capacitors = bias.filter_capacitors(table["filter"]["capacitance_f"]) + bias.VBN_CAPACITORS
    capacitance = capacitors * bias.CAPACITOR.w * bias.CAPACITOR.l * bias.GATE_CAPACITANCE
    kelvin = corner.temp + noise.KELVIN
    diode_gm = load["reference_cells"] * found["gm_cell_s"]
    resistance = table["filter"]["resistance_ohm"]
    corner_hz = 1 / (2 * math.pi * (resistance + 1 / diode_gm) * capacitance)
    # the amplifier as two input devices of the reference OTA in weak inversion, 2 uA each: 2 (2 q I) / gm^2
    gm_input = 2e-6 / (1.4 * noise.BOLTZMANN * kelvin / 1.602176634e-19)
    amplifier_v2 = 2 * 2 * 1.602176634e-19 * 2e-6 / gm_input ** 2
    r_reference = load["reference_units"] * found["r_unit_ohm"]
    # the diode's cells and the copy feed the kit's channel noise, 2.8 times 4kT(2/3)gm, into the diode node
    channel = 2.8 * 4 * noise.BOLTZMANN * kelvin * 2 / 3 * (diode_gm + bias.PASS_CELLS * found["gm_copy_s"])
    at_diode = channel / diode_gm ** 2 + amplifier_v2 / (r_reference * diode_gm) ** 2
    hand = (4 * noise.BOLTZMANN * kelvin * resistance + at_diode) / (1 + (frequency / corner_hz) ** 2)

    top, bottom = load["top_units"] * found["r_unit_ohm"], load["bottom_units"] * found["r_unit_ohm"]
    gain = (504 * found["gm_cell_s"]) ** 2
    band = (1e5, 1e9)
    figures = [noise.output({"bias": (frequency, spectrum * gain)}, top * bottom / (top + bottom),
                            sizing.LOAD_CAPACITANCE + sizing.OUT_PARASITICS, band)[0]
               for spectrum in (density ** 2, hand)]
    assert figures[0] == pytest.approx(figures[1], rel=0.2)


def test_printed_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gm_cell_s = 4.8e-06\nother = 1\nr_unit_ohm = 560.1\n")
    assert bias.printed(log, ["gm_cell_s", "r_unit_ohm"]) == {"gm_cell_s": 4.8e-06, "r_unit_ohm": 560.1}


@pytest.mark.parametrize("text, message", [
    ("gm_cell_s = 4.8e-06\n", "lacks r_unit_ohm"),
    ("gm_cell_s = 4.8e-06\nr_unit_ohm = nan\n", "not finite"),
    ("gm_cell_s = 4.8e-06\nr_unit_ohm = 5x\n", "holds no number"),
    ("gm_cell_s = 1\ngm_cell_s = 2\nr_unit_ohm = 1\n", "given twice"),
])
def test_printed_values_refused(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(bias.BiasError, match=message):
        bias.printed(log, ["gm_cell_s", "r_unit_ohm"])


def test_printed_values_of_a_missing_log(tmp_path):
    with pytest.raises(bias.BiasError, match="cannot read"):
        bias.printed(tmp_path / "run.log", ["gm_cell_s"])


@pytest.mark.parametrize("case, message", [
    ("bias_rail_garbled.txt", "cannot read"),
    ("bias_rail_short.txt", "columns"),
    ("bias_rail_backwards.txt", "do not rise"),
])
def test_tables_refused(case, message):
    with pytest.raises(bias.BiasError, match=message):
        bias.table(CASES / case, 2)


def test_rail_post_without_its_table(tmp_path):
    (tmp_path / "run.log").write_text("reference_n_a = 6e-07\nreference_p_a = 6e-07\n")
    with pytest.raises(bias.BiasError, match="cannot read"):
        bias.rail_post(tmp_path)


def test_main_fails_without_its_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias.main(["noise"]) == 1
    assert "bias:" in capsys.readouterr().err


def test_loop_gain_deck_reads_the_taps_that_the_rails_hold():
    text = (sizing.ROOT / "benches" / "bias_dc.sp").read_text()
    assert f"v(xdut.replica_drain) / v(xdut.reference{bias.DRAIN_TAP_N})" in text
    assert f"v(xdut.replica_n) / v(xdut.reference{bias.TAIL_TAP_N})" in text
    assert not set(re.findall(r"reference(\d+)", text)) - {str(bias.DRAIN_TAP_N), str(bias.TAIL_TAP_N)}
