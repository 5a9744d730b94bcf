"""Output noise of the ramp from noise spectra, integrated over the specification's band."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
BAND = (1e3, 1e9)
# points per decade of the integration grid; the spectra are interpolated onto it in log-log
GRID_PER_DECADE = 200


class NoiseError(ValueError):
    pass


def grid(band=BAND):
    low, high = band
    if not 0 < low < high:
        raise NoiseError(f"the band {band} is not an interval of positive frequencies")
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), max(2, int(round(decades * GRID_PER_DECADE)) + 1))


def load_impedance(frequency, r_thevenin, capacitance):
    """|Z| of the Thevenin resistance in parallel with the OUT capacitance."""
    if r_thevenin <= 0 or capacitance <= 0:
        raise NoiseError("the load needs a positive resistance and capacitance")
    return r_thevenin / np.sqrt(1 + (2 * np.pi * frequency * r_thevenin * capacitance) ** 2)


def on_grid(frequency, spectrum, points):
    """A spectrum interpolated in log-log onto points, refused when it does not cover them or is garbled."""
    frequency, spectrum = np.asarray(frequency, float), np.asarray(spectrum, float)
    if frequency.ndim != 1 or frequency.shape != spectrum.shape or len(frequency) < 2:
        raise NoiseError("a spectrum needs matching frequency and density vectors of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(spectrum))):
        raise NoiseError("a spectrum holds a value that is not a number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("a spectrum's frequencies must be positive and rising")
    if np.any(spectrum < 0):
        raise NoiseError("a noise density is negative")
    if points[0] < frequency[0] * (1 - 1e-9) or points[-1] > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"a spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(np.maximum(spectrum, floor))))


def integrate(frequency, density):
    """Trapezoidal integral of a density over frequency."""
    return float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequency)))


def thermal_current(resistance, temperature):
    """One-sided current noise density 4kT/R of a resistor, in A^2/Hz."""
    if resistance <= 0:
        raise NoiseError(f"a resistance of {resistance} ohm has no thermal noise")
    return 4 * BOLTZMANN * (temperature + KELVIN) / resistance


def output(currents, r_thevenin, capacitance, band=BAND):
    """RMS output voltage of current noise sources into the load.

    currents maps a name to (frequency, A^2/Hz) or to a white density in A^2/Hz. Returns the total and each
    source's share, in volts.
    """
    points = grid(band)
    impedance = load_impedance(points, r_thevenin, capacitance) ** 2
    shares = {}
    for name, source in currents.items():
        if isinstance(source, tuple):
            density = on_grid(*source, points)
        else:
            if source < 0 or not math.isfinite(source):
                raise NoiseError(f"the density of {name} is {source}")
            density = np.full_like(points, source)
        shares[name] = math.sqrt(integrate(points, density * impedance))
    return math.sqrt(sum(value ** 2 for value in shares.values())), shares


def load_only(r_top, r_bottom, capacitance, temperature, band=BAND):
    """RMS output noise of the divider alone into the OUT capacitance, integrated over the band."""
    r_thevenin = r_top * r_bottom / (r_top + r_bottom)
    total, _ = output({"top": thermal_current(r_top, temperature), "bottom": thermal_current(r_bottom, temperature)},
                      r_thevenin, capacitance, band)
    return total
