"""The machine's cores, shared by every bench that runs ngspice at the same time.

signoff runs as many benches side by side as the machine has cores, and some benches run decks of
their own side by side, so each simulator process first takes a slot: an exclusive lock on one of
as many files as there are cores. A slot goes back when its holder ends, however it ends.
"""

from __future__ import annotations

import contextlib
import fcntl
import os
import time

__all__ = ["SlotPool", "machine_pool"]

POLL_S = 0.2


class SlotPool:
    """count slots, as lock files in folder."""

    def __init__(self, folder, count):
        if int(count) < 1:
            raise ValueError(f"a slot pool needs at least one slot, not {count}")
        self.folder = str(folder)
        self.count = int(count)
        os.makedirs(self.folder, exist_ok=True)

    def _try(self):
        for k in range(self.count):
            fd = os.open(os.path.join(self.folder, f"slot{k}"), os.O_RDWR | os.O_CREAT, 0o666)
            try:
                fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                os.close(fd)
                continue
            return fd
        return None

    def take(self, wait=True):
        """A held slot (a file descriptor), or None when wait is False and every slot is taken."""
        while True:
            fd = self._try()
            if fd is not None or not wait:
                return fd
            time.sleep(POLL_S)

    @staticmethod
    def give(fd):
        if fd is not None:
            os.close(fd)

    @contextlib.contextmanager
    def slot(self):
        fd = self.take()
        try:
            yield fd
        finally:
            self.give(fd)


def machine_pool():
    """The pool of this machine's cores ($NEWTXPLL_CORES, else the cores this process may use),
    in $NEWTXPLL_SLOTS (else a folder under /tmp)."""
    count = os.environ.get("NEWTXPLL_CORES") or len(os.sched_getaffinity(0))
    folder = os.environ.get("NEWTXPLL_SLOTS") or f"/tmp/newtxpll-slots-{os.getuid()}"
    return SlotPool(folder, int(count))
