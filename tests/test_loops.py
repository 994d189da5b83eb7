# ------------------------------------------------------------------------------
# test_loops.py    tests of the loop-gain bench's measurement code
# ------------------------------------------------------------------------------
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loops  # noqa: E402

FREQUENCY = np.logspace(3, 9, 961)


def poles(gain, *corners):
    """Loop gain gain / ((1 + s/w1)(1 + s/w2)...) over FREQUENCY."""
    s = 2j * math.pi * FREQUENCY
    value = np.full(FREQUENCY.shape, gain, dtype=complex)
    for corner in corners:
        value /= 1 + s / (2 * math.pi * corner)
    return value


def exact(gain, *corners):
    """Crossover, phase margin and gain margin of gain over real poles,
    found on a fine grid of its own."""
    frequency = np.logspace(3, 10, 200001)
    magnitude = gain / np.prod([np.sqrt(1 + (frequency / c) ** 2) for c in corners], axis=0)
    phase = -np.degrees(np.sum([np.arctan(frequency / c) for c in corners], axis=0))
    k = np.nonzero(magnitude < 1)[0][0]
    crossover = frequency[k]
    k180 = np.nonzero(phase < -180)[0]
    margin = -20 * math.log10(magnitude[k180[0]]) if k180.size else None
    return crossover, 180 + phase[k], margin


# ==============================================================================
# Double injection
# ==============================================================================

class DoubleInjection(unittest.TestCase):
    """A loop with a known answer: a transconductance g from the load node
    into the driving node, admittances on both sides of the break."""

    G = 2e-3

    def admittances(self):
        s = 2j * math.pi * FREQUENCY
        return 1 / 10e3 + s * 2e-12, 1 / 50e3 + s * 0.5e-12

    def injections(self):
        driving, load = self.admittances()
        total = driving + load + self.G
        v_load = -driving / total
        i_probe = -(self.G + driving) / total
        return v_load, i_probe

    def test_known_loop(self):
        driving, load = self.admittances()
        expected = self.G / (driving + load)
        measured = loops.loop_gain(*self.injections())
        np.testing.assert_allclose(measured, expected, rtol=1e-9)

    def test_swapped_probe_current_is_caught(self):
        v_load, i_probe = self.injections()
        driving, load = self.admittances()
        wrong = loops.loop_gain(v_load, -i_probe)
        self.assertGreater(np.max(np.abs(wrong / (self.G / (driving + load)) - 1)), 0.5)


# ==============================================================================
# Margins
# ==============================================================================

class Margins(unittest.TestCase):

    def test_two_poles(self):
        gain = poles(1000, 1e3, 10e6)
        crossover, phase_margin, _ = exact(1000, 1e3, 10e6)
        measured_pm, measured_gm, measured_fc = loops.margins(FREQUENCY, gain)
        self.assertAlmostEqual(measured_pm, phase_margin, delta=0.3)
        self.assertAlmostEqual(measured_fc / crossover, 1, delta=0.01)
        # the phase never reaches -180 degrees: the last point bounds the margin
        self.assertAlmostEqual(measured_gm, -20 * math.log10(abs(gain[-1])), delta=1e-9)

    def test_factor_of_two_in_the_second_pole_is_caught(self):
        nominal, _, _ = loops.margins(FREQUENCY, poles(1000, 1e3, 10e6))
        halved, _, _ = loops.margins(FREQUENCY, poles(1000, 1e3, 5e6))
        self.assertGreater(nominal - halved, 5)

    def test_three_poles(self):
        _, phase_margin, gain_margin = exact(1000, 1e3, 20e6, 60e6)
        measured_pm, measured_gm, _ = loops.margins(FREQUENCY, poles(1000, 1e3, 20e6, 60e6))
        self.assertAlmostEqual(measured_pm, phase_margin, delta=0.3)
        self.assertAlmostEqual(measured_gm, gain_margin, delta=0.2)

    def test_largest_peak_beyond_crossover_in_both_orders(self):
        base = poles(1000, 1e3, 20e6, 60e6)
        for first, second in ((3.0, 6.0), (6.0, 3.0)):
            bumps = (1 + first * np.exp(-((np.log10(FREQUENCY) - 8.3) / 0.05) ** 2)
                     + second * np.exp(-((np.log10(FREQUENCY) - 8.7) / 0.05) ** 2))
            gain = base * bumps
            phase = np.degrees(np.unwrap(np.angle(gain)))
            beyond = (FREQUENCY > 3e7) & (phase < -180)
            expected = -20 * math.log10(np.abs(gain[beyond]).max())
            _, measured, _ = loops.margins(FREQUENCY, gain)
            self.assertAlmostEqual(measured, expected, delta=1e-9)

    def test_garbled_loop_gain_fails(self):
        with self.assertRaises(loops.SimulationError):
            loops.margins(FREQUENCY[:1], poles(1000, 1e3)[:1])
        with self.assertRaises(loops.SimulationError):
            loops.margins(FREQUENCY, np.full(FREQUENCY.shape, np.nan, dtype=complex))
        with self.assertRaises(loops.SimulationError):
            loops.margins(FREQUENCY, np.full(FREQUENCY.shape, 0.5, dtype=complex))
        with self.assertRaises(loops.SimulationError):
            loops.margins(FREQUENCY, poles(1000, 1e3)[:-1])


