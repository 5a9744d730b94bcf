import math

import numpy as np
import pytest

from ammonite_ramp import bias, noise, sizing, small_signal, spice, transfer

RAW = """Title: ramp_gen clocked to code 510
Date: Wed Dec 23 09:00:00  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
	0	time	time
	1	out	voltage
	2	xdut.vbn	voltage
	3	xdut.xunit0.xm1.msky130_fd_pr__nfet_01v8_lvt#dbody	voltage
	4	vdd#branch	current
Values:
 0	1.900000000000000e-05
	8.312000000000000e-01
	6.680000000000000e-01
	1.000000000000000e-01
	-1.000000000000000e-03

 1	2.000000000000000e-05
	8.311000000000000e-01
	6.681000000000000e-01
	1.000000000000000e-01
	-1.000000000000000e-03
"""


def test_unit_codes_of_code_510():
    assert small_signal.unit_codes(510) == [127, 128, 128, 127]
    assert sum(small_signal.unit_codes(510)) == 510


def test_raw_gives_the_last_point_of_each_node(tmp_path):
    path = tmp_path / "load.raw"
    path.write_text(RAW)
    found = small_signal.read_raw(path)
    assert found == {"out": pytest.approx(0.8311), "xdut.vbn": pytest.approx(0.6681)}


@pytest.mark.parametrize("text, message", [
    (RAW.replace("No. Points: 2", "No. Points: 3"), "holds"),
    (RAW.replace("8.311000000000000e-01", "garbled"), "not a number"),
    (RAW.replace("\t1\tout\tvoltage\n", "\t1\tnode\tvoltage\n"), "no voltage of OUT"),
    ("Title: nothing\n", "not an ASCII raw file"),
])
def test_raw_refuses_a_garbled_file(tmp_path, text, message):
    path = tmp_path / "load.raw"
    path.write_text(text)
    with pytest.raises(small_signal.SmallSignalError, match=message):
        small_signal.read_raw(path)


def test_raw_refuses_a_missing_file(tmp_path):
    with pytest.raises(small_signal.SmallSignalError, match="cannot read"):
        small_signal.read_raw(tmp_path / "load.raw")


def test_nodeset_leaves_out_the_sources():
    lines = small_signal.nodeset({"out": 0.8, "vdd": 1.5, "ck2": 1.5, "d1_3": 0.0, "xdut.vbn": 0.668})
    assert lines == [".nodeset v(xdut.vbn)=0.668"]


@pytest.mark.parametrize("offset, holds", [(0.24, True), (-0.24, True), (0.26, False), (-0.26, False)])
def test_operating_point_within_a_quarter_lsb(offset, holds):
    state = 0.83
    if holds:
        assert small_signal.check_operating_point(state + offset * small_signal.LSB, state) == \
            pytest.approx(offset)
    else:
        with pytest.raises(small_signal.SmallSignalError, match="would not see the code"):
            small_signal.check_operating_point(state + offset * small_signal.LSB, state)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_rejection_is_the_largest_gain_in_either_order(order):
    frequency = [1e3, 1e5, 1e7, 1e8]
    magnitude = [0.5, 0.7, 0.6, 0.1][::order]
    rejection, where = small_signal.worst_rejection(frequency, magnitude)
    assert rejection == pytest.approx(-20 * math.log10(0.7))
    assert where == (1e5 if order == 1 else 1e7)


def test_worst_rejection_ignores_the_frequencies_outside_the_band():
    rejection, _ = small_signal.worst_rejection([1e2, 1e3, 1e8, 1e9], [0.9, 0.5, 0.4, 0.95])
    assert rejection == pytest.approx(-20 * math.log10(0.5))


def test_worst_rejection_refuses_a_run_outside_the_band():
    with pytest.raises(small_signal.SmallSignalError, match="does not cover"):
        small_signal.worst_rejection([1e9, 1e10], [0.5, 0.5])


def test_integrated_white_noise_by_hand():
    frequency = np.logspace(3, 9, 61)
    density = np.full_like(frequency, 3e-9)
    assert small_signal.integrated_noise(frequency, density) == pytest.approx(3e-9 * math.sqrt(1e9 - 1e3), rel=1e-6)


def test_load_network_noise_against_kt_over_c_by_hand(tmp_path):
    # the kit's R_TOP and R_BOT with the 2 pF load and 0.6 pF of OUT, against 4kT R_TH over the pole by hand
    corner = spice.corners()["tt"]
    load = sizing.load()["load"]
    capacitance = sizing.LOAD_CAPACITANCE + sizing.OUT_PARASITICS
    units = {"top": load["top_units"], "bottom": load["bottom_units"]}
    lines = []
    for name, count in units.items():
        nodes = ["vdd" if name == "top" else "out"] + [f"{name}{index}" for index in range(1, count)]
        nodes += ["out" if name == "top" else "0"]
        for index, (high, low) in enumerate(zip(nodes, nodes[1:])):
            lines.append(f"x{name}{index} {high} {low} 0 sky130_fd_pr__res_high_po W={load['resistor_w']:g} "
                         f"L={load['resistor_l']:g}")
    deck = f"""load network noise
{spice.header(corner)}
vdd vdd 0 {corner.vdd:g} ac 1
{chr(10).join(lines)}
cload out 0 {capacitance:g}
.control
op
let r_top_ohm = (v(vdd) - v(out)) / abs(i(vdd))
let r_bottom_ohm = v(out) / abs(i(vdd))
print r_top_ohm r_bottom_ohm
noise v(out) vdd dec 20 1k 1g
setplot previous
wrdata spectrum.txt onoise_spectrum
.endc
.end
"""
    found = spice.run(deck, tmp_path, ["r_top_ohm", "r_bottom_ohm"])
    frequency, (density,) = bias.table(tmp_path / "spectrum.txt", 1)
    simulated = small_signal.integrated_noise(frequency, density)

    r_th = found["r_top_ohm"] * found["r_bottom_ohm"] / (found["r_top_ohm"] + found["r_bottom_ohm"])
    kt = noise.BOLTZMANN * (corner.temp + noise.KELVIN)
    pole = 1 / (2 * math.pi * r_th * capacitance)
    low, high = noise.BAND
    by_hand = math.sqrt(kt / capacitance * 2 / math.pi * (math.atan(high / pole) - math.atan(low / pole)))
    assert 4 * kt * r_th * pole == pytest.approx(2 / math.pi * kt / capacitance)
    assert simulated == pytest.approx(by_hand, rel=0.05)
    assert r_th == pytest.approx(load["top_units"] * load["bottom_units"] / (load["top_units"] + load["bottom_units"])
                                 * found["r_top_ohm"] / load["top_units"], rel=1e-3)


def test_code_510_steps_as_the_transfer_does():
    total = [int(transfer.unit_code(510, unit)) for unit in range(transfer.UNITS)]
    assert small_signal.unit_codes() == total
