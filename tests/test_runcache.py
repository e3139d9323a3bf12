# ==============================================================================
# test_runcache.py      Keys and store of runs made once in a build
# ==============================================================================

import os
import tempfile
import threading
import time
import unittest

from aldra import runcache

CELLS = """\
* The cells of bench one
.subckt pump vdd out
m1 out vdd vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=2
.ends
.subckt tank tp tn
xsw tp tn switch
c1 tp tn 1p
.ends
.subckt switch a b
r1 a b 10
.ends
"""

DECK = """\
* run
.include {header}
.include {cells}
xt tp tn tank
.control
tran 1p 1n
.endc
.end
"""


class Project:
    """A folder with a header, a cell file and a deck that includes both."""

    def __init__(self, root, cells=CELLS, header=".param vdd=1.8\n.temp 27\n", name="one"):
        self.folder = os.path.join(root, name)
        os.makedirs(self.folder)
        self.header = self.write("header.spice", header)
        self.cells = self.write("cells.spice", cells)

    def write(self, name, text):
        target = os.path.join(self.folder, name)
        with open(target, "w") as handle:
            handle.write(text)
        return target

    def key(self, deck=DECK, kit_root=""):
        return runcache.run_key(deck.format(header=self.header, cells=self.cells),
                                self.folder, "set num_threads=1\n", program="sh",
                                kit_root=kit_root)


class KeyTest(unittest.TestCase):

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.root = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def test_same_text_in_other_folders_gives_the_same_key(self):
        one = Project(self.root, name="one")
        two = Project(self.root, cells=CELLS.replace("bench one", "bench two"), name="two")
        self.assertEqual(one.key(), two.key())

    def test_comments_and_title_do_not_count(self):
        one = Project(self.root)
        other = DECK.replace("* run", "* another title").replace("xt tp", "* a note\nxt tp")
        self.assertEqual(one.key(), one.key(other))

    def test_a_changed_device_of_a_used_subcircuit_counts(self):
        one = Project(self.root, name="one")
        two = Project(self.root, cells=CELLS.replace("r1 a b 10", "r1 a b 20"), name="two")
        self.assertNotEqual(one.key(), two.key())

    def test_a_changed_subcircuit_that_is_never_instantiated_does_not_count(self):
        one = Project(self.root, name="one")
        two = Project(self.root, cells=CELLS.replace("w=2", "w=1"), name="two")
        self.assertEqual(one.key(), two.key())

    def test_a_subcircuit_instantiated_with_quoted_parameters_counts(self):
        deck = DECK.replace("xt tp tn tank", "xt tp tn tank w='2 * 3' l={{1 + 2}}")
        one = Project(self.root, name="one")
        two = Project(self.root, cells=CELLS.replace("c1 tp tn 1p", "c1 tp tn 2p"), name="two")
        self.assertNotEqual(one.key(deck), two.key(deck))

    def test_instance_names_its_subcircuit(self):
        self.assertEqual(runcache.instance_target("xa a b tank w='2 * 3' m=2"), "tank")
        self.assertEqual(runcache.instance_target("xa a b Tank params: w=1"), "tank")
        self.assertEqual(runcache.instance_target("xa a b tank"), "tank")
        self.assertIsNone(runcache.instance_target("ma a b c d nfet w=1"))

    def test_the_header_counts(self):
        one = Project(self.root, name="one")
        two = Project(self.root, header=".param vdd=1.8\n.temp 125\n", name="two")
        self.assertNotEqual(one.key(), two.key())

    def test_a_continuation_line_counts(self):
        one = Project(self.root)
        longer = DECK.replace("tran 1p 1n", "tran 1p\n+ 1n")
        other = DECK.replace("tran 1p 1n", "tran 1p\n+ 2n")
        self.assertEqual(one.key(), one.key(longer))
        self.assertNotEqual(one.key(), one.key(other))

    def test_kit_files_enter_by_path(self):
        kit = os.path.join(self.root, "kit")
        os.makedirs(kit)
        model = os.path.join(kit, "models.spice")
        with open(model, "w") as handle:
            handle.write(".param a=1\n")
        one = Project(self.root, header=f".include {model}\n")
        first = one.key(kit_root=kit)
        with open(model, "w") as handle:
            handle.write(".param a=2\n")
        self.assertEqual(first, one.key(kit_root=kit))
        self.assertNotEqual(first, one.key(kit_root=""))

    def test_a_missing_include_fails(self):
        one = Project(self.root)
        os.remove(one.cells)
        with self.assertRaises(runcache.CacheError):
            one.key()

    def test_an_unclosed_subcircuit_fails(self):
        one = Project(self.root, cells=CELLS.replace(".ends\n.subckt switch", ".subckt switch"))
        with self.assertRaises(runcache.CacheError):
            one.key()


