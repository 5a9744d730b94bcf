import concurrent.futures
import re
import types

import numpy as np
import pytest

from ammonite_ramp import logic, sizing, spice

SWITCH = sizing.Device("nfet", 2.0, 0.35)
VSWN = 0.95
VSWP = 0.55
CELLS = 32
TT = spice.corners()["tt"]
# the rails settle within this of their level between edges
SETTLED = 5e-3
# (time in ns, data bit expected at the outputs): the data changes at 5, 31 and 45 ns, and the clock rises
# at 1, 21, 41 and 61 ns and falls at 11, 31 and 51 ns
SAMPLES = ((9, 0), (19, 0), (29, 1), (39, 1), (49, 0), (59, 0), (69, 1))
OUTPUTS = ("n_q", "n_q_bar", "p_q", "p_q_bar")


def capture_deck(corner):
    """One flip-flop of each variant behind the clock buffer, with data that changes while the clock is high
    and at the very start of a falling clock edge."""
    data = "PWL(0 0 5n 0 5.1n {vdd} 31n {vdd} 31.1n 0 45n 0 45.1n {vdd})"
    lines = ["capture on the rising edge", spice.header(corner, options=logic.OPTIONS), logic.subcircuits(),
             "VDD vdd 0 {vdd}", f"VSWN vswn 0 {VSWN}", f"VSWP vswp 0 {VSWP}",
             "VPIN pin 0 PULSE(0 {vdd} 1n 100p 100p 9.9n 20n)", f"VD d 0 {data}",
             "Xclock pin clock clock_bar vdd 0 clock_buffer",
             "Xn d clock clock_bar n_q n_q_bar vdd 0 vswn flop_n",
             "Xp d clock clock_bar p_q p_q_bar vdd 0 vswp flop_p"]
    lines += [f"C{node} {node} 0 100f" for node in OUTPUTS]
    names = [f"{node}_{time}" for time, _ in SAMPLES for node in OUTPUTS]
    control = [f"meas tran {node}_{time} find v({node}) at={time}n" for time, _ in SAMPLES for node in OUTPUTS]
    lines += [".control", "tran 10p 70n", *control, *(f"print {name}" for name in names), ".endc", ".end", ""]
    return "\n".join(lines), names


def independent_deck(corner, folder):
    """The clock path built again by hand: the other lines carry lumped loads, and the waveforms are written out."""
    data = "PULSE(0 {vdd} 11.5n 100p 100p 19.9n 40n)"
    lines = ["clock path built by hand", spice.header(corner, options=logic.OPTIONS), logic.subcircuits(),
             "VDD vdd 0 {vdd}", f"VSWN vswn 0 {VSWN}", f"VSWP vswp 0 {VSWP}", f"VOUT out 0 {0.714 * corner.vdd - 0.245}",
             "VPIN pin 0 PULSE(0 {vdd} 1n 100p 100p 9.9n 20n)", f"VD d 0 {data}",
             "Xclock pin clock clock_bar vdd 0 clock_buffer", "Cclock clock 0 25f", "Cclock_bar clock_bar 0 25f",
             "Xsegment d clock clock_bar sq sq_bar vdd 0 vswn flop_n",
             f"Xsegment_out out sq scommon 0 {SWITCH.model} W={CELLS * SWITCH.w} L={SWITCH.l} nf=1",
             f"Xsegment_dump vdd sq_bar scommon 0 {SWITCH.model} W={CELLS * SWITCH.w} L={SWITCH.l} nf=1",
             f"Isegment scommon 0 {CELLS * 600e-9}",
             "Xpmos d clock clock_bar pq pq_bar vdd 0 vswp flop_p",
             f"Xpmos_out out pq_bar pcommon vdd {logic.PMOS_SWITCH.model} W={2 * logic.PMOS_SWITCH.w} L=0.35 nf=1",
             f"Xpmos_dump 0 pq pcommon vdd {logic.PMOS_SWITCH.model} W={2 * logic.PMOS_SWITCH.w} L=0.35 nf=1",
             "Ipmos vdd pcommon 1.2u",
             "Csq sq 0 30f", "Csq_bar sq_bar 0 30f", "Cpq pq 0 30f", "Cpq_bar pq_bar 0 30f"]
    for index, kind in enumerate(["flop_p"] + ["flop_n"] * 9):
        rail = "vswp" if kind == "flop_p" else "vswn"
        lines += [f"Xother{index} d clock clock_bar other{index} other{index}_bar vdd 0 {rail} {kind}",
                  f"Cother{index} other{index} 0 100f", f"Cother{index}_bar other{index}_bar 0 100f"]
    lines += [".control", "tran 5p 26n", f"wrdata {folder}/waves.txt v(pin) v(sq) v(sq_bar) v(pq) v(pq_bar)",
              "print v(pin)[0]", ".endc", ".end", ""]
    return "\n".join(lines)


