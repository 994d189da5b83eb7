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
REACQUIRE_CLOCKS = 32            # arm held low on re-acquisition, the sequencer's REARM_CLOCKS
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


# ==============================================================================
# Time-domain channel
# ==============================================================================

@dataclass
class Stimulus:
    """Tone and interferer at the source, noise referred to the source.
    Amplitudes and phases may be arrays with one entry per trial."""

    tone_v: object
    tone_hz: float
    interferer_v: object = 0.0
    interferer_hz: float = 0.0
    noise_vrms: float = 0.0
    phase: object = 0.0
    interferer_phase: object = 0.0


def bandpass_coefficients(f0, q, gain, sample_hz):
    """Bilinear biquad with prewarped f0: b/a of gain (w0/Q) s /(s^2 + (w0/Q) s + w0^2)."""
    w0 = 2 * math.pi * f0
    k = w0 / math.tan(w0 / (2 * sample_hz))
    a0 = k * k + k * w0 / q + w0 * w0
    b = np.array([gain * k * w0 / q, 0.0, -gain * k * w0 / q]) / a0
    a = np.array([1.0, (2 * w0 * w0 - 2 * k * k) / a0, (k * k - k * w0 / q + w0 * w0) / a0])
    return b, a


def per_trial(value, trials):
    values = np.broadcast_to(np.asarray(value, dtype=float), (trials,))
    if not np.all(np.isfinite(values)):
        raise ValueError("stimulus holds a value that is not finite")
    return values


def simulate(params, range_tag, code, stimulus, cycles=40, trials=1, seed=1,
             oversample=4, settle_s=None, counts=None):
    """Cycles of the range from enable to wake for each trial (nan where
    no wake within the given cycles).

    The tone is present from enable. The bias is taken as settled at 30 us,
    after which the sequencer waits 40 clocks and arms the detector. When
    counts is a dict, it receives each trial's det edges seen while armed
    ("edges") and its re-acquisitions ("reacquired").
    """
    for name in ("trip_vpp", "release_vpp", "droop_v"):
        if not math.isfinite(getattr(params, name)):
            raise ValueError(f"{name} is not set for {params.corner}")
    if not (math.isfinite(stimulus.noise_vrms) and stimulus.noise_vrms >= 0):
        raise ValueError(f"noise of {stimulus.noise_vrms} V rms")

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
    density = stimulus.noise_vrms / math.sqrt(math.pi * f0 / (2 * q))
    noise_sigma = density * math.sqrt(sample_hz / 2)

    # The detector bench reads its trip and release half a tone cycle of
    # droop after the trough, so that half cycle is taken out here, where
    # the droop is applied step by step.
    droop_per_step = params.droop_v * TARGETS["25k"] / sample_hz
    half_cycle_droop = params.droop_v * TARGETS["25k"] / target / 2
    trip = params.trip_vpp - half_cycle_droop
    release = params.release_vpp - half_cycle_droop

    settle = settle_s if settle_s is not None else 30e-6 + SETTLE_CLOCKS / CLOCK_HZ
    arm_step = int(math.ceil(settle * sample_hz / oversample)) * oversample
    low, high = WINDOWS[range_tag]

    # tone and interferer as sine and cosine parts per trial
    time = np.arange(steps) / sample_hz
    sources = []
    for amplitude, hertz, phase in ((stimulus.tone_v, stimulus.tone_hz, stimulus.phase),
                                    (stimulus.interferer_v, stimulus.interferer_hz,
                                     stimulus.interferer_phase)):
        amplitude = per_trial(amplitude, trials)
        phase = per_trial(phase, trials)
        if np.any(amplitude):
            angle = 2 * math.pi * hertz * time
            sources.append((np.sin(angle), np.cos(angle),
                            amplitude * np.cos(phase), amplitude * np.sin(phase)))

    # filter and detector state
    x1 = np.zeros(trials)
    x2 = np.zeros(trials)
    y1 = np.zeros(trials)
    y2 = np.zeros(trials)
    hold = np.zeros(trials)
    det = np.zeros(trials, dtype=bool)

    # sequencer state
    armed_from = np.full(trials, arm_step)
    det_sync = np.zeros((2, trials), dtype=bool)
    det_last = np.zeros(trials, dtype=bool)
    period = np.zeros(trials, dtype=int)
    high_clocks = np.zeros(trials, dtype=int)
    started = np.zeros(trials, dtype=bool)
    count = np.zeros(trials, dtype=int)
    wake_step = np.full(trials, -1)
    edges = np.zeros(trials, dtype=int)
    reacquired = np.zeros(trials, dtype=int)

    for step in range(steps):
        x0 = rng.normal(0.0, noise_sigma, trials) if noise_sigma else np.zeros(trials)
        for sine, cosine, in_phase, quadrature in sources:
            x0 = x0 + sine[step] * in_phase + cosine[step] * quadrature
        y0 = b[0] * x0 + b[1] * x1 + b[2] * x2 - a[1] * y1 - a[2] * y2
        x2, x1 = x1, x0
        y2, y1 = y1, y0

        # valley hold and comparator
        # The hold tracks bp while disarmed. Armed, it follows bp down and
        # droops up, and the comparator's threshold steps with det.
        armed = step >= armed_from
        hold = np.where(armed, np.minimum(hold + droop_per_step, y0), y0)
        threshold = np.where(det, release, trip)
        det = armed & ((y0 - hold) > threshold)

        if step % oversample:
            continue

        # sequencer clock edge
        rise = det_sync[1] & ~det_last
        running = armed & (wake_step < 0)
        in_window = (period >= low) & (period <= high)
        counted = running & rise & started & in_window
        count = np.where(counted, count + 1, np.where(running & rise, 0, count))
        count = np.where(running & ~rise & started & (period > high), 0, count)
        period = np.where(running & rise, 1, np.where(running, np.minimum(period + 1, 63), period))
        started = started | (running & rise)
        edges += running & rise

        newly = (count >= WAKE_PERIODS) & (wake_step < 0)
        wake_step = np.where(newly, step, wake_step)

        # re-acquisition
        # det high for longer than the window's longest period drops arm
        # for REACQUIRE_CLOCKS and restarts the count, so the hold tracks bp
        # again.
        high_clocks = np.where(running & det_sync[1], high_clocks + 1, 0)
        reacquire = high_clocks > high
        if np.any(reacquire):
            armed_from = np.where(reacquire, step + REACQUIRE_CLOCKS * oversample, armed_from)
            period = np.where(reacquire, 0, period)
            count = np.where(reacquire, 0, count)
            started = started & ~reacquire
            high_clocks = np.where(reacquire, 0, high_clocks)
            reacquired += reacquire

        det_last = det_sync[1].copy()
        det_sync[1] = det_sync[0]
        det_sync[0] = det

    if counts is not None:
        counts["edges"] = edges
        counts["reacquired"] = reacquired
    return np.where(wake_step >= 0, wake_step / sample_hz * target, np.nan)