class StoreTest(unittest.TestCase):

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.root = self.scratch.name
        self.cache = runcache.RunCache(os.path.join(self.root, "runs"))
        self.calls = 0

    def tearDown(self):
        self.scratch.cleanup()

    def folder(self, name):
        folder = os.path.join(self.root, name)
        os.makedirs(folder)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write("* title\nr1 a 0 1\n.end\n")
        return folder

    def runner(self, folder, text="v = 1\n", fail=False, pause=0.0):
        def run():
            self.calls += 1
            time.sleep(pause)
            if fail:
                raise RuntimeError("ngspice failed")
            with open(os.path.join(folder, "run.log"), "w") as handle:
                handle.write(text)
        return run

    def test_the_second_run_takes_the_first_ones_outputs(self):
        first, second = self.folder("first"), self.folder("second")
        self.assertFalse(runcache.run_with_cache(self.cache, first, "run.sp", "", self.runner(first)))
        self.assertTrue(runcache.run_with_cache(self.cache, second, "run.sp", "",
                                                self.runner(second, "v = 2\n")))
        self.assertEqual(self.calls, 1)
        with open(os.path.join(second, "run.log")) as handle:
            self.assertEqual(handle.read(), "v = 1\n")
        with open(os.path.join(second, runcache.ENTRY_NOTE)) as handle:
            self.assertIn(first, handle.read())

    def test_a_failed_run_is_not_kept(self):
        first, second = self.folder("first"), self.folder("second")
        with self.assertRaises(RuntimeError):
            runcache.run_with_cache(self.cache, first, "run.sp", "", self.runner(first, fail=True))
        self.assertFalse(runcache.run_with_cache(self.cache, second, "run.sp", "",
                                                 self.runner(second)))
        self.assertEqual(self.calls, 2)

    def test_a_kept_run_missing_a_file_fails(self):
        first, second = self.folder("first"), self.folder("second")
        runcache.run_with_cache(self.cache, first, "run.sp", "", self.runner(first))
        entry = [os.path.join(self.cache.folder, name) for name in os.listdir(self.cache.folder)
                 if os.path.isdir(os.path.join(self.cache.folder, name))][0]
        os.remove(os.path.join(entry, "run.log"))
        with self.assertRaises(runcache.CacheError):
            runcache.run_with_cache(self.cache, second, "run.sp", "", self.runner(second))

    def test_runs_at_once_make_one_simulation(self):
        folders = [self.folder(f"run{index}") for index in range(3)]
        reused = []
        threads = [threading.Thread(target=lambda folder=folder: reused.append(
            runcache.run_with_cache(self.cache, folder, "run.sp", "",
                                    self.runner(folder, pause=0.2)))) for folder in folders]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        self.assertEqual(self.calls, 1)
        self.assertEqual(sorted(reused), [False, True, True])

    def test_another_init_file_is_another_run(self):
        first, second = self.folder("first"), self.folder("second")
        runcache.run_with_cache(self.cache, first, "run.sp", "set a\n", self.runner(first))
        self.assertFalse(runcache.run_with_cache(self.cache, second, "run.sp", "set b\n",
                                                 self.runner(second)))


if __name__ == "__main__":
    unittest.main()
