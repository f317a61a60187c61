# ---------------------------------------------------------------------------
# test_opcheck.py    operating point lines and check
# ---------------------------------------------------------------------------
import contextlib
import io
import os
import sys
import unittest

LIB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, LIB)
from benchtest import QuietFailure as Failing, case
import opcheck
import pllbench

# tt, 27 C, vdd 1.14 V, blocks at top level (tests/cases/opcheck_live_tt.txt)
LIVE = {
    "op_vdd_v":    1.14,
    "op_vaux_v":   2.375,
    "op_vbp_v":    0.552354,
    "op_vbn_v":    0.442705,
    "op_ns_v":     0.118452,
    "op_ib_cp_v":  0.640798,
    "op_ib_cal_v": 0.552507,
    "op_ib_ea_v":  1.45867,
    "op_vctrl_v":  0.57,
}
PRESET = 0.57

# the same with pd high
DOWN = dict(LIVE, op_vbp_v=1.14, op_vbn_v=0.0, op_ns_v=0.0001, op_ib_cp_v=1.0144,
            op_ib_cal_v=0.9893, op_ib_ea_v=1.993)


def text(found):
    return "".join("%s = %.6g\n" % item for item in found.items())


class Check(Failing):
    def setUp(self):
        self.probe = opcheck.Probe()

    def message(self, found, preset=PRESET, state="live"):
        stderr = io.StringIO()
        with contextlib.redirect_stderr(stderr):
            with self.assertRaises(SystemExit):
                self.probe.check(found, preset, state)
        return stderr.getvalue()

    def test_true_point_passes(self):
        values = self.probe.check(LIVE, PRESET)
        self.assertAlmostEqual(values["vbp"], 0.552354)
        self.assertAlmostEqual(values["vctrl"], 0.57)

    def test_true_point_through_the_log_passes(self):
        self.probe.check(pllbench.figures("Doing analysis\n" + text(LIVE)), PRESET)

    def test_false_state_fails(self):
        self.assertFails(self.probe.check, dict(LIVE, op_vbp_v=0.0, op_vctrl_v=0.244), PRESET)
        self.assertFails(self.probe.check, dict(LIVE, op_vbp_v=0.0), PRESET)
        self.assertFails(self.probe.check, dict(LIVE, op_vctrl_v=0.244), PRESET)

    def test_survey_logs(self):
        live = pllbench.figures(case("opcheck_live_tt.txt"))
        self.assertEqual(live, LIVE)
        self.probe.check(live, PRESET)

        # ngspice's transient operating point ended with vctrl far from its .ic
        probe = opcheck.Probe(top="xdut")
        stuck = pllbench.figures(case("opcheck_transient_op.txt"))
        self.assertAlmostEqual(stuck["op_vctrl_v"], 0.241835)
        self.assertFails(probe.check, stuck, PRESET, "down")
        self.assertFails(probe.check, stuck, PRESET, "live")
        probe.check(dict(stuck, op_vctrl_v=PRESET), PRESET, "down")

    def test_message_names_node_value_and_range(self):
        message = self.message(dict(LIVE, op_vbp_v=0.0))
        self.assertIn("xbias.vbp = 0.0000 V", message)
        self.assertIn("vdd - xbias.vbp = 1.1400 V", message)
        self.assertIn("outside 0.43 to 0.78 V", message)
        message = self.message(dict(LIVE, op_vctrl_v=0.244))
        self.assertIn("vctrl = 0.2440 V", message)
        self.assertIn("-326.0 mV from its preset 0.5700 V", message)

    def test_every_missing_figure_fails(self):
        for name in LIVE:
            found = dict(LIVE)
            del found[name]
            self.assertFails(self.probe.check, found, PRESET)

    def test_garbled_figure_fails(self):
        for line in ("op_vbn_v = nan", "op_vbn_v =", "op_vbn_v = $&op_vbn_v", "op_vbn_v = 0.4.4"):
            log = text(LIVE).replace("op_vbn_v = 0.442705", line)
            self.assertIn(line, log)
            self.assertFails(lambda: self.probe.check(pllbench.figures(log), PRESET))
        for value in (float("nan"), float("inf"), None, "0.44"):
            self.assertFails(self.probe.check, dict(LIVE, op_vbn_v=value), PRESET)

    def test_control_against_its_preset(self):
        for offset in (0.009, -0.009, 0.0):
            self.probe.check(dict(LIVE, op_vctrl_v=PRESET + offset), PRESET)
        for offset in (0.011, -0.011, 0.1):
            self.assertFails(self.probe.check, dict(LIVE, op_vctrl_v=PRESET + offset), PRESET)
        self.probe.check(dict(LIVE, op_vctrl_v=PRESET + 0.02), PRESET, tolerance=0.025)
        self.assertFails(self.probe.check, LIVE, float("nan"))

    def test_every_range_on_both_sides(self):
        for key, rail, live, _ in opcheck.CHECKS:
            for bound, inside, outside in ((live[0], 0.005, -0.005), (live[1], -0.005, 0.005)):
                for step, passes in ((inside, True), (outside, False)):
                    figure = bound + step
                    value = LIVE["op_%s_v" % rail] - figure if rail else figure
                    found = dict(LIVE, **{"op_%s_v" % key: value})
                    if passes:
                        self.probe.check(found, PRESET)
                    else:
                        self.assertFails(self.probe.check, found, PRESET)

    def test_half_and_double_current_fail(self):
        for factor in (0.5, 2.0):
            self.assertFails(self.probe.check, dict(LIVE, op_vbn_v=LIVE["op_vbn_v"] * factor), PRESET)

        # The true current spans more than 2:1 from -40 to 105 C, so the
        # drop on rs is tried at the coldest and the hottest true point.
        for ns, factor in ((0.0823, 0.5), (0.1820, 2.0)):
            self.probe.check(dict(LIVE, op_ns_v=ns), PRESET)
            self.assertFails(self.probe.check, dict(LIVE, op_ns_v=ns * factor), PRESET)

    def test_rail_taken_from_the_figures(self):
        shifted = dict(LIVE)
        for name in ("op_vdd_v", "op_vbp_v", "op_ib_cp_v", "op_ib_cal_v", "op_vctrl_v"):
            shifted[name] += 0.12
        for name in ("op_vaux_v", "op_ib_ea_v"):
            shifted[name] += 0.25
        self.probe.check(shifted, PRESET + 0.12)
        self.assertFails(self.probe.check, dict(LIVE, op_vdd_v=1.5), PRESET)
        self.assertFails(self.probe.check, dict(LIVE, op_vaux_v=2.375 + 0.4), PRESET)

    def test_down_state(self):
        self.probe.check(DOWN, PRESET, "down")
        self.assertFails(self.probe.check, LIVE, PRESET, "down")
        self.assertFails(self.probe.check, DOWN, PRESET, "live")
        self.assertFails(self.probe.check, dict(DOWN, op_vctrl_v=0.244), PRESET, "down")
        for name in ("op_vbn_v", "op_ns_v"):
            self.assertFails(self.probe.check, dict(DOWN, **{name: LIVE[name]}), PRESET, "down")
        self.assertFails(self.probe.check, dict(DOWN, op_ib_ea_v=LIVE["op_ib_ea_v"]), PRESET, "down")
        self.assertFails(self.probe.check, DOWN, PRESET, "off")


