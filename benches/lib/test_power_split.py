# ---------------------------------------------------------------------------
# test_power_split.py    known answers for the power split by block
# ---------------------------------------------------------------------------
import os
import sys

LIB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, LIB)
sys.path.insert(0, os.path.dirname(LIB))
from benchtest import QuietFailure as Failing, case
import pllbench
import power_split

SUPPLIES = [("one", "one_cell", "vdd"), ("one", "one_cell", "vaux"), ("two", "two_cell", "vdd")]
VOLTS = {"vdd": 1.2, "vaux": 2.5}


# ---------------------------------------------------------------------------
# Split copy of the top cell
# ---------------------------------------------------------------------------
class Top(Failing):
    def split(self, text):
        return power_split.split_top(text, power_split.cell_ports(case("power_split_top.sp")))

    def test_every_supply_pin_gets_a_node(self):
        text, supplies = self.split(case("power_split_top.sp"))
        self.assertEqual(supplies, SUPPLIES)
        self.assertIn("xone vdd_one vaux_one vss in mid one_cell", text)
        self.assertIn("xtwo vdd_two vss mid out two_cell", text)
        self.assertIn("xpass mid out pass_cell", text)
        self.assertIn("+ vdd_one vaux_one vdd_two", text)
        self.assertIn("cw_mid  mid vss 10f", text)

    def test_unknown_cell_fails(self):
        self.assertFails(self.split, case("power_split_top.sp").replace("one_cell     $", "six_cell $"))

    def test_supply_pin_off_the_rail_fails(self):
        self.assertFails(self.split, case("power_split_top.sp").replace("xone    vdd", "xone    vx"))

    def test_wrong_node_count_fails(self):
        self.assertFails(self.split, case("power_split_top.sp").replace("xpass   mid out", "xpass   mid"))


# ---------------------------------------------------------------------------
# Currents and power by block
# ---------------------------------------------------------------------------
class Split(Failing):
    def split(self, text):
        return power_split.block_split(pllbench.figures(text), SUPPLIES)

    def test_known_currents_and_power(self):
        rails, blocks = self.split(case("power_split_meas.txt"))
        self.assertAlmostEqual(rails["vdd"], 1.5e-3)
        self.assertAlmostEqual(rails["vaux"], 2.0e-3)
        self.assertAlmostEqual(blocks["one_cell"]["vaux"], 2.0e-3)
        figures = pllbench.figures("\n".join(power_split.report(rails, blocks, VOLTS)))
        self.assertAlmostEqual(figures["one_cell_mw"], 6.2, places=4)
        self.assertAlmostEqual(figures["two_cell_mw"], 0.6, places=4)
        self.assertAlmostEqual(figures["vdd_mw"], 1.8, places=4)
        self.assertAlmostEqual(figures["vaux_mw"], 5.0, places=4)
        self.assertAlmostEqual(figures["total_mw"], 6.8, places=4)
        self.assertAlmostEqual(figures["vdd_sum_error_pct"], 0.0, places=4)

    def test_sum_inside_one_percent_passes(self):
        text = case("power_split_meas.txt").replace("5.000000e-04", "5.100000e-04")
        rails, blocks = self.split(text)
        self.assertAlmostEqual(blocks["two_cell"]["vdd"], 5.1e-4)

    def test_sum_off_by_more_than_one_percent_fails(self):
        self.assertFails(self.split, case("power_split_meas.txt").replace("5.000000e-04", "5.200000e-04"))
        self.assertFails(self.split, case("power_split_meas.txt").replace("5.000000e-04", "4.800000e-04"))

    def test_missing_block_fails(self):
        text = "\n".join(line for line in case("power_split_meas.txt").splitlines()
                         if not line.startswith("i_two_vdd"))
        self.assertFails(self.split, text)

    def test_garbled_measure_fails(self):
        self.assertFails(self.split, case("power_split_meas.txt").replace("i_one_vaux          =  2",
                                                                          "i_one_vaux          =  failed 2"))

    def test_rail_sign_swapped_fails(self):
        self.assertFails(self.split, case("power_split_meas.txt").replace("-1.500000e-03", "1.500000e-03"))
