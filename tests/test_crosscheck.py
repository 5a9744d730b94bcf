from pathlib import Path

import numpy as np
import pytest

from ammonite_ramp import crosscheck, static, transfer

ROOT = Path(__file__).resolve().parent.parent


def test_each_step_clocks_the_unit_of_its_code():
    rows = crosscheck.events()
    edges, _, _ = crosscheck.schedule()
    for time, code in edges:
        rising = [row for row in rows if row[0] == time]
        assert len(rising) >= 1
        clocks = rising[-1][1]
        if code - 1 in crosscheck.CODES:
            assert clocks == [int(unit == code % transfer.UNITS) for unit in range(transfer.UNITS)], code


def test_data_is_the_unit_code_at_each_edge():
    rows = crosscheck.events()
    edges, _, _ = crosscheck.schedule()
    for time, code in edges:
        data = [row for row in rows if row[0] <= time][-1][2]
        assert data == [int(transfer.unit_code(code, unit)) for unit in range(transfer.UNITS)], code
        assert sum(data) == code


def test_the_jump_clocks_every_unit_and_waits():
    edges, reads, _ = crosscheck.schedule()
    jump = [time for time, code in edges if code == 500][0]
    rising = [row for row in crosscheck.events() if row[0] == jump]
    assert rising[-1][1] == [1, 1, 1, 1]
    read = dict((code, time) for time, code in reads)[500]
    assert read - jump == pytest.approx(crosscheck.JUMP - crosscheck.BEFORE)


def test_committed_deck_and_stimulus_are_fresh():
    assert (ROOT / "benches" / crosscheck.DECK).read_text() == crosscheck.deck()
    assert (ROOT / "benches" / crosscheck.VECTOR).read_text() == crosscheck.vector()


def transient_table(path, levels, shift=None):
    """A transient table that sits at each code's level from its edge on, with an offset at one code."""
    _, reads, end = crosscheck.schedule()
    rows = []
    for time, code in reads:
        level = levels[code] + (shift[1] if shift and shift[0] == code else 0)
        rows += [(time - 1e-9, level), (time + 1e-9, level)]
    np.savetxt(path, np.array(rows))


def test_levels_at_reads_take_each_code(tmp_path):
    levels = {code: 1.0 - code * 1e-3 for code in crosscheck.CODES}
    transient_table(tmp_path / crosscheck.DATA, levels)
    found = crosscheck.levels_at_reads(tmp_path / crosscheck.DATA)
    assert found == pytest.approx(levels)


def test_levels_at_reads_refuse_a_short_run(tmp_path):
    np.savetxt(tmp_path / crosscheck.DATA, np.array([(0.0, 1.0), (1e-6, 1.0)]))
    with pytest.raises(crosscheck.CrosscheckError, match="before the last read"):
        crosscheck.levels_at_reads(tmp_path / crosscheck.DATA)


def test_levels_at_reads_refuse_a_garbled_table(tmp_path):
    (tmp_path / crosscheck.DATA).write_text("0 1.0\n1e-6 garbled\n")
    with pytest.raises(crosscheck.CrosscheckError, match="cannot read"):
        crosscheck.levels_at_reads(tmp_path / crosscheck.DATA)


def test_compare_finds_a_planted_offset_of_either_sign(tmp_path):
    # the static table of flat lines from the static tests, and a transient that sits on its levels
    from test_static import bench_table, write

    static_folder = tmp_path / "static"
    static_folder.mkdir()
    write(static_folder, bench_table())
    position, current, out = static.read(static_folder / static.DATA)
    lines, voltages, v_th, r_th = static.measure(position, current, out)
    levels = transfer.levels_by_line(lines, voltages, v_th, r_th)
    lsb = abs(levels[0] - levels[-1]) / transfer.LAST_CODE
    for sign in (1, -1):
        folder = tmp_path / f"transient{sign}"
        folder.mkdir()
        transient_table(folder / crosscheck.DATA, levels, (505, sign * 0.3 * lsb))
        rows = crosscheck.compare(static_folder, folder)
        worst = max(rows, key=lambda row: abs(row[3]))
        assert worst[0] == 505
        assert worst[3] == pytest.approx(sign * 0.3, abs=1e-6)


def test_stimulus_times_rise_strictly():
    times = [row[0] for row in crosscheck.events()]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
