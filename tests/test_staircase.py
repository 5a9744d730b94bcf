import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ammonite_ramp import small_signal, spice, staircase, transfer

ROOT = Path(__file__).resolve().parent.parent
R_TH = 800.0
CAPACITANCE = 2.6e-12
TAU = R_TH * CAPACITANCE
LSB = 0.48e-3
TOP = 1.077


def levels():
    return TOP - LSB * np.arange(transfer.LAST_CODE + 1)


def rc_staircase(window, delay=0.0, shift=None, points_per_step=500):
    """OUT of ideal current steps into R_TH and 2.6 pF at each slot's edge, with the clocks at the port.

    shift moves the steps of one unit to the edge of another, as two shorted phases would.
    """
    codes = window.codes()
    end = staircase.end_time(window)
    time = np.linspace(0, end, int(end / staircase.STEP * points_per_step) + 1)
    out = np.full_like(time, levels()[codes[0]])
    for slot in range(1, len(codes)):
        start = staircase.edge_time(window, slot) + delay
        if shift and window.unit(slot) == shift[0]:
            start += staircase.STEP * ((shift[1] - shift[0]) % transfer.UNITS)
        change = levels()[codes[slot]] - levels()[codes[slot - 1]]
        after = np.clip(time - start, 0, None)
        out += change * (1 - np.exp(-after / TAU)) * (time >= start)
    vectors = {"v(out)": out, "i(vdd)": np.full_like(time, -1.2e-3)}
    for unit in range(transfer.UNITS):
        phase_time = (time - staircase.first_edge(window, unit)) % staircase.PERIOD
        vectors[f"v(ck{unit})"] = np.where(phase_time < staircase.PERIOD / 2, 1.5, 0.0)
        vectors[f"v(ck{unit})"][time < staircase.first_edge(window, unit) - 1e-12] = 0.0
    return time, vectors


def hand_settle(step=staircase.STEP, tau=TAU):
    return tau * math.log(4 / (1 - math.exp(-step / tau)))


def within(found, expected, share=0.02):
    return abs(found - expected) <= share * expected


def test_rc_staircase_settles_as_the_hand_formula():
    window = staircase.ramp_window("ramp", 500, 540, "setup")
    time, vectors = rc_staircase(window)
    found = staircase.steps(window, time, vectors, levels(), LSB, TAU)
    worst = max(step.settle for step in found)
    assert within(worst, hand_settle()), (worst, hand_settle())
    assert found[0].settle == pytest.approx(TAU * math.log(4), rel=0.02)


def test_a_step_timed_from_the_wrong_edge_misses_the_hand_formula():
    window = staircase.ramp_window("ramp", 500, 540, "setup")
    time, vectors = rc_staircase(window)
    out = vectors["v(out)"]
    edges = staircase.port_edges(window, time, vectors)
    codes = window.codes()
    slot = 30
    right = staircase.settle_time(time, out, edges[slot - 1], edges[slot], levels()[codes[slot]], LSB, TAU)
    wrong = staircase.settle_time(time, out, edges[slot - 2], edges[slot], levels()[codes[slot]], LSB, TAU)
    assert within(right, hand_settle())
    assert not within(wrong, hand_settle())


def test_a_final_level_one_code_off_misses_the_hand_formula():
    window = staircase.ramp_window("ramp", 500, 540, "setup")
    time, vectors = rc_staircase(window)
    out = vectors["v(out)"]
    edges = staircase.port_edges(window, time, vectors)
    codes = window.codes()
    slot = 30
    for off in (-1, 1):
        wrong = staircase.settle_time(time, out, edges[slot - 1], edges[slot], levels()[codes[slot] + off], LSB, TAU)
        assert not within(wrong, hand_settle()), off


def test_slot_end_dnl_of_an_rc_staircase_is_flat_and_a_shorted_phase_shows():
    window = staircase.ramp_window("ramp", 500, 540, "setup")
    time, vectors = rc_staircase(window)
    found = staircase.steps(window, time, vectors, levels(), LSB, TAU)
    assert max(abs(step.dnl) for step in found[4:]) < 0.01

    # unit 1 steps on the edge of unit 2, so its slot ends a whole LSB short
    time, vectors = rc_staircase(window, shift=(1, 2))
    found = staircase.steps(window, time, vectors, levels(), LSB, TAU)
    late = [step for step in found if window.unit(step.slot) == 1]
    assert all(step.settle > staircase.STEP for step in late)
    assert max(abs(step.dnl) for step in found) > 0.9


