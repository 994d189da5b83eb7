# ------------------------------------------------------------------------------
# test_seq_netlist.py    tests of the sequencer's SPICE writer
# ------------------------------------------------------------------------------
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import seq_netlist  # noqa: E402

KIT = """\
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.SUBCKT sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends
"""


def design(cells):
    """A gw_seq with ports clk, rst_n and wake, nets 2 to 5."""
    return {"modules": {"gw_seq": {
        "ports": {"clk": {"bits": [2]}, "rst_n": {"bits": [3]}, "wake": {"bits": [4]}},
        "netnames": {
            "clk": {"bits": [2]}, "rst_n": {"bits": [3]}, "wake": {"bits": [4]},
            "$abc$1": {"bits": [5], "hide_name": 1},
        },
        "cells": cells,
    }}}


FLOP = {"type": "sg13g2_dfrbpq_1",
        "connections": {"CLK": [2], "D": [5], "RESET_B": [3], "Q": [4]}}
INVERTER = {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [5]}}


class SeqNetlist(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        kit = self.folder / "kit.spice"
        kit.write_text(KIT)
        self.pins = seq_netlist.kit_pins(kit)
        self.out = self.folder / "gw_seq.spice"

    def test_kit_pins_with_continuation(self):
        self.assertEqual(self.pins["sg13g2_dfrbpq_1"], ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"])

    def test_pins_in_kit_order_with_supplies(self):
        seq_netlist.write_spice(design({"a": FLOP, "b": INVERTER}), self.pins, self.out)
        lines = self.out.read_text().splitlines()
        self.assertIn(".subckt gw_seq clk rst_n wake vdd vss", lines)
        self.assertIn("x0 wake clk n5 rst_n vdd vss sg13g2_dfrbpq_1", lines)
        self.assertIn("x1 n5 wake vdd vss sg13g2_inv_1", lines)

    def test_pin_outside_subcircuit_fails(self):
        cell = {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [5], "Z": [2]}}
        with self.assertRaises(seq_netlist.NetlistError):
            seq_netlist.write_spice(design({"a": cell}), self.pins, self.out)

    def test_open_pin_fails(self):
        cell = {"type": "sg13g2_inv_1", "connections": {"Y": [5]}}
        with self.assertRaises(seq_netlist.NetlistError):
            seq_netlist.write_spice(design({"a": cell}), self.pins, self.out)

    def test_constant_fails(self):
        cell = {"type": "sg13g2_inv_1", "connections": {"A": ["1"], "Y": [5]}}
        with self.assertRaises(seq_netlist.NetlistError):
            seq_netlist.write_spice(design({"a": cell}), self.pins, self.out)

    def test_cell_missing_from_kit_fails(self):
        cell = {"type": "sg13g2_nokit_1", "connections": {"A": [4], "Y": [5]}}
        with self.assertRaises(seq_netlist.NetlistError):
            seq_netlist.write_spice(design({"a": cell}), self.pins, self.out)


if __name__ == "__main__":
    unittest.main()
