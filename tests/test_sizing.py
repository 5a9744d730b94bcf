import math
import re
import shutil

import numpy as np
import pytest

from ammonite_ramp import characterise, netlist, noise, sizing, spice

CORNERS = spice.corners()


def test_table_reads_back():
    table = sizing.load()
    assert table["kit"] == sizing.KIT
    assert set(sizing.devices()) >= {"unit_n", "unit_p", "switch_n", "switch_p"}
    assert table["load"]["bottom_units"] * 2 == table["load"]["top_units"] * 5


@pytest.mark.parametrize("text, words", [
    ("", "has no \\[devices\\]"),
    ("kit = 'sky130'\n[devices\n", "cannot read"),
    ("kit = 'nokit'\n[devices]\n[load]\n[rails]\n[filter]\n", "nokit"),
    ("kit = 'sky130'\n[devices]\n[load]\n[rails]\n", "has no \\[filter\\]"),
])
def test_garbled_table_fails(tmp_path, text, words):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=words):
        sizing.load(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.load(tmp_path / "absent.toml")


@pytest.mark.parametrize("values, greatest, expected", [
    ({"a": 0.3, "b": 0.7}, True, ("b", 0.7)),
    ({"b": 0.7, "a": 0.3}, True, ("b", 0.7)),
    ({"a": 0.3, "b": 0.7}, False, ("a", 0.3)),
    ({"b": 0.7, "a": 0.3}, False, ("a", 0.3)),
    ({"a": -0.7, "b": 0.3}, True, ("b", 0.3)),
])
def test_worst_in_both_orders(values, greatest, expected):
    assert sizing.worst(values, greatest) == expected


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}, {"a": "0.3"}, {"a": True}])
def test_worst_refuses_garbage(values):
    with pytest.raises(sizing.SizingError):
        sizing.worst(values)


def margins(top=0.1, bottom=0.1):
    return {"margin_cell_top_v": top, "margin_cell_bottom_v": bottom,
            "margin_switch_top_v": top, "margin_switch_bottom_v": bottom}


def test_saturation_just_held_passes():
    where, least = sizing.saturated({"tt": margins(), "ss_hot_low": margins(bottom=0.001)}, ("cell", "switch"))
    assert least == 0.001 and "ss_hot_low" in where and "bottom" in where


@pytest.mark.parametrize("operating", [
    {"tt": margins(), "ss_hot_low": margins(bottom=-0.001)},
    {"ss_hot_low": margins(bottom=-0.001), "tt": margins()},
])
def test_headroom_just_short_fails(operating):
    with pytest.raises(sizing.SizingError, match="at the bottom of the ramp at ss_hot_low is 1.0 mV short"):
        sizing.saturated(operating, ("cell", "switch"))


def test_cascode_just_short_fails_and_a_missing_cascode_margin_fails():
    short = {**margins(), "margin_cascode_top_v": 0.1, "margin_cascode_bottom_v": -0.001}
    with pytest.raises(sizing.SizingError, match="the cascode at the bottom of the ramp at tt is 1.0 mV short"):
        sizing.saturated({"tt": short}, sizing.LINE_PARTS["nfet"])
    with pytest.raises(sizing.SizingError, match="margin_cascode_top_v"):
        sizing.saturated({"tt": margins()}, sizing.LINE_PARTS["nfet"])


@pytest.mark.parametrize("value, holds", [(4.999, True), (5.001, False)])
def test_budget_either_side_of_its_limit(value, holds):
    budget = sizing.Budget("settling", value, 5.0, True, "ns", "ss_hot_low")
    assert budget.holds is holds
    assert ("does not close" in str(budget)) is not holds
    assert (budget.margin > 0) is holds


@pytest.mark.parametrize("value, holds", [(0.451, True), (0.449, False)])
def test_lower_bound_budget_either_side(value, holds):
    budget = sizing.Budget("span", value, 0.45, False, "V", "tt")
    assert budget.holds is holds and (budget.margin > 0) is holds


