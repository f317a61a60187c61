# ---------------------------------------------------------------------------
# test_area.py    known answers for the device area sum
# ---------------------------------------------------------------------------
import os
import sys

LIB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, LIB)
sys.path.insert(0, os.path.dirname(LIB))
from benchtest import CASES, QuietFailure, case
import area



class Area(QuietFailure):

    def known(self, text=None):
        text = case("area_known.sp") if text is None else text
        return area.areas(area.subcircuit_lines(text, "case"))

    def test_known_cells(self):
        found = self.known()
        self.assertAlmostEqual(found["leaf"]["mos"], 7.0)
        self.assertAlmostEqual(found["leaf"]["resistor"], 10.0)
        self.assertAlmostEqual(found["leaf"]["capacitor"], 20.0)
        self.assertAlmostEqual(found["leaf"]["area"], 37.0)
        self.assertEqual(found["leaf"]["devices"], 4)
        self.assertAlmostEqual(found["top"]["area"], 174.0)
        self.assertEqual(found["top"]["devices"], 9)

    def test_values(self):
        self.assertAlmostEqual(area.value("71.13u", "case"), 71.13e-6)
        self.assertAlmostEqual(area.value("2meg", "case"), 2e6)
        self.assertAlmostEqual(area.value("0.5", "case"), 0.5)
        self.assertFails(area.value, "4x", "case")
        self.assertFails(area.value, "u4", "case")

    def test_device_without_width_fails(self):
        self.assertFails(self.known, case("area_no_width.sp"))

    def test_garbled_size_fails(self):
        self.assertFails(self.known, case("area_known.sp").replace("l=0.5u", "l=0..5u"))

    def test_unknown_device_fails(self):
        self.assertFails(self.known, case("area_known.sp").replace("rppd", "rmystery"))
        self.assertFails(self.known, case("area_known.sp").replace("XR1", "R1"))

    def test_repeat_by_m_fails(self):
        self.assertFails(self.known, case("area_known.sp").replace("vss leaf", "vss leaf m=2"))

    def test_open_subcircuit_fails(self):
        self.assertFails(self.known, case("area_known.sp").replace(".ends top", ""))

    def test_missing_file_fails(self):
        self.assertFails(area.read_cells, [os.path.join(CASES, "area_absent.sp")])
