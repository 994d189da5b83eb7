# ------------------------------------------------------------------------------
# sweeps.py    wake, false-wake and rejection sweeps of the model
# ------------------------------------------------------------------------------
"""Block runs at tt, ss and ff through signoff feed the model, whose
time-domain channel is swept for wake, false wake and rejection."""

import argparse
import json
import math
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import gatwake_model as model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build/sweeps"
RECORD = BUILD / "blocks.json"
RESULTS = ROOT / "review/results/model"
DOC = ROOT / "doc"

CORNERS = ["tt_1p20V_27C", "ss_1p08V_m20C", "ff_1p32V_85C"]
RANGES = ["25k", "100k"]
PARALLEL_RUNS = 2

# (configuration, bench, printed figures, log inside the run folder)
BENCHES = {
    "model": ("signoff/gatwake.toml", [], "command.log"),
    "detect_block": ("review/review.toml",
                     [f"{figure}_{tag}" for tag in RANGES
                      for figure in ("trip", "release", "droop")],
                     "run.log"),
    "noise": ("signoff/gatwake.toml", [f"vin_{tag}_uv" for tag in RANGES], "run.log"),
}
DETECT_UNITS = {"trip": "mvpp", "release": "mvpp", "droop": "mv"}

# sweep settings
WAKE_AMPLITUDES_MV = np.round(np.arange(0.5, 5.0001, 0.25), 3)
WAKE_TRIALS = 2000
WAKE_CYCLES = 40
FALSE_WAKE_CYCLES = {"25k": 1000, "100k": 4000}
FALSE_WAKE_TRIALS = {1.0: 24000, 1.5: 2000, 2.0: 2000, 3.0: 2000, 4.0: 2000}
WORST_RATIO_TRIALS = 12000
POISSON_95 = -math.log(0.05)
REJECT_RATIOS = np.geomspace(0.3, 3.0, 37)
REJECT_AMPLITUDES_MV = np.geomspace(0.3, 100.0, 61)
REJECT_PHASES = 6
REJECT_CYCLES = 80
REJECT_SPEC_MV = 10.0


class SweepError(RuntimeError):
    pass


# ==============================================================================
# Block runs
# ==============================================================================

def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.strip()


def run_folder_name(bench, corner):
    return f"{bench}.{corner}"


def run_bench(bench, corner):
    """One signoff sim run into its own folder; its printout is kept beside
    it with the command on the first line."""
    config = BENCHES[bench][0]
    out = BUILD / run_folder_name(bench, corner)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
               "--out", str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    printout = result.stdout + result.stderr
    (BUILD / f"{run_folder_name(bench, corner)}.txt").write_text(" ".join(command) + "\n" + printout)
    if result.returncode != 0:
        raise SweepError(f"{' '.join(command)} exited {result.returncode}")
    read_printout(printout, bench, corner)
    return {"command": " ".join(command), "folder": str(out.relative_to(ROOT))}


