import pytest

from ammonite_ramp import stimulus, timing


def rows(text):
    return [line.split() for line in text.splitlines() if not line.startswith("*")]


def test_code_is_captured_on_its_edge_and_changes_on_the_falling_edge_before():
    found = rows(stimulus.vector([0, 5]))
    states = {float(row[0]): row[1:] for row in found}
    # code 5 arrives with the falling edge that follows edge 0, at 15 ns
    assert states[15e-9] == ["0s", "0s", "0s", "0s", "0s", "0s", "1s", "0s", "1s"]
    assert states[5e-9][0] == "1s" and states[25e-9][0] == "1s"


def test_columns_run_from_the_top_bit_down():
    found = rows(stimulus.vector([0, 128]))
    assert found[-1][1:] == ["0s", "1s", "0s", "0s", "0s", "0s", "0s", "0s", "0s"]


def test_setup_and_hold_offsets_by_hand():
    codes, offsets = stimulus.setup_hold_codes(1e-9, 0.5e-9)
    assert codes[:8] == [31, 31, 32, 32, 31, 31, 32, 32]
    events = {(round(time * 1e12), column): level for time, column, level in stimulus.events(codes, offsets)}
    # edge 2 is at 45 ns, and D reaches code 32 one setup before it
    assert events[(44000, "d5")] == 1 and events[(44000, "d0")] == 0
    # edge 5 is at 105 ns, and code 32 of edge 6 lands one hold after it
    assert events[(105500, "d5")] == 1


@pytest.mark.parametrize("codes", [[], [256], [-1], [1.5], [True]])
def test_garbled_codes_fail(codes):
    with pytest.raises(stimulus.StimulusError):
        stimulus.vector(codes)


@pytest.mark.parametrize("setup, hold", [(-1e-12, 0.5e-9), (1e-9, 10e-9), (None, 0.5e-9)])
def test_limits_outside_half_a_period_fail(setup, hold):
    with pytest.raises(stimulus.StimulusError):
        stimulus.setup_hold_codes(setup, hold)


def test_offsets_that_reorder_the_data_fail():
    with pytest.raises(stimulus.StimulusError, match="before"):
        stimulus.vector([0, 1, 2], {1: 9e-9, 2: -19.5e-9})


def test_period_too_short_fails():
    with pytest.raises(stimulus.StimulusError):
        stimulus.vector([0, 1], period=5e-9)


def test_committed_files_are_fresh():
    for name, text in stimulus.files(timing.SETUP, timing.HOLD).items():
        assert (stimulus.Path(__file__).resolve().parent.parent / "benches" / name).read_text() == text, name
