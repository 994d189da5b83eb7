# ------------------------------------------------------------------------------
# test_flow.py    tests of the flow report readers
# ------------------------------------------------------------------------------
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import flow  # noqa: E402

REPORT = """\
==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max 798.87
worst slack min 0.15

==========================================================================
finish report_checks -path_delay min
--------------------------------------------------------------------------
   {first} slack (MET)
   {second} slack (VIOLATED)

==========================================================================
"""


class Readers(unittest.TestCase):

    def test_setup_slack(self):
        report = REPORT.format(first="0.40", second="0.10")
        self.assertEqual(flow.setup_slack(report), 798.87)

    def test_hold_slack_least_in_either_order(self):
        self.assertEqual(flow.hold_slack(REPORT.format(first="0.40", second="-0.25")), -0.25)
        self.assertEqual(flow.hold_slack(REPORT.format(first="-0.25", second="0.40")), -0.25)

    def test_missing_section_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.hold_slack("worst slack max 1.0\n")
        with self.assertRaises(flow.FlowError):
            flow.setup_slack("garbled\n")

    def test_route_counts_must_agree(self):
        folder = Path(tempfile.mkdtemp())
        (folder / "5_2_route.log").write_text("Number of violations = 3\nNumber of violations = 0\n")
        (folder / "5_route_drc.rpt").write_text("")
        self.assertEqual(flow.route_violations(folder, folder), 0)
        (folder / "5_route_drc.rpt").write_text("  violation type: Short\n")
        with self.assertRaises(flow.FlowError):
            flow.route_violations(folder, folder)

    def test_missing_report_fails(self):
        folder = Path(tempfile.mkdtemp())
        with self.assertRaises(flow.FlowError):
            flow.route_violations(folder, folder)


if __name__ == "__main__":
    unittest.main()
