# ------------------------------------------------------------------------------
# gatwake_model.py    behavioural model of the wake-up tone channel
# ------------------------------------------------------------------------------
"""Channel model: preamplifier, Tow-Thomas bandpass, valley detector,
comparator and the sequencer's period count.

Every electrical figure comes in through Parameters, which model_bench.py and
sweeps.py fill from block simulations at one corner.
"""

import math
from dataclasses import dataclass, field

import numpy as np

CLOCK_HZ = 1e6
SETTLE_CLOCKS = 40
WAKE_PERIODS = 16
WINDOWS = {"25k": (30, 50), "100k": (8, 12)}
TARGETS = {"25k": 25e3, "100k": 100e3}


# ==============================================================================
# Parameters of one corner
# ==============================================================================

@dataclass
class Parameters:
    """Block figures at one corner. Conductances in S, capacitances in F,
    levels in V. Per-code lists are indexed by trim code, per-range figures
    by range ("25k" or "100k").

    G2 and G4 are the pairs' conductances at each code's tuning levels. The
    integrators' C + Cp are taken with the core's own input loading, and Q
    and the gains at the range's best code; every pair shares va and vb, so
    Q and the gains barely move with the code."""

    corner: str
    source: str                    # "model", "schematic" or "extracted"
    g2: list                       # lowpass integrator input pair, G = ga - gb
    g4: list                       # lowpass feedback pair
    c_bp: dict                     # bandpass integrator's C + Cp
    c_lp: dict                     # lowpass integrator's C + Cp
    core_q: dict                   # Q of the core block at the range's best code
    core_gain: dict                # centre gain of the core block, G1c/G3
    amp_gain: dict                 # preamplifier from the 50 kOhm source
    trip_vpp: float = float("nan")     # comparator trip, peak-to-peak at bp
    release_vpp: float = float("nan")
    droop_v: float = 0.0               # held valley droop per 25 kHz cycle
    noise_vrms: dict = field(default_factory=dict)  # source-referred, per range


# ==============================================================================
# Small-signal figures
# ==============================================================================

def centre_frequency(params, code, range_tag):
    """f0 = sqrt(G2 G4 / (C1 C2)) / (2 pi), each C with its OTRA's Cp."""
    c1, c2 = params.c_bp[range_tag], params.c_lp[range_tag]
    return math.sqrt(params.g2[code] * params.g4[code] / (c1 * c2)) / (2 * math.pi)


def quality_factor(params, range_tag):
    """Q = G/G3 raised by the OTRAs' excess phase, from the core block."""
    return params.core_q[range_tag]


def centre_gain(params, range_tag):
    """Gain from the source to bp at f0: preamplifier, then G1c/G3."""
    return params.amp_gain[range_tag] * params.core_gain[range_tag]


def best_code(params, range_tag):
    target = TARGETS[range_tag]
    codes = range(len(params.g2))
    return min(codes, key=lambda code: abs(centre_frequency(params, code, range_tag) - target))


def trip_at_source(params, range_tag):
    """Trip amplitude referred to the source, as a peak: half the
    peak-to-peak trip plus the droop, over the centre gain."""
    return (params.trip_vpp / 2 + params.droop_v) / centre_gain(params, range_tag)


# ==============================================================================
# Time-domain channel
# ==============================================================================

@dataclass
class Stimulus:
    """Tone and interferer at the source, noise referred to the source."""

    tone_v: float
    tone_hz: float
    interferer_v: float = 0.0
    interferer_hz: float = 0.0
    noise_vrms: float = 0.0
    phase: float = 0.0


def bandpass_coefficients(f0, q, gain, sample_hz):
    """Bilinear biquad with prewarped f0: b/a of gain (w0/Q) s /(s^2 + (w0/Q) s + w0^2)."""
    w0 = 2 * math.pi * f0
    k = w0 / math.tan(w0 / (2 * sample_hz))
    a0 = k * k + k * w0 / q + w0 * w0
    b = np.array([gain * k * w0 / q, 0.0, -gain * k * w0 / q]) / a0
    a = np.array([1.0, (2 * w0 * w0 - 2 * k * k) / a0, (k * k - k * w0 / q + w0 * w0) / a0])
    return b, a