class Lines(Failing):
    def test_blocks_at_top_level(self):
        lines = opcheck.Probe().lines("tran")
        self.assertIn("let op_vbp_v = v(xbias.vbp)[0]\n", lines)
        self.assertIn("let op_ib_cp_v = v(ib_cp)[0]\n", lines)
        self.assertIn("let op_vctrl_v = v(vctrl)[0]\n", lines)
        self.assertIn("let op_vdd_v = v(vdd)[0]\n", lines)
        self.assertIn('echo "op_ib_ea_v = $&op_ib_ea_v"\n', lines)
        self.assertEqual(lines.count("let "), 9)
        self.assertEqual(lines.count("echo "), 9)

    def test_pll_top(self):
        lines = opcheck.Probe(top="xdut").lines("tran")
        self.assertIn("let op_vbn_v = v(xdut.xbias.vbn)[0]\n", lines)
        self.assertIn("let op_ib_cal_v = v(xdut.ib_cal)[0]\n", lines)
        self.assertIn("let op_vctrl_v = v(xdut.vctrl)[0]\n", lines)
        self.assertIn("let op_vaux_v = v(vaux)[0]\n", lines)

    def test_op_reads_scalars(self):
        lines = opcheck.Probe().lines("op")
        self.assertIn("let op_ns_v = v(xbias.ns)\n", lines)
        self.assertNotIn("[0]", lines)
        self.assertFails(opcheck.Probe().lines, "ac")

    def test_renamed_and_vset(self):
        probe = opcheck.Probe(control="vset", ib_ea="ib")
        lines = probe.lines("op")
        self.assertIn("let op_vset_v = v(vset)\n", lines)
        self.assertIn("let op_ib_ea_v = v(ib)\n", lines)
        self.assertNotIn("vctrl", lines)
        self.assertFails(opcheck.Probe, control="vring")
        self.assertFails(opcheck.Probe, ib_ugb="ib")

    def test_lines_and_check_agree(self):
        probe = opcheck.Probe(top="xdut")
        log = "".join('%s = 1\n' % line.split('"')[1].split(" =")[0]
                      for line in probe.lines("tran").splitlines() if line.startswith("echo"))
        self.assertEqual(set(pllbench.figures(log)), set(LIVE))


