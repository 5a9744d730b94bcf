import numpy as np
import pytest

from ammonite_ramp import staircase, staircase_plots, transfer
from test_staircase import LSB, levels, rc_staircase


def test_window_picture_is_a_png(tmp_path):
    window = staircase.WINDOWS[-1]
    time, vectors = rc_staircase(window)
    picture = tmp_path / "window.png"
    staircase_plots.window_picture(window, time, vectors, levels(), LSB, "an RC staircase", picture)
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_ramp_picture_reads_its_table_and_is_a_png(tmp_path):
    codes = np.arange(transfer.LAST_CODE + 1)
    rows = np.column_stack([codes, levels(), levels() + 1e-5 * np.sin(codes / 100), np.full(len(codes), 3.0)])
    np.savetxt(tmp_path / "ramp.txt", rows)
    picture = tmp_path / "ramp.png"
    assert staircase_plots.main(["ramp", str(tmp_path), str(picture), "a ramp"]) == 0
    assert picture.read_bytes()[:4] == b"\x89PNG"


def test_a_short_or_garbled_ramp_table_fails(tmp_path):
    np.savetxt(tmp_path / "short.txt", np.zeros((10, 4)))
    with pytest.raises(staircase.StaircaseError, match="not the 1021 codes"):
        staircase_plots.read_ramp(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text("0 1.0 1.0 x\n")
    with pytest.raises(staircase.StaircaseError, match="cannot read"):
        staircase_plots.read_ramp(tmp_path / "garbled.txt")
    codes = np.arange(transfer.LAST_CODE + 1)[::-1]
    np.savetxt(tmp_path / "backwards.txt", np.column_stack([codes, levels(), levels(), codes]))
    with pytest.raises(staircase.StaircaseError, match="in order"):
        staircase_plots.read_ramp(tmp_path / "backwards.txt")


def test_a_missing_run_or_window_fails(tmp_path):
    assert staircase_plots.main(["window", str(tmp_path), "bottom", str(tmp_path / "a.png"), "none"]) == 1
    assert staircase_plots.main(["window", str(tmp_path), "middle", str(tmp_path / "a.png"), "none"]) == 1
    assert staircase_plots.main(["ramp", str(tmp_path), str(tmp_path / "a.png"), "none"]) == 1
    assert not (tmp_path / "a.png").exists()
