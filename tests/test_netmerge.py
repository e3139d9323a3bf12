# ==============================================================================
# test_netmerge.py      Tests of the parallel device merge
# ==============================================================================

import os
import subprocess
import sys
import tempfile
import unittest

from aldra import netmerge

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "python", "aldra", "netmerge.py")
FLAT = os.path.join(CASES, "netmerge_flat.spice")


def device(name, nodes, model, **parameters):
    return {"name": name, "nodes": nodes, "model": model,
            "parameters": {key: str(value) for key, value in parameters.items()}}


def nfet(name, drain, source, ad, as_, pd, ps, w=5, gate="g"):
    parameters = {"ad": ad, "as": as_, "pd": pd, "ps": ps, "w": w, "l": 0.15}
    return device(name, [drain, gate, source, "vss"], "sky130_fd_pr__nfet_01v8", **parameters)


def areas(merged):
    """Drain and source area and perimeter totals by net, from merged devices."""
    totals = {}
    for part, count in merged:
        parameters = part["parameters"]
        for node, area, perimeter in ((part["nodes"][0], "ad", "pd"), (part["nodes"][2], "as", "ps")):
            entry = totals.setdefault(node, [0.0, 0.0])
            entry[0] += count * float(parameters[area])
            entry[1] += count * float(parameters[perimeter])
    return totals


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------

class MergeTest(unittest.TestCase):

    def test_flipped_fingers_keep_each_net_area(self):
        first = nfet("X0", "sb", "sa", 2.0, 1.0, 9.0, 5.0)
        second = nfet("X1", "sa", "sb", 3.0, 0.5, 12.0, 3.0)
        for order in ([first, second], [second, first]):
            merged = netmerge.merge(order)
            self.assertEqual(len(merged), 1)
            self.assertEqual(merged[0][1], 2)
            totals = areas(merged)
            self.assertAlmostEqual(totals["sb"][0], 2.5)
            self.assertAlmostEqual(totals["sa"][0], 4.0)
            self.assertAlmostEqual(totals["sb"][1], 12.0)
            self.assertAlmostEqual(totals["sa"][1], 17.0)

    def test_counts_add(self):
        first = nfet("X0", "sa", "sb", 1.0, 1.0, 4.0, 4.0)
        first["parameters"]["m"] = "2"
        second = nfet("X1", "sa", "sb", 1.0, 1.0, 4.0, 4.0)
        merged = netmerge.merge([first, second])
        self.assertEqual(merged[0][1], 3)
        self.assertAlmostEqual(areas(merged)["sa"][0], 3.0)

    def test_other_size_gate_or_model_stays_apart(self):
        base = nfet("X0", "sa", "sb", 1.0, 1.0, 4.0, 4.0)
        wider = nfet("X1", "sa", "sb", 1.0, 1.0, 4.0, 4.0, w=10)
        other_gate = nfet("X2", "sa", "sb", 1.0, 1.0, 4.0, 4.0, gate="g2")
        pfet = dict(base, name="X3", model="sky130_fd_pr__pfet_01v8")
        self.assertEqual(len(netmerge.merge([base, wider, other_gate, pfet])), 4)

    def test_capacitors_merge_only_with_the_same_plates(self):
        unit = dict(l="7.5", w="7.5")
        parts = [device("X0", ["tp", "sa"], "sky130_fd_pr__cap_mim_m3_1", **unit),
                 device("X1", ["tp", "sa"], "sky130_fd_pr__cap_mim_m3_1", **unit),
                 device("X2", ["sa", "tp"], "sky130_fd_pr__cap_mim_m3_1", **unit)]
        counts = sorted(count for _, count in netmerge.merge(parts))
        self.assertEqual(counts, [1, 2])

    def test_resistors_stay(self):
        parts = [device("X0", ["sa", "bb", "vss"], "sky130_fd_pr__res_high_po_0p35", l="20"),
                 device("X1", ["sa", "bb", "vss"], "sky130_fd_pr__res_high_po_0p35", l="20")]
        self.assertEqual(len(netmerge.merge(parts)), 2)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

class FileTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.schematic = os.path.join(self.folder.name, "bank_slice.spice")
        with open(self.schematic, "w") as handle:
            handle.write(".subckt bank_slice tp sa sb g bb vss\n.ends\n")
        self.output = os.path.join(self.folder.name, "pex.spice")

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, flat, schematic=None):
        return subprocess.run([sys.executable, SCRIPT, flat, schematic or self.schematic,
                               self.output], capture_output=True, text=True,
                              env=dict(os.environ, PYTHONPATH=os.path.join(HERE, "..", "python")))

    def test_flat_case(self):
        done = self.run_script(FLAT)
        self.assertEqual(done.returncode, 0, done.stderr)
        devices, capacitors = netmerge.read_extraction(self.output)
        self.assertEqual(len(devices), 6)
        self.assertEqual(sorted(netmerge.count_of(part) for part in devices), [1, 1, 1, 1, 2, 2])
        self.assertEqual(capacitors, [("tp", "vss", 30.5e-15), ("sa", "tp", 13.5e-15)])
        with open(self.output) as handle:
            self.assertIn(".subckt bank_slice tp sa sb g bb vss", handle.read())

    def test_port_missing_fails(self):
        with open(self.schematic, "w") as handle:
            handle.write(".subckt bank_slice tp tn sa sb g bb vss\n.ends\n")
        done = self.run_script(FLAT)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("tn", done.stderr)
        self.assertFalse(os.path.exists(self.output))

    def test_garbled_value_fails(self):
        done = self.run_script(os.path.join(CASES, "netmerge_garbled.spice"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not a number", done.stderr)

    def test_missing_file_fails(self):
        done = self.run_script(os.path.join(self.folder.name, "absent.spice"))
        self.assertNotEqual(done.returncode, 0)

    def test_schematic_without_cell_fails(self):
        other = os.path.join(self.folder.name, "bank_slice.spice")
        with open(other, "w") as handle:
            handle.write(".subckt other_cell tp sa\n.ends\n")
        self.assertNotEqual(self.run_script(FLAT, other).returncode, 0)


if __name__ == "__main__":
    unittest.main()
