import pytest

from ammonite_ramp import pictures


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no layout"):
        pictures.picture(tmp_path / "absent.gds", tmp_path / "absent.png")
    assert not (tmp_path / "absent.png").exists()
