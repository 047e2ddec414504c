"""A machine-wide count of ngspice runs, shared by every bench that runs at once.

Sign-off starts eight benches together and each runs several decks, so
without a count the machine held 25 to 33 runs on 8 cores and the long
serial runs of the loop bench crawled. A free slot goes to the waiting run
whose bench has the fewest runs going, then to the bench that started
first, then to the earliest request, so that every bench's serial chain
keeps moving while the parallel runs of a few fill the other cores.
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


def ticket_name(started, owner, number):
    """The bench's start in microseconds, its process and its own request."""
    return f"{round(started * 1e6):020d}-{owner:010d}-{number:010d}"


def ticket_owner(name):
    parts = name.split("-")
    if len(parts) != 3 or not all(part.isdigit() for part in parts):
        raise ValueError(f"garbled queue ticket {name!r}")
    return int(parts[1])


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


def survey(root, places):
    """Open files of the slots free now, each locked, and the runs going of each owner."""
    free, going = [], {}
    for index in range(places):
        handle = os.open(root / f"slot{index}", os.O_RDWR | os.O_CREAT, 0o644)
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            free.append(handle)
        except BlockingIOError:
            text = os.pread(handle, 32, 0).decode(errors="replace").strip()
            os.close(handle)
            if text.isdigit():
                going[int(text)] = going.get(int(text), 0) + 1
    return free, going


@contextmanager
def held(started=None, owner=None, poll=POLL_S):
    """Hold one of size() slots for the body, once this request is among the first of the queue, as many as
    slots are free."""
    places = size()
    root = folder()
    queue, new = root / "queue", root / "new"
    queue.mkdir(parents=True, exist_ok=True)
    new.mkdir(parents=True, exist_ok=True)
    owner = os.getpid() if owner is None else owner
    with _lock:
        number = next(_numbers)
    name = ticket_name(STARTED if started is None else started, owner, number)

    # the ticket is locked before it enters the queue, so that no other run takes it for a dead one
    mine = os.open(new / name, os.O_RDWR | os.O_CREAT, 0o644)
    fcntl.flock(mine, fcntl.LOCK_EX)
    os.rename(new / name, queue / name)
    slot = None
    try:
        while slot is None:
            free, going = survey(root, places)
            waiting = [path.name for path in queue.iterdir() if path.name == name or alive(path)]
            waiting.sort(key=lambda ticket: (going.get(ticket_owner(ticket), 0), ticket))
            if waiting.index(name) < len(free):
                slot = free.pop(0)
                os.ftruncate(slot, 0)
                os.pwrite(slot, f"{owner}\n".encode(), 0)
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
