"""Behavioural static transfer of the ramp generator, its DNL and INL, and a behavioural Monte Carlo."""

import dataclasses
import math
import numbers

import numpy as np

UNITS = 4
BITS = 8
LAST_CODE = UNITS * (2**BITS - 1)
TOLERANCE = 1e-9
ITERATIONS = 50
DIES = 10000
CHUNK = 1000
SEED = 4


class TransferError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Line:
    name: str
    polarity: str
    cells: int


LINES = (
    Line("b0", "pmos", 1),
    Line("b1", "pmos", 2),
    Line("b2", "nmos", 4),
    Line("b3", "nmos", 8),
    Line("b4", "nmos", 16),
    *(Line(f"s{segment}", "nmos", 32) for segment in range(1, 8)),
)

PMOS = np.array([line.polarity == "pmos" for line in LINES])
CELLS = np.array([line.cells for line in LINES])


@dataclasses.dataclass(frozen=True)
class Samples:
    """Per-die worst |DNL| and |INL| in LSB, and the standard deviation of each step's DNL and each code's INL over the dies."""

    dnl: np.ndarray
    inl: np.ndarray
    dnl_sigma: np.ndarray
    inl_sigma: np.ndarray

    def percentile(self, q):
        """Worst |DNL| and worst |INL| that q percent of the dies stay at or below."""
        return float(np.percentile(self.dnl, q)), float(np.percentile(self.inl, q))


def integers(value, name, low, high):
    array = np.asarray(value)
    if array.dtype.kind not in "iu" or array.size == 0:
        raise TransferError(f"{name} must be integers, not {value!r}")
    if array.min() < low or array.max() > high:
        raise TransferError(f"{name} must lie in {low}..{high}, not {value!r}")
    return array


def count(value, name, low=1):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < low:
        raise TransferError(f"{name} must be a whole number of at least {low}, not {value!r}")
    return int(value)


def number(value, name, low=-math.inf):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise TransferError(f"{name} must be a finite number, not {value!r}")
    if value < low:
        raise TransferError(f"{name} must be at least {low:g}, not {value!r}")
    return float(value)


def floats(value, name):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise TransferError(f"{name} must be an array of numbers") from None
    if not np.all(np.isfinite(array)):
        raise TransferError(f"{name} holds NaN or infinite values")
    return array


def unit_code(n, k):
    """Code of unit k at total code n, vectorised over both.

    The step into total code n is made by unit n mod 4, so unit k counts the total codes from 4 - k onwards
    (from 4 for unit 0), and the four codes add up to n.
    """
    n = integers(n, "total code", 0, LAST_CODE)
    k = integers(k, "unit", 0, UNITS - 1)
    return (n + (UNITS - k) % UNITS) // UNITS


def on_lines(d):
    """Lines of LINES steered to OUT at unit code d, as booleans on a last axis of 12."""
    d = integers(d, "unit code", 0, 2**BITS - 1)[..., np.newaxis]
    bits = (d >> np.arange(5)) & 1
    segments = (d >> 5) >= np.arange(1, 8)
    return np.concatenate([bits[..., :2] == 0, bits[..., 2:] == 1, segments], axis=-1)


def weights():
    """Which unit lines push and pull at each level, as two matrices of shape (48, levels)."""
    codes = unit_code(np.arange(LAST_CODE + 1)[:, np.newaxis], np.arange(UNITS))
    on = on_lines(codes).reshape(LAST_CODE + 1, UNITS * len(LINES))
    pmos = np.tile(PMOS, UNITS)
    return (on & pmos).T.astype(float), (on & ~pmos).T.astype(float)


PUSH, PULL = weights()


def shape_table(shape, name):
    table = floats(shape, f"the {name} shape table")
    if table.ndim != 2 or table.shape[1] != 2:
        raise TransferError(f"the {name} shape table must be rows of (voltage, factor), not an array of shape {table.shape}")
    if len(table) < 2:
        raise TransferError(f"the {name} shape table needs at least two points, not {len(table)}")
    voltages, factors = table.T
    if np.any(np.diff(voltages) <= 0):
        raise TransferError(f"the voltages of the {name} shape table must increase from row to row")
    if np.any(factors <= 0):
        raise TransferError(f"the factors of the {name} shape table must be positive")
    return name, voltages, factors


def shape(table, voltages):
    name, points, factors = table
    low, high = voltages.min(), voltages.max()
    if low < points[0]:
        raise TransferError(f"OUT reaches {low:.6f} V, below the {name} shape table, which starts at {points[0]:.6f} V")
    if high > points[-1]:
        raise TransferError(f"OUT reaches {high:.6f} V, above the {name} shape table, which ends at {points[-1]:.6f} V")
    return np.interp(voltages, points, factors)


