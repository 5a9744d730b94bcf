import math
import time
import tracemalloc

import numpy as np
import pytest

from ammonite_ramp import transfer

UNIT_CURRENT = 600e-9
V_TH = 1.0
R_TH = 800.0
LSB = R_TH * UNIT_CURRENT
TOP = V_TH + 12 * LSB
BOTTOM = V_TH - 1008 * LSB
FLAT = [(0.0, 1.0), (2.0, 1.0)]


def equal_cells(dies=1, pmos=UNIT_CURRENT, nmos=UNIT_CURRENT):
    per_cell = np.where(transfer.PMOS, pmos, nmos)
    return np.tile(transfer.CELLS * per_cell, (dies, transfer.UNITS, 1))


def linear(conductance, reference, low=0.2, high=1.2):
    """Shape table of a cell whose current is UNIT_CURRENT at the reference and grows by the conductance per volt."""
    return [(v, 1 + conductance * (v - reference) / UNIT_CURRENT) for v in (low, high)]


def ideal():
    return transfer.levels(equal_cells(), FLAT, FLAT, V_TH, R_TH)[0]


def test_unit_codes_of_the_first_levels():
    expected = {
        0: [0, 0, 0, 0],
        1: [0, 1, 0, 0],
        2: [0, 1, 1, 0],
        3: [0, 1, 1, 1],
        4: [1, 1, 1, 1],
        5: [1, 2, 1, 1],
        8: [2, 2, 2, 2],
        1020: [255, 255, 255, 255],
    }
    for n, codes in expected.items():
        assert transfer.unit_code(n, np.arange(4)).tolist() == codes, n


def test_each_step_moves_only_unit_n_mod_4():
    n = np.arange(transfer.LAST_CODE + 1)
    codes = transfer.unit_code(n[:, np.newaxis], np.arange(4))
    assert codes.sum(axis=1).tolist() == n.tolist()

    steps = np.diff(codes, axis=0)
    assert steps.tolist() == np.eye(4, dtype=int)[n[1:] % 4].tolist()


def test_lines_of_a_unit():
    assert sum(line.cells for line in transfer.LINES if line.polarity == "pmos") == 3
    assert sum(line.cells for line in transfer.LINES if line.polarity == "nmos") == 252

    on = transfer.on_lines(np.arange(256))
    assert on[0].tolist() == [True, True] + [False] * 10
    assert on[31].tolist() == [False, False, True, True, True] + [False] * 7
    assert on[32].tolist() == [True, True, False, False, False, True] + [False] * 6
    assert on[255].tolist() == [False, False] + [True] * 10

    # every unit code pushes 3 cells minus the code
    pushed = np.where(on & transfer.PMOS, transfer.CELLS, 0).sum(axis=1)
    pulled = np.where(on & ~transfer.PMOS, transfer.CELLS, 0).sum(axis=1)
    assert (pushed - pulled).tolist() == (3 - np.arange(256)).tolist()


def test_ideal_transfer_falls_by_one_lsb_per_code():
    levels = ideal()
    assert levels.shape == (1021,)
    assert levels[0] == pytest.approx(TOP, abs=1e-12)
    assert levels[-1] == pytest.approx(BOTTOM, abs=1e-12)
    assert np.diff(levels) == pytest.approx(np.full(1020, -LSB), abs=1e-12)
    assert np.abs(transfer.dnl(levels)).max() < 1e-9
    assert np.abs(transfer.best_fit_inl(levels)).max() < 1e-9


