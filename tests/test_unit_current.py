import math
import re
import subprocess

import pytest

from ammonite_ramp import sizing, spice

DRAIN = 0.35
STEP = 0.02


def bench_figures(folder):
    subprocess.run(["make", "netlists"], check=True, capture_output=True, timeout=300)
    # signoff sim empties its folder first, so the bench runs in its own rather than in build/signoff/ramp, which
    # a sign-off run beside the tests is using
    done = subprocess.run(["signoff", "sim", "signoff/ramp.toml", "slice", "--corner", "tt", "--schematic",
                           "--out", str(folder / "signoff")], capture_output=True, text=True, timeout=600)
    line = re.search(r"^slice tt: (.*)$", done.stdout, re.M)
    assert done.returncode == 0 and line, done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+\d.eE]+)", line[1])}


def test_unit_current_against_gm_over_id(tmp_path):
    """The bench's unit current against one taken from the device's gm/Id 20 mV below the bench's VBN."""
    figures = bench_figures(tmp_path)
    device = sizing.devices()["unit_n"]
    below = spice.operating_point(device, figures["vbn_v"] - STEP, DRAIN, tmp_path)
    efficiency = below["gm_s"] / below["id_a"]
    assert 5 < efficiency < 40, f"gm/Id of {efficiency:.1f} /V is outside weak to strong inversion"

    # exponential from gm/Id, which holds in weak and moderate inversion where this cell sits
    expected = below["id_a"] * math.exp(efficiency * STEP)
    assert figures["i_n_na"] * 1e-9 == pytest.approx(expected, rel=0.1)
    assert figures["i_n_na"] * 1e-9 == pytest.approx(sizing.unit_current(), rel=0.1)


def test_operating_point_refuses_a_corner_it_does_not_know(tmp_path):
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.operating_point(sizing.devices()["unit_n"], 0.6, 0.35, tmp_path, corner="nokit")


def test_missing_figure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="printed no"):
        spice.run("no figure\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n", tmp_path, ["id_a"])


def test_deck_error_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run("broken\nxm1 a b c d no_such_model w=1 l=1\n.control\nop\nprint v(a)\n.endc\n.end\n", tmp_path, ["v(a)"])

