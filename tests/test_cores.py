# ==============================================================================
# test_cores.py         Gate of side-by-side runs
# ==============================================================================

import os
import tempfile
import threading
import unittest
from unittest import mock

from aldra import cores


class Queue:
    """Runnable counts handed out in turn, the last one kept."""

    def __init__(self, counts):
        self.counts = list(counts)
        self.asked = 0

    def __call__(self):
        self.asked += 1
        return self.counts.pop(0) if len(self.counts) > 1 else self.counts[0]


class GateTest(unittest.TestCase):

    def test_first_run_goes_at_once(self):
        queue = Queue([99])
        gate = cores.Gate(cores=8, probe=queue, poll=0.001)
        with gate.slot():
            pass
        self.assertEqual(queue.asked, 0)

    def test_run_beside_waits_for_a_free_core(self):
        queue = Queue([12, 9, 8])
        gate = cores.Gate(cores=8, probe=queue, poll=0.001)
        with gate.slot():
            with gate.slot():
                self.assertEqual(queue.asked, 3)

    def test_run_beside_starts_when_the_first_ends(self):
        queue = Queue([20])
        gate = cores.Gate(cores=8, probe=queue, poll=0.001)
        held, started = threading.Event(), threading.Event()

        def first():
            with gate.slot():
                held.set()
                started.wait(0.05)

        thread = threading.Thread(target=first)
        thread.start()
        held.wait()
        with gate.slot():
            started.set()
        thread.join()
        self.assertFalse(thread.is_alive())
        self.assertGreater(queue.asked, 0)

    def test_unreadable_queue_does_not_hold_a_run(self):
        gate = cores.Gate(cores=8, probe=lambda: None, poll=0.001)
        with gate.slot():
            with gate.slot():
                pass

    def test_cores_follow_the_affinity(self):
        with mock.patch("os.sched_getaffinity", lambda pid: {5, 6}):
            self.assertEqual(cores.usable(), 2)
            self.assertEqual(cores.Gate().cores, 2)
            self.assertEqual(cores.Gate(cores=8).cores, 8)

    def test_cores_without_affinity(self):
        def refused(pid):
            raise OSError("no affinity")
        with mock.patch("os.sched_getaffinity", refused), mock.patch("os.cpu_count", lambda: 6):
            self.assertEqual(cores.usable(), 6)

    def test_runnable_reads_the_fourth_field(self):
        with tempfile.NamedTemporaryFile("w", delete=False) as handle:
            handle.write("3.10 2.50 1.20 7/412 9876\n")
        real = open
        try:
            with mock.patch("builtins.open",
                            lambda path, *args, **kwargs: real(handle.name, *args, **kwargs)
                            if path == "/proc/loadavg" else real(path, *args, **kwargs)):
                self.assertEqual(cores.runnable(), 7)
            with open(handle.name, "w") as garbled:
                garbled.write("3.10 2.50\n")
            with mock.patch("builtins.open",
                            lambda path, *args, **kwargs: real(handle.name, *args, **kwargs)
                            if path == "/proc/loadavg" else real(path, *args, **kwargs)):
                self.assertIsNone(cores.runnable())
        finally:
            os.remove(handle.name)


if __name__ == "__main__":
    unittest.main()