def test_hand_worked_ramp_of_eight_levels():
    # 70 mV falling 10 mV a code, with the last step 4.2 mV too large
    levels = 1.0 + 1e-3 * np.array([70, 60, 50, 40, 30, 20, 10, -4.2])

    # codes centred on 3.5 weigh the errors by -3.5..3.5, with sum of squares 42
    # only the last level is off, so the slope is -10 - 3.5 * 4.2 / 42 = -10.35 mV a code
    # the line passes the mean level 34.475 mV at code 3.5, so the residuals are 0.35 code - 0.7 mV
    # plus the -4.2 mV at the last code
    slope = -10 - 3.5 * 4.2 / 42
    assert slope == pytest.approx(-10.35)
    residuals = np.array([-0.7, -0.35, 0.0, 0.35, 0.7, 1.05, 1.4, 1.75 - 4.2])
    assert residuals.sum() == pytest.approx(0, abs=1e-12)
    expected_inl = residuals / -10.35
    expected_dnl = np.array([10 / 10.35 - 1] * 6 + [14.2 / 10.35 - 1])

    assert transfer.best_fit_inl(levels) == pytest.approx(expected_inl, rel=1e-9, abs=1e-12)
    assert transfer.dnl(levels) == pytest.approx(expected_dnl, rel=1e-9, abs=1e-12)
    assert expected_inl[-1] == pytest.approx(0.23671, abs=1e-5)
    assert expected_dnl[-1] == pytest.approx(0.37198, abs=1e-5)

    # the same ramp rising reads the same
    rising = 2.0 - levels
    assert transfer.best_fit_inl(rising) == pytest.approx(expected_inl, rel=1e-9, abs=1e-12)
    assert transfer.dnl(rising) == pytest.approx(expected_dnl, rel=1e-9, abs=1e-12)


def test_dnl_is_the_step_of_inl():
    rng = np.random.default_rng(1)
    levels = np.linspace(1.0, 0.5, 50) + 1e-4 * rng.standard_normal((3, 50))
    assert transfer.dnl(levels) == pytest.approx(np.diff(transfer.best_fit_inl(levels), axis=1), abs=1e-9)


def test_step_against_the_ramp_reads_below_minus_one():
    steps = transfer.dnl([5.0, 4.0, 3.0, 3.5, 1.0, 0.0])
    assert steps[2] < -1
    assert steps[3] > 1


def test_planted_step_errors():
    up, down = 301, 702
    levels = np.tile(ideal(), (3, 1))
    levels[[0, 1], up:] -= 0.6 * LSB
    levels[[0, 2], down:] += 0.6 * LSB

    steps = transfer.dnl(levels)
    assert steps[0, up - 1] == pytest.approx(0.6, abs=2e-3)
    assert steps[0, down - 1] == pytest.approx(-0.6, abs=2e-3)
    others = np.delete(steps[0], [up - 1, down - 1])
    assert np.abs(others).max() < 2e-3

    values, indices = transfer.worst(steps[1:])
    assert values == pytest.approx([0.6, -0.6], abs=2e-3)
    assert (indices + 1).tolist() == [up, down]


@pytest.mark.parametrize("values, expected", [
    ([0.3, -0.7], (-0.7, 1)),
    ([-0.7, 0.3], (-0.7, 0)),
    ([0.7, -0.3], (0.7, 0)),
    ([-0.3, 0.7], (0.7, 1)),
    ([0.1, 0.2, -0.5, 0.4], (-0.5, 2)),
])
def test_worst_picks_the_largest_magnitude_in_either_order(values, expected):
    assert transfer.worst(values) == pytest.approx(expected)


def test_worst_picks_per_die():
    values, indices = transfer.worst([[0.3, -0.7], [-0.7, 0.3], [0.7, -0.3], [-0.3, 0.7]])
    assert values.tolist() == [-0.7, -0.7, 0.7, 0.7]
    assert indices.tolist() == [1, 0, 0, 1]


@pytest.mark.parametrize("polarity", ["PMOS", "NMOS"])
def test_shape_table_range_just_either_side(polarity):
    inside = [(BOTTOM - 1e-6, 1.0), (TOP + 1e-6, 1.0)]
    low = [(BOTTOM + 1e-6, 1.0), (TOP + 1e-6, 1.0)]
    high = [(BOTTOM - 1e-6, 1.0), (TOP - 1e-6, 1.0)]

    def run(table):
        shapes = (table, FLAT) if polarity == "PMOS" else (FLAT, table)
        return transfer.levels(equal_cells(), *shapes, V_TH, R_TH)

    assert run(inside)[0, -1] == pytest.approx(BOTTOM, abs=1e-12)
    with pytest.raises(transfer.TransferError, match=f"below the {polarity} shape table"):
        run(low)
    with pytest.raises(transfer.TransferError, match=f"above the {polarity} shape table"):
        run(high)


