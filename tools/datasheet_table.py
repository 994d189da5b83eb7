# ------------------------------------------------------------------------------
# datasheet_table.py    datasheet's specification table from a sign-off run
# ------------------------------------------------------------------------------
"""Writes doc/datasheet_table.rst from the values.csv of a signoff run of the
channel and the rows of its configuration.

    python3 tools/datasheet_table.py build/signoff/gatwake/spec/values.csv COMMIT
"""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt_1p20V_27C", "ss_1p08V_m20C", "ff_1p32V_85C")
CONFIGS = ("signoff/gatwake.limits.toml", "signoff/gatwake.toml")
OUTPUT = Path("doc/datasheet_table.rst")

# where each bench's figure comes from
ORIGIN = {
    "model": "model against chain",
    "noise": ".noise estimate",
    "logic_bench": "RTL, Icarus",
    "logic_reset": "RTL, Icarus",
    "flow": "stock flow",
}
TRANSISTORS = "transistors, extracted core"


def rows():
    specs = []
    for config in CONFIGS:
        with open(config, "rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    return specs


def values(csv_path):
    table = {}
    with open(csv_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{csv_path} has no row, where and value columns")
        for record in reader:
            corner = record["where"].split()[0]
            value = float(record["value"])
            table.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    if not table:
        raise ValueError(f"{csv_path} holds no values")
    return table


def limit(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none"


def cell(found):
    if not found:
        return "not run"
    low, high = f"{min(found):.4g}", f"{max(found):.4g}"
    return low if low == high else f"{low} to {high}"


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    measured = values(argv[1])
    lines = [".. Written by tools/datasheet_table.py from the sign-off run of commit "
             f"{argv[2]}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 30 12 7 10 10 10 16", "",
             "   * - Row", "     - Limit", "     - Unit"]
    lines += [f"     - {corner.split('_')[0]}" for corner in CORNERS]
    lines.append("     - From")
    for spec in rows():
        name = spec["name"]
        about = spec.get("about", name)
        if spec.get("stretch"):
            about += " (stretch)"
        found = measured.get(name, {})
        bench = spec["figure"].split(".")[0]
        lines += [f"   * - {about}", f"     - {limit(spec)}", f"     - {spec.get('unit', '')}"]
        lines += [f"     - {cell(found.get(corner, []))}" for corner in CORNERS]
        lines.append(f"     - {ORIGIN.get(bench, TRANSISTORS)}")
    OUTPUT.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
