"""A machine-wide count of ngspice runs, shared by every bench that runs at once.

Sign-off starts eight benches together and each runs several decks, so
without a count the machine held 25 to 33 runs on 8 cores and the long
serial runs of the loop bench crawled. A run waits in a queue ordered by
the start of its bench's process and then by its own request, so the
benches that started first, and their serial chains, run first.
"""

import fcntl
import os
import tempfile
import threading
import time
from contextlib import contextmanager
from itertools import count
from pathlib import Path

STARTED = time.time()
POLL_S = 0.25

_numbers = count()
_lock = threading.Lock()


def folder():
    return Path(os.environ.get("OBELIQ_SLOTS_DIR") or Path(tempfile.gettempdir()) / f"obeliq-ngspice-{os.getuid()}")


def size():
    text = os.environ.get("OBELIQ_NGSPICE_RUNS")
    value = int(text) if text else (os.cpu_count() or 1)
    if value < 1:
        raise ValueError(f"OBELIQ_NGSPICE_RUNS is {value}, needs at least 1")
    return value


def ticket_name(started, pid, number):
    """Queue order: the bench's start in microseconds, then its process and its own request."""
    return f"{round(started * 1e6):020d}-{pid:010d}-{number:010d}"


def alive(path):
    """Whether a queue ticket's owner still holds it; the ticket of an owner that has died is removed."""
    try:
        handle = os.open(path, os.O_RDWR)
    except FileNotFoundError:
        return False
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        os.close(handle)
        return True
    path.unlink(missing_ok=True)
    os.close(handle)
    return False


def free_slots(root, places):
    """Open files of every slot that is free now, each locked."""
    found = []
    for index in range(places):
        handle = os.open(root / f"slot{index}", os.O_RDWR | os.O_CREAT, 0o644)
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            found.append(handle)
        except BlockingIOError:
            os.close(handle)
    return found


@contextmanager
def held(started=None, poll=POLL_S):
    """Hold one of size() slots for the body, once fewer live requests are queued ahead than slots are free."""
    places = size()
    root = folder()
    queue, new = root / "queue", root / "new"
    queue.mkdir(parents=True, exist_ok=True)
    new.mkdir(parents=True, exist_ok=True)
    with _lock:
        number = next(_numbers)
    name = ticket_name(STARTED if started is None else started, os.getpid(), number)

    # the ticket is locked before it enters the queue, so that no other run takes it for a dead one
    mine = os.open(new / name, os.O_RDWR | os.O_CREAT, 0o644)
    fcntl.flock(mine, fcntl.LOCK_EX)
    os.rename(new / name, queue / name)
    slot = None
    try:
        while slot is None:
            ahead = sum(alive(path) for path in sorted(queue.iterdir()) if path.name < name)
            free = free_slots(root, places)
            if len(free) > ahead:
                slot = free.pop(0)
            for handle in free:
                os.close(handle)
            if slot is None:
                time.sleep(poll)
    finally:
        (queue / name).unlink(missing_ok=True)
        os.close(mine)
    try:
        yield
    finally:
        os.close(slot)