def crossing(time, first, second, after):
    """Time and level at which first and second first cross after a time, by linear interpolation."""
    difference = first - second
    for index in np.nonzero(time > after)[0][:-1]:
        if difference[index] == 0 or difference[index] * difference[index + 1] < 0:
            share = difference[index] / (difference[index] - difference[index + 1])
            return (time[index] + share * (time[index + 1] - time[index]),
                    first[index] + share * (first[index + 1] - first[index]))
    raise AssertionError(f"no crossing after {after} s")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    capture, capture_names = capture_deck(TT)
    jobs = {
        "capture": lambda: spice.run(capture, folder / "capture", capture_names),
        "path": lambda: logic.clock_path(TT, SWITCH, CELLS, VSWN, VSWP, folder / "path"),
        "independent": lambda: spice.run(independent_deck(TT, folder / "independent"), folder / "independent", []),
    }
    with concurrent.futures.ThreadPoolExecutor(len(jobs)) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        found = {name: future.result() for name, future in futures.items()}
    found["waves"] = np.loadtxt(folder / "independent" / "waves.txt")
    return found


def level(name, bit):
    """The rail that an output of the testbench sits on when the captured bit is bit."""
    high = bit if not name.endswith("_bar") else 1 - bit
    if name.startswith("n_"):
        return VSWN if high else 0.0
    return TT.vdd if high else VSWP


def test_flop_captures_on_the_rising_edge_and_not_the_falling_one(runs):
    for time, bit in SAMPLES:
        for node in OUTPUTS:
            value = runs["capture"][f"{node}_{time}"]
            low, high = level(node, 0), level(node, 1)
            found = int(value > (low + high) / 2) if not node.endswith("_bar") else int(value < (low + high) / 2)
            assert found == bit, f"{node} at {time} ns is {value:.3f} V, not the level of bit {bit}"


def test_outputs_swing_between_the_rails_asked_for(runs):
    for time, bit in SAMPLES:
        for node in OUTPUTS:
            assert runs["capture"][f"{node}_{time}"] == pytest.approx(level(node, bit), abs=SETTLED), f"{node} at {time} ns"


def test_crossing_is_on_the_conducting_side_of_both_pairs(runs):
    path = runs["path"]
    for data_edge in ("rise", "fall"):
        assert 0.5 < path[f"segment_{data_edge}_crossing"] < 1, "NMOS pair crosses in the lower half"
        assert 0 < path[f"pmos_{data_edge}_crossing"] < 0.5, "PMOS pair crosses in the upper half"


def test_clock_path_against_a_measurement_built_by_hand(runs):
    time, pin, segment, segment_bar, pmos, pmos_bar = runs["waves"][:, [0, 1, 3, 5, 7, 9]].T
    start = logic.edge(1)
    pin_time, _ = crossing(time, pin, np.full_like(pin, TT.vdd / 2), start)
    segment_time, segment_level = crossing(time, segment, segment_bar, start)
    pmos_time, pmos_level = crossing(time, pmos, pmos_bar, start)

    # a tenth is well inside a factor of 2, and wide enough for the lumped loads of the other lines
    assert runs["path"]["segment_rise_s"] == pytest.approx(segment_time - pin_time, rel=0.1)
    assert runs["path"]["pmos_rise_s"] == pytest.approx(pmos_time - pin_time, rel=0.1)
    assert runs["path"]["segment_rise_crossing"] == pytest.approx(segment_level / VSWN, abs=0.05)
    assert runs["path"]["pmos_rise_crossing"] == pytest.approx((pmos_level - VSWP) / (TT.vdd - VSWP), abs=0.05)


def test_worst_of_the_clock_path_is_its_latest_delay(runs):
    delays = {name: value for name, value in runs["path"].items() if name.endswith("_s") and name != "worst_s"}
    assert runs["path"]["worst_s"] == max(delays.values())


@pytest.mark.parametrize("figures, expected", [
    ({"segment_rise_s": 1e-9, "pmos_rise_s": 2e-9}, ("pmos_rise_s", 2e-9)),
    ({"segment_rise_s": 2e-9, "pmos_rise_s": 1e-9}, ("segment_rise_s", 2e-9)),
])
def test_worst_picks_the_largest_in_either_order(figures, expected):
    assert logic.worst(figures) == expected


@pytest.mark.parametrize("figures", [{}, {"segment_rise_s": float("nan")}, {"segment_rise_s": "1e-9"}])
def test_worst_refuses_what_is_not_a_number(figures):
    with pytest.raises(logic.LogicError):
        logic.worst(figures)


