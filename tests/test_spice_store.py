import threading

import pytest

from ammonite_ramp import spice

DECK = """divider
.include {include}
v1 a 0 1
.control
op
wrdata level.txt v(b)
.endc
.end
"""


def divider(folder, lower, comment="* the divider"):
    folder.mkdir(parents=True, exist_ok=True)
    include = folder / "cells.spice"
    include.write_text(f"{comment}\nr1 a b 1k\nr2 b 0 {lower}\n")
    return DECK.format(include=include)


def level(folder):
    return float((folder / "level.txt").read_text().split()[1])


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.STORE, str(tmp_path / "store"))
    return tmp_path / "store"


def test_a_deck_with_the_same_includes_runs_once(tmp_path, store):
    first, second = tmp_path / "first", tmp_path / "second"
    assert spice.run_kept(divider(first, "3k"), first, ["level.txt"]) is None
    assert spice.run_kept(divider(second, "3k", "* another bench"), second, ["level.txt"]) == first.resolve()
    assert level(second) == level(first) == pytest.approx(0.75)
    assert (first / "run.out").exists() and not (second / "run.out").exists()


def test_a_deck_taken_from_another_run_is_named(tmp_path, store, capsys):
    first, second = tmp_path / "first", tmp_path / "second"
    spice.run_kept(divider(first, "3k"), first, ["level.txt"])
    assert "taken from" not in capsys.readouterr().err
    spice.run_kept(divider(second, "3k"), second, ["level.txt"])
    assert f"level.txt of {second} taken from the run in {first.resolve()}" in capsys.readouterr().err


def test_a_deck_whose_include_differs_runs_again(tmp_path, store):
    first, second = tmp_path / "first", tmp_path / "second"
    spice.run_kept(divider(first, "3k"), first, ["level.txt"])
    assert spice.run_kept(divider(second, "1k"), second, ["level.txt"]) is None
    assert level(second) == pytest.approx(0.5)


def test_without_a_store_every_deck_runs(tmp_path, monkeypatch):
    monkeypatch.delenv(spice.STORE, raising=False)
    first, second = tmp_path / "first", tmp_path / "second"
    assert spice.run_kept(divider(first, "3k"), first, ["level.txt"]) is None
    assert spice.run_kept(divider(second, "3k"), second, ["level.txt"]) is None
    assert (second / "run.out").exists()


def test_two_runs_of_one_deck_at_once_solve_it_once(tmp_path, store):
    folders = [tmp_path / "first", tmp_path / "second"]
    decks = [divider(folder, "3k") for folder in folders]
    sources = {}

    def run(index):
        sources[index] = spice.run_kept(decks[index], folders[index], ["level.txt"])

    threads = [threading.Thread(target=run, args=(index,)) for index in range(2)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(60)
    assert sorted(source is None for source in sources.values()) == [False, True]
    assert level(folders[0]) == level(folders[1])


def test_a_failed_run_leaves_nothing_to_take(tmp_path, store):
    first, second = tmp_path / "first", tmp_path / "second"
    broken = divider(first, "3k").replace("v1 a 0 1", "v1 a 0 1\nx1 a b nosuchcell")
    with pytest.raises(spice.SpiceError):
        spice.run_kept(broken, first, ["level.txt"])
    with pytest.raises(spice.SpiceError):
        spice.run_kept(broken.replace(str(first), str(second)), second, ["level.txt"])
    assert not list(store.glob("*/source"))


def test_a_file_that_the_deck_does_not_write_fails(tmp_path, store):
    with pytest.raises(spice.SpiceError, match="wrote no missing.txt"):
        spice.run_kept(divider(tmp_path, "3k"), tmp_path, ["level.txt", "missing.txt"])


def test_a_store_that_lacks_a_kept_file_fails(tmp_path, store):
    first, second = tmp_path / "first", tmp_path / "second"
    spice.run_kept(divider(first, "3k"), first, ["level.txt"])
    for kept in store.glob("*/level.txt"):
        kept.unlink()
    with pytest.raises(spice.SpiceError, match="lacks level.txt"):
        spice.run_kept(divider(second, "3k"), second, ["level.txt"])


def test_a_missing_include_fails(tmp_path, store):
    deck = DECK.format(include=tmp_path / "absent.spice")
    with pytest.raises(spice.SpiceError, match="which the deck includes"):
        spice.run_kept(deck, tmp_path, ["level.txt"])