def test_staircase_settling_by_hand():
    # tau 2.14 ns and a 1 ns clock path, the plan's case at ss_hot_low: 1 + 2.14 ln(4 / (1 - exp(-5 / 2.14)))
    residue = 1 - math.exp(-5 / 2.14)
    assert residue == pytest.approx(0.90333, abs=1e-5)
    assert sizing.staircase_settling(2.14e-9, 1e-9) == pytest.approx(1e-9 + 2.14e-9 * math.log(4 / 0.90333), rel=1e-4)
    assert sizing.staircase_settling(2.14e-9, 1e-9) == pytest.approx(4.1839e-9, rel=1e-4)


def test_staircase_settling_against_a_sum_of_steps():
    tau, period = 2.14e-9, 5e-9
    times = np.linspace(0, period, 50001)

    # the error of the newest step with the tails of 200 earlier ones, every step 1 LSB
    error = sum(np.exp(-(times + index * period) / tau) for index in range(200))
    crossing = times[np.argmax(error <= 0.25)]
    assert sizing.staircase_settling(tau, 0) == pytest.approx(crossing, abs=2e-13)


@pytest.mark.parametrize("tau, clock", [(0, 1e-9), (-1e-9, 1e-9), (2e-9, -1e-12)])
def test_staircase_settling_refuses_bad_inputs(tau, clock):
    with pytest.raises(sizing.SizingError):
        sizing.staircase_settling(tau, clock)


def test_span_is_a_ratio_of_units():
    # 1020 x 0.5 V x (10/7 units) / (46 units x 32 cells)
    assert 1020 * 0.5 * (10 / 7) / (46 * 32) == pytest.approx(0.49495, abs=1e-5)
    table = sizing.load()["load"]
    r_thevenin = table["top_units"] * table["bottom_units"] / (table["top_units"] + table["bottom_units"])
    span = 1020 * table["vref_v"] * r_thevenin / (table["reference_units"] * table["reference_cells"])
    assert span == pytest.approx(table["span_v"], rel=1e-3)
    assert span >= sizing.SPAN_TARGET


def test_levels_of_the_ramp():
    at = sizing.levels(1.425, 0.49)
    assert at["top"] == pytest.approx(1.425 * 5 / 7 + 12 * 0.49 / 1020)
    assert at["bottom"] == pytest.approx(1.425 * 5 / 7 - 1008 * 0.49 / 1020)
    assert at["bottom"] < at["middle"] < at["top"]


def test_matching_constant_from_the_kit():
    assert sizing.mismatch_constant("nfet") == pytest.approx(5.456e-3)
    assert sizing.mismatch_constant("pfet") == pytest.approx(1.089e-2)


