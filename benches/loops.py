# ------------------------------------------------------------------------------
# loops.py    loop gain of each OTRA in its feedback
# ------------------------------------------------------------------------------
"""Command bench `loops`: opens each OTRA's output inside the cells that
signoff hands over, so a drawn core is measured from its extraction, and
prints the phase and gain margin of every loop.

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402

SimulationError = blocks.SimulationError

# Each loop: the cell, the OTRA's output net, the OTRA (its instance in a
# schematic, the prefix of its nets in an extraction) and the range.
LOOPS = {
    "amp":      ("gw_amp", "out", "xotra", 0),
    "bp_25k":   ("gw_core", "bp", "xo1", 0),
    "lp_25k":   ("gw_core", "lp", "xo2", 0),
    "bp_100k":  ("gw_core", "bp", "xo1", 1),
    "lp_100k":  ("gw_core", "lp", "xo2", 1),
}
CHAIN_NET = {("gw_amp", "out"): "amp", ("gw_core", "bp"): "bp", ("gw_core", "lp"): "lp"}
SWEEP = "ac dec 40 1k 1g"


# ==============================================================================
# Opening an OTRA's output
# ==============================================================================

def subckt(text, name):
    """The header words and body lines of a subcircuit, continuation lines
    joined."""
    joined = re.sub(r"\n\+", " ", text)
    lines = joined.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            for end in range(index + 1, len(lines)):
                if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
                    return words, lines[index + 1:end]
            raise SimulationError(f"subcircuit {name} has no .ends")
    raise SimulationError(f"subcircuit {name} is not in the netlist")


def element_nets(line):
    """Slice bounds of the nets in an element line's words, or None for a
    line that is no element."""
    words = line.split()
    if not words or words[0][0].lower() not in "xcr":
        return None
    if words[0][0].lower() in "cr":
        return 1, 3
    end = next((index for index, word in enumerate(words) if "=" in word), len(words))
    return 1, end - 1


def opened(text, cell, outputs):
    """The cell as a subcircuit CELL_open with one extra port a loop, the
    driving side of each output: for each (output, driver) the OTRA's
    instance in a schematic, or in an extraction every element that joins
    output to one of the OTRA's own nets. Everything else stays on output,
    the load side."""
    header, body = subckt(text, cell)
    ports = [w for w in header[2:] if "=" not in w]
    defaults = [w for w in header[2:] if "=" in w]
    lines = [" ".join([header[0], f"{cell}_open"] + ports
                      + [f"{output}_drive" for output, _ in outputs] + defaults)]
    moved = {output: 0 for output, _ in outputs}
    for line in body:
        span = element_nets(line)
        if span is None:
            lines.append(line)
            continue
        words = line.split()
        first, last = span
        for output, driver in outputs:
            nets = words[first:last]
            own = words[0].lower() == driver or any(net.lower().startswith(driver + "_") for net in nets)
            if own and output in nets:
                words[first:last] = [f"{output}_drive" if net == output else net for net in nets]
                moved[output] += 1
        lines.append(" ".join(words))
    for output, driver in outputs:
        if moved[output] == 0:
            raise SimulationError(f"no element of {driver} drives {output} in {cell}")
    lines.append(f".ends {cell}_open")
    return "\n".join(lines) + "\n"


# ==============================================================================
# Margins
# ==============================================================================

def loop_gain(v_load, i_probe):
    """Loop gain from double injection: v_load with the series voltage
    probe driven, i_probe the probe's current with the shunt current probe
    driven."""
    return (i_probe - v_load) / (v_load - 1 - i_probe)


def margins(frequency, gain):
    """(phase margin in degrees, gain margin in dB, crossover in Hz). The
    crossover is the last fall of |T| through 1. The gain margin is read at
    the largest |T| beyond crossover whose phase lies below -180 degrees,
    or at the last point, a lower bound, where the phase never gets there."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size or not np.all(np.isfinite(gain)):
        raise SimulationError("loop gain is empty, uneven or not finite")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falls.size == 0:
        raise SimulationError("the loop gain never falls through 1")
    k = falls[-1]
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    crossover = math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))
    phase_margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])
    beyond = (frequency > crossover) & (phase < -180)
    worst = magnitude[beyond].max() if beyond.any() else magnitude[-1]
    return phase_margin, -20 * math.log10(worst), crossover


# ==============================================================================
# Decks
# ==============================================================================

