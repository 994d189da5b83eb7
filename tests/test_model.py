# ------------------------------------------------------------------------------
# test_model.py    tests of the channel model's measurement code
# ------------------------------------------------------------------------------
import json
import math
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import blocks  # noqa: E402
import gatwake_model as model  # noqa: E402
import sweeps  # noqa: E402

SAMPLE_HZ = 4e6


def parameters(g2, g4, c1=20e-12, c2=20e-12, q=9.0, gain=20.0, corner="tt_1p20V_27C"):
    return model.Parameters(
        corner=corner, source="test", g2=list(g2), g4=list(g4),
        c_bp={"25k": c1, "100k": c1 / 4}, c_lp={"25k": c2, "100k": c2 / 4},
        core_q={"25k": q, "100k": q}, core_gain={"25k": gain, "100k": gain},
        amp_gain={"25k": 1.5, "100k": 1.5}, trip_vpp=0.08, release_vpp=0.07, droop_v=0.002)


def tuned(frequencies, capacitance=20e-12):
    """Equal G2 and G4 per code giving the listed f0 with equal capacitors."""
    return [2 * math.pi * capacitance * frequency for frequency in frequencies]


# ==============================================================================
# Biquad f0, Q and gain
# ==============================================================================

class Biquad(unittest.TestCase):

    F0 = 25e3
    Q = 9.0
    GAIN = 30.0

    def check(self, b, a):
        f0, q, gain = sweeps.measure_bandpass(b, a, SAMPLE_HZ, self.F0)
        self.assertAlmostEqual(f0 / self.F0, 1, delta=0.002)
        self.assertAlmostEqual(q / self.Q, 1, delta=0.01)
        self.assertAlmostEqual(gain / self.GAIN, 1, delta=0.002)

    def test_known_biquad(self):
        self.check(*model.bandpass_coefficients(self.F0, self.Q, self.GAIN, SAMPLE_HZ))

    def test_factor_of_two_in_f0_is_caught(self):
        b, a = model.bandpass_coefficients(2 * self.F0, self.Q, self.GAIN, SAMPLE_HZ)
        with self.assertRaises(AssertionError):
            self.check(b, a)

    def test_factor_of_two_in_q_is_caught(self):
        b, a = model.bandpass_coefficients(self.F0, 2 * self.Q, self.GAIN, SAMPLE_HZ)
        with self.assertRaises(AssertionError):
            self.check(b, a)

    def test_swapped_sign_in_feedback_is_caught(self):
        b, a = model.bandpass_coefficients(self.F0, self.Q, self.GAIN, SAMPLE_HZ)
        a = a * np.array([1, -1, 1])
        with self.assertRaises((AssertionError, sweeps.SweepError)):
            self.check(b, a)

    def test_swapped_sign_of_numerator_is_caught(self):
        b, a = model.bandpass_coefficients(self.F0, self.Q, self.GAIN, SAMPLE_HZ)
        with self.assertRaises(AssertionError):
            self.check(-b, a)

    def test_unstable_biquad_raises(self):
        with self.assertRaises(sweeps.SweepError):
            sweeps.measure_bandpass(np.array([1.0, 0, -1.0]), np.array([1.0, -2.1, 1.2]),
                                    SAMPLE_HZ, self.F0)

    def test_f0_from_conductances_and_capacitors(self):
        # sqrt(1 uS * 4 uS / (10 pF * 40 pF)) = 1e5 rad/s
        params = parameters([1e-6] * 16, [4e-6] * 16, c1=10e-12, c2=40e-12)
        self.assertAlmostEqual(model.centre_frequency(params, 0, "25k"), 1e5 / (2 * math.pi),
                               delta=1e-6)
        params = parameters([2e-6] * 16, [4e-6] * 16, c1=10e-12, c2=40e-12)
        self.assertAlmostEqual(model.centre_frequency(params, 0, "25k") * 2 * math.pi,
                               1e5 * math.sqrt(2), delta=1e-3)

    def test_time_domain_gain_at_f0(self):
        # a long tone at f0 reaches the centre gain at bp; the detector
        # reads it through the trip, so a tone at 1.2 times the source
        # threshold wakes and one at 0.8 times does not
        params = parameters(tuned([25e3] * 16), tuned([25e3] * 16))
        threshold = sweeps.source_threshold(params, "25k")
        for factor, wakes in ((1.2, True), (0.8, False)):
            stimulus = model.Stimulus(tone_v=factor * threshold, tone_hz=25e3)
            cycles = model.simulate(params, "25k", 0, stimulus, cycles=60)
            self.assertEqual(bool(np.isfinite(cycles[0])), wakes, factor)


# ==============================================================================
# Worst-case and best picks
# ==============================================================================