def levels(line_currents, shape_p, shape_n, v_th, r_th, iterations=ITERATIONS):
    """Output voltages of shape (dies, 1021) for line currents of shape (dies, 4, 12) in amperes.

    Each line's current is scaled by the shape factor of its polarity at OUT. The levels are the fixed point
    of OUT = V_TH + R_TH (pushed - pulled), iterated from the levels of flat shapes until no level moves by
    more than TOLERANCE.
    """
    currents = floats(line_currents, "the line currents")
    if currents.ndim != 3 or currents.shape[0] < 1 or currents.shape[1:] != (UNITS, len(LINES)):
        raise TransferError(f"the line currents must have shape (dies, {UNITS}, {len(LINES)}), not {currents.shape}")
    if np.any(currents < 0):
        raise TransferError("the line currents must not be negative, the polarity comes from LINES")
    table_p = shape_table(shape_p, "PMOS")
    table_n = shape_table(shape_n, "NMOS")

    # currents at every level
    flat = currents.reshape(len(currents), UNITS * len(LINES))
    pushed = flat @ PUSH
    pulled = flat @ PULL

    # from the levels of flat shapes
    return fixed_point(lambda voltages: pushed * shape(table_p, voltages) - pulled * shape(table_n, voltages),
                       lambda v_th, r_th: v_th + r_th * (pushed - pulled), v_th, r_th, iterations)


def fixed_point(net_current, start, v_th, r_th, iterations=ITERATIONS):
    """The levels where OUT = V_TH + R_TH net_current(OUT), iterated from start(V_TH, R_TH) until no level moves by
    more than TOLERANCE."""
    v_th = number(v_th, "V_TH")
    r_th = number(r_th, "R_TH")
    if r_th <= 0:
        raise TransferError(f"R_TH must be positive, not {r_th!r}")
    iterations = count(iterations, "the iteration bound")
    voltages = start(v_th, r_th)
    for _ in range(iterations):
        following = v_th + r_th * net_current(voltages)
        change = np.max(np.abs(following - voltages))
        voltages = following
        if change <= TOLERANCE:
            return voltages
    raise TransferError(f"the levels did not settle to {TOLERANCE:g} V in {iterations} iterations, "
                        f"the last one still moved a level by {change:.3g} V")


def levels_by_line(line_currents, voltages, v_th, r_th, iterations=ITERATIONS):
    """Output voltages of the 1021 codes from each line's current measured at several levels of OUT.

    line_currents has shape (4, 12, points) in amperes, magnitudes whose polarity comes from LINES, read with OUT at
    the rising voltages. Each line's current is interpolated in OUT on its own, and the levels are the fixed point
    of OUT = V_TH + R_TH (pushed - pulled), with the interleaving of PUSH and PULL. A level outside the measured
    voltages is refused rather than extrapolated.
    """
    currents = floats(line_currents, "the line currents")
    points = floats(voltages, "the voltages of the line currents")
    if currents.ndim != 3 or currents.shape[:2] != (UNITS, len(LINES)) or currents.shape[2] != len(points):
        raise TransferError(f"the line currents must have shape ({UNITS}, {len(LINES)}, {len(points)}), "
                            f"not {currents.shape}")
    if len(points) < 2 or np.any(np.diff(points) <= 0):
        raise TransferError("the line currents need two or more rising voltages of OUT")
    if np.any(currents < 0):
        raise TransferError("the line currents must not be negative, the polarity comes from LINES")
    flat = currents.reshape(UNITS * len(LINES), len(points))
    signed = flat * np.where(np.tile(PMOS, UNITS), 1.0, -1.0)[:, np.newaxis]
    weights = PUSH + PULL

    def net_current(levels):
        each = np.array([np.interp(levels, points, row) for row in signed])
        return np.sum(each * weights, axis=0)

    # iterated within the measured voltages, and refused at the end if the levels lie outside them
    levels = fixed_point(lambda levels: net_current(np.clip(levels, points[0], points[-1])),
                         lambda v_th, r_th: np.full(LAST_CODE + 1, (points[0] + points[-1]) / 2), v_th, r_th,
                         iterations)
    if levels.min() < points[0] - TOLERANCE or levels.max() > points[-1] + TOLERANCE:
        raise TransferError(f"OUT reaches {levels.min():.6f} to {levels.max():.6f} V, outside the line currents "
                            f"read from {points[0]:.6f} to {points[-1]:.6f} V")
    return levels