def test_iteration_bound_just_either_side():
    # pmos lines off, and an nmos shape that feeds back half of each move at the bottom level
    currents = equal_cells(pmos=0.0)
    swing = R_TH * 1008 * UNIT_CURRENT
    gain = 0.5 / swing
    shape_n = [(0.3, 1 + gain * (0.3 - V_TH)), (1.2, 1 + gain * (1.2 - V_TH))]

    # the iteration starts at the flat-shape level, V_TH - swing at the bottom, and its first move there is
    # half the swing, then each move is half the one before, so the k-th move is swing / 2**k
    needed = math.ceil(math.log2(swing / transfer.TOLERANCE))
    assert swing / 2**needed < 0.95 * transfer.TOLERANCE
    assert swing / 2**(needed - 1) > 1.05 * transfer.TOLERANCE

    levels = transfer.levels(currents, FLAT, shape_n, V_TH, R_TH, iterations=needed)
    assert levels[0, -1] == pytest.approx(V_TH - swing / 1.5, abs=2e-9)
    with pytest.raises(transfer.TransferError, match=f"did not settle to 1e-09 V in {needed - 1} iterations"):
        transfer.levels(currents, FLAT, shape_n, V_TH, R_TH, iterations=needed - 1)


def test_output_conductance_bows_the_transfer():
    impedance = 0.6e9
    reference = 0.5
    levels = transfer.levels(equal_cells(), FLAT, linear(1 / impedance, reference), V_TH, R_TH)[0]

    # with N(n) nmos cells on, each passing UNIT_CURRENT + (V - reference) / Z, to first order in R_TH N / Z
    #   V(n) = V0(n) - (R_TH N(n) / Z) (V0(n) - reference),  V0(n) = V_TH + LSB (12 - n)
    # N(n) is n - 12 plus the 0..12 pmos cells on, so the term in n**2 is (R_TH / Z) LSB n**2
    # a parabola a n**2 over codes 0..M leaves a n**2 - a (M n - M**2 / 6) to its best-fit line,
    # a M**2 / 6 at both ends, which is -(R_TH / Z) M**2 / 6 LSB along the falling ramp
    codes = transfer.LAST_CODE
    expected = -(R_TH / impedance) * codes**2 / 6
    assert expected == pytest.approx(-0.2312, abs=1e-4)

    inl = transfer.best_fit_inl(levels)
    value, index = transfer.worst(inl)
    assert value == pytest.approx(expected, rel=0.01)
    assert index in (0, codes)
    assert inl[codes // 2] == pytest.approx(-expected / 2, rel=0.02)


def test_monte_carlo_repeats_with_its_seed():
    run = [transfer.monte_carlo(0.01, 0.015, UNIT_CURRENT, FLAT, FLAT, V_TH, R_TH, dies=200, seed=seed)
           for seed in (3, 3, 4)]
    assert run[0].dnl.tolist() == run[1].dnl.tolist()
    assert run[0].inl.tolist() == run[1].inl.tolist()
    assert run[0].dnl.tolist() != run[2].dnl.tolist()


def test_monte_carlo_in_chunks_matches_one_draw(monkeypatch):
    monkeypatch.setattr(transfer, "CHUNK", 100)
    shape_n = linear(1 / 0.6e9, 0.5)
    samples = transfer.monte_carlo(0.01, 0.015, UNIT_CURRENT, FLAT, shape_n, V_TH, R_TH, dies=250, seed=9)

    currents = transfer.draw_currents(0.01, 0.015, UNIT_CURRENT, 250, np.random.default_rng(9))
    levels = transfer.levels(currents, FLAT, shape_n, V_TH, R_TH)
    steps = transfer.dnl(levels)
    errors = transfer.best_fit_inl(levels)
    assert samples.dnl == pytest.approx(np.abs(transfer.worst(steps)[0]), rel=1e-12)
    assert samples.inl == pytest.approx(np.abs(transfer.worst(errors)[0]), rel=1e-12)
    assert samples.dnl_sigma == pytest.approx(steps.std(axis=0), rel=1e-6, abs=1e-12)
    assert samples.inl_sigma == pytest.approx(errors.std(axis=0), rel=1e-6, abs=1e-12)
    assert samples.percentile(100) == pytest.approx((samples.dnl.max(), samples.inl.max()))


def test_monte_carlo_without_mismatch_is_the_transfer():
    shape_n = linear(1 / 0.6e9, 0.5)
    levels = transfer.levels(equal_cells(), FLAT, shape_n, V_TH, R_TH)
    samples = transfer.monte_carlo(0.0, 0.0, UNIT_CURRENT, FLAT, shape_n, V_TH, R_TH, dies=3)
    assert samples.dnl == pytest.approx([np.abs(transfer.dnl(levels)).max()] * 3, rel=1e-9)
    assert samples.inl == pytest.approx([np.abs(transfer.best_fit_inl(levels)).max()] * 3, rel=1e-9)
    assert samples.inl[0] == pytest.approx(0.231, abs=2e-3)
    assert samples.dnl_sigma.max() < 1e-9


def test_segment_carry_dnl_grows_with_sigma():
    n = np.arange(1, transfer.LAST_CODE + 1)
    codes = transfer.unit_code(n, n % 4)
    carries = n[codes % 32 == 0]
    assert len(carries) == 28

    for sigma_n in (0.005, 0.01, 0.02):
        sigma_p = 1.5 * sigma_n
        samples = transfer.monte_carlo(sigma_n, sigma_p, UNIT_CURRENT, FLAT, FLAT, V_TH, R_TH, dies=2000, seed=11)

        # a carry turns 32 nmos cells on, and 28 nmos and 3 pmos cells off or on, each with its own draw
        expected = math.sqrt((32 + 28) * sigma_n**2 + 3 * sigma_p**2)
        assert samples.dnl_sigma[carries - 1].mean() == pytest.approx(expected, rel=0.1)

        # the step into code 1 turns off one pmos cell
        assert samples.dnl_sigma[0] == pytest.approx(sigma_p, rel=0.1)


def test_ten_thousand_dies_in_time_and_memory():
    tracemalloc.start()
    start = time.perf_counter()
    try:
        samples = transfer.monte_carlo(0.01, 0.015, UNIT_CURRENT, FLAT, linear(1 / 0.6e9, 0.5), V_TH, R_TH)
        peak = tracemalloc.get_traced_memory()[1]
    finally:
        tracemalloc.stop()
    elapsed = time.perf_counter() - start

    assert samples.dnl.shape == samples.inl.shape == (10000,)
    assert samples.dnl_sigma.shape == (1020,)
    assert samples.inl_sigma.shape == (1021,)
    assert elapsed < 30, f"{elapsed:.1f} s"
    assert peak < 300e6, f"{peak / 1e6:.0f} MB"


@pytest.mark.parametrize("currents", [
    None,
    "currents",
    np.ones((4, 12)) * UNIT_CURRENT,
    np.ones((1, 4, 11)) * UNIT_CURRENT,
    np.ones((1, 3, 12)) * UNIT_CURRENT,
    np.ones((0, 4, 12)),
    np.full((1, 4, 12), np.nan),
    np.full((1, 4, 12), np.inf),
    -equal_cells(),
])
def test_garbled_line_currents_fail(currents):
    with pytest.raises(transfer.TransferError, match="line currents"):
        transfer.levels(currents, FLAT, FLAT, V_TH, R_TH)


@pytest.mark.parametrize("table, message", [
    (None, "NaN"),
    ([(0.5, 1.0)], "at least two points"),
    ([], "rows of"),
    ([(0.0, 1.0, 2.0), (1.0, 1.0, 2.0)], "rows of"),
    ([(2.0, 1.0), (0.0, 1.0)], "must increase"),
    ([(0.0, 1.0), (1.0, 1.0), (1.0, 1.0), (2.0, 1.0)], "must increase"),
    ([(0.0, 1.0), (np.nan, 1.0)], "NaN"),
    ([(0.0, 1.0), (2.0, np.inf)], "NaN"),
    ([(0.0, 1.0), (2.0, 0.0)], "positive"),
])
def test_garbled_shape_table_fails(table, message):
    with pytest.raises(transfer.TransferError, match=message):
        transfer.levels(equal_cells(), table, FLAT, V_TH, R_TH)
    with pytest.raises(transfer.TransferError, match=message):
        transfer.levels(equal_cells(), FLAT, table, V_TH, R_TH)


@pytest.mark.parametrize("v_th, r_th, iterations", [
    (np.nan, R_TH, 50),
    (V_TH, np.inf, 50),
    (None, R_TH, 50),
    (V_TH, 0.0, 50),
    (V_TH, -R_TH, 50),
    (V_TH, R_TH, 0),
    (V_TH, R_TH, 2.5),
])
def test_garbled_load_or_bound_fails(v_th, r_th, iterations):
    with pytest.raises(transfer.TransferError):
        transfer.levels(equal_cells(), FLAT, FLAT, v_th, r_th, iterations=iterations)


@pytest.mark.parametrize("changes, message", [
    ({"dies": 0}, "dies"),
    ({"dies": 2.0}, "dies"),
    ({"sigma_n": -0.001}, "sigma_n"),
    ({"sigma_p": -0.001}, "sigma_p"),
    ({"sigma_n": np.nan}, "sigma_n"),
    ({"unit_current": 0.0}, "unit current"),
    ({"seed": None}, "seed"),
    ({"shape_n": [(0.5, 1.0)]}, "NMOS shape table"),
])
def test_garbled_monte_carlo_input_fails(changes, message):
    arguments = {"sigma_n": 0.01, "sigma_p": 0.015, "unit_current": UNIT_CURRENT, "shape_p": FLAT, "shape_n": FLAT,
                 "v_th": V_TH, "r_th": R_TH, "dies": 2, "seed": 1} | changes
    with pytest.raises(transfer.TransferError, match=message):
        transfer.monte_carlo(**arguments)


def test_monte_carlo_needs_every_input():
    with pytest.raises(TypeError):
        transfer.monte_carlo(0.01, 0.015, UNIT_CURRENT, FLAT, FLAT, V_TH)


@pytest.mark.parametrize("levels", [
    [1.0],
    [],
    [1.0, np.nan, 0.0],
    [[[1.0, 0.0]]],
    [1.0, 1.0, 1.0],
    "ramp",
])
def test_garbled_levels_fail(levels):
    with pytest.raises(transfer.TransferError):
        transfer.best_fit_inl(levels)
    with pytest.raises(transfer.TransferError):
        transfer.dnl(levels)


@pytest.mark.parametrize("values", [[], [[]], [0.1, np.nan], [[[0.1]]], None])
def test_garbled_values_for_worst_fail(values):
    with pytest.raises(transfer.TransferError):
        transfer.worst(values)


@pytest.mark.parametrize("n, k", [(-1, 0), (1021, 0), (0, 4), (0, -1), (1.0, 0), (True, 0)])
def test_unit_code_out_of_range_fails(n, k):
    with pytest.raises(transfer.TransferError):
        transfer.unit_code(n, k)


@pytest.mark.parametrize("d", [-1, 256, 3.0, [1, 300]])
def test_lines_of_a_code_out_of_range_fail(d):
    with pytest.raises(transfer.TransferError):
        transfer.on_lines(d)