def simulate(params, range_tag, code, stimulus, cycles=40, trials=1, seed=1,
             oversample=4, settle_s=None):
    """Cycles from enable to wake for each trial (nan where no wake).

    The tone is present from enable. The bias is taken as settled at 30 us,
    after which the sequencer waits 40 clocks and arms the detector.
    """
    rng = np.random.default_rng(seed)
    target = TARGETS[range_tag]
    f0 = centre_frequency(params, code, range_tag)
    q = quality_factor(params, range_tag)
    gain = centre_gain(params, range_tag)
    sample_hz = CLOCK_HZ * oversample
    steps = int(round(cycles / target * sample_hz))
    b, a = bandpass_coefficients(f0, q, gain, sample_hz)

    # noise white at the source, density from the in-band rms: the
    # bandpass's noise bandwidth normalised to its peak is pi f0 / (2 Q)
    density = stimulus.noise_vrms / math.sqrt(math.pi * f0 / (2 * q)) if stimulus.noise_vrms else 0.0
    noise_sigma = density * math.sqrt(sample_hz / 2)

    settle = settle_s if settle_s is not None else 30e-6 + SETTLE_CLOCKS / CLOCK_HZ
    low, high = WINDOWS[range_tag]
    release = params.release_vpp if math.isfinite(params.release_vpp) else params.trip_vpp
    droop_per_step = params.droop_v * TARGETS["25k"] / sample_hz

    x1 = np.zeros(trials)
    x2 = np.zeros(trials)
    y1 = np.zeros(trials)
    y2 = np.zeros(trials)
    hold = np.zeros(trials)
    det = np.zeros(trials, dtype=bool)
    det_clocked = np.zeros(trials, dtype=bool)
    period = np.zeros(trials, dtype=int)
    started = np.zeros(trials, dtype=bool)
    count = np.zeros(trials, dtype=int)
    wake_step = np.full(trials, -1)

    time = np.arange(steps) / sample_hz
    tone = stimulus.tone_v * np.sin(2 * math.pi * stimulus.tone_hz * time + stimulus.phase)
    if stimulus.interferer_v:
        tone = tone + stimulus.interferer_v * np.sin(2 * math.pi * stimulus.interferer_hz * time)
    arm_step = int(round(settle * sample_hz))

    for step in range(steps):
        x0 = tone[step] + (rng.normal(0.0, noise_sigma, trials) if noise_sigma else 0.0)
        y0 = b[0] * x0 + b[1] * x1 + b[2] * x2 - a[1] * y1 - a[2] * y2
        x2, x1 = x1, x0
        y2, y1 = y1, y0

        # valley hold: tracks bp while disarmed, then follows it down and
        # droops up; the comparator trips at trip_vpp above the valley and
        # releases at release_vpp, its threshold stepping with det
        if step < arm_step:
            hold = y0.copy()
            continue
        hold = np.minimum(hold + droop_per_step, y0)
        threshold = np.where(det, release, params.trip_vpp)
        det = (y0 - hold) > threshold

        if step % oversample:
            continue
        rise = det & ~det_clocked
        det_clocked = det
        in_window = (period >= low) & (period <= high)
        counted = rise & started & in_window
        count = np.where(counted, count + 1, np.where(rise, 0, count))
        period = np.where(rise, 1, np.minimum(period + 1, 63))
        started = started | rise
        count = np.where(started & (period > high), 0, count)
        newly = (count >= WAKE_PERIODS) & (wake_step < 0)
        wake_step = np.where(newly, step, wake_step)

    return np.where(wake_step >= 0, wake_step / sample_hz * target, np.nan)