def ramp(levels):
    values = floats(levels, "the levels")
    if values.ndim not in (1, 2) or values.shape[-1] < 2 or values.size == 0:
        raise TransferError(f"the levels must be one ramp or one ramp per die with at least two levels, not shape {values.shape}")
    return values


def best_fit(levels):
    values = ramp(levels)
    codes = np.arange(values.shape[-1])
    centred = codes - codes.mean()
    mean = values.mean(axis=-1, keepdims=True)
    slope = ((values - mean) @ centred / (centred @ centred))[..., np.newaxis]
    if np.any(slope == 0):
        raise TransferError("the levels have no slope, so they give no LSB")
    return values, slope, mean + slope * centred


def best_fit_inl(levels):
    """INL in LSB against the best-fit line, for one ramp or one per die on the last axis.

    The LSB is the fitted slope, so a gain error is not counted as INL. The INL is positive where a level lies
    beyond the line in the direction of the ramp, which is below it for a falling ramp.
    """
    values, slope, line = best_fit(levels)
    return (values - line) / slope


def dnl(levels):
    """DNL in LSB of the steps, entry i being the step into code i + 1.

    The LSB is the slope of the best-fit line. A step larger than the LSB is positive, and a step against the
    direction of the ramp reads below -1.
    """
    values, slope, _ = best_fit(levels)
    return np.diff(values, axis=-1) / slope - 1


def worst(values):
    """Value of the largest magnitude with its sign, and its index, on the last axis.

    One dimension gives a number and an index, two give an array of each, one per die. Of equal magnitudes
    the first is taken.
    """
    array = floats(values, "the values")
    if array.ndim not in (1, 2) or array.shape[-1] == 0 or array.size == 0:
        raise TransferError(f"worst takes one row or one row per die, not shape {array.shape}")
    index = np.argmax(np.abs(array), axis=-1)
    value = np.take_along_axis(array, index[..., np.newaxis], axis=-1)[..., 0]
    if array.ndim == 1:
        return float(value), int(index)
    return value, index


def draw_currents(sigma_n, sigma_p, unit_current, dies, rng):
    """Line currents of shape (dies, 4, 12) from every unit cell drawn on its own as unit_current (1 + sigma z)."""
    sigma_n = number(sigma_n, "sigma_n", 0)
    sigma_p = number(sigma_p, "sigma_p", 0)
    unit_current = number(unit_current, "the unit current")
    if unit_current <= 0:
        raise TransferError(f"the unit current must be positive, not {unit_current!r}")
    dies = count(dies, "dies")

    sigmas = np.repeat(np.where(PMOS, sigma_p, sigma_n), CELLS)
    cells = unit_current * (1 + sigmas * rng.standard_normal((dies, UNITS, CELLS.sum())))
    starts = np.concatenate([[0], np.cumsum(CELLS)[:-1]])
    return np.add.reduceat(cells, starts, axis=-1)


def monte_carlo(sigma_n, sigma_p, unit_current, shape_p, shape_n, v_th, r_th, dies=DIES, seed=SEED):
    """Samples of the transfer over the dies, every unit cell's current drawn with the relative sigma of its polarity.

    The dies are drawn and solved CHUNK at a time from one generator, so the result does not depend on CHUNK.
    """
    dies = count(dies, "dies")
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral):
        raise TransferError(f"the seed must be a whole number, not {seed!r}")
    rng = np.random.default_rng(seed)

    worst_dnl = np.empty(dies)
    worst_inl = np.empty(dies)
    dnl_sums = np.zeros((2, LAST_CODE))
    inl_sums = np.zeros((2, LAST_CODE + 1))
    for start in range(0, dies, CHUNK):
        chunk = min(CHUNK, dies - start)
        currents = draw_currents(sigma_n, sigma_p, unit_current, chunk, rng)
        transfer = levels(currents, shape_p, shape_n, v_th, r_th)
        steps = dnl(transfer)
        errors = best_fit_inl(transfer)
        worst_dnl[start:start + chunk] = np.abs(steps).max(axis=-1)
        worst_inl[start:start + chunk] = np.abs(errors).max(axis=-1)
        dnl_sums += [steps.sum(axis=0), (steps**2).sum(axis=0)]
        inl_sums += [errors.sum(axis=0), (errors**2).sum(axis=0)]

    def sigma(sums):
        mean = sums[0] / dies
        return np.sqrt(np.maximum(sums[1] / dies - mean**2, 0))

    return Samples(worst_dnl, worst_inl, sigma(dnl_sums), sigma(inl_sums))
