"""Holds a whole-macro simulation back until fewer than SLOTS of them run on this machine.

A whole-macro ngspice run holds about 3.9 GB (the kit's model cards are copied for each of its
3,800 MOS), and the first rows of the locked limits start six of them together. With four at
once and `signoff run -j 8`, the other cores stay on the sampled testbenches, and CI run
ci-935abce held at most 19.5 GB in use, within the 20 GB that CI's overlapping runs may hold.

Each slot is a lock file under build/slots, taken with flock, so a slot is freed when the
process that holds it ends, however it ends.
"""
import fcntl
import pathlib
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
SLOTS = 4
FOLDER = ROOT / "build" / "slots"


class SlotTimeout(RuntimeError):
    pass


def acquire(slots=SLOTS, folder=FOLDER, poll=2.0, tries=None):
    """The open lock file of a free slot; the slot is held until it is closed. With tries,
    gives up after that many rounds over the slots."""
    if slots < 1:
        raise ValueError(f"slots must be at least 1, not {slots}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rounds = 0
    while True:
        for index in range(slots):
            handle = open(folder / f"macro{index}.lock", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            return handle
        rounds += 1
        if tries is not None and rounds >= tries:
            raise SlotTimeout(f"no free whole-macro slot of {slots} after {rounds} rounds")
        time.sleep(poll)