def test_measure_that_does_not_trigger_fails(tmp_path):
    deck, names = logic.path_deck(TT, SWITCH, CELLS, VSWN, VSWP)
    held = re.sub(r"^(V\w+ \w+_d 0) PULSE\(.*\)$", r"\1 0", deck, flags=re.M)
    assert held != deck
    with pytest.raises(spice.SpiceError, match="measure"):
        spice.run(held, tmp_path, names)


def test_request_for_a_kit_named_nokit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(spice.SpiceError, match="nokit"):
        logic.clock_path(TT, SWITCH, CELLS, VSWN, VSWP, tmp_path)


def test_garbled_corner_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="process"):
        spice.Corner("ss_hot_low", "sss", 1.425, 85)
    with pytest.raises(spice.SpiceError, match="not a corner"):
        logic.clock_path("ss_hot_low", SWITCH, CELLS, VSWN, VSWP, tmp_path)


def test_missing_model_fails(tmp_path):
    switch = types.SimpleNamespace(kind="nfet", w=2.0, l=0.35, model="sky130_fd_pr__nfet_01v8_nokit")
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        logic.clock_path(TT, switch, CELLS, VSWN, VSWP, tmp_path)


@pytest.mark.parametrize("vswn, vswp", [(0.0, VSWP), (VSWN, 1.6), ("0.95", VSWP)])
def test_rails_outside_the_supply_fail(tmp_path, vswn, vswp):
    with pytest.raises(logic.LogicError):
        logic.path_deck(TT, SWITCH, CELLS, vswn, vswp)


def test_logic_off_the_clock_path_is_long_and_narrow():
    for block, table in logic.devices().items():
        for name, device in table.items():
            if name in logic.DRIVERS.get(block, set()):
                assert device.l >= logic.LOGIC_L, f"{block}.{name}"
            elif name not in logic.CLOCK_PATH.get(block, set()):
                assert device.l >= logic.LOGIC_L and device.w == sizing.MINIMUM_W, f"{block}.{name}"


def test_subcircuits_hold_only_the_kit_transistors():
    for line in logic.subcircuits().splitlines():
        if line and not line.startswith("."):
            words = line.split()
            assert words[0].startswith("X") and words[5] in sizing.MODELS.values(), line


def test_sizes_off_the_grid_fail():
    sizes = {"clock_buffer": {"first_n": {"kind": "nfet", "w": 1.005, "l": 0.35}}}
    with pytest.raises(logic.LogicError, match="grid"):
        logic.devices(sizes)


def test_counter_window_toggles_twice_per_clock():
    levels = logic.codes(logic.FIRST_CODE, logic.WINDOW + 3)
    toggles = {name: sum(values[index] != values[index - 1] for index in range(3, logic.WINDOW + 3))
               for name, values in levels.items()}
    assert toggles["bit0"] == 16 and toggles["bit1"] == 8 and toggles["bit4"] == 1 and toggles["bit5"] == 1
    assert toggles["bit6"] == 0 and sum(toggles.values()) == 32


def decoder_deck(corner):
    """The decoder alone, stepped through codes 0 to 7 of bits 7 to 5, 10 ns per code."""
    lines = ["thermometer decoder", spice.header(corner, options=logic.OPTIONS), logic.subcircuits(),
             "VDD vdd 0 {vdd}", "Xdecoder b5 b6 b7 t1 t2 t3 t4 t5 t6 t7 vdd 0 decoder"]
    for bit in range(3):
        period = 20e-9 * 2 ** bit
        lines.append(f"VB{bit + 5} b{bit + 5} 0 PULSE(0 {{vdd}} {period / 2:g} 100p 100p {period / 2 - 100e-12:g} {period:g})")
    lines += [f"C{line} t{line} 0 5f" for line in range(1, 8)]
    names = [f"t{line}_{code}" for code in range(8) for line in range(1, 8)]
    control = [f"meas tran t{line}_{code} find v(t{line}) at={code * 10 + 9}n" for code in range(8) for line in range(1, 8)]
    lines += [".control", "tran 20p 80n", *control, *(f"print {name}" for name in names), ".endc", ".end", ""]
    return "\n".join(lines), names


@pytest.mark.parametrize("corner", ["ss_hot_low", "fs_hot_high"])
def test_decoder_is_a_thermometer(tmp_path, corner):
    corner = spice.corners()[corner]
    deck, names = decoder_deck(corner)
    found = spice.run(deck, tmp_path, names)
    for code in range(8):
        for line in range(1, 8):
            expected = corner.vdd if code >= line else 0.0
            assert found[f"t{line}_{code}"] == pytest.approx(expected, abs=0.05), f"line {line} at code {code}"
