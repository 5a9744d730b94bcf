import pytest

from ammonite_ramp import unit_dnl

CELL = 600e-9
CELLS = {"bit0": 1, "bit1": 2, "bit2": 4, "bit3": 8, "bit4": 16, **{f"segment{index}": 32 for index in range(1, 8)}}
PMOS = {"bit0", "bit1"}


def printed(cells):
    """The lines the bench prints for lines of the given cell counts, at every level of OUT alike."""
    currents = []
    for code in unit_dnl.CODES:
        pulled = 0.0
        for bit, name in enumerate(["bit0", "bit1", "bit2", "bit3", "bit4"]):
            on = (code >> bit) & 1
            if name in PMOS:
                pulled -= (1 - on) * cells[name] * CELL
            else:
                pulled += on * cells[name] * CELL
        pulled += sum(cells[f"segment{index}"] * CELL for index in range(1, 8) if code >> 5 >= index)
        currents.append(-pulled)
    lines = []
    for level in range(len(unit_dnl.LEVELS)):
        for number, value in enumerate(currents):
            lines.append(f"line_current{level * len(unit_dnl.CODES) + number} = {value:.6e}")
    return "\n".join(lines) + "\n"


def figures(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return unit_dnl.figures(unit_dnl.read(path))


def test_ideal_lines_have_no_dnl(tmp_path):
    found = figures(tmp_path, printed(CELLS))
    for level in unit_dnl.LEVELS:
        assert found[f"dnl_{level}_lsb"] == pytest.approx(0, abs=1e-5)
        assert found[f"cell_{level}_na"] == pytest.approx(600, rel=1e-5)
        assert found[f"segment3_{level}_na"] == pytest.approx(32 * 600, rel=1e-5)
        assert found[f"bit0_{level}_na"] == pytest.approx(600, rel=1e-5)


def test_planted_line_against_a_hand_calculation(tmp_path):
    # Bit 2 carries 4.2 cells, so the unit spans 255.2 cells and its LSB is 255.2 / 255 cells. The step into
    # code 8 drops bits 0 to 2 (7.2 cells) for bit 3 (8 cells): 0.8 / (255.2 / 255) - 1 = -0.20063 LSB, larger
    # than the step into code 4, 1.2 / (255.2 / 255) - 1 = 0.19906 LSB. Every step that turns bit 2 off is such a step.
    found = figures(tmp_path, printed(CELLS | {"bit2": 4.2}))
    assert found["dnl_middle_lsb"] == pytest.approx(0.20063, abs=2e-5)
    assert found["dnl_middle_code"] % 8 == 0
    assert found["bit2_middle_na"] == pytest.approx(4.2 * 600, rel=1e-5)


def test_planted_pmos_line_against_a_hand_calculation(tmp_path):
    # Bit 0 carries 1.1 cells: 255.1 cells in all, and the step into code 1 is 1.1 / (255.1 / 255) - 1 = 0.09961
    # LSB, while a step that turns bit 0 off is 0.9 / (255.1 / 255) - 1 = -0.10035 LSB.
    found = figures(tmp_path, printed(CELLS | {"bit0": 1.1}))
    assert found["dnl_top_lsb"] == pytest.approx(0.10035, abs=2e-5)
    assert found["dnl_top_code"] % 2 == 0


def test_worst_in_both_orders():
    assert unit_dnl.worst([0.1, -0.3]) == (1, -0.3)
    assert unit_dnl.worst([-0.3, 0.1]) == (0, -0.3)


def test_ramp_of_the_wrong_sense_fails():
    with pytest.raises(unit_dnl.UnitError, match="rise"):
        unit_dnl.dnl([3.0, 2.0, 1.0])


def test_missing_current_fails(tmp_path):
    text = "\n".join(line for line in printed(CELLS).splitlines() if not line.startswith("line_current7 "))
    with pytest.raises(unit_dnl.UnitError, match="lacks"):
        figures(tmp_path, text)


def test_current_given_twice_fails(tmp_path):
    with pytest.raises(unit_dnl.UnitError, match="twice"):
        figures(tmp_path, printed(CELLS) + "line_current3 = 1e-6\n")


def test_garbled_current_fails(tmp_path):
    text = printed(CELLS).replace("line_current5 = ", "line_current5 = x")
    with pytest.raises(unit_dnl.UnitError):
        figures(tmp_path, text)


def test_missing_log_fails(tmp_path):
    with pytest.raises(unit_dnl.UnitError, match="cannot read"):
        unit_dnl.read(tmp_path / "run.log")


def transfer_currents(cells, planted=None):
    """The currents into OUT's source at codes 0 to 255 for lines of the given cell counts."""
    currents = []
    for code in range(256):
        pulled = 0.0
        for bit, name in enumerate(["bit0", "bit1", "bit2", "bit3", "bit4"]):
            on = (code >> bit) & 1
            pulled += (-(1 - on) if name in PMOS else on) * cells[name] * CELL
        pulled += sum(cells[f"segment{index}"] * CELL for index in range(1, 8) if code >> 5 >= index)
        currents.append(-pulled)
    for code, extra in (planted or {}).items():
        currents[code] -= extra
    return currents


def test_transfer_of_superposed_lines_agrees():
    found = unit_dnl.transfer(transfer_currents(CELLS | {"bit2": 4.2}))
    assert found["difference_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["dnl_lsb"] == pytest.approx(0.20063, abs=2e-5)


def test_transfer_finds_a_code_that_superposition_misses():
    # code 100 pulls 0.1 cell more than its lines add up to, so the steps into it and out of it move by
    # +0.1 and -0.1 LSB, and the LSB is unchanged since the end codes are untouched
    found = unit_dnl.transfer(transfer_currents(CELLS, {100: 0.1 * CELL}))
    assert found["difference_lsb"] == pytest.approx(0.1, abs=1e-4)
    assert found["difference_code"] in (100, 101)


def test_transfer_of_the_wrong_length_fails():
    with pytest.raises(unit_dnl.UnitError, match="256"):
        unit_dnl.transfer(transfer_currents(CELLS)[:255])


def test_transfer_log_with_a_missing_code_fails(tmp_path):
    lines = [f"code_current{code} = {value:.6e}" for code, value in enumerate(transfer_currents(CELLS)) if code != 77]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(unit_dnl.UnitError, match="77"):
        unit_dnl.read_transfer(tmp_path / "run.log")


def test_transfer_log_reads_back(tmp_path):
    currents = transfer_currents(CELLS)
    (tmp_path / "run.log").write_text("\n".join(f"code_current{code} = {value:.6e}" for code, value in enumerate(currents)))
    assert unit_dnl.read_transfer(tmp_path / "run.log") == pytest.approx(currents, rel=1e-6)


def test_post_script_prints_the_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(printed(CELLS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert unit_dnl.main(["lines"]) == 0
    assert "dnl_middle_lsb = " in capsys.readouterr().out


@pytest.mark.parametrize("argv", [[], ["nokit"], ["lines", "transfer"]])
def test_post_script_without_a_known_bench_fails(argv):
    assert unit_dnl.main(argv) == 2


def test_post_script_on_a_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert unit_dnl.main(["transfer"]) == 1