def test_settle_just_inside_and_just_outside_the_band():
    time = np.linspace(0, 5e-9, 501)
    level = 1.0
    for error, expected in ((0.249, 0.0), (0.251, None)):
        out = np.full_like(time, level + error * LSB)
        found = staircase.settle_time(time, out, 0.0, 5e-9, level, LSB, TAU)
        if expected is None:
            assert found == pytest.approx(5e-9 + TAU * math.log(0.251 / staircase.BAND))
        else:
            assert found == expected


def test_an_unsettled_step_scores_beyond_its_slot_and_grows_with_the_error():
    time = np.linspace(0, 5e-9, 501)
    small = staircase.settle_time(time, np.full_like(time, 1.0 + 0.5 * LSB), 0.0, 5e-9, 1.0, LSB, TAU)
    large = staircase.settle_time(time, np.full_like(time, 1.0 - 2.0 * LSB), 0.0, 5e-9, 1.0, LSB, TAU)
    assert 5e-9 < small < large


def test_worst_step_is_found_in_either_order():
    slow = staircase.Step("a", 1, 10, 4.9e-9, 0.1, 0.2)
    fast = staircase.Step("a", 2, 11, 3.1e-9, -0.3, -0.4)
    for order in ((slow, fast), (fast, slow)):
        assert max(order, key=lambda step: step.settle) is slow
        assert max(order, key=lambda step: abs(step.dnl)) is fast


def test_a_missing_clock_edge_fails():
    window = staircase.ramp_window("ramp", 500, 510, "setup")
    time, vectors = rc_staircase(window)
    clock = vectors["v(ck2)"].copy()
    clock[time > staircase.edge_time(window, 4) - 1e-9] = 0.0
    vectors["v(ck2)"] = clock
    with pytest.raises(staircase.StaircaseError, match="CK2 has 0 rising edges"):
        staircase.port_edges(window, time, vectors)


def test_supply_current_is_the_mean_over_a_frame_by_hand():
    window = staircase.top_window()
    time, vectors = rc_staircase(window)
    # 1 mA, and 2 mA over one quarter of the bottom frame, gives 1.25 mA there
    current = np.full_like(time, -1e-3)
    start = staircase.edge_time(window, dict(window.frames)["bottom"])
    current[(time >= start) & (time < start + staircase.STEP)] = -2e-3
    vectors["i(vdd)"] = current
    found = staircase.supply_currents(window, time, vectors)
    assert found["bottom"] == pytest.approx(1.25e-3, rel=0.01)
    assert found["top"] == pytest.approx(1e-3, rel=1e-6)


def test_a_frame_outside_the_run_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(staircase.StaircaseError, match="does not hold"):
        staircase.average(time, np.ones_like(time), 5e-9, 25e-9)


def test_glitch_of_a_triangle_outside_the_band_by_hand():
    time = np.linspace(0, 5e-9, 5001)
    out = np.full_like(time, 1.0)
    out[-1] = 0.999
    # a spike of 2 mV above the old level for 1 ns, 1 pV s by hand
    spike = (time > 1e-9) & (time < 2e-9)
    out[spike] = 1.0 + 2e-3 * (1 - np.abs(time[spike] - 1.5e-9) / 0.5e-9)
    assert staircase.glitch(time, out, 0.0, 5e-9) == pytest.approx(1e-12, rel=0.01)


def test_glitch_ratio_is_the_step_together_over_the_largest_interleaved_step_by_hand():
    together, interleaved = staircase.glitch_windows()
    runs = {window.name: rc_staircase(window) for window in (together, interleaved)}
    time, vectors = runs[together.name]
    edge = staircase.edge_time(together, 1)
    vectors["v(out)"] = vectors["v(out)"] + 50e-3 * ((time > edge + 1e-9) & (time < edge + 2e-9))

    # by superposition the four units together give the sum of their interleaved glitches, 50 pV s over a
    # largest of 20 pV s, 2.5 by hand, whichever carry holds the largest
    time, vectors = runs[interleaved.name]
    codes = interleaved.codes()
    for heights in ((10e-3, 20e-3, 15e-3, 5e-3), (20e-3, 5e-3, 10e-3, 15e-3), (5e-3, 15e-3, 10e-3, 20e-3)):
        out = rc_staircase(interleaved)[1]["v(out)"].copy()
        for height, code in zip(heights, staircase.GLITCH_CODES):
            slot = codes.index(code)
            edge = staircase.edge_time(interleaved, slot)
            out += height * ((time > edge + 1e-9) & (time < edge + 2e-9))
        vectors["v(out)"] = out
        ratio, combined, worst = staircase.glitch_ratio(together, interleaved, runs)
        assert combined == pytest.approx(50e-3 * 1e-9, rel=0.02)
        assert worst == pytest.approx(20e-3 * 1e-9, rel=0.02)
        assert ratio == pytest.approx(2.5, rel=0.02)


