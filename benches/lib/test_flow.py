# ---------------------------------------------------------------------------
# test_flow.py    known answers for the flow bench's report parsing
# ---------------------------------------------------------------------------
import os
import sys

LIB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, LIB)
sys.path.insert(0, os.path.dirname(LIB))
from benchtest import CASES, QuietFailure as Failing, case
import flow


def reversed_paths(text):
    blocks = ["Startpoint:" + block for block in text.split("Startpoint:")[1:]]
    return "".join(reversed(blocks))


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------
class Slack(Failing):
    def test_worst_of_three_groups(self):
        self.assertAlmostEqual(flow.worst_slack(case("flow_slack.rpt"), "case"), 1.3113)

    def test_worst_in_both_orders(self):
        text = case("flow_slack.rpt")
        self.assertAlmostEqual(flow.worst_slack(reversed_paths(text), "case"), 1.3113)
        text = case("flow_slack_violated.rpt")
        self.assertAlmostEqual(flow.worst_slack(text, "case"), -0.0125)
        self.assertAlmostEqual(flow.worst_slack(reversed_paths(text), "case"), -0.0125)

    def test_garbled_slack_fails(self):
        self.assertFails(flow.worst_slack, case("flow_slack_garbled.rpt"), "case")

    def test_no_paths_fails(self):
        self.assertFails(flow.worst_slack, case("flow_slack_none.rpt"), "case")
        self.assertFails(flow.worst_slack, "", "case")

    def test_sign_against_verdict_fails(self):
        text = case("flow_slack_violated.rpt").replace("-0.0125   slack (VIOLATED)", "0.0125   slack (VIOLATED)")
        self.assertFails(flow.worst_slack, text, "case")

    def test_missing_report_fails(self):
        self.assertFails(flow.read, os.path.join(CASES, "flow_absent.rpt"))


# ---------------------------------------------------------------------------
# Route and antenna
# ---------------------------------------------------------------------------
class Route(Failing):
    def test_markers_agree_with_router(self):
        self.assertEqual(flow.route_violations(case("flow_drc.rpt"), case("flow_route.txt"), "case"), 2)

    def test_clean_route(self):
        log = case("flow_route.txt").replace("violations = 2.", "violations = 0.")
        self.assertEqual(flow.route_violations("", log, "case"), 0)

    def test_disagreement_fails(self):
        self.assertFails(flow.route_violations, "", case("flow_route.txt"), "case")

    def test_garbled_report_fails(self):
        self.assertFails(flow.route_violations, case("flow_drc_garbled.rpt"), case("flow_route.txt"), "case")

    def test_log_without_count_fails(self):
        self.assertFails(flow.route_violations, case("flow_drc.rpt"), "", "case")

    def test_antenna_nets_agree_with_checker(self):
        self.assertEqual(flow.antenna_violations(case("flow_antenna.txt"), case("flow_route.txt"), "case"), 1)

    def test_clean_antenna(self):
        log = case("flow_route.txt").replace("Found 1 net", "Found 0 net")
        self.assertEqual(flow.antenna_violations("", log, "case"), 0)

    def test_antenna_garbled_or_unmatched_fails(self):
        self.assertFails(flow.antenna_violations, case("flow_antenna_garbled.txt"), case("flow_route.txt"), "case")
        self.assertFails(flow.antenna_violations, "", case("flow_route.txt"), "case")
        self.assertFails(flow.antenna_violations, case("flow_antenna.txt"), "", "case")


# ---------------------------------------------------------------------------
# Origin lines of the test inputs
# ---------------------------------------------------------------------------
def without_origin(text):
    return text.split("\n", 1)[1]


class Origin(Failing):
    NAMES = ["flow_slack.rpt", "flow_slack_violated.rpt", "flow_slack_garbled.rpt", "flow_slack_none.rpt",
             "flow_drc.rpt", "flow_drc_garbled.rpt", "flow_route.txt", "flow_antenna.txt",
             "flow_antenna_garbled.txt"]

    def test_every_input_names_its_origin(self):
        for name in self.NAMES:
            first = case(name).splitlines()[0]
            self.assertTrue(first.startswith("# ") and len(first) > 40, name)

    def test_origin_line_changes_no_result(self):
        for name in ("flow_slack.rpt", "flow_slack_violated.rpt"):
            self.assertEqual(flow.worst_slack(case(name), "case"),
                             flow.worst_slack(without_origin(case(name)), "case"))
        log = case("flow_route.txt")
        self.assertEqual(flow.route_violations(without_origin(case("flow_drc.rpt")), without_origin(log), "case"),
                         flow.route_violations(case("flow_drc.rpt"), log, "case"))
        self.assertEqual(flow.antenna_violations(without_origin(case("flow_antenna.txt")), log, "case"),
                         flow.antenna_violations(case("flow_antenna.txt"), log, "case"))

    def test_garbled_inputs_fail_without_their_origin_line(self):
        self.assertFails(flow.worst_slack, without_origin(case("flow_slack_garbled.rpt")), "case")
        self.assertFails(flow.worst_slack, without_origin(case("flow_slack_none.rpt")), "case")
        self.assertFails(flow.route_violations, without_origin(case("flow_drc_garbled.rpt")),
                         case("flow_route.txt"), "case")

    def test_only_a_comment_line_is_skipped(self):
        report = case("flow_drc.rpt").replace("# reader", "#reader", 1)
        self.assertFails(flow.route_violations, report, case("flow_route.txt"), "case")
        report = case("flow_slack.rpt") + "# 1.0000   slack (MET)\n"
        self.assertAlmostEqual(flow.worst_slack(report, "case"), 1.3113)
        report = case("flow_slack.rpt") + " # -1.0000   slack (VIOLATED)\n"
        self.assertFails(flow.worst_slack, report, "case")
