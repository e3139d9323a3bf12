# ==============================================================================
# cores.py              Side-by-side runs on the cores left free
# ==============================================================================

import os
import threading
import time
from contextlib import contextmanager

POLL = 2.0          # s between looks at the run queue


def usable():
    """Cores this process may run on, which taskset can hold below the
    machine's count."""
    try:
        return len(os.sched_getaffinity(0))
    except (AttributeError, OSError):
        return os.cpu_count() or 1


def runnable():
    """Tasks that the kernel can run now, the caller among them, from
    /proc/loadavg. None where that cannot be read."""
    try:
        with open("/proc/loadavg") as handle:
            return int(handle.read().split()[3].split("/")[0])
    except (OSError, IndexError, ValueError):
        return None


class Gate:
    """One run at a time starts at once. A run beside it starts only while
    fewer tasks are runnable than the process has cores, as make -l does, so
    that runs side by side take only cores that nothing else wants.

    The runnable count is the machine's, so under taskset the gate holds
    runs back whenever other cores are busy, which costs wall time and never
    CPU.

    Oversubscribed cores cost CPU: with twice as many ngspice runs as cores,
    each run takes about half as much CPU again as alone.
    """

    def __init__(self, cores=None, probe=runnable, poll=POLL):
        self.cores = cores or usable()
        self.probe = probe
        self.poll = poll
        self.first = threading.Lock()

    @contextmanager
    def slot(self):
        while True:
            if self.first.acquire(blocking=False):
                try:
                    yield
                finally:
                    self.first.release()
                return
            count = self.probe()
            if count is None or count <= self.cores:
                yield
                return
            time.sleep(self.poll)


@contextmanager
def ungated():
    yield