class Picks(unittest.TestCase):

    def test_best_code_rising_with_code(self):
        frequencies = [20e3 + 1e3 * code for code in range(16)]
        params = parameters(tuned(frequencies), tuned(frequencies))
        self.assertEqual(model.best_code(params, "25k"), 5)

    def test_best_code_falling_with_code(self):
        frequencies = [35e3 - 1e3 * code for code in range(16)]
        params = parameters(tuned(frequencies), tuned(frequencies))
        self.assertEqual(model.best_code(params, "25k"), 10)

    def test_threshold_corners_both_orders(self):
        self.assertEqual(sweeps.threshold_corners({"ss": 1.0e-3, "ff": 1.5e-3, "tt": 1.3e-3}),
                         ("ff", "ss"))
        self.assertEqual(sweeps.threshold_corners({"ss": 1.5e-3, "ff": 1.0e-3, "tt": 1.3e-3}),
                         ("ss", "ff"))
        self.assertEqual(sweeps.threshold_corners({"tt": 1.3e-3, "ff": 1.0e-3, "ss": 1.5e-3}),
                         ("ss", "ff"))

    def test_threshold_corners_refuse_nan_and_empty(self):
        with self.assertRaises(sweeps.SweepError):
            sweeps.threshold_corners({"ss": float("nan"), "ff": 1.0e-3})
        with self.assertRaises(sweeps.SweepError):
            sweeps.threshold_corners({})

    def test_smallest_waking_both_orders(self):
        self.assertEqual(sweeps.smallest_waking([3.0, 1.0, 2.0], [True, False, True]), 2.0)
        self.assertEqual(sweeps.smallest_waking([1.0, 2.0, 3.0], [False, True, True]), 2.0)
        self.assertEqual(sweeps.smallest_waking([3.0, 2.0, 1.0], [True, True, False]), 2.0)
        self.assertIsNone(sweeps.smallest_waking([1.0, 2.0], [False, False]))

    def test_smallest_waking_refuses_unequal_lengths(self):
        with self.assertRaises(ValueError):
            sweeps.smallest_waking([1.0, 2.0], [True])

    def test_source_threshold_per_range(self):
        params = parameters([1e-6] * 16, [1e-6] * 16, gain=20.0)
        gain = 1.5 * 20.0
        self.assertAlmostEqual(sweeps.source_threshold(params, "25k"), (0.04 + 0.002) / gain)
        self.assertAlmostEqual(sweeps.source_threshold(params, "100k"), (0.04 + 0.0005) / gain)


# ==============================================================================
# Printout readers
# ==============================================================================

DETECT = """\
trip_25k_mvpp = 82.6579
release_25k_mvpp = 71.3344
droop_25k_mv = 1.6846
trip_100k_mvpp = 87.2810
release_100k_mvpp = 75.9530
droop_100k_mv = 0.4602
"""

PRINTOUT = """\
noise tt_1p20V_27C: gpk_25k=32.652, vin_25k_uv=128.18, gpk_100k=36.56, vin_100k_uv=225.38
row noise_25k, measured on the schematic: 128.179 uV (no limit) at tt_1p20V_27C
Not a sign-off. Schematic of gw_bias, gw_tune, gw_amp, gw_detect; runs in build/sweeps/noise/spec
"""


def parameter_text(**changes):
    params = parameters([1e-6] * 16, [4e-6] * 16)
    data = {"corner": params.corner, "source": "model", "g2": params.g2, "g4": params.g4,
            "c_bp": params.c_bp, "c_lp": params.c_lp, "core_q": params.core_q,
            "core_gain": params.core_gain, "amp_gain": params.amp_gain,
            "trip_vpp": float("nan"), "release_vpp": float("nan"), "droop_v": 0.0,
            "noise_vrms": {}}
    data.update(changes)
    return json.dumps(data)


