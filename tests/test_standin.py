import pathlib
import re

import pytest

from ammonite_ramp import sizing, standin

CASES = pathlib.Path(__file__).parent / "cases"


def devices(text):
    return re.findall(r"^XM\w+ \S+ \S+ \S+ \S+ (\S+) W=(\S+) L=(\S+) nf=1$", text, re.MULTILINE)


def test_deck_has_three_devices_per_cell_and_the_bias_diode():
    text = standin.deck(3, "models.lib")
    sizes = sizing.devices()
    unit = (sizes["unit_n"].model, f"{sizes['unit_n'].w:g}", f"{sizes['unit_n'].l:g}")
    switch = (sizes["switch_n"].model, f"{sizes['switch_n'].w:g}", f"{sizes['switch_n'].l:g}")

    found = devices(text)
    assert len(found) == 3 * 3 + 1
    assert found.count(unit) == 3 + 1
    assert found.count(switch) == 2 * 3
    assert ".lib models.lib tt" in text
    assert "set num_threads=1" in text
    assert re.search(r"^\.options reltol=1e-4$", text, re.MULTILINE)


def test_deck_refuses_no_cells():
    with pytest.raises(standin.StandinError):
        standin.deck(0, "models.lib")


def test_good_output_parses():
    figures = standin.parse((CASES / "standin_good.out").read_text())
    assert figures["deck_lines"] == 8187
    assert figures["load_s"] == pytest.approx(3.40929)
    assert figures["load_total_s"] == pytest.approx(3.40929 + 0.0139255 + 0.00583536)
    assert figures["op_s"] == pytest.approx(0.000415298)
    assert figures["op_iterations"] == 10
    assert figures["tran_iterations"] == 4238
    assert figures["tran_s"] == pytest.approx(0.0694927)
    assert figures["timepoints"] == 2026
    assert figures["elapsed_s"] == pytest.approx(3.497)
    assert figures["ms_per_iteration"] == pytest.approx(1e3 * 0.0694927 / 4238)
    assert figures["iterations_per_ns"] == pytest.approx(4238 / 20)
    assert figures["op_out_v"] == pytest.approx(1.071429)
    assert figures["tran_out_v"] == pytest.approx(1.070020)


def test_missing_statistic_fails():
    text = (CASES / "standin_good.out").read_text()
    head, _, tail = text.partition("standin: tran")
    tail = re.sub(r"^Transient iterations = .*\n", "", tail, flags=re.MULTILINE)
    with pytest.raises(standin.StandinError, match="Transient iterations"):
        standin.parse(head + "standin: tran" + tail)


def test_run_stopped_before_the_transient_fails():
    with pytest.raises(standin.StandinError, match="tran"):
        standin.parse((CASES / "standin_no_tran.out").read_text())


def test_output_without_a_step_of_out_fails():
    figures = standin.parse((CASES / "standin_good.out").read_text())
    standin.check_swing(figures, 3)
    figures["tran_out_v"] = figures["op_out_v"]
    with pytest.raises(standin.StandinError, match="OUT moved"):
        standin.check_swing(figures, 3)


def test_swing_just_either_side_of_half_the_expected_step():
    figures = standin.parse((CASES / "standin_good.out").read_text())
    expected = 3 * sizing.unit_current() * standin.R_TOP * standin.R_BOT / (standin.R_TOP + standin.R_BOT)
    figures["tran_out_v"] = figures["op_out_v"] - 0.501 * expected
    standin.check_swing(figures, 3)
    figures["tran_out_v"] = figures["op_out_v"] - 0.499 * expected
    with pytest.raises(standin.StandinError, match="OUT moved"):
        standin.check_swing(figures, 3)
