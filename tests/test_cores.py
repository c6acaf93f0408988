"""Tests of the machine-wide slot pool."""

import multiprocessing
import time

import pytest

from pllmeas.cores import SlotPool, machine_pool


def test_slots_are_exclusive(tmp_path):
    pool = SlotPool(tmp_path, 2)
    a, b = pool.take(), pool.take()
    assert a is not None and b is not None
    assert pool.take(wait=False) is None
    pool.give(a)
    c = pool.take(wait=False)
    assert c is not None
    pool.give(b)
    pool.give(c)


def _hold(folder, ready, release):
    pool = SlotPool(folder, 1)
    fd = pool.take()
    ready.set()
    release.wait(5)
    pool.give(fd)


def test_a_slot_held_by_another_process_blocks(tmp_path):
    ready, release = multiprocessing.Event(), multiprocessing.Event()
    other = multiprocessing.Process(target=_hold, args=(str(tmp_path), ready, release))
    other.start()
    assert ready.wait(5)
    pool = SlotPool(tmp_path, 1)
    assert pool.take(wait=False) is None
    release.set()
    t0 = time.time()
    fd = pool.take()
    assert fd is not None and time.time() - t0 < 3
    pool.give(fd)
    other.join()


def test_a_slot_comes_back_when_its_holder_dies(tmp_path):
    ready, release = multiprocessing.Event(), multiprocessing.Event()
    other = multiprocessing.Process(target=_hold, args=(str(tmp_path), ready, release))
    other.start()
    assert ready.wait(5)
    other.kill()
    other.join()
    fd = SlotPool(tmp_path, 1).take(wait=False)
    assert fd is not None


def test_context_manager_gives_back(tmp_path):
    pool = SlotPool(tmp_path, 1)
    with pool.slot():
        assert pool.take(wait=False) is None
    fd = pool.take(wait=False)
    assert fd is not None
    pool.give(fd)


@pytest.mark.parametrize("count", [0, -1])
def test_no_slots_fails(tmp_path, count):
    with pytest.raises(ValueError):
        SlotPool(tmp_path, count)


def test_machine_pool_reads_the_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("NEWTXPLL_CORES", "3")
    monkeypatch.setenv("NEWTXPLL_SLOTS", str(tmp_path / "slots"))
    pool = machine_pool()
    assert pool.count == 3 and pool.folder == str(tmp_path / "slots")