def run_blocks():
    """Every bench at every corner, two at a time. The record names the
    commit and whether the worktree held changes."""
    BUILD.mkdir(parents=True, exist_ok=True)
    RECORD.unlink(missing_ok=True)
    commit = git("rev-parse", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no")
    started = time.time()
    jobs = [(bench, corner) for corner in CORNERS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {job: pool.submit(run_bench, *job) for job in jobs}
    failures = []
    runs = {}
    for (bench, corner), future in futures.items():
        try:
            runs[run_folder_name(bench, corner)] = future.result()
        except (SweepError, blocks.SimulationError, OSError) as error:
            failures.append(str(error))
    if failures:
        raise SweepError("block runs failed: " + "; ".join(failures))
    record = {"commit": commit, "changed": bool(changed), "seconds": round(time.time() - started),
              "runs": runs}
    RECORD.write_text(json.dumps(record, indent=1))
    return record


def read_record():
    try:
        record = json.loads(RECORD.read_text())
    except (OSError, ValueError) as error:
        raise SweepError(f"no block record in {RECORD}: {error}")
    for key in ("commit", "changed", "runs"):
        if key not in record:
            raise SweepError(f"block record lacks {key}")
    for bench in BENCHES:
        for corner in CORNERS:
            if run_folder_name(bench, corner) not in record["runs"]:
                raise SweepError(f"block record lacks {bench} at {corner}")
    return record


def describe_record(record):
    commit = record["commit"][:10]
    if record["changed"]:
        return f"uncommitted scratch run in worktree {ROOT.name} on commit {commit}"
    return f"commit {commit}"


# ==============================================================================
# Printouts
# ==============================================================================

def read_printout(text, bench, corner):
    """The run folder named by a signoff sim printout, which must hold the
    bench's figure line for the corner and end with the folder."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not any(line.startswith(f"{bench} {corner}: ") and "=" in line for line in lines):
        raise SweepError(f"printout holds no figures of {bench} at {corner}")
    views = [line for line in lines if "; runs in " in line]
    if len(views) != 1:
        raise SweepError(f"printout of {bench} at {corner} names no run folder")
    view, folder = views[0].rsplit("; runs in ", 1)
    return {"views": view.strip(), "folder": folder.strip()}


def run_log(folder, bench, corner):
    path = ROOT / folder / "spec" / bench / corner / BENCHES[bench][2]
    try:
        return path.read_text()
    except OSError as error:
        raise SweepError(f"no log of {bench} at {corner}: {error}")


def detect_figures(text):
    """Trip and release (V peak-to-peak at bp) and droop (V per tone cycle)
    per range from the detector bench's log."""
    names = [f"{figure}_{tag}_{DETECT_UNITS[figure]}" for tag in RANGES for figure in DETECT_UNITS]
    values = blocks.read_figures(text, names)
    figures = {}
    for tag in RANGES:
        trip = values[f"trip_{tag}_mvpp"] / 1e3
        release = values[f"release_{tag}_mvpp"] / 1e3
        droop = values[f"droop_{tag}_mv"] / 1e3
        if not 0 < release < trip:
            raise SweepError(f"detector {tag}: release {release} V against trip {trip} V")
        if droop < 0:
            raise SweepError(f"detector {tag}: droop {droop} V")
        figures[tag] = {"trip": trip, "release": release, "droop": droop}
    return figures


def noise_figures(text):
    """Source-referred rms in each range's passband, in V."""
    values = blocks.read_figures(text, [f"vin_{tag}_uv" for tag in RANGES])
    figures = {}
    for tag in RANGES:
        if values[f"vin_{tag}_uv"] <= 0:
            raise SweepError(f"noise {tag}: {values[f'vin_{tag}_uv']} uV")
        figures[tag] = values[f"vin_{tag}_uv"] * 1e-6
    return figures


def read_parameters(text):
    """Parameters from the model bench's parameters.json; every figure must
    be there and be a positive finite number."""
    try:
        data = json.loads(text)
    except ValueError as error:
        raise SweepError(f"parameters are not JSON: {error}")
    if not isinstance(data, dict):
        raise SweepError("parameters are not a JSON object")
    for key in ("g2", "g4"):
        values = data.get(key)
        if not isinstance(values, list) or len(values) != len(blocks.CODES):
            raise SweepError(f"parameters: {key} does not hold {len(blocks.CODES)} codes")
        check_positive(key, values)
    for key in ("c_bp", "c_lp", "core_q", "core_gain", "amp_gain"):
        values = data.get(key)
        if not isinstance(values, dict) or sorted(values) != sorted(RANGES):
            raise SweepError(f"parameters: {key} does not hold both ranges")
        check_positive(key, values.values())
    for key in ("corner", "source"):
        if not isinstance(data.get(key), str):
            raise SweepError(f"parameters: no {key}")
    fields = {name: data[name] for name in
              ("corner", "source", "g2", "g4", "c_bp", "c_lp", "core_q", "core_gain", "amp_gain")}
    return model.Parameters(**fields)


def check_positive(key, values):
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise SweepError(f"parameters: {key} holds {value!r}")


def corner_figures(record, corner):
    """Model parameters, detector and noise figures of one corner."""
    runs = {bench: record["runs"][run_folder_name(bench, corner)]["folder"] for bench in BENCHES}
    path = ROOT / runs["model"] / "spec/model" / corner / "parameters.json"
    try:
        params = read_parameters(path.read_text())
    except OSError as error:
        raise SweepError(f"no parameters at {corner}: {error}")
    if params.corner != corner:
        raise SweepError(f"parameters of {params.corner} in the run of {corner}")
    views = {}
    for bench in BENCHES:
        printout = (BUILD / f"{run_folder_name(bench, corner)}.txt").read_text()
        views[bench] = read_printout(printout.split("\n", 1)[1], bench, corner)["views"]
    return {"params": params,
            "detect": detect_figures(run_log(runs["detect_block"], "detect_block", corner)),
            "noise": noise_figures(run_log(runs["noise"], "noise", corner)),
            "views": views}


def range_parameters(figures, range_tag):
    """The corner's parameters with the range's detector and noise figures.
    Parameters holds the droop per 25 kHz cycle."""
    params = figures["params"]
    detect = figures["detect"][range_tag]
    cycles_per_25k = model.TARGETS[range_tag] / model.TARGETS["25k"]
    return model.Parameters(
        corner=params.corner, source=params.source, g2=params.g2, g4=params.g4,
        c_bp=params.c_bp, c_lp=params.c_lp, core_q=params.core_q,
        core_gain=params.core_gain, amp_gain=params.amp_gain,
        trip_vpp=detect["trip"], release_vpp=detect["release"],
        droop_v=detect["droop"] * cycles_per_25k,
        noise_vrms={range_tag: figures["noise"][range_tag]})


# ==============================================================================
# Picks and measurements
# ==============================================================================

def source_threshold(params, range_tag):
    """Trip referred to the source as a peak: half the trip plus one tone
    cycle of droop, over the centre gain. Parameters holds the droop per
    25 kHz cycle, which is four cycles of the 100 kHz range."""
    droop = params.droop_v * model.TARGETS["25k"] / model.TARGETS[range_tag]
    return (params.trip_vpp / 2 + droop) / model.centre_gain(params, range_tag)


def threshold_corners(thresholds):
    """(highest, lowest) corner of a {corner: threshold} map."""
    if not thresholds:
        raise SweepError("no thresholds to pick from")
    for corner, value in thresholds.items():
        if not math.isfinite(value):
            raise SweepError(f"threshold at {corner} is {value}")
    highest = max(thresholds, key=lambda corner: thresholds[corner])
    lowest = min(thresholds, key=lambda corner: thresholds[corner])
    return highest, lowest


def smallest_waking(amplitudes, woke):
    """Smallest amplitude whose trial woke, None when none did."""
    waking = [amplitude for amplitude, flag in zip(amplitudes, woke, strict=True) if flag]
    return min(waking) if waking else None


def measure_bandpass(b, a, sample_hz, f_centre, points=20001):
    """f0, Q and peak gain of a digital biquad from its response between a
    quarter and four times f_centre: f0 = sqrt(flo fhi), Q = f0/(fhi - flo).
    The gain takes the sign of the response's real part at the peak."""
    if np.any(np.abs(np.roots(a)) >= 1):
        raise SweepError("biquad is unstable")
    hertz = np.geomspace(f_centre / 4, f_centre * 4, points)
    z = np.exp(-2j * np.pi * hertz / sample_hz)
    complex_response = np.polyval(b[::-1], z) / np.polyval(a[::-1], z)
    response = np.abs(complex_response)
    peak = int(np.argmax(response))
    if peak in (0, points - 1):
        raise SweepError("no peak inside the measured band")
    edge = response[peak] / math.sqrt(2)
    below = np.nonzero(response[:peak] < edge)[0]
    above = np.nonzero(response[peak:] < edge)[0]
    if not below.size or not above.size:
        raise SweepError("a -3 dB edge lies outside the measured band")
    low_index = below[-1]
    high_index = peak + above[0]
    low = np.interp(edge, response[low_index:low_index + 2], hertz[low_index:low_index + 2])
    high = np.interp(edge, response[high_index - 1:high_index + 1][::-1],
                     hertz[high_index - 1:high_index + 1][::-1])
    f0 = math.sqrt(low * high)
    return f0, f0 / (high - low), float(math.copysign(response[peak], complex_response[peak].real))


def wilson(successes, trials, z=1.96):
    """95% interval of a binomial probability."""
    p = successes / trials
    centre = (p + z * z / (2 * trials)) / (1 + z * z / trials)
    half = z * math.sqrt(p * (1 - p) / trials + z * z / (4 * trials * trials)) / (1 + z * z / trials)
    return max(0.0, centre - half), min(1.0, centre + half)


# ==============================================================================
# Result files
# ==============================================================================

def header(command, record, corners, figures):
    sweep = {"commit": git("rev-parse", "HEAD"),
             "changed": bool(git("status", "--porcelain", "--untracked-files=no"))}
    lines = [command,
             "",
             f"Sweep code of {describe_record(sweep)}.",
             "Figures from the channel model (model/gatwake_model.py, simulate), not from",
             "a transistor-level simulation. Model parameters, trip, release, droop and",
             f"noise come from the block runs of {describe_record(record)}:"]
    for corner in corners:
        for bench in BENCHES:
            run = record["runs"][run_folder_name(bench, corner)]
            lines.append(f"  {run['command']}")
            lines.append(f"    {figures[corner]['views'][bench]}")
        lines.append(f"    model parameters: {figures[corner]['params'].source}")
    lines.append("")
    return lines


def corner_table(figures):
    """Threshold referred to the source, (trip/2 + droop)/centre gain, at
    every corner and range."""
    lines = ["Threshold at the source per corner (trip/2 plus one cycle of droop over the",
             "model's centre gain at the best code):",
             "",
             f"{'range':<6} {'corner':<15} {'code':>4} {'f0 Hz':>8} {'Q':>6} {'gain':>6} "
             f"{'trip mVpp':>9} {'droop mV':>8} {'noise uV':>8} {'trip mV':>7} {'trip/noise':>10}"]
    thresholds = {tag: {} for tag in RANGES}
    for tag in RANGES:
        for corner in CORNERS:
            params = range_parameters(figures[corner], tag)
            code = model.best_code(params, tag)
            droop = params.droop_v * model.TARGETS["25k"] / model.TARGETS[tag]
            trip = source_threshold(params, tag)
            thresholds[tag][corner] = trip
            lines.append(f"{tag:<6} {corner:<15} {code:>4} "
                         f"{model.centre_frequency(params, code, tag):>8.0f} "
                         f"{model.quality_factor(params, tag):>6.2f} "
                         f"{model.centre_gain(params, tag):>6.2f} {params.trip_vpp * 1e3:>9.2f} "
                         f"{droop * 1e3:>8.3f} {params.noise_vrms[tag] * 1e6:>8.1f} "
                         f"{trip * 1e3:>7.3f} {trip / params.noise_vrms[tag]:>10.2f}")
    picks = {tag: threshold_corners(thresholds[tag]) for tag in RANGES}
    ratios = {tag: {corner: thresholds[tag][corner] / figures[corner]["noise"][tag] for corner in CORNERS}
              for tag in RANGES}
    worst = {tag: threshold_corners(ratios[tag])[1] for tag in RANGES}
    lines.append("")
    for tag in RANGES:
        highest, lowest = picks[tag]
        lines.append(f"{tag} range: highest threshold at {highest} "
                     f"({thresholds[tag][highest] * 1e3:.3f} mV), lowest at {lowest} "
                     f"({thresholds[tag][lowest] * 1e3:.3f} mV), lowest threshold over noise at "
                     f"{worst[tag]} ({ratios[tag][worst[tag]]:.2f})")
    lines.append("")
    return lines, picks, thresholds, worst


def filter_check(params, tag, code, oversample=4):
    """The time-domain biquad measured against the parameters it was built from."""
    sample_hz = model.CLOCK_HZ * oversample
    f0 = model.centre_frequency(params, code, tag)
    q = model.quality_factor(params, tag)
    gain = model.centre_gain(params, tag)
    b, a = model.bandpass_coefficients(f0, q, gain, sample_hz)
    measured = measure_bandpass(b, a, sample_hz, f0)
    return (f"  {tag} at {params.corner}, code {code}: biquad f0 {measured[0]:.0f} Hz, "
            f"Q {measured[1]:.3f}, gain {measured[2]:.2f} against {f0:.0f} Hz, {q:.3f}, {gain:.2f}")


def write_result(name, lines):
    RESULTS.mkdir(parents=True, exist_ok=True)
    path = RESULTS / f"{name}.txt"
    path.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {path.relative_to(ROOT)}")


def figure_axes(rows=1, columns=2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    figure, axes = plt.subplots(rows, columns, figsize=(6.4, 4.0), dpi=100)
    return plt, figure, axes


def save_figure(plt, figure, name):
    DOC.mkdir(exist_ok=True)
    path = DOC / f"model_{name}.png"
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


# ==============================================================================
# Wake probability against tone amplitude
# ==============================================================================

def sweep_wake(record, figures, command):
    table, picks, thresholds, _ = corner_table(figures)
    lines = header(command, record, CORNERS, figures) + table
    lines += ["Wake within 40 cycles of enable against the tone's amplitude at the source,",
              f"tone at the range's nominal frequency, {WAKE_TRIALS} trials a point with random",
              "phase and white noise at the source (seeded). The noise density is the noise",
              "bench's passband rms over sqrt(pi f0/(2 Q)), the noise bandwidth of the",
              "bandpass normalised to its peak. 2000 trials give a 95% interval of at most",
              "+-2.2% on each probability.",
              "",
              "Biquads as measured from their own response:"]
    curves = {}
    latency = {}
    for tag in RANGES:
        for corner in picks[tag]:
            params = range_parameters(figures[corner], tag)
            code = model.best_code(params, tag)
            lines.append(filter_check(params, tag, code))
            rng = np.random.default_rng(11)
            amplitudes = np.repeat(WAKE_AMPLITUDES_MV * 1e-3, WAKE_TRIALS)
            stimulus = model.Stimulus(tone_v=amplitudes, tone_hz=model.TARGETS[tag],
                                      phase=rng.uniform(0, 2 * math.pi, amplitudes.size),
                                      noise_vrms=params.noise_vrms[tag])
            cycles = model.simulate(params, tag, code, stimulus, cycles=WAKE_CYCLES,
                                    trials=amplitudes.size, seed=12)
            woke = np.isfinite(cycles).reshape(len(WAKE_AMPLITUDES_MV), WAKE_TRIALS)
            curves[(tag, corner)] = woke.sum(axis=1)
            quiet = model.simulate(params, tag, code,
                                   model.Stimulus(tone_v=2e-3, tone_hz=model.TARGETS[tag]),
                                   cycles=WAKE_CYCLES)
            latency[(tag, corner)] = float(quiet[0])
    lines.append("")

    lines.append("Wake probability within 40 cycles (95% interval):")
    lines.append("")
    columns = [(tag, corner) for tag in RANGES for corner in picks[tag]]
    lines.append(f"{'mV':>5}  " + "  ".join(f"{tag + ' ' + corner:<24}" for tag, corner in columns))
    for index, amplitude in enumerate(WAKE_AMPLITUDES_MV):
        cells = []
        for key in columns:
            hits = int(curves[key][index])
            low, high = wilson(hits, WAKE_TRIALS)
            cells.append(f"{hits / WAKE_TRIALS:5.3f} ({low:5.3f}..{high:5.3f})  ")
        lines.append((f"{amplitude:>5.2f}  " + "  ".join(cells)).rstrip())
    lines.append("")

    lines.append("At 2 mV:")
    two = int(np.argmin(np.abs(WAKE_AMPLITUDES_MV - 2.0)))
    for tag, corner in columns:
        role = "highest" if corner == picks[tag][0] else "lowest"
        hits = int(curves[(tag, corner)][two])
        low, high = wilson(hits, WAKE_TRIALS)
        lines.append(f"  {tag} at {corner} ({role} threshold, {thresholds[tag][corner] * 1e3:.3f} mV): "
                     f"P(wake) = {hits / WAKE_TRIALS:.4f} (95% {low:.4f}..{high:.4f}), "
                     f"{WAKE_TRIALS - hits} misses of {WAKE_TRIALS}; latency without noise "
                     f"{latency[(tag, corner)]:.2f} cycles")
    write_result("wake_probability", lines)

    plt, figure, axes = figure_axes()
    for axis, tag in zip(axes, RANGES):
        for corner in picks[tag]:
            role = "highest" if corner == picks[tag][0] else "lowest"
            axis.plot(WAKE_AMPLITUDES_MV, curves[(tag, corner)] / WAKE_TRIALS, marker=".",
                      label=f"{corner} ({role}, {thresholds[tag][corner] * 1e3:.2f} mV)")
        axis.axvline(2.0, color="grey", linewidth=0.6, linestyle=":")
        axis.set_title(f"{tag} range, wake within 40 cycles (model)")
        axis.set_xlabel("tone amplitude at the source (mV)")
        axis.set_ylabel("probability")
        axis.set_ylim(-0.02, 1.02)
        axis.grid(True, linewidth=0.3)
        axis.legend(loc="lower right")
    save_figure(plt, figure, "wake_probability")


# ==============================================================================
# False wakes with noise alone
# ==============================================================================

def analytic_rates(params, tag, code, noise_vrms):
    """Edges per second and an upper estimate of wakes per second from a
    Rayleigh envelope: the comparator fires in a cycle whose envelope
    exceeds half the trip at bp, and a wake takes 17 edges."""
    f0 = model.centre_frequency(params, code, tag)
    level = params.trip_vpp / 2 / model.centre_gain(params, tag)
    edges = f0 * math.exp(-level ** 2 / (2 * noise_vrms ** 2))
    return edges, edges / (model.WAKE_PERIODS + 1)


def sweep_false_wake(record, figures, command):
    table, picks, thresholds, worst = corner_table(figures)
    lines = header(command, record, CORNERS, figures) + table
    lines += ["False wakes with noise alone, at the lowest threshold of each range, as wakes",
              "per hour of enabled time. Trials run side by side from enable, each for a",
              "fixed number of cycles; a trial that wakes stops adding time. The bench's",
              "noise (factor 1) and the same noise times 1.5, 2, 3 and 4 are run. Where",
              "another corner has a lower threshold over its own noise, its bench's noise",
              f"is run there too ({WORST_RATIO_TRIALS} trials).",
              "",
              "simulated: counts from the model, with the 95% upper bound (3.0 over the",
              "time) where no wake occurred.",
              "analytic: edge rate f0 exp(-a^2/(2 sigma^2)) with a half the trip over the",
              "centre gain and sigma the source-referred passband rms; a wake takes 17",
              "edges in a row, so the wake estimate is that rate over 17. It overstates",
              "wakes where edges are sparse, and the edge rate itself is low by up to a",
              "factor of 2.5 at high noise against the model, whose held valley keeps",
              "deeper troughs than the envelope's own.",
              ""]
    rows = {}
    for tag in RANGES:
        cases = [(picks[tag][1], factor, trials) for factor, trials in FALSE_WAKE_TRIALS.items()]
        if worst[tag] != picks[tag][1]:
            cases.append((worst[tag], 1.0, WORST_RATIO_TRIALS))
        cycles = FALSE_WAKE_CYCLES[tag]
        span = cycles / model.TARGETS[tag]
        for corner, factor, trials in cases:
            params = range_parameters(figures[corner], tag)
            code = model.best_code(params, tag)
            noise = params.noise_vrms[tag] * factor
            counts = {}
            started = time.time()
            result = model.simulate(params, tag, code,
                                    model.Stimulus(tone_v=0.0, tone_hz=model.TARGETS[tag],
                                                   noise_vrms=noise),
                                    cycles=cycles, trials=trials, seed=21 + int(10 * factor), counts=counts)
            woke = np.isfinite(result)
            exposure_s = float(np.sum(np.where(woke, result / model.TARGETS[tag], span)))
            hours = exposure_s / 3600
            edges_analytic, wakes_analytic = analytic_rates(params, tag, code, noise)
            rows[(tag, corner, factor)] = {
                "corner": corner, "noise": noise, "hours": hours, "wakes": int(woke.sum()),
                "edges": int(counts["edges"].sum()), "reacquired": int(counts["reacquired"].sum()),
                "bound": POISSON_95 / hours, "edges_analytic": edges_analytic * 3600,
                "wakes_analytic": wakes_analytic * 3600, "seconds": time.time() - started,
                "trip": thresholds[tag][corner]}

    lines.append(f"{'range':<6} {'corner':<15} {'noise uV':>8} {'time h':>7} {'wakes':>5} "
                 f"{'wakes/h':>10} {'edges':>7} {'edges/h':>10} {'analytic edges/h':>16} "
                 f"{'analytic wakes/h':>16} {'reacquired':>10}")
    for (tag, corner, factor), row in rows.items():
        rate = (f"{row['wakes'] / row['hours']:10.3g}" if row["wakes"]
                else f"{'<' + format(row['bound'], '.3g'):>10}")
        lines.append(f"{tag:<6} {row['corner']:<15} {row['noise'] * 1e6:>8.1f} {row['hours']:>7.4f} "
                     f"{row['wakes']:>5} {rate} {row['edges']:>7} "
                     f"{row['edges'] / row['hours']:>10.3g} {row['edges_analytic']:>16.3g} "
                     f"{row['wakes_analytic']:>16.3g} {row['reacquired']:>10}")
    lines.append("")
    for (tag, corner, factor), row in rows.items():
        if factor != 1.0:
            continue
        simulated = (f"{row['wakes']} wakes in {row['hours']:.4f} h, {row['wakes'] / row['hours']:.3g} per hour"
                     if row["wakes"] else
                     f"no wake in {row['hours']:.4f} h, under {row['bound']:.3g} per hour (95%)")
        lines.append(f"{tag} at {row['corner']} with the bench's noise ({row['noise'] * 1e6:.1f} uV against "
                     f"a threshold of {row['trip'] * 1e3:.3f} mV): simulated {simulated}; analytic "
                     f"estimate {row['wakes_analytic']:.3g} per hour.")
    write_result("false_wake", lines)

    plt, figure, axes = figure_axes()
    for axis, tag in zip(axes, RANGES):
        selected = [row for (key_tag, corner, factor), row in rows.items()
                    if key_tag == tag and corner == picks[tag][1]]
        noise = [row["noise"] * 1e6 for row in selected]
        fine = np.linspace(min(noise), max(noise), 60)
        params = range_parameters(figures[selected[0]["corner"]], tag)
        code = model.best_code(params, tag)
        axis.semilogy(fine, [analytic_rates(params, tag, code, value * 1e-6)[0] * 3600 for value in fine],
                      color="C0", linewidth=0.8, label="edges/h, analytic")
        axis.semilogy(fine, [analytic_rates(params, tag, code, value * 1e-6)[1] * 3600 for value in fine],
                      color="C1", linewidth=0.8, label="wakes/h, analytic (edges/17)")
        edges = [row["edges"] / row["hours"] for row in selected]
        axis.semilogy([n for n, e in zip(noise, edges) if e > 0], [e for e in edges if e > 0],
                      "o", color="C0", label="edges/h, model")
        for value, row in zip(noise, selected):
            if row["wakes"]:
                axis.semilogy(value, row["wakes"] / row["hours"], "s", color="C1")
            else:
                axis.semilogy(value, row["bound"], "v", color="C1")
        axis.semilogy([], [], "s", color="C1", label="wakes/h, model")
        axis.semilogy([], [], "v", color="C1", label="no wake: 95% bound")
        axis.axvline(noise[0], color="grey", linewidth=0.6, linestyle=":")
        axis.set_ylim(1e-3, 1e9)
        axis.set_title(f"{tag} range at {selected[0]['corner']} (model)")
        axis.set_xlabel("source-referred passband noise (uV rms)")
        axis.set_ylabel("per hour enabled")
        axis.grid(True, linewidth=0.3)
        axis.legend(loc="lower right", fontsize=6)
    save_figure(plt, figure, "false_wake")


# ==============================================================================
# Rejection against the interferer's frequency
# ==============================================================================

def sweep_reject(record, figures, command):
    table, picks, thresholds, _ = corner_table(figures)
    lines = header(command, record, CORNERS, figures) + table
    lines += ["Smallest interferer amplitude at the source that wakes the channel within",
              f"{REJECT_CYCLES} cycles of enable, interferer alone from enable, no noise, at the",
              "lowest threshold of each range. Amplitudes on a grid of 61 from 0.3 to 100 mV",
              f"(10% steps), {REJECT_PHASES} starting phases each; the smallest amplitude that woke at",
              "any phase is given. The model is linear and does not clip, so amplitudes that",
              "drive bp past its swing are not meaningful. The linear estimate is the",
              "threshold over the bandpass's response relative to f0.",
              ""]
    curves = {}
    for tag in RANGES:
        corner = picks[tag][1]
        params = range_parameters(figures[corner], tag)
        code = model.best_code(params, tag)
        f0 = model.centre_frequency(params, code, tag)
        q = model.quality_factor(params, tag)
        amplitudes = np.repeat(REJECT_AMPLITUDES_MV * 1e-3, REJECT_PHASES)
        phases = np.tile(np.arange(REJECT_PHASES) * 2 * math.pi / REJECT_PHASES, len(REJECT_AMPLITUDES_MV))
        rows = []
        for ratio in REJECT_RATIOS:
            hertz = ratio * model.TARGETS[tag]
            stimulus = model.Stimulus(tone_v=0.0, tone_hz=model.TARGETS[tag], interferer_v=amplitudes,
                                      interferer_hz=hertz, interferer_phase=phases)
            result = model.simulate(params, tag, code, stimulus, cycles=REJECT_CYCLES,
                                    trials=amplitudes.size)
            smallest = smallest_waking(amplitudes, np.isfinite(result))
            relative = 1 / math.sqrt(1 + q * q * (hertz / f0 - f0 / hertz) ** 2)
            rows.append((ratio, hertz, smallest, thresholds[tag][corner] / relative))
        curves[tag] = (corner, rows)
        lines.append(f"{tag} range at {corner} (code {code}, f0 {f0:.0f} Hz, Q {q:.2f}, "
                     f"threshold {thresholds[tag][corner] * 1e3:.3f} mV):")
        lines.append(f"  {'f/f0':>6} {'Hz':>8} {'wakes from mV':>14} {'linear mV':>10}")
        for ratio, hertz, smallest, linear in rows:
            found = f"{smallest * 1e3:14.3f}" if smallest is not None else f"{'none to 100':>14}"
            lines.append(f"  {ratio:>6.3f} {hertz:>8.0f} {found} {linear * 1e3:>10.2f}")
        ratio, hertz, smallest, linear = rows[-1]
        verdict = ("no wake up to 100 mV" if smallest is None else
                   f"wakes from {smallest * 1e3:.2f} mV")
        margin = "holds" if smallest is None or smallest > REJECT_SPEC_MV * 1e-3 else "fails"
        lines.append(f"  At 3 f0 ({hertz:.0f} Hz): {verdict}; the 10 mV rejection {margin} in the model.")
        lines.append(f"  The bandpass alone keeps 10 mV at 3 f0 at {REJECT_SPEC_MV * 1e-3 / linear * thresholds[tag][corner] * 1e3:.2f} mV "
                     f"equivalent at f0, against the threshold of {thresholds[tag][corner] * 1e3:.3f} mV.")
        lines.append("")
    write_result("rejection", lines)

    plt, figure, axes = figure_axes()
    for axis, tag in zip(axes, RANGES):
        corner, rows = curves[tag]
        ratios = [row[0] for row in rows]
        axis.loglog(ratios, [row[3] * 1e3 for row in rows], color="grey", linewidth=0.8,
                    label="linear estimate")
        found = [(row[0], row[2] * 1e3) for row in rows if row[2] is not None]
        if found:
            axis.loglog(*zip(*found), "o", markersize=3, color="C0", label="smallest that wakes")
        missing = [row[0] for row in rows if row[2] is None]
        if missing:
            axis.loglog(missing, [100] * len(missing), "^", markersize=3, color="C3",
                        label="no wake to 100 mV")
        axis.loglog([3.0], [REJECT_SPEC_MV], "x", color="k", markersize=6, label="10 mV at 3 f0")
        axis.set_ylim(0.3, 200)
        axis.set_xticks([0.3, 0.5, 1, 2, 3], labels=["0.3", "0.5", "1", "2", "3"])
        axis.minorticks_off()
        axis.set_title(f"{tag} range at {corner} (model)")
        axis.set_xlabel("interferer frequency / nominal f0")
        axis.set_ylabel("interferer amplitude at the source (mV)")
        axis.grid(True, linewidth=0.3)
        axis.legend(loc="lower left", fontsize=6)
    save_figure(plt, figure, "rejection")


# ==============================================================================
# Command line
# ==============================================================================

SWEEPS = {"wake": (sweep_wake, "wake_probability"),
          "false-wake": (sweep_false_wake, "false_wake"),
          "reject": (sweep_reject, "rejection")}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["blocks", "all", *SWEEPS])
    parser.add_argument("--reuse", action="store_true")
    arguments = parser.parse_args()
    command = "python3 model/sweeps.py " + " ".join(sys.argv[1:])
    names = list(SWEEPS) if arguments.what == "all" else [arguments.what] if arguments.what in SWEEPS else []

    try:
        record = read_record() if arguments.reuse else run_blocks()
        print(f"block runs: {describe_record(record)}")
        figures = {corner: corner_figures(record, corner) for corner in CORNERS}
    except (SweepError, blocks.SimulationError, OSError) as error:
        for name in names:
            write_result(SWEEPS[name][1], [command, "", f"failed in the block runs: {error}"])
        print(f"sweeps: {error}", file=sys.stderr)
        return 1

    status = 0
    for name in names:
        function, result = SWEEPS[name]
        started = time.time()
        try:
            function(record, figures, command)
        except (SweepError, ValueError, OSError) as error:
            write_result(result, [command, "", f"failed: {error}"])
            print(f"sweeps {name}: {error}", file=sys.stderr)
            status = 1
        print(f"{name}: {time.time() - started:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