def test_the_step_together_clocks_every_unit_on_one_edge_through_the_major_carry():
    together, interleaved = staircase.glitch_windows()
    assert together.unit_codes() == [(127,) * 4, (128,) * 4, (128,) * 4]
    assert together.codes() == [508, 512, 512]
    assert {staircase.first_edge(together, unit) for unit in range(transfer.UNITS)} == {staircase.FIRST_EDGE}
    assert staircase.edge_time(together, 2) - staircase.edge_time(together, 1) == pytest.approx(staircase.PERIOD)
    assert [interleaved.codes()[slot] for slot in range(1, len(interleaved.codes()))][4:8] == list(staircase.GLITCH_CODES)


def test_glitch_ratio_without_an_interleaved_glitch_fails():
    together, interleaved = staircase.glitch_windows()
    runs = {window.name: rc_staircase(window) for window in (together, interleaved)}
    with pytest.raises(staircase.StaircaseError, match="no glitch"):
        staircase.glitch_ratio(together, interleaved, runs)


def test_windows_keep_their_carries_and_four_steps_after():
    by_name = {window.name: window for window in staircase.WINDOWS}
    codes = {name: window.codes() for name, window in by_name.items()}
    scored = {name: [codes[name][slot] for slot in window.scored] for name, window in by_name.items()}
    assert set(range(509, 517)) <= set(scored["major"])
    assert set(range(893, 901)) <= set(scored["bottom"])
    assert set(range(1, 21)) <= set(scored["top"])
    top = codes["top"]
    reset = top.index(0)
    assert top[reset - 3:reset + 1] == [765, 510, 255, 0]
    assert top[reset:reset + 17] == [0] * 17 and top[reset + 17] == 1


def test_a_scored_slot_off_the_ramp_is_refused():
    window = staircase.top_window()
    bad = staircase.Window("top", window.first, window.actions, window.timing, window.scored + (10,), window.frames)
    with pytest.raises(staircase.StaircaseError, match="not a step of the ramp"):
        staircase.check(bad)


def test_an_unknown_timing_or_action_is_refused():
    with pytest.raises(staircase.StaircaseError, match="neither setup nor hold"):
        staircase.lead(staircase.Window("x", 500, ("count",), "late", (1,)))
    with pytest.raises(staircase.StaircaseError, match="unknown action"):
        staircase.Window("x", 500, ("jump",), "setup", (1,)).codes()


