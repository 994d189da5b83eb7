# ------------------------------------------------------------------------------
# test_layout_rules.py    tests of the LU.b and wide-metal spacing counts
# ------------------------------------------------------------------------------
import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
import xml.etree.ElementTree as ElementTree
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "layout_rules.py"
FALLBACK_PYTHON = "/opt/eda/bin/python"
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]

# wide line, narrow line, minimum space, parallel run (um)
SPACE_CASES = {
    "Metal1":    (1.0, 0.2, 0.22,  5.0),
    "Metal2":    (1.0, 0.2, 0.24,  5.0),
    "Metal3":    (1.0, 0.2, 0.24,  5.0),
    "Metal4":    (1.0, 0.2, 0.24,  5.0),
    "Metal5":    (1.0, 0.2, 0.24,  5.0),
    "TopMetal2": (6.0, 2.0, 5.00, 60.0),
}

# Runs under the Python that has klayout.db, which need not be this one.
DRAW = """
import json, sys
import klayout.db as db
drawing = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
for name, shapes in drawing["cells"].items():
    cell = layout.create_cell(name)
    for layer, datatype, *corners in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*corners))
layout.write(drawing["path"])
"""


# ==============================================================================
# Interpreter, kit layers and shapes
# ==============================================================================

def klayout_python():
    for candidate in (sys.executable, os.environ.get("PYTHON_EXE"), FALLBACK_PYTHON):
        if candidate and shutil.which(candidate):
            probe = subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True)
            if probe.returncode == 0:
                return candidate
    return None


def kit_numbers():
    table = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    numbers = {}
    for entry in ElementTree.parse(table).getroot().iter("properties"):
        name = entry.findtext("name") or ""
        if name.endswith((".drawing", ".block")) and name not in numbers:
            layer, datatype = (entry.findtext("source") or "").split("@")[0].split("/")
            numbers[name] = (int(layer), int(datatype))
    return numbers


def box(layer, x1, y1, x2, y2):
    name = layer if "." in layer else f"{layer}.drawing"
    return (name, x1, y1, x2, y2)


def n_active(x, y, size=2.0):
    return [box("Activ", x, y, x + size, y + size)]


def tie(x, y, size=2.0):
    return [box("Activ", x, y, x + size, y + size), box("pSD", x, y, x + size, y + size)]


def lines(layer, wide, narrow, gap, run, y=0.0):
    return [box(layer, 0.0, y, wide, y + run),
            box(layer, wide + gap, y, wide + gap + narrow, y + run)]


def spaced_lines(factor):
    shapes = []
    for layer, (wide, narrow, space, run) in SPACE_CASES.items():
        shapes += lines(layer, wide, narrow, space * factor, run)
    return shapes


# ==============================================================================
# Tests
# ==============================================================================