def deck(opened_file, range_index, loops):
    """One range: the chain with every OTRA output opened behind a zero-volt
    probe and a zero-ampere probe, and two sweeps a loop. The 25 kHz range
    also sweeps the preamplifier's closed-loop response from vin."""
    probes = []
    control = [".control", "set num_threads=1", "set wr_singlescale",
               "optran 1 1 1 200n 2m 0", "alter vtone acmag=0"]
    for name, (cell, output, _, _) in loops.items():
        net = CHAIN_NET[(cell, output)]
        probes += [f"vp{name:<8} {net}_drive {net} dc 0 ac 0", f"ip{name:<8} 0 {net} dc 0 ac 0"]
        control += [f"alter vp{name} acmag=1", SWEEP, f"wrdata {name}_v.txt v({net})",
                    f"alter vp{name} acmag=0", f"alter ip{name} acmag=1", SWEEP,
                    f"wrdata {name}_i.txt i(vp{name})", f"alter ip{name} acmag=0"]
    if range_index == 0:
        control += ["alter vtone acmag=1", "ac dec 40 1k 10meg", "wrdata amp_response.txt v(amp)/v(vin)"]
    control += [".endc"]
    include = ROOT / "benches" / "include"
    return "\n".join([
        f".include {opened_file}",
        ".param code = 8",
        f".param rng  = {range_index}",
        f".include {include / 'pins.sp'}",
        "efe    fe     0      vcm    0      1",
        "rsrc   src    vin    50k",
        "vtone  src    fe     dc 0 ac 1",
        "xbias  vdd 0 pwr vcm ready ib_tune ib_amp ib_bp ib_lp ib_det gw_bias",
        "xtune  vdd 0 pwr ib_tune c3 c2 c1 c0 vcm va vb vcg gw_tune",
        "xamp   vdd 0 vin amp va vb ib_amp vcm vcg pwr arm amp_drive gw_amp_open",
        "xcore  vdd 0 amp bp lp range va vb ib_bp ib_lp vcm vcg pwr bp_drive lp_drive gw_core_open",
        "xdet   vdd 0 bp arm det ib_det gw_detect",
        *probes,
        ".option rshunt=1e12",
        *control,
        ".end", ""])


def bandwidth(frequency, response):
    """-3 dB frequency below the response's value at the first point."""
    magnitude = np.abs(np.asarray(response, dtype=complex))
    half = magnitude[0] / math.sqrt(2)
    falls = np.nonzero((magnitude[:-1] >= half) & (magnitude[1:] < half))[0]
    if falls.size == 0:
        raise SimulationError("the preamplifier's response never falls 3 dB")
    k = falls[0]
    share = (magnitude[k] - half) / (magnitude[k] - magnitude[k + 1])
    return math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))


def read_complex(path):
    """Frequency and one complex vector from a wrdata file: frequency, then
    real and imaginary parts."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"cannot read {path}: {error}")
    if data.shape[1] < 3 or data.shape[0] < 2:
        raise SimulationError(f"{path} holds no complex sweep")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def main():
    environment = blocks.command_environment("loops")
    if environment is None:
        return 2
    header, netlist, folder = environment

    try:
        text = Path(netlist).read_text()
        outputs = {}
        for cell, output, driver, _ in LOOPS.values():
            outputs.setdefault(cell, {})[output] = driver
        (folder / "opened.spice").write_text(
            "".join(opened(text, cell, list(pairs.items())) for cell, pairs in outputs.items()))
        for range_index in (0, 1):
            loops = {name: loop for name, loop in LOOPS.items() if loop[3] == range_index}
            blocks.run_deck(folder, f"loops_{range_index}", deck(folder / "opened.spice", range_index, loops),
                            header, netlist)
        results = {}
        for name in LOOPS:
            frequency, v_load = read_complex(folder / f"{name}_v.txt")
            frequency_i, i_probe = read_complex(folder / f"{name}_i.txt")
            if frequency.size != frequency_i.size or not np.allclose(frequency, frequency_i):
                raise SimulationError(f"the two sweeps of {name} differ in frequency")
            results[name] = margins(frequency, loop_gain(v_load, i_probe))
        frequency, response = read_complex(folder / "amp_response.txt")
        amp_bw = bandwidth(frequency, response)
    except (SimulationError, OSError) as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1

    print(f"loops opened at each OTRA output, core from its {blocks.core_origin(netlist)} netlist")
    for name, (phase_margin, gain_margin, crossover) in results.items():
        print(f"pm_{name}_deg = {phase_margin:.3f}")
        print(f"gm_{name}_db = {gain_margin:.3f}")
        print(f"fc_{name}_hz = {crossover:.6g}")
    print(f"amp_bw_hz = {amp_bw:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
