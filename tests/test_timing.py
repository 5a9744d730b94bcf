import pytest

from ammonite_ramp import logic, spice, timing


def capture_at(new_until, old_from):
    """A capture that takes the new code up to new_until, the old one from old_from, and neither between."""
    def capture(offset):
        if offset <= new_until:
            return "new"
        return "old" if offset >= old_from else None
    return capture


def test_boundaries_by_hand():
    capture = capture_at(-0.4e-9, 0.3e-9)
    setup = -timing.boundary(capture, -9e-9, 9e-9, "new")
    hold = timing.boundary(capture, -9e-9, 9e-9, "old")
    assert setup == pytest.approx(0.4e-9, abs=timing.RESOLUTION)
    assert hold == pytest.approx(0.3e-9, abs=timing.RESOLUTION)
    # each is on the safe side of its boundary
    assert setup >= 0.4e-9 and hold >= 0.3e-9


def test_search_that_does_not_start_new_and_end_old_fails():
    with pytest.raises(timing.TimingError):
        timing.boundary(capture_at(-10e-9, -9.5e-9), -9e-9, 9e-9, "new")
    with pytest.raises(timing.TimingError):
        timing.boundary(capture_at(0, 1e-9), 1e-9, -1e-9, "old")
    with pytest.raises(timing.TimingError):
        timing.boundary(capture_at(0, 1e-9), -9e-9, 9e-9, "both")


def test_worst_in_both_orders():
    assert timing.worst({"a": 1e-9, "b": 2e-9}) == ("b", 2e-9)
    assert timing.worst({"b": 2e-9, "a": 1e-9}) == ("b", 2e-9)


@pytest.mark.parametrize("values", [{}, {"a": None}, {"a": float("nan")}, {"a": True}])
def test_worst_refuses_garbage(values):
    with pytest.raises(timing.TimingError):
        timing.worst(values)


def test_captured_code_is_read_from_every_line():
    def figures(code):
        levels = timing.levels_of(code)
        return {f"{name}_v": 0.9 if levels[name] else -0.9 for name, _, _ in logic.LINES}

    assert timing.captured(figures(32), 31, 32) == "new"
    assert timing.captured(figures(31), 31, 32) == "old"
    assert timing.captured(figures(63), 31, 32) is None


@pytest.mark.parametrize("old, new, offset", [(31, 256, -1e-9), (-1, 32, -1e-9), (31, 32, 10e-9)])
def test_garbled_deck_inputs_fail(old, new, offset):
    corner = spice.corners()["tt"]
    switch = timing.sizing.Device("nfet", 1.0, 0.5)
    with pytest.raises(timing.TimingError):
        timing.deck(corner, old, new, offset, switch, logic.PMOS_SWITCH, 0.93, 0.89)


def test_stated_limits_hold_at_tt_either_side(tmp_path):
    # D a setup before the edge is taken and D a hold after it is not, on the logic of the sizing model
    corner = spice.corners()["tt"]
    switch = timing.sizing.Device("nfet", 1.0, 0.5)
    for offset, expected in ((-timing.SETUP, "new"), (timing.HOLD, "old")):
        text, names = timing.deck(corner, 127, 128, offset, switch, logic.PMOS_SWITCH, 0.9278, 0.8921)
        assert timing.captured(spice.run(text, tmp_path / f"{expected}", names), 127, 128) == expected