def digital_run(window, folder):
    """The window's clocks and counters alone in ngspice, with D and CK written as a table."""
    controls = folder / f"{window.name}.vec"
    controls.write_text(staircase.control_file(window))
    loads = [f"r{unit} ck{unit} 0 1meg" for unit in range(transfer.UNITS)]
    loads += [f"rd{unit}_{bit} d{unit}_{bit} 0 1meg" for unit in range(transfer.UNITS) for bit in range(transfer.BITS)]
    saved = [f"v(ck{unit})" for unit in range(transfer.UNITS)]
    saved += [f"v(d{unit}_{bit})" for unit in range(transfer.UNITS) for bit in range(transfer.BITS)]
    lines = [f"clocks and counters of window {window.name}", ".param vdd=1.5",
             *staircase.stimulus(window, controls), *loads, ".control",
             f"tran 10p {staircase.end_time(window):g} 0 0.1n", f"wrdata {window.name}.txt {' '.join(saved)}",
             ".endc", ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr
    data = np.loadtxt(folder / f"{window.name}.txt")
    time = data[:, 0]
    clocks = [data[:, 1 + 2 * unit] for unit in range(transfer.UNITS)]
    bits = data[:, 1 + 2 * transfer.UNITS::2].reshape(len(time), transfer.UNITS, transfer.BITS)
    return time, clocks, bits


@pytest.mark.parametrize("window", staircase.WINDOWS + staircase.glitch_windows(), ids=lambda window: window.name)
def test_counters_present_each_slots_codes_at_the_stated_limit(window, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    time, clocks, bits = digital_run(window, tmp_path)
    units = window.unit_codes()
    for slot in range(1, len(window.actions) + 1):
        for unit in window.units(slot):
            edges = staircase.rising(time, clocks[unit], 0.75)
            edge = edges[np.argmin(np.abs(edges - staircase.edge_time(window, slot)))]
            assert abs(edge - staircase.edge_time(window, slot)) < 0.1e-9
            value = sum(int(np.interp(edge, time, bits[:, unit, bit]) > 0.75) << bit for bit in range(transfer.BITS))
            assert value == units[slot][unit], (slot, unit)

    # every change of D lies exactly at the limit of its timing
    margins = []
    for unit in range(transfer.UNITS):
        edges = staircase.rising(time, clocks[unit], 0.75)
        for bit in range(transfer.BITS):
            wave = bits[:, unit, bit]
            for change in np.concatenate([staircase.rising(time, wave, 0.75), staircase.rising(time, -wave, -0.75)]):
                if not edges.min() < change < edges.max():
                    continue
                margins.append((edges[edges > change].min() - change, change - edges[edges < change].max()))
    ahead, behind = zip(*margins)
    if window.timing == "setup":
        assert min(ahead) == pytest.approx(staircase.SETUP, abs=2e-12)
    else:
        assert min(behind) == pytest.approx(staircase.HOLD, abs=2e-12)


def test_every_clock_starts_low_and_first_rises_within_a_period():
    for window in staircase.WINDOWS:
        rows = staircase.controls(window)
        assert rows[0][0] == 0.0 and all(values[0] == 0 for values in rows[0][1])
        for unit in range(transfer.UNITS):
            assert 0 < staircase.first_edge(window, unit) <= staircase.PERIOD


def test_a_missing_or_garbled_raw_file_fails(tmp_path):
    with pytest.raises(staircase.StaircaseError, match="cannot read"):
        staircase.read_raw(tmp_path / "none.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: nothing\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\nx\n")
    with pytest.raises(staircase.StaircaseError):
        staircase.read_raw(garbled)


def test_a_raw_file_without_a_measured_vector_fails(tmp_path):
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 2",
             "No. Points: 2", "Variables:", "\t0\ttime\ttime", "\t1\tv(out)\tvoltage", "Values:",
             " 0\t0.0", "\t1.0", " 1\t1e-9", "\t1.0"]
    path = tmp_path / "short.raw"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(staircase.StaircaseError, match="no vector v\\(ck0\\)"):
        staircase.read_raw(path)


def test_time_step_differences_are_the_largest_in_either_order():
    first = [staircase.Step("bottom", 1, 890, 3.00e-9, 0.10, 0.0), staircase.Step("bottom", 2, 891, 4.00e-9, 2.00, 0.0)]
    second = [staircase.Step("reference", 1, 890, 3.06e-9, 0.11, 0.0), staircase.Step("reference", 2, 891, 4.01e-9, 2.03, 0.0)]
    for chosen, fine in ((first, second), (second, first)):
        found = staircase.step_differences(chosen, fine)
        assert found["settle_difference_ns"] == pytest.approx(0.06)
        assert found["level_difference_lsb"] == pytest.approx(0.03)


def test_time_step_runs_of_other_steps_are_refused():
    one = [staircase.Step("bottom", 1, 890, 3e-9, 0.1, 0.0)]
    other = [staircase.Step("reference", 1, 891, 3e-9, 0.1, 0.0)]
    with pytest.raises(staircase.StaircaseError, match="same steps"):
        staircase.step_differences(one, other)


def test_the_state_deck_forces_the_latches_the_window_holds_by_ic(tmp_path):
    for window in staircase.WINDOWS + staircase.glitch_windows():
        text = staircase.state_deck([window], tmp_path / "header.spice", tmp_path / "cells.spice")
        forced = dict(re.findall(r"^vforce\d+ (\S+) 0 (\S+)$", text, re.M))
        window_deck = staircase.deck(window, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "c.vec")
        held = dict(re.findall(r"v\((\S+?)\)=(\S+)", " ".join(re.findall(r"^\.ic (.*)$", window_deck, re.M))))
        assert forced == held and len(forced) == 2 * transfer.UNITS * len(transfer.LINES)
        assert all(re.search(rf"^vck{unit} ck{unit} 0 0$", text, re.M) for unit in range(transfer.UNITS))
        for unit, code in enumerate(window.unit_codes()[0]):
            for bit in range(transfer.BITS):
                level = "{vdd}" if code >> bit & 1 else "0"
                assert re.search(rf"^vd{unit}_{bit} d{unit}_{bit} 0 {re.escape(level)}$", text, re.M)
        assert "\nop\n" in text and "tran" not in text and "d_osc" not in text


def test_one_state_deck_alters_the_sources_to_each_window_code_in_turn(tmp_path):
    windows = staircase.WINDOWS + staircase.glitch_windows()
    text = staircase.state_deck(windows, tmp_path / "header.spice", tmp_path / "cells.spice")
    levels = {source: level for source, level in re.findall(r"^(v(?:force\d+|d\d_\d)) \S+ 0 (\S+)$", text, re.M)}
    control = text[text.index(".control"):].split("\n")
    written = []
    for line in control:
        if match := re.fullmatch(r"alter (\S+) dc = (vdd|0)", line):
            assert match[1] in levels and levels[match[1]] != {"vdd": "{vdd}", "0": "0"}[match[2]]
            levels[match[1]] = {"vdd": "{vdd}", "0": "0"}[match[2]]
        elif match := re.fullmatch(r"write state(\d+)\.raw", line):
            code = int(match[1])
            assert levels == {source: level for source, _, level in small_signal.forcing(code)}
            written.append(code)
    assert written == list(dict.fromkeys(window.first for window in windows))
    assert control.count("op") == len(written) and ".csparam vdd={vdd}" in text


def test_a_failed_state_run_is_not_run_again_for_each_window(tmp_path, monkeypatch):
    calls = []

    def failing(*arguments):
        calls.append(arguments)
        raise spice.SpiceError("ngspice failed in states")

    monkeypatch.setattr(staircase, "solve_states", failing)
    with pytest.raises(spice.SpiceError, match="failed in states"):
        staircase.simulate(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, staircase.WINDOWS,
                           with_static=False)
    assert len(calls) == 1


def test_the_window_deck_starts_from_the_nodeset_it_is_given(tmp_path):
    window = staircase.WINDOWS[-1]
    lines = [".nodeset v(out)=0.648 v(xdut.vbn)=0.668"]
    text = staircase.deck(window, tmp_path / "h", tmp_path / "n", tmp_path / "c.vec", nodeset=lines)
    assert text.index(lines[0]) < text.index(".options klu") < text.index("\ntran ")
    assert ".nodeset" not in staircase.deck(window, tmp_path / "h", tmp_path / "n", tmp_path / "c.vec")


def test_the_state_agreement_just_inside_and_just_outside_in_both_senses():
    window = staircase.WINDOWS[-1]
    state = {"out": 0.648}
    for sign in (1, -1):
        inside = {"v(out)": np.array([0.648 + sign * 0.99 * staircase.STATE_AGREEMENT * small_signal.LSB])}
        assert staircase.state_error(window, state, inside) == pytest.approx(sign * 0.99 * staircase.STATE_AGREEMENT)
        outside = {"v(out)": np.array([0.648 + sign * 1.01 * staircase.STATE_AGREEMENT * small_signal.LSB])}
        with pytest.raises(staircase.StaircaseError, match="from the DC state"):
            staircase.state_error(window, state, outside)
    with pytest.raises(staircase.StaircaseError, match="from the DC state"):
        staircase.state_error(window, state, {"v(out)": np.array([np.nan])})


def test_an_operating_point_that_fell_back_to_stepping_or_a_missing_log_fails(tmp_path):
    window = staircase.WINDOWS[-1]
    log = tmp_path / "run.out"
    log.write_text("Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 1765\n")
    staircase.started(window, log)
    for note in ("Note: Starting dynamic gmin stepping", "Note: Starting true gmin stepping",
                 "Note: Starting source stepping"):
        log.write_text(f"Doing analysis at TEMP = 27.000000\n{note}\nNo. of Data Rows : 1765\n")
        with pytest.raises(staircase.StaircaseError, match="fell back"):
            staircase.started(window, log)
    with pytest.raises(staircase.StaircaseError, match="cannot read its log"):
        staircase.started(window, tmp_path / "none.out")


def test_tasks_in_parallel_keep_their_order_and_the_first_error():
    assert staircase.in_parallel([lambda: 1, lambda: 2, lambda: 3]) == [1, 2, 3]

    def failing():
        raise staircase.StaircaseError("window x failed")

    with pytest.raises(staircase.StaircaseError, match="window x failed"):
        staircase.in_parallel([lambda: 1, failing, lambda: 3])
