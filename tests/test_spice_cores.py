import threading

from ammonite_ramp import spice


def test_each_slot_is_held_once_and_freed_on_close(tmp_path):
    first = spice.take_slot(tmp_path, 2)
    second = spice.take_slot(tmp_path, 2)
    assert first is not None and second is not None
    assert spice.take_slot(tmp_path, 2) is None
    second.close()
    third = spice.take_slot(tmp_path, 2)
    assert third is not None and spice.take_slot(tmp_path, 2) is None
    first.close()
    third.close()


def test_a_run_waits_for_a_free_core(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "slot_folder", lambda: (tmp_path, 1))
    monkeypatch.setattr(spice, "SLOT_POLL", 0.01)
    held = spice.take_slot(tmp_path, 1)
    entered = threading.Event()

    def run():
        with spice.core():
            entered.set()

    thread = threading.Thread(target=run)
    thread.start()
    assert not entered.wait(0.2)
    held.close()
    thread.join(10)
    assert entered.is_set()
    assert spice.take_slot(tmp_path, 1) is not None


def test_the_slots_are_those_of_the_process_cores():
    folder, count = spice.slot_folder()
    assert count >= 1 and folder.name.startswith("ammonite-ramp-cores-")