class LayoutRules(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.python = klayout_python()
        try:
            cls.numbers = kit_numbers()
        except (OSError, ElementTree.ParseError, ValueError):
            cls.numbers = None

    def setUp(self):
        if self.python is None:
            self.fail(f"no Python with klayout.db (tried python3, $PYTHON_EXE, {FALLBACK_PYTHON})")
        if self.numbers is None:
            self.fail("cannot read the kit layer table under $PDK_ROOT")
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def draw(self, shapes, cells=None, name="case.gds"):
        cells = cells or {"top": shapes}
        drawing = {
            "path": str(self.folder / name),
            "cells": {cell: [[*self.numbers[layer], *corners] for layer, *corners in cell_shapes]
                      for cell, cell_shapes in cells.items()},
        }
        subprocess.run([self.python, "-c", DRAW], input=json.dumps(drawing), text=True, check=True)
        return drawing["path"]

    def run_script(self, path, *options, environment=None):
        return subprocess.run([self.python, str(SCRIPT), str(path), *options],
                              capture_output=True, text=True, env=environment)

    def measure(self, shapes):
        result = self.run_script(self.draw(shapes))
        self.assertEqual(result.returncode, 0, result.stderr)
        counts = {}
        for line in result.stdout.splitlines():
            name, _, value = line.partition(" = ")
            counts[name] = int(value)
        return counts

    def lu_b_violations(self, shapes):
        return self.measure(shapes)["lu_b_violations"]

    def wide_violations(self, shapes):
        return self.measure(shapes)["wide_space_violations"]

    def assert_fails(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("layout rules:", result.stderr)
        self.assertNotIn(" = ", result.stdout)

    # clean layout
    def test_clean_layout(self):
        counts = self.measure(n_active(0, 0) + tie(10, 0) + spaced_lines(2.0))
        expected = {"lu_b_n_active_regions": 1, "lu_b_substrate_ties": 1, "lu_b_violations": 0}
        expected.update({f"wide_space_violations_{metal}": 0 for metal in METALS})
        expected["wide_space_violations"] = 0
        self.assertEqual(counts, expected)

    # LU.b
    # Distances run from the far side of each N+ box, because every part of
    # it must lie within reach of a tie.
    def test_tie_at_19_um(self):
        self.assertEqual(self.lu_b_violations(n_active(0, 0) + tie(19, 0)), 0)

    def test_tie_at_21_um(self):
        self.assertEqual(self.lu_b_violations(n_active(0, 0) + tie(21, 0)), 1)

    def test_diagonal_tie(self):
        self.assertEqual(self.lu_b_violations(n_active(0, 0) + tie(13.4, 13.4)), 0)
        self.assertEqual(self.lu_b_violations(n_active(0, 0) + tie(15, 15)), 1)

    def test_far_part_of_long_n_active(self):
        counts = self.measure([box("Activ", 0, 0, 40, 2)] + tie(-3, 0))
        self.assertEqual((counts["lu_b_n_active_regions"], counts["lu_b_violations"]), (1, 1))

    def test_every_n_active_without_tie(self):
        self.assertEqual(self.lu_b_violations(n_active(0, 0) + n_active(50, 0)), 2)

    def test_n_active_in_nwell_is_exempt(self):
        counts = self.measure(n_active(0, 0) + [box("NWell", -1, -1, 3, 3)])
        self.assertEqual((counts["lu_b_n_active_regions"], counts["lu_b_violations"]), (0, 0))

    def test_blocked_active_is_not_n_active(self):
        counts = self.measure(n_active(0, 0) + [box("nSD.block", -1, -1, 3, 3)])
        self.assertEqual((counts["lu_b_n_active_regions"], counts["lu_b_violations"]), (0, 0))

    def test_p_active_in_nwell_is_no_tie(self):
        counts = self.measure(n_active(0, 0) + tie(5, 0) + [box("NWell", 4, -1, 8, 3)])
        self.assertEqual((counts["lu_b_substrate_ties"], counts["lu_b_violations"]), (0, 1))

    # wide-metal spacing
    def test_space_at_half_the_limit(self):
        counts = self.measure(spaced_lines(0.5))
        for metal in METALS:
            self.assertEqual(counts[f"wide_space_violations_{metal}"], 1, metal)
        self.assertEqual(counts["wide_space_violations"], 6)

    def test_space_at_twice_the_limit(self):
        self.assertEqual(self.wide_violations(spaced_lines(2.0)), 0)

    def test_parallel_run_of_1_um(self):
        self.assertEqual(self.wide_violations(lines("Metal1", 1.0, 0.2, 0.2, 1.0)), 0)
        self.assertEqual(self.wide_violations(lines("Metal1", 1.0, 0.2, 0.2, 1.1)), 1)

    def test_line_at_the_width_limit(self):
        self.assertEqual(self.wide_violations(lines("Metal1", 0.30, 0.2, 0.2, 5.0)), 0)
        self.assertEqual(self.wide_violations(lines("Metal1", 0.31, 0.2, 0.2, 5.0)), 1)

    def test_wide_and_long_lines(self):
        self.assertEqual(self.wide_violations(lines("Metal3", 11.0, 11.0, 0.4, 11.0)), 1)
        self.assertEqual(self.wide_violations(lines("Metal3", 11.0, 11.0, 0.4, 9.0)), 0)

    def test_topmetal2_run_of_40_um(self):
        self.assertEqual(self.wide_violations(lines("TopMetal2", 6.0, 2.0, 2.5, 40.0)), 0)

    def test_gap_between_two_wide_lines_counts_once(self):
        self.assertEqual(self.measure(lines("Metal2", 1.0, 1.0, 0.1, 5.0))["wide_space_violations_metal2"], 1)

    def test_narrow_line_between_two_wide_lines(self):
        shapes = [box("Metal1", 0, 0, 1, 5), box("Metal1", 1.1, 0, 1.3, 5), box("Metal1", 1.4, 0, 2.4, 5)]
        self.assertEqual(self.wide_violations(shapes), 2)

    def test_branch_of_a_wide_line(self):
        shapes = [box("Metal1", 0, 0, 2, 10), box("Metal1", 2, 4, 6, 4.2)]
        self.assertEqual(self.wide_violations(shapes), 0)

    # cells
    def test_named_cell(self):
        path = self.draw(None, cells={"clean": n_active(0, 0) + tie(10, 0), "bad": n_active(0, 0)})
        self.assert_fails(self.run_script(path))
        result = self.run_script(path, "--cell", "bad")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("lu_b_violations = 1", result.stdout)

    def test_missing_cell_fails(self):
        self.assert_fails(self.run_script(self.draw(n_active(0, 0)), "--cell", "absent"))

    # inputs that cannot be measured
    def test_missing_file_fails(self):
        self.assert_fails(self.run_script(self.folder / "absent.gds"))

    def test_garbled_file_fails(self):
        path = self.folder / "garbled.gds"
        path.write_bytes(bytes(range(256)) * 8)
        self.assert_fails(self.run_script(path))

    def test_garbled_records_fail(self):
        path = self.folder / "records.gds"
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 200)
        self.assert_fails(self.run_script(path))

    def test_truncated_file_fails(self):
        path = Path(self.draw(spaced_lines(2.0)))
        path.write_bytes(path.read_bytes()[:200])
        self.assert_fails(self.run_script(path))

    def test_no_checked_shapes_fails(self):
        self.assert_fails(self.run_script(self.draw([box("Cont", 0, 0, 1, 1)])))

    def test_missing_kit_fails(self):
        environment = dict(os.environ, PDK_ROOT=str(self.folder / "nokit"))
        self.assert_fails(self.run_script(self.draw(n_active(0, 0)), environment=environment))


if __name__ == "__main__":
    unittest.main()
