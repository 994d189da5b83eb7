# ------------------------------------------------------------------------------
# seq_netlist.py    synthesised sequencer as a SPICE subcircuit
# ------------------------------------------------------------------------------
"""Synthesises rtl/gw_seq.sv to the kit's standard cells with Yosys and writes
build/seq/gw_seq.spice, a subcircuit with the ports of the RTL followed by vdd
and vss.

The cells are written with the pin order of the kit's own SPICE subcircuits,
which differs from the Liberty order that Yosys's write_spice would use (the
flip-flops' clock and data pins, and the supplies, which Liberty does not
list). Every pin of every cell is checked against those subcircuits.

Run from the project root: python3 tools/seq_netlist.py [OUTPUT_FOLDER]
"""

import json
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "gw_seq.sv"
TOP = "gw_seq"
STDCELL = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell"
LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
SPICE = STDCELL / "spice" / "sg13g2_stdcell.spice"
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

# The cells that the stock flow keeps out of synthesis on this kit.
DONT_USE = ["sg13g2_lgcp_1", "sg13g2_sighold", "sg13g2_slgcp_1", "sg13g2_dfrbp_2"]


class NetlistError(Exception):
    pass


# ==============================================================================
# Synthesis
# ==============================================================================


def synthesise(pdk_root, folder):
    liberty = pdk_root / LIBERTY
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    script = "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {RTL} --top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty} {dont_use}",
        f"abc -liberty {liberty} {dont_use}",
        "opt_clean",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        f"tee -o {folder / 'stat.txt'} stat -liberty {liberty}",
        f"write_json {folder / 'gw_seq.json'}",
        f"write_verilog -noattr {folder / 'gw_seq.v'}",
    ])
    (folder / "synth.ys").write_text(script + "\n")
    log = folder / "yosys.log"
    status = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(folder / "synth.ys")],
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise NetlistError(f"Yosys stopped with status {status}, see {log}")
    return json.loads((folder / "gw_seq.json").read_text())


# ==============================================================================
# Kit subcircuits
# ==============================================================================


def kit_pins(path):
    """Pin order of every subcircuit in the kit's standard-cell netlist."""
    pins = {}
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()[1:]
        # continuation lines
        for follow in lines[index + 1:]:
            if not follow.startswith("+"):
                break
            words += follow[1:].split()
        pins[words[0]] = [word for word in words[1:] if "=" not in word]
    if not pins:
        raise NetlistError(f"no subcircuits in {path}")
    return pins


# ==============================================================================
# SPICE writer
# ==============================================================================


def net_names(module):
    """Name of every bit: the port or a public net where there is one."""
    names = {}
    for name, net in module["netnames"].items():
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, str):
                continue
            label = name if len(net["bits"]) == 1 else f"{name}_{index}"
            label = re.sub(r"[^A-Za-z0-9_]", "_", label).strip("_")
            public = not net.get("hide_name", 0)
            if public and (bit not in names or name in module["ports"]):
                names[bit] = label
    return names


def write_spice(design, pins, path):
    module = design["modules"][TOP]
    names = net_names(module)

    def net(bit):
        if isinstance(bit, str):
            raise NetlistError(f"constant {bit} left on a cell pin after tie-cell mapping")
        return names.get(bit, f"n{bit}")

    ports = []
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise NetlistError(f"port {name} is a vector")
        if names.get(port["bits"][0]) != name:
            raise NetlistError(f"port {name} shares its net with another port")
        ports.append(name)

    lines = []
    counts = Counter()
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            raise NetlistError(f"cell {kind} has no subcircuit in the kit's netlist")
        connections = cell["connections"]
        extra = set(connections) - set(pins[kind])
        if extra:
            raise NetlistError(f"{kind} pins {sorted(extra)} are not in its subcircuit")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections and len(connections[pin]) == 1:
                nodes.append(net(connections[pin][0]))
            else:
                raise NetlistError(f"pin {pin} of {kind} ({cell_name}) is not connected")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
        counts[kind] += 1

    text = [
        f"* {TOP} synthesised from {RTL.relative_to(ROOT)} to the kit's standard cells",
        f"* by tools/seq_netlist.py, {sum(counts.values())} cells",
        "",
        f".subckt {TOP} {' '.join(ports)} {' '.join(SUPPLIES.values())}",
        *lines,
        f".ends {TOP}",
    ]
    path.write_text("\n".join(text) + "\n")
    return counts


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "seq"
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("seq_netlist: PDK_ROOT is not set", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    try:
        design = synthesise(Path(pdk_root), folder.resolve())
        counts = write_spice(design, kit_pins(Path(pdk_root) / SPICE), folder / f"{TOP}.spice")
    except (NetlistError, OSError, KeyError, ValueError) as error:
        print(f"seq_netlist: {error}", file=sys.stderr)
        return 1
    flops = sum(count for kind, count in counts.items() if kind.startswith("sg13g2_df"))
    print(f"{folder / (TOP + '.spice')}: {sum(counts.values())} cells, {flops} flip-flops")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
