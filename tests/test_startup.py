# ==============================================================================
# test_startup.py       Tank loss and start margin figures
# ==============================================================================

import unittest

from aldra import startup

VARACTOR = """\
* varactor
.subckt varactor tp tn vctrl vvar_high vvar_low vdd vss
XC1 tp gp sky130_fd_pr__cap_mim_m3_1 w=22.8 l=22.8 mf=1 m=1
XR1 gp vvar_high vss sky130_fd_pr__res_high_po w=1.41 l=7 mult=1 m=1
XM1 ch gp ch ch sky130_fd_pr__nfet_01v8 l=0.5 w=260 nf=26
XR3 gpl vvar_low vss sky130_fd_pr__res_high_po w=1.41 l=7.5 mult=1 m=1
XM3 ch gpl ch ch sky130_fd_pr__nfet_01v8 l=0.5 w=260 nf=26
XR2 vvar_high gn vss sky130_fd_pr__res_high_po w=1.41 l=7 mult=1 m=1
XM2 ch gn ch ch sky130_fd_pr__nfet_01v8 l=0.5 w=260 nf=26
XR4 gnl vvar_low vss sky130_fd_pr__res_high_po w=1.41 l=7.5 mult=1 m=1
XM4 ch gnl ch ch sky130_fd_pr__nfet_01v8 l=0.5 w=260 nf=26
XR7 gpf vvar_high vss sky130_fd_pr__res_high_po w=0.35 l=6 mult=1 m=1
XM5 chf gpf chf chf sky130_fd_pr__nfet_01v8 l=0.5 w=300 nf=30
XR8 gnf vvar_high vss sky130_fd_pr__res_high_po w=0.35 l=6 mult=1 m=1
XM6 chf gnf chf chf sky130_fd_pr__nfet_01v8 l=0.5 w=300 nf=30
XR9 vvar_low chf vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1 m=1
XR5 vctrl ch vss sky130_fd_pr__res_high_po w=1.41 l=0.7 mult=1 m=1
.ends varactor
"""


class GateResistorTest(unittest.TestCase):

    def test_reads_each_gate_in_either_terminal_order(self):
        found = startup.gate_resistors(VARACTOR)
        self.assertEqual(found["gp"], (1.41, 7.0))
        self.assertEqual(found["gn"], (1.41, 7.0))
        self.assertEqual(found["gpl"], (1.41, 7.5))
        self.assertEqual(found["gnf"], (0.35, 6.0))
        self.assertEqual(set(found), set(startup.GATES))

    def test_resistors_off_the_gates_are_left_out(self):
        found = startup.gate_resistors(VARACTOR)
        self.assertNotIn("chf", found)
        self.assertNotIn("ch", found)

    def test_decoupling_capacitor_is_not_a_gate(self):
        text = VARACTOR.replace(".ends varactor",
                                "XR10 quiet vvar_high vss sky130_fd_pr__res_high_po w=0.35 l=130 mult=1 m=1\n"
                                "XR11 quiet vdd vss sky130_fd_pr__res_high_po w=0.35 l=130 mult=1 m=1\n"
                                "XM7 vss quiet vss vss sky130_fd_pr__nfet_01v8 l=10.4 w=1000 nf=100\n"
                                ".ends varactor")
        self.assertEqual(set(startup.gate_resistors(text)), set(startup.GATES))

    def test_missing_gate_resistor_fails(self):
        text = VARACTOR.replace("XR4 gnl vvar_low", "XR4 gnx vvar_low")
        with self.assertRaises(startup.StartupError):
            startup.gate_resistors(text)

    def test_second_resistor_on_a_gate_fails(self):
        text = VARACTOR.replace(".ends", "XR10 gp vfilt vss sky130_fd_pr__res_high_po w=1.41 l=30\n.ends")
        with self.assertRaises(startup.StartupError):
            startup.gate_resistors(text)

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(startup.StartupError):
            startup.gate_resistors(VARACTOR.replace(".subckt varactor", ".subckt other"))

    def test_garbled_size_fails(self):
        with self.assertRaises(startup.StartupError):
            startup.gate_resistors(VARACTOR.replace("XR1 gp vvar_high vss sky130_fd_pr__res_high_po w=1.41 l=7",
                                                    "XR1 gp vvar_high vss sky130_fd_pr__res_high_po w=1.41"))


