import fcntl
import os
import threading
import time

import pytest

from obeliq import slots


@pytest.fixture
def pool(tmp_path, monkeypatch):
    monkeypatch.setenv("OBELIQ_SLOTS_DIR", str(tmp_path))
    monkeypatch.setenv("OBELIQ_NGSPICE_RUNS", "2")
    return tmp_path


def test_no_more_runs_at_once_than_slots(pool):
    running, most = [0], [0]
    guard = threading.Lock()

    def job():
        with slots.held(poll=0.01):
            with guard:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(0.1)
            with guard:
                running[0] -= 1

    threads = [threading.Thread(target=job) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2


def order_of_starts(starts):
    """Bench starts in the order the runs were queued, as the order in which they got the single slot."""
    order = []
    release = threading.Event()

    def first():
        with slots.held(started=0.0, poll=0.01):
            release.wait()

    def job(started):
        with slots.held(started=started, poll=0.01):
            order.append(started)

    holder = threading.Thread(target=first)
    holder.start()
    time.sleep(0.1)
    threads = []
    for started in starts:
        threads.append(threading.Thread(target=job, args=(started,)))
        threads[-1].start()
        time.sleep(0.1)
    release.set()
    for thread in [holder] + threads:
        thread.join()
    return order


def test_the_earlier_bench_runs_first_in_both_orders(pool, monkeypatch):
    monkeypatch.setenv("OBELIQ_NGSPICE_RUNS", "1")
    assert order_of_starts([200.0, 100.0]) == [100.0, 200.0]
    assert order_of_starts([100.0, 200.0]) == [100.0, 200.0]


def order_of_owners(requests):
    """Two slots, both held by owner 1; requests of (owner, start) queue in turn, and one of owner 1's runs
    ends. The order in which the requests got a slot."""
    order = []
    first, second = threading.Event(), threading.Event()

    def holder(release):
        with slots.held(started=0.0, owner=1, poll=0.01):
            release.wait()

    def job(owner, started):
        with slots.held(started=started, owner=owner, poll=0.01):
            order.append(owner)
            second.set()

    holders = [threading.Thread(target=holder, args=(event,)) for event in (first, second)]
    for thread in holders:
        thread.start()
    time.sleep(0.1)
    threads = []
    for owner, started in requests:
        threads.append(threading.Thread(target=job, args=(owner, started)))
        threads[-1].start()
        time.sleep(0.1)
    first.set()
    for thread in holders + threads:
        thread.join()
    return order


def test_the_bench_with_fewer_runs_going_runs_first_in_both_orders(pool):
    assert order_of_owners([(1, 1.0), (2, 2.0)]) == [2, 1]
    assert order_of_owners([(2, 2.0), (1, 1.0)]) == [2, 1]


def test_a_garbled_ticket_fails(pool):
    (pool / "queue").mkdir()
    stray = pool / "queue" / "stray"
    stray.write_text("")
    with open(stray) as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        with pytest.raises(ValueError):
            with slots.held(poll=0.01):
                pass


def test_ticket_order_is_the_start_then_the_process_then_the_request():
    names = [slots.ticket_name(5.0, 99999, 0), slots.ticket_name(4.0, 1, 7), slots.ticket_name(4.0, 1, 3),
             slots.ticket_name(4.0, 2, 0)]
    assert sorted(names) == [names[2], names[1], names[3], names[0]]


def test_a_dead_runs_ticket_is_passed_and_removed(pool, monkeypatch):
    queue = pool / "queue"
    queue.mkdir()
    dead = queue / slots.ticket_name(0.0, 1, 0)
    dead.write_text("")
    monkeypatch.setenv("OBELIQ_NGSPICE_RUNS", "1")
    done = threading.Event()

    def job():
        with slots.held(started=1.0, poll=0.01):
            done.set()

    thread = threading.Thread(target=job, daemon=True)
    thread.start()
    assert done.wait(5)
    thread.join()
    assert not dead.exists()
    assert list(queue.iterdir()) == []


@pytest.mark.parametrize("text", ["0", "-1", "two"])
def test_a_garbled_count_fails(pool, monkeypatch, text):
    monkeypatch.setenv("OBELIQ_NGSPICE_RUNS", text)
    with pytest.raises(ValueError):
        with slots.held():
            pass