# ==============================================================================
# Opening an output
# ==============================================================================

EXTRACTED = """\
* gw_core, extracted
.subckt gw_core vdd vss in bp lp
X1 bp xo1_o1 vdd vss sg13_lv_nmos w=8u l=1u
X2 bp xo1_zc cap_cmim l=24u w=24u
X3 bp n1 cap_cmim l=31.5u w=31.5u
X4 bp va net_1 vss sg13_lv_nmos w=0.77u l=10u
X5 lp xo2_o1 vdd vss sg13_lv_nmos w=8u l=1u
Cw1 bp xo1_z 1e-15
Cw2 bp vss 2e-15
Cw3 bp lp 1e-15
.ends gw_core
"""

SCHEMATIC = """\
.subckt gw_amp vdd vss vin out va vb ib vsg vcg pwr arm
xnet  vss  vin  out  inp  inn  va   vb   gw_amp_net
xotra vdd  vss  inp  inn  out  ib  vsg  vcg  pwr  gw_otra cw=12.9u ibr=1
xsrv  vdd  vss  out  inp  inn  ib   vsg  arm  pwr  gw_servo
.ends gw_amp
"""


class Opened(unittest.TestCase):

    def test_extracted_driver_side_moves(self):
        text = loops.opened(EXTRACTED, "gw_core", [("bp", "xo1"), ("lp", "xo2")])
        lines = text.splitlines()
        self.assertEqual(lines[0].split(), [".subckt", "gw_core_open", "vdd", "vss", "in", "bp", "lp",
                                            "bp_drive", "lp_drive"])
        moved = {line.split()[0]: line.split() for line in lines[1:-1]}
        self.assertEqual(moved["X1"][1], "bp_drive")
        self.assertEqual(moved["X2"][1], "bp_drive")
        self.assertEqual(moved["Cw1"][1], "bp_drive")
        self.assertEqual(moved["X5"][1], "lp_drive")
        for load in ("X3", "X4", "Cw2"):
            self.assertEqual(moved[load][1], "bp")
        self.assertEqual(moved["Cw3"][1:3], ["bp", "lp"])

    def test_schematic_instance_moves(self):
        text = loops.opened(SCHEMATIC, "gw_amp", [("out", "xotra")])
        moved = {line.split()[0]: line.split() for line in text.splitlines()[1:-1]}
        self.assertEqual(moved["xotra"][5], "out_drive")
        self.assertEqual(moved["xotra"][-2:], ["cw=12.9u", "ibr=1"])
        self.assertEqual(moved["xnet"][3], "out")
        self.assertEqual(moved["xsrv"][3], "out")

    def test_missing_driver_or_cell_fails(self):
        with self.assertRaises(loops.SimulationError):
            loops.opened(EXTRACTED, "gw_core", [("bp", "xo3")])
        with self.assertRaises(loops.SimulationError):
            loops.opened(EXTRACTED, "gw_amp", [("out", "xotra")])
        with self.assertRaises(loops.SimulationError):
            loops.opened(EXTRACTED.replace(".ends gw_core\n", ""), "gw_core", [("bp", "xo1")])


class Readers(unittest.TestCase):

    def test_sweep_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sweep.txt"
            path.write_text("1e3 0.5 -0.25\n1e4 0.1 0.2\n")
            frequency, value = loops.read_complex(path)
            np.testing.assert_allclose(frequency, [1e3, 1e4])
            np.testing.assert_allclose(value, [0.5 - 0.25j, 0.1 + 0.2j])
            path.write_text("1e3 0.5\n1e4 0.1\n")
            with self.assertRaises(loops.SimulationError):
                loops.read_complex(path)
            path.write_text("garbled\n")
            with self.assertRaises(loops.SimulationError):
                loops.read_complex(path)
            with self.assertRaises(loops.SimulationError):
                loops.read_complex(Path(folder) / "missing.txt")

    def test_bandwidth(self):
        response = 2 / (1 + 1j * FREQUENCY / 320e3)
        self.assertAlmostEqual(loops.bandwidth(FREQUENCY, response) / 320e3, 1, delta=0.002)
        with self.assertRaises(loops.SimulationError):
            loops.bandwidth(FREQUENCY, np.full(FREQUENCY.shape, 2, dtype=complex))


if __name__ == "__main__":
    unittest.main()