DECK = """vring_max: ring supply
.include header.spice
vvdd vdd 0 {vdd}
* tran is not run here
.control
let vsup = @vvdd[dc]
tran 8p 40n 0 8p
meas tran vring_peak max v(vring) from=25n to=40n
op
.endc
.end
"""


class Decks(Failing):
    def test_lines_after_the_first_analysis(self):
        deck = opcheck.with_lines(DECK, opcheck.Probe())
        lines = deck.splitlines()
        start = lines.index("tran 8p 40n 0 8p")
        self.assertEqual(lines[start + 1], "let op_vdd_v = v(vdd)[0]")
        self.assertLess(start, lines.index("meas tran vring_peak max v(vring) from=25n to=40n") - 9)
        self.assertEqual(deck.count("let op_vdd_v"), 1)
        self.assertIn("* tran is not run here\n", deck)

    def test_op_first(self):
        deck = opcheck.with_lines(DECK.replace("tran 8p", "op\ntran 8p"), opcheck.Probe())
        self.assertIn("op\nlet op_vdd_v = v(vdd)\n", deck)

    def test_two_probes_in_one_deck(self):
        second = opcheck.Probe(vbp="xbiasn.vbp", vbn="xbiasn.vbn", ns="xbiasn.ns", ib_cp="ibn",
                               vctrl="vctrln")
        deck = opcheck.with_lines(opcheck.with_lines(DECK, opcheck.Probe()), second, "noise")
        self.assertIn("let op_noise_vbp_v = v(xbiasn.vbp)[0]\n", deck)
        self.assertIn("let op_noise_vctrl_v = v(vctrln)[0]\n", deck)
        self.assertIn("let op_vbp_v = v(xbias.vbp)[0]\n", deck)
        found = dict(LIVE, **{name.replace("op_", "op_noise_"): value for name, value in LIVE.items()})
        second.check(found, PRESET, tag="noise")
        self.assertFails(second.check, dict(found, op_noise_vbp_v=0.0), PRESET, tag="noise")
        self.assertFails(second.check, LIVE, PRESET, tag="noise")

    def test_save_line_keeps_the_probe_nodes(self):
        deck = opcheck.with_lines(DECK.replace(".control\n", ".control\nsave v(vring)\n"), opcheck.Probe())
        self.assertIn("save v(vring) v(vdd) v(vaux) v(xbias.vbp)", deck)
        self.assertIn(" v(vctrl)\n", deck)

    def test_deck_without_analysis_fails(self):
        self.assertFails(opcheck.with_lines, "title\n.control\nprint v(a)\n.endc\n.end\n", opcheck.Probe())
        self.assertFails(opcheck.with_lines, "title\ntran 1n 10n\n.end\n", opcheck.Probe())


if __name__ == "__main__":
    unittest.main()
