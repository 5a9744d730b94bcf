import numpy as np

from ammonite_ramp import plots, transfer


def test_picture_draws_both_panels_with_their_limits():
    levels = 1.077 - 0.00048 * np.arange(transfer.LAST_CODE + 1)
    text = plots.picture(levels, "a straight ramp")
    assert text.startswith("<svg") and text.rstrip().endswith("</svg>")
    assert text.count("<polyline") == 2
    assert ">+0.5<" in text and ">-0.5<" in text and ">+1<" in text and ">-1<" in text
    assert "a straight ramp" in text


def test_missing_table_fails(tmp_path):
    assert plots.main([str(tmp_path), str(tmp_path / "picture.svg"), "no run"]) == 1
    assert not (tmp_path / "picture.svg").exists()
