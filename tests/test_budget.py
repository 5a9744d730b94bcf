import os
import shutil
from pathlib import Path

import pytest

from ammonite_ramp import budget

CASES = Path(__file__).resolve().parent / "cases"


def test_runs_are_summed_by_group_bench_corner_and_part():
    rows, total = budget.table(budget.read(CASES / "budget.times"))
    found = {row[:4]: row[4:] for row in rows}
    assert found[("spec", "static", "tt", "")] == (1, pytest.approx(62.0))
    assert found[("spec", "static", "samples", "")] == (2, pytest.approx(120.0))
    assert found[("spec", "carry", "ss_hot_low", "bottom/state")] == (1, pytest.approx(17.0))
    assert found[("spec", "carry", "ss_hot_low", "bottom")] == (1, pytest.approx(87.0))
    assert found[("faults/msb_double_w", "static", "fs_hot_high", "")] == (1, pytest.approx(71.0))
    assert found[("tests", "pytest", "", "")] == (2, pytest.approx(0.53))
    assert total == pytest.approx(62 + 120 + 17 + 87 + 71 + 0.53)


def test_a_missing_empty_or_garbled_times_file_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="cannot read"):
        budget.read(tmp_path / "none.times")
    empty = tmp_path / "empty.times"
    empty.write_text("")
    with pytest.raises(budget.BudgetError, match="no run"):
        budget.read(empty)
    garbled = tmp_path / "garbled.times"
    garbled.write_text("61.20 0.80 64.10 0 /work/ci/build/signoff/ramp/spec/static/tt\n61.20 0.80 0 /work/ci\n")
    with pytest.raises(budget.BudgetError, match="line 2"):
        budget.read(garbled)


def test_the_wrapper_logs_around_the_real_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    script = budget.wrap(tmp_path)
    text = script.read_text()
    assert f"-o {tmp_path.resolve() / budget.TIMES}" in text
    assert f" {Path(shutil.which('ngspice')).resolve()} " in text
    assert os.access(script, os.X_OK)