def test_matching_constant_of_a_garbled_kit_fails(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    (folder / "continuous").mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text("* no sections\n")
    (folder / "continuous" / "models_global.spice").write_text(".param\n+ sw_mm_vth0_other = 1e-3\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sizing.SizingError, match="no matching constant"):
        sizing.mismatch_constant("nfet")
    (folder / "continuous" / "models_global.spice").unlink()
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.mismatch_constant("nfet")


def test_sigma_from_pelgrom_by_hand():
    # gm/Id 8 /V, 5.456 mV um over the root of 18 um2: 8 x 1.286 mV
    assert sizing.sigma_current("nfet", 8.0, 18.0) == pytest.approx(8 * 5.456e-3 / math.sqrt(18), rel=1e-9)
    assert sizing.sigma_current("nfet", 8.0, 18.0) == pytest.approx(0.010288, rel=1e-4)
    with pytest.raises(sizing.SizingError):
        sizing.sigma_current("nfet", 8.0, 0)


def test_sigma_against_the_kits_monte_carlo(tmp_path):
    """Pelgrom from gm/Id against 1,000 instances, each with its own draw of the kit's mismatch."""
    corner = CORNERS["tt"]
    cell = sizing.devices()["unit_n"]
    found = characterise.operating(cell, sizing.devices()["switch_n"], sizing.CELL_DRAIN_N, 600e-9, corner,
                                   {"middle": 0.8}, tmp_path / "operating")
    currents = characterise.mismatch_currents(cell, found["bias_v"], found["drain_cell_middle_v"], corner, 1000,
                                              7, tmp_path / "mismatch")
    drawn = currents.std() / currents.mean()
    expected = sizing.sigma_current("nfet", found["gm_cell_s"] / found["id_diode_a"], cell.area)
    assert drawn == pytest.approx(expected, rel=0.1)


def test_gm_over_id_against_a_second_run(tmp_path):
    """The gm/Id that the sizing reads from the model against a difference of two drain currents 5 mV apart."""
    corner = CORNERS["tt"]
    cell = sizing.devices()["unit_n"]
    found = characterise.operating(cell, sizing.devices()["switch_n"], sizing.CELL_DRAIN_N, 600e-9, corner,
                                   {"middle": 0.8}, tmp_path / "operating")
    drain = found["drain_cell_middle_v"]
    low = spice.operating_point(cell, found["bias_v"] - 0.0025, drain, tmp_path / "low")["id_a"]
    high = spice.operating_point(cell, found["bias_v"] + 0.0025, drain, tmp_path / "high")["id_a"]
    read = found["gm_cell_s"] / found["i_middle_a"]
    assert (high - low) / 0.005 / math.sqrt(high * low) == pytest.approx(read, rel=0.03)


def test_load_noise_against_kt_over_c():
    # the divider alone into 2.6 pF over a band much wider than its pole is kT/C
    r_top, r_bottom, capacitance, temperature = 1120.0, 2800.0, 2.6e-12, 27.0
    kt_over_c = noise.BOLTZMANN * (temperature + noise.KELVIN) / capacitance
    assert noise.load_only(r_top, r_bottom, capacitance, temperature, band=(1.0, 1e14)) ** 2 == pytest.approx(
        kt_over_c, rel=0.01)
    assert math.sqrt(kt_over_c) == pytest.approx(39.9e-6, rel=0.01)


def test_load_noise_in_the_band_by_hand():
    # 4kT/R_TH into R_TH parallel C from f1 to f2 is kT/C x (2/pi) (atan(2 pi f2 R C) - atan(2 pi f1 R C))
    r_top, r_bottom, capacitance, temperature = 1120.0, 2800.0, 2.6e-12, 85.0
    r_thevenin = r_top * r_bottom / (r_top + r_bottom)
    kt_over_c = noise.BOLTZMANN * (temperature + noise.KELVIN) / capacitance
    shaped = kt_over_c * 2 / math.pi * (math.atan(2 * math.pi * 1e9 * r_thevenin * capacitance)
                                        - math.atan(2 * math.pi * 1e3 * r_thevenin * capacitance))
    assert noise.load_only(r_top, r_bottom, capacitance, temperature) ** 2 == pytest.approx(shaped, rel=0.005)


def test_noise_of_a_white_current_by_hand():
    # a white current into R parallel C over all frequencies is S R^2 / (4 R C)
    density, resistance, capacitance = 1e-22, 800.0, 2.6e-12
    total, shares = noise.output({"cells": density}, resistance, capacitance, band=(1.0, 1e14))
    assert total ** 2 == pytest.approx(density * resistance / (4 * capacitance), rel=0.01)
    assert shares["cells"] == total


@pytest.mark.parametrize("frequency, density, words", [
    ([1e3, 1e9], [1e-25], "matching"),
    ([1e3, 1e8], [1e-25, 1e-25], "does not cover"),
    ([1e9, 1e3], [1e-25, 1e-25], "rising"),
    ([1e3, 1e9], [1e-25, float("nan")], "not a number"),
    ([1e3, 1e9], [1e-25, -1e-25], "negative"),
])
def test_garbled_spectrum_fails(frequency, density, words):
    with pytest.raises(noise.NoiseError, match=words):
        noise.output({"cells": (frequency, density)}, 800.0, 2.6e-12)


def test_negative_white_density_fails():
    with pytest.raises(noise.NoiseError, match="density"):
        noise.output({"cells": -1e-25}, 800.0, 2.6e-12)


def test_runtime_budget_against_the_standin_table():
    # the carry row of doc/runtime.rst: 5 runs of 19.2 s load, 0.36 s operating point and 200 ns at 0.64 s per ns
    budget = sizing.runtime_budget()
    assert budget["minutes"]["carry and settle"] == pytest.approx(5 * (19.2 + 0.36 + 200 * 0.64) / 60)
    assert budget["total"] == pytest.approx(sum(budget["minutes"].values()))
    assert budget["total"] < budget["limit"]


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.Corner("nokit", "nokit", 1.5, 27)


@pytest.mark.parametrize("text, words", [
    ("", "names no corner"),
    ("[[corner]]\nname = 'a'\nprocess = 'tt'\n", "lacks"),
    ("[[corner]\n", "cannot read"),
    ("[[corner]]\nname = 'a'\nprocess = 'tt'\nvdd = '1.5'\ntemp = 27\n", "not a number"),
])
def test_garbled_corners_fail(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=words):
        spice.corners(path)


def test_missing_model_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="does not exist"):
        spice.header(CORNERS["tt"])


def test_resistor_corners_swap_the_passive_files():
    text = spice.models(spice.Corner("hot", "ss", 1.425, 85, "high"))
    assert "parameters_res_high.spice" in text and "res_high__cap_high.spice" in text
    assert "res_nom" not in text and "parameters_fet_ss.spice" in text


def test_mismatch_section_is_asked_for_with_a_seed():
    assert "MC_MM_SWITCH=1" in spice.header(CORNERS["tt"], seed=3)
    assert "MC_MM_SWITCH=0" in spice.header(CORNERS["tt"])


def test_unsweepable_table_fails(tmp_path):
    devices = sizing.devices()
    with pytest.raises(spice.SpiceError, match="empty"):
        characterise.current_table(devices["unit_n"], devices["switch_n"], 0.35, 600e-9, CORNERS["tt"], 1.0, 0.5,
                                   tmp_path)


def test_unknown_device_kind_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="neither"):
        characterise.operating(sizing.Device("resistor", 1, 1), sizing.Device("resistor", 1, 1), 0.35, 600e-9,
                               CORNERS["tt"], {"bottom": 0.5}, tmp_path)


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert shutil.which("ngspice") is None
    with pytest.raises(spice.SpiceError, match="not installed"):
        characterise.resistance(2.85, 3.66, CORNERS["tt"], tmp_path / "run")


def test_cell_bench_takes_the_table():
    text = (sizing.ROOT / "benches" / "slice.sp").read_text()
    parameters = dict(re.findall(r"^\.param (\w+)=(\S+)$", text, re.M))
    table = sizing.load()
    assert netlist.number(parameters["unit_current"]) == pytest.approx(table["load"]["unit_current"], rel=1e-3)
    assert netlist.number(parameters["cell_n"]) == table["rails"]["cell_drain_n_v"]
    assert netlist.number(parameters["tail_n"]) == table["rails"]["tail_n_v"]
    assert netlist.number(parameters["cell_p"]) == table["rails"]["cell_drain_p_v"]


@pytest.mark.parametrize("bench", ["dac_unit_lines", "dac_unit_path", "dac_unit_setup", "dac_unit_step",
                                   "dac_unit_transfer"])
def test_unit_benches_take_the_tables_targets(bench):
    text = (sizing.ROOT / "benches" / f"{bench}.sp").read_text()
    parameters = dict(re.findall(r"^\.param (\w+)=(\S+)$", text, re.M))
    table = sizing.load()["rails"]
    assert netlist.number(parameters["cell_n"]) == table["cell_drain_n_v"]
    assert netlist.number(parameters["tail_n"]) == table["tail_n_v"]
