# ------------------------------------------------------------------------------
# blocks.py    block simulations that feed the channel model
# ------------------------------------------------------------------------------
"""Writes and runs the model's block decks through the kit header and the
cell netlist that signoff hands a command bench, and reads their printouts."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODES = range(16)
SWING = 0.01
DC_PATH_OHM = 1e6
DC_PATH_HENRY = 1e3

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
INSTANCE = re.compile(r"^x(\w+)\s+(.*?)\s+(gw_mosc\d*)\s+w=(\S+)\s+l=(\S+)", re.IGNORECASE)
BANK_DEVICE = re.compile(r"^x(sw|tie)1\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_nmos\s.*)$", re.IGNORECASE)
CAPACITOR = re.compile(r"^xc([12])([fs])\w*\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


# ==============================================================================
# Printouts
# ==============================================================================

def read_figures(text, names):
    """Values printed as 'name = number'. Every name must be there once and
    parse as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SimulationError(f"{match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{match.group(1)} is not a number: {match.group(2)}")
            if not math.isfinite(value):
                raise SimulationError(f"{match.group(1)} is not finite: {match.group(2)}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("not printed: " + ", ".join(missing))
    return found


def run_deck(folder, name, body, header, netlist):
    """Runs one deck with the kit header and the cells, returns its output."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(f"model block run {name}\n.include {header}\n.include {netlist}\n\n{body}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE | re.IGNORECASE):
        raise SimulationError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return log


def command_environment(bench):
    """(header, netlist, folder) that signoff hands a command bench, or None
    after saying which is missing."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        print(f"{bench}: {missing} is not set", file=sys.stderr)
        return None


def core_origin(netlist):
    """Whether the core in the netlist is its extraction or its schematic."""
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("* gw_core, extracted"):
            return "extracted"
    return "schematic"


# ==============================================================================
# Sizes read from the netlists
# ==============================================================================

def pair_sizes(cell_file):
    """MOS-C pairs of a cell: name -> [(chain, w, l)], parallel units
    (xg4a, xg4b) under one name."""
    pairs = {}
    for line in Path(cell_file).read_text().splitlines():
        match = INSTANCE.match(line.strip())
        if match:
            name = re.sub(r"(\d)[a-z]$", r"\1", match.group(1).lower())
            pairs.setdefault(name, []).append((match.group(3), match.group(4), match.group(5)))
    return pairs


def bank_sizes(cell_file):
    """Capacitor units of the first integrator, fixed and switched (w, l),
    and the model and sizes of its range switch and of the idle bank's tie."""
    bank = {"f": [], "s": []}
    for line in Path(cell_file).read_text().splitlines():
        match = CAPACITOR.match(line.strip())
        if match and match.group(1) == "1":
            bank[match.group(2)].append((match.group(3), match.group(4)))
        match = BANK_DEVICE.match(line.strip())
        if match:
            bank["switch" if match.group(1).lower() == "sw" else "tie"] = match.group(2)
    if not bank["f"] or not bank["s"] or "switch" not in bank or "tie" not in bank:
        raise SimulationError(f"no capacitor bank, range switch or tie found in {cell_file}")
    return bank


def wiring(netlist):
    """Wire capacitors of an extracted gw_core, (node, node, farad); none
    for a schematic core."""
    capacitors = []
    inside = False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == "gw_core"
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "Cc" and len(fields) >= 4:
            try:
                capacitors.append((fields[1], fields[2], float(fields[3])))
            except ValueError:
                raise SimulationError(f"unread capacitor in the extracted core: {line}")
    return capacitors


# Core nets as seen from each integrator stage: its output o, inputs i and
# n, the drain d of the pair that feeds it; supplies and held levels are AC
# ground, and the switched bank joins n on the 25 kHz range only. The
# stage's own OTRA's inner nets (xo1_z in the extraction) reach the same
# nets inside the stage's schematic OTRA.
STAGE_NETS = {
    "bp4": {"bp": "o", "n1": "n", "p1": "i", "lp": "d", "xnet_s1": "n"},
    "lp2": {"lp": "o", "n2": "n", "p2": "i", "bp": "d", "xnet_s2": "n"},
}
STAGE_OTRA = {"bp4": "xo1_", "lp2": "xo2_"}
GROUNDS = {"vss", "vdd", "vsg", "va", "vb", "vcg", "in", "pwr", "range", "ib_bp", "ib_lp"}


def stage_wiring(capacitors, stage, name, range_tag):
    """Wire capacitors of the extracted core that touch a stage's nets, on
    that stage's nodes. On the 100 kHz range the idle bank's node is a node
    of its own, s."""
    nets = dict(STAGE_NETS[stage])
    if range_tag != "25k":
        nets[f"xnet_s{1 if stage == 'bp4' else 2}"] = "s"
    lines = []
    for index, (first, second, farad) in enumerate(capacitors):
        ends = []
        for net in (first, second):
            if net in nets:
                ends.append(nets[net] if nets[net] == "d" else f"{nets[net]}{name}")
            elif net.startswith(STAGE_OTRA[stage]):
                ends.append(f"xo{name}.{net[len(STAGE_OTRA[stage]):]}")
            elif net in GROUNDS:
                ends.append("0")
        if len(ends) == 2 and ends != ["0", "0"] and ends[0] != ends[1]:
            lines.append(f"cw{name}_{index} {ends[0]} {ends[1]} {farad:g}")
    return lines


# ==============================================================================
# Decks
# ==============================================================================

CODE_BITS = """\
.param code = 8
.param b3   = {floor(code/8)}
.param b2   = {floor(code/4) - 2*floor(code/8)}
.param b1   = {floor(code/2) - 2*floor(code/4)}
.param b0   = {code - 2*floor(code/2)}
"""

BIAS_AND_TUNING = """\
* ==============================================================================
* Bias and tuning, powered
* ==============================================================================
vdd    vdd    0      {vdd}
vpwr   pwr    0      {vdd}
vc3    c3     0      {vdd*b3}
vc2    c2     0      {vdd*b2}
vc1    c1     0      {vdd*b1}
vc0    c0     0      {vdd*b0}
xbias  vdd 0 pwr vsg ready ib_tune ib_amp ib_bp ib_lp ib_det           gw_bias
xtune  vdd 0 pwr ib_tune c3 c2 c1 c0 vsg va vb vcg                     gw_tune
"""


def pairs_deck(pairs):
    """Each pair twice, its drain SWING above and below vsg, its two sources
    held at vsg through ammeters; op at every code."""
    # The netlist keeps only the chains that its cells use, so the file of
    # chains comes in whole; ngspice ignores a second copy of a chain.
    lines = [f".include {ROOT / 'cells/gw_mosc.spice'}\n", CODE_BITS, BIAS_AND_TUNING,
             "* ==============================================================================",
             "* MOS-C pairs across +-10 mV",
             "* ==============================================================================",
             "evg    vg     0      vsg    0      1"]
    names = []
    for name, units in pairs.items():
        for side, sign in (("p", ""), ("m", "-")):
            tag = f"{name}{side}"
            lines.append(f"vd{tag:<6} d{tag:<6} vg {sign}{SWING}")
            lines.append(f"va{tag:<6} a{tag:<6} vg 0")
            lines.append(f"vb{tag:<6} b{tag:<6} vg 0")
            for index, (chain, width, length) in enumerate(units):
                lines.append(f"x{tag}{index} d{tag} a{tag} b{tag} va vb 0 {chain} w={width} l={length}")
        names.append(name)
    control = [".control", "set num_threads=1"]
    for code in CODES:
        control += [f"alterparam code = {code}", "reset", "op"]
        control.append(f'echo "va_{code} = $&v(va)"')
        control.append(f'echo "vb_{code} = $&v(vb)"')
        for name in names:
            for side in ("p", "m"):
                tag = f"{name}{side}"
                control.append(f"let diff_{tag} = i(va{tag}) - i(vb{tag})")
                control.append(f"let sum_{tag} = i(va{tag}) + i(vb{tag})")
            control.append(f"let g_{name} = (diff_{name}p - diff_{name}m)/{2 * SWING}")
            control.append(f"let gc_{name} = (sum_{name}p - sum_{name}m)/{2 * SWING}")
            control.append(f'echo "g_{name}_{code} = $&g_{name}"')
            control.append(f'echo "gc_{name}_{code} = $&gc_{name}"')
    control += [".endc", ".end"]
    return "\n".join(lines) + "\n\n" + "\n".join(control) + "\n"


def integrator_deck(bank, pairs, code, frequencies, capacitors=()):
    """Each core OTRA of each range with its capacitor bank from out to inn
    and every pair that the core puts on its inputs and output. The pair
    that feeds the integrator in the core (G4 into the bandpass OTRA, G2
    into the lowpass one) is driven from a test source, the others' drains
    held at vsg, so 1/H = (s C + Gloss)/G gives C/G with the core's input
    loading included. 1 MOhm and 1 kH beside each bank hold the output near
    vsg at DC (G3 alone left the bandpass output 0.35 V high), and their
    admittance at the test frequency is taken out afterwards. With an
    extracted core, its wire capacitors between the stage's nets come too."""
    lines = [f".include {ROOT / 'cells/gw_mosc.spice'}\n", CODE_BITS.replace("code = 8", f"code = {code}"),
             BIAS_AND_TUNING,
             "* ==============================================================================",
             "* Integrators of each range, one per driven pair",
             "* ==============================================================================",
             "evg    vg     0      vsg    0      1",
             "vt     d      vg     dc 0 ac 1"]
    # (pair, drain, sp, sn): i is the OTRA's inp, n its inn, o its out,
    # d the test drive and vg the held signal ground
    stages = {"bp4": ("ib_bp", (("g4", "d", "n", "i"), ("g1", "vg", "i", "n"),
                                ("g3", "o", "n", "i"), ("g2", "o", "vg", "vg"))),
              "lp2": ("ib_lp", (("g2", "d", "i", "n"), ("g4", "o", "vg", "vg")))}
    for tag in frequencies:
        for stage, (bias, connections) in stages.items():
            name = f"{stage}_{tag}"
            lines.append(f"xo{name} vdd 0 i{name} n{name} o{name} {bias} vsg vcg pwr gw_otra")
            lines.append(f"rf{name} o{name} f{name} {DC_PATH_OHM:g}")
            lines.append(f"lf{name} f{name} n{name} {DC_PATH_HENRY:g}")
            # the idle bank follows the output through its weak tie to vsg
            bank_node = f"n{name}" if tag == "25k" else f"s{name}"
            for index, (width, length) in enumerate(bank["f"]):
                lines.append(f"xc{name}_f{index} o{name} n{name} cap_cmim w={width} l={length}")
            for index, (width, length) in enumerate(bank["s"]):
                lines.append(f"xc{name}_s{index} o{name} {bank_node} cap_cmim w={width} l={length}")
            if tag != "25k":
                lines.append(f"xsw{name} s{name} 0 n{name} 0 {bank['switch']}")
                lines.append(f"xtie{name} s{name} vdd vg 0 {bank['tie']}")
            lines += stage_wiring(capacitors, stage, name, tag)
            for pair, drain, plus, minus in connections:
                nodes = [node if node in ("vg", "d") else f"{node}{name}" for node in (drain, plus, minus)]
                for index, (chain, width, length) in enumerate(pairs[pair]):
                    lines.append(f"x{name}{pair}_{index} {' '.join(nodes)} va vb 0 {chain} "
                                 f"w={width} l={length}")
    control = [".control", "set num_threads=1", "op"]
    for tag, frequency in frequencies.items():
        control += [f"ac lin 1 {frequency} {frequency}",
                    f"let y4_im_{tag} = imag(1/v(obp4_{tag}))",
                    f"let y2_im_{tag} = imag(1/v(olp2_{tag}))"]
        for figure in ("y4_im", "y2_im"):
            control.append(f'echo "{figure}_{tag} = $&{figure}_{tag}"')
    control += [".endc", ".end"]
    return "\n".join(lines) + "\n\n" + "\n".join(control) + "\n"


CORE = """\
* ==============================================================================
* Core alone, its input driven at vsg
* ==============================================================================
vrng   range  0      {{vdd*{range_bit}}}
evg    vg     0      vsg    0      1
vin    in     vg     dc 0 ac 1
xcore  vdd 0 in bp lp range va vb ib_bp ib_lp vsg vcg pwr              gw_core
"""


def core_deck(code, range_tag, target):
    """Q and centre gain of the core block from its own AC response."""
    range_bit = 0 if range_tag == "25k" else 1
    lines = [CODE_BITS.replace("code = 8", f"code = {code}"), BIAS_AND_TUNING,
             CORE.format(range_bit=range_bit)]
    control = [".control", "set num_threads=1", "op",
               f"ac dec 400 {target / 4:g} {target * 4:g}",
               "let g = mag(v(bp))",
               "meas ac gain max g",
               "let edge = gain/sqrt(2)",
               "meas ac flo when g=edge rise=1",
               "meas ac fhi when g=edge fall=1",
               "let f0 = sqrt(flo*fhi)",
               "let q = f0/(fhi - flo)",
               f'echo "core_gain_{range_tag} = $&gain"',
               f'echo "core_q_{range_tag} = $&q"',
               f'echo "core_f0_{range_tag} = $&f0"',
               ".endc", ".end"]
    return "\n".join(lines) + "\n\n" + "\n".join(control) + "\n"


AMPLIFIER = """\
* ==============================================================================
* Preamplifier from the 50 kOhm source into the core's input pair
* ==============================================================================
* arm tied to pwr, so the DC servo runs in its slow mode, as after arm
evg    vg     0      vsg    0      1
vsrc   src    vg     dc 0 ac 1
rsrc   src    vin    50k
xamp   vdd 0 vin amp va vb ib_amp vsg vcg pwr pwr                      gw_amp
"""


def amplifier_deck(pairs, code, frequencies):
    """Preamplifier gain from the source at each range's frequency, its
    output loaded by the core's input pair into held inputs."""
    lines = [f".include {ROOT / 'cells/gw_mosc.spice'}\n", CODE_BITS.replace("code = 8", f"code = {code}"),
             BIAS_AND_TUNING, AMPLIFIER]
    for index, (chain, width, length) in enumerate(pairs["g1"]):
        lines.append(f"xload{index} amp vg vg va vb 0 {chain} w={width} l={length}")
    control = [".control", "set num_threads=1", "op"]
    for tag, frequency in frequencies.items():
        control += [f"ac lin 1 {frequency} {frequency}",
                    f"let amp_gain_{tag} = mag(v(amp))",
                    f'echo "amp_gain_{tag} = $&amp_gain_{tag}"']
    control += [".endc", ".end"]
    return "\n".join(lines) + "\n\n" + "\n".join(control) + "\n"


# ==============================================================================
# Runs
# ==============================================================================

def conductances(folder, header, netlist):
    """Per code: va, vb and every pair's G and ga + gb."""
    pairs = {f"core_{name}": units for name, units in pair_sizes(ROOT / "cells/gw_core.spice").items()}
    pairs.update({f"amp_{name}": units for name, units in pair_sizes(ROOT / "cells/gw_amp.spice").items()})
    for needed in ("core_g1", "core_g2", "core_g3", "core_g4", "amp_g1", "amp_g2"):
        if needed not in pairs:
            raise SimulationError(f"pair {needed} not found in the cell netlists")
    log = run_deck(folder, "pairs", pairs_deck(pairs), header, netlist)
    names = [f"{kind}_{name}_{code}" for code in CODES for name in pairs for kind in ("g", "gc")]
    names += [f"{level}_{code}" for code in CODES for level in ("va", "vb")]
    return read_figures(log, names)


def integrators(folder, header, netlist, code, range_tag, target, figures):
    """At one code: C + Cp of both integrators of the range with the core's
    input loading, the core block's own Q and centre gain, and the
    preamplifier's gain from the source."""
    bank = bank_sizes(ROOT / "cells/gw_core.spice")
    pairs = pair_sizes(ROOT / "cells/gw_core.spice")
    frequencies = {range_tag: target}
    deck = integrator_deck(bank, pairs, code, frequencies, wiring(netlist))
    log = run_deck(folder, f"integrator_{range_tag}_{code}", deck, header, netlist)
    ratios = read_figures(log, [f"{figure}_{range_tag}" for figure in ("y4_im", "y2_im")])
    log = run_deck(folder, f"core_{range_tag}_{code}", core_deck(code, range_tag, target), header, netlist)
    core = read_figures(log, [f"core_{figure}_{range_tag}" for figure in ("gain", "q", "f0")])
    log = run_deck(folder, f"amplifier_{range_tag}_{code}", amplifier_deck(pairs, code, frequencies),
                   header, netlist)
    gain = read_figures(log, [f"amp_gain_{range_tag}"])

    # the DC path's admittance is inductive at the test frequency
    omega = 2 * math.pi * target
    dc_path = (1 / complex(DC_PATH_OHM, omega * DC_PATH_HENRY)).imag
    return {
        "c_bp": abs(figures[f"g_core_g4_{code}"] * ratios[f"y4_im_{range_tag}"] - dc_path) / omega,
        "c_lp": abs(figures[f"g_core_g2_{code}"] * ratios[f"y2_im_{range_tag}"] - dc_path) / omega,
        "core_q": core[f"core_q_{range_tag}"],
        "core_gain": core[f"core_gain_{range_tag}"],
        "amp_gain": gain[f"amp_gain_{range_tag}"],
    }


def inline_includes(text):
    """The deck with its bench includes (benches/include/) written in place,
    since ngspice would look for them beside the run's own deck."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith("benches/"):
            lines.append(inline_includes((ROOT / fields[1]).read_text()))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def chain_search(folder, range_tag, header, netlist):
    """The transistor chain's own trim search (the trim deck of the range)."""
    deck = (ROOT / f"benches/trim_{range_tag}.sp").read_text()
    body = inline_includes(deck.split("\n", 1)[1])
    log = run_deck(folder, f"chain_{range_tag}", body, header, netlist)
    return read_figures(log, ["code", "f0_hz", "q", "gain_vv"])