class EchoTest(unittest.TestCase):

    def test_reads_the_tagged_line(self):
        lines = ["bias 0.86 1.54 1.14", "loss 0.0049 0.0003 0.00029 0.00025", "other 1"]
        self.assertEqual(startup.echo_values(lines, "loss", 4), [0.0049, 0.0003, 0.00029, 0.00025])

    def test_missing_line_fails(self):
        with self.assertRaises(startup.StartupError):
            startup.echo_values(["bias 0.86 1.54 1.14"], "loss", 4)

    def test_repeated_line_fails(self):
        with self.assertRaises(startup.StartupError):
            startup.echo_values(["core -0.01 2e-13", "core -0.02 2e-13"], "core", 2)

    def test_short_or_garbled_line_fails(self):
        with self.assertRaises(startup.StartupError):
            startup.echo_values(["loss 0.0049 0.0003 0.00029"], "loss", 4)
        with self.assertRaises(startup.StartupError):
            startup.echo_values(["loss 0.0049 0.0003 $&g_var 0.00025"], "loss", 4)


class LossFigureTest(unittest.TestCase):

    def test_known_tank(self):
        # a 202 ohm coil, 1/2500 S of bank, 1/4000 S of varactor, and a pair
        # of -13 mS against 5.6 mS of loss
        figures = startup.loss_figures(1 / 202, 4e-4, 2.5e-4, 2e-4, -13e-3)
        self.assertAlmostEqual(figures["loss_coil_ms"], 4.950, places=3)
        self.assertAlmostEqual(figures["loss_bank_ms"], 0.4, places=6)
        self.assertAlmostEqual(figures["loss_varactor_ms"], 0.25, places=6)
        self.assertAlmostEqual(figures["loss_gate_ms"], 0.2, places=6)
        self.assertAlmostEqual(figures["loss_added_pct"], 100 * 6.5e-4 * 202, places=3)
        self.assertAlmostEqual(figures["gneg_ms"], 13.0, places=6)
        self.assertAlmostEqual(figures["start_margin"], 13e-3 / (1 / 202 + 6.5e-4), places=6)

    def test_margin_follows_the_sign_of_the_pair(self):
        starts = startup.loss_figures(5e-3, 4e-4, 3e-4, 2e-4, -11.4e-3)
        dies = startup.loss_figures(5e-3, 4e-4, 3e-4, 2e-4, 11.4e-3)
        self.assertAlmostEqual(starts["start_margin"], 2.0, places=6)
        self.assertAlmostEqual(dies["start_margin"], -2.0, places=6)
        self.assertLess(dies["gneg_ms"], 0)

    def test_parts_are_not_swapped(self):
        one = startup.loss_figures(5e-3, 1e-3, 2e-4, 1e-4, -1e-2)
        other = startup.loss_figures(5e-3, 2e-4, 1e-3, 1e-4, -1e-2)
        self.assertAlmostEqual(one["loss_bank_ms"], 1.0)
        self.assertAlmostEqual(other["loss_bank_ms"], 0.2)
        self.assertAlmostEqual(one["loss_added_pct"], other["loss_added_pct"])

    def test_unphysical_inputs_fail(self):
        with self.assertRaises(startup.StartupError):
            startup.loss_figures(0.0, 4e-4, 3e-4, 2e-4, -1e-2)
        with self.assertRaises(startup.StartupError):
            startup.loss_figures(5e-3, -4e-4, 3e-4, 2e-4, -1e-2)
        with self.assertRaises(startup.StartupError):
            startup.loss_figures(5e-3, 4e-4, 3e-4, 6e-4, -1e-2)


if __name__ == "__main__":
    unittest.main()