class Readers(unittest.TestCase):

    def test_read_figures_missing(self):
        with self.assertRaises(blocks.SimulationError):
            blocks.read_figures("trip_25k_mvpp = 82.6\n", ["trip_25k_mvpp", "droop_25k_mv"])
        with self.assertRaises(blocks.SimulationError):
            blocks.read_figures("", ["vin_25k_uv"])

    def test_read_figures_garbled(self):
        for text in ("vin_25k_uv = 12a\n", "vin_25k_uv = nan\n", "vin_25k_uv = inf\n",
                     "vin_25k_uv = 1\nvin_25k_uv = 2\n", "vin_25k_uv =\n"):
            with self.assertRaises(blocks.SimulationError, msg=text):
                blocks.read_figures(text, ["vin_25k_uv"])

    def test_trim_deck_inlined(self):
        for range_tag in ("25k", "100k"):
            deck = (blocks.ROOT / f"benches/trim_{range_tag}.sp").read_text()
            text = blocks.inline_includes(deck)
            self.assertNotIn(".include benches/", text)
            self.assertIn("while searching gt 0", text)
            self.assertIn("xcore", text)

    def test_detect_figures(self):
        figures = sweeps.detect_figures(DETECT)
        self.assertAlmostEqual(figures["25k"]["trip"], 0.0826579)
        self.assertAlmostEqual(figures["100k"]["droop"], 0.0004602)

    def test_detect_figures_missing_or_garbled(self):
        for text in (DETECT.replace("droop_100k_mv = 0.4602\n", ""),
                     DETECT.replace("82.6579", "82,6579"),
                     DETECT.replace("71.3344", "91.3344"),
                     DETECT.replace("0.4602", "-0.4602")):
            with self.assertRaises((blocks.SimulationError, sweeps.SweepError), msg=text):
                sweeps.detect_figures(text)

    def test_noise_figures(self):
        text = "vin_25k_uv = 128.18\nvin_100k_uv = 225.38\n"
        self.assertAlmostEqual(sweeps.noise_figures(text)["100k"], 225.38e-6)
        for bad in ("vin_25k_uv = 128.18\n", "vin_25k_uv = 128.18\nvin_100k_uv = x\n",
                    "vin_25k_uv = 0\nvin_100k_uv = 225.38\n"):
            with self.assertRaises((blocks.SimulationError, sweeps.SweepError), msg=bad):
                sweeps.noise_figures(bad)

    def test_read_parameters(self):
        params = sweeps.read_parameters(parameter_text())
        self.assertEqual(params.core_q["25k"], 9.0)

    def test_read_parameters_missing_or_garbled(self):
        for text in ("", "{", "[]", parameter_text(g2=[1e-6] * 15),
                     parameter_text(core_q={"25k": 9.0}),
                     parameter_text(core_gain={"25k": float("nan"), "100k": 20.0}),
                     parameter_text(amp_gain={"25k": "1.5", "100k": 1.5}),
                     parameter_text(c_bp={"25k": -1e-12, "100k": 5e-12}),
                     parameter_text(corner=None)):
            with self.assertRaises(sweeps.SweepError, msg=text[:60]):
                sweeps.read_parameters(text)

    def test_read_printout(self):
        found = sweeps.read_printout(PRINTOUT, "noise", "tt_1p20V_27C")
        self.assertEqual(found["folder"], "build/sweeps/noise/spec")

    def test_read_printout_missing_or_garbled(self):
        for text, corner in (("", "tt_1p20V_27C"),
                             (PRINTOUT, "ss_1p08V_m20C"),
                             (PRINTOUT.replace("; runs in build/sweeps/noise/spec", ""), "tt_1p20V_27C"),
                             (PRINTOUT.split("\n", 1)[1], "tt_1p20V_27C")):
            with self.assertRaises(sweeps.SweepError):
                sweeps.read_printout(text, "noise", corner)

    def test_read_record_missing_or_garbled(self):
        folder = Path(tempfile.mkdtemp())
        with mock.patch.object(sweeps, "RECORD", folder / "blocks.json"):
            with self.assertRaises(sweeps.SweepError):
                sweeps.read_record()
            (folder / "blocks.json").write_text("{not json")
            with self.assertRaises(sweeps.SweepError):
                sweeps.read_record()
            (folder / "blocks.json").write_text(json.dumps({"commit": "0" * 40, "changed": False,
                                                            "runs": {}}))
            with self.assertRaises(sweeps.SweepError):
                sweeps.read_record()


# ==============================================================================
# Time-domain channel
# ==============================================================================

class Channel(unittest.TestCase):

    def setUp(self):
        self.params = parameters(tuned([100e3] * 16, 5e-12), tuned([100e3] * 16, 5e-12))

    def test_unset_trip_raises(self):
        for name in ("trip_vpp", "release_vpp"):
            params = parameters([1e-6] * 16, [1e-6] * 16)
            setattr(params, name, float("nan"))
            with self.assertRaises(ValueError):
                model.simulate(params, "100k", 0, model.Stimulus(tone_v=2e-3, tone_hz=100e3))

    def test_unfinite_stimulus_raises(self):
        with self.assertRaises(ValueError):
            model.simulate(self.params, "100k", 0,
                           model.Stimulus(tone_v=2e-3, tone_hz=100e3, noise_vrms=float("nan")))
        with self.assertRaises(ValueError):
            model.simulate(self.params, "100k", 0,
                           model.Stimulus(tone_v=np.array([2e-3, np.nan]), tone_hz=100e3), trials=2)

    def test_tone_wakes_and_silence_does_not(self):
        counts = {}
        cycles = model.simulate(self.params, "100k", 0,
                                model.Stimulus(tone_v=np.array([5e-3, 0.0]), tone_hz=100e3),
                                trials=2, counts=counts)
        self.assertTrue(np.isfinite(cycles[0]))
        self.assertLess(cycles[0], 40)
        self.assertTrue(np.isnan(cycles[1]))
        self.assertEqual(int(counts["edges"][1]), 0)
        self.assertEqual(int(counts["reacquired"][0]), 0)

    def test_long_det_high_reacquires(self):
        # a large tone far below the window holds det high for longer than
        # the 100 kHz range's longest period
        counts = {}
        model.simulate(self.params, "100k", 0,
                       model.Stimulus(tone_v=0.0, tone_hz=100e3, interferer_v=50e-3,
                                      interferer_hz=30e3),
                       cycles=60, counts=counts)
        self.assertGreater(int(counts["reacquired"][0]), 0)


if __name__ == "__main__":
    unittest.main()
