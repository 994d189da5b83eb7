#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_rules.py    latch-up and wide-metal spacing counts of a GDS
# ------------------------------------------------------------------------------
"""Counts LU.b and wide-metal spacing violations in one cell of a GDS file.

Rules and layer derivations follow SG13G2 Layout Rules, Rev. 0.4, sections
4.2, 5.16, 5.17, 5.25 and 7.2.2. GDS numbers come from the KLayout layer table
of the kit under $PDK_ROOT.
"""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

# ==============================================================================
# Rules
# ==============================================================================

TIE_DISTANCE = 20.0    # LU.b, um

# wider than, parallel run above, minimum space (um)
WIDE_SPACE_RULES = {
    "Metal1":    [(0.30,  1.0, 0.22), (10.0, 10.0, 0.60)],    # M1.e, M1.f
    "Metal2":    [(0.39,  1.0, 0.24), (10.0, 10.0, 0.60)],    # Mn.e, Mn.f
    "Metal3":    [(0.39,  1.0, 0.24), (10.0, 10.0, 0.60)],
    "Metal4":    [(0.39,  1.0, 0.24), (10.0, 10.0, 0.60)],
    "Metal5":    [(0.39,  1.0, 0.24), (10.0, 10.0, 0.60)],
    "TopMetal2": [(5.00, 50.0, 5.00)],                        # TM2.bR
}

FRONT_END_LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block",
                    "NWell.drawing", "PWell.drawing", "PWell.block"]
LAYERS = FRONT_END_LAYERS + [f"{metal}.drawing" for metal in WIDE_SPACE_RULES]

KIT_LAYER_TABLE = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


# ==============================================================================
# Kit layers and layout
# ==============================================================================

def kit_layers():
    """Maps each name in LAYERS to its (layer, datatype) in the kit."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set")
    table = Path(pdk_root) / KIT_LAYER_TABLE
    try:
        entries = ElementTree.parse(table).getroot().iter("properties")
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit layer table {table}: {error}")

    numbers = {}
    for entry in entries:
        name = entry.findtext("name")
        source = entry.findtext("source") or ""
        if name in LAYERS:
            try:
                layer, datatype = source.split("@")[0].split("/")
                numbers[name] = (int(layer), int(datatype))
            except ValueError:
                raise RuleError(f"{table} gives {name} as '{source}'")
    missing = [name for name in LAYERS if name not in numbers]
    if missing:
        raise RuleError(f"{table} lacks {', '.join(missing)}")
    return numbers


def load_cell(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no file {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise RuleError(f"{path} needs --cell, its top cells are: {names}")
    return layout, tops[0]


def read_regions(layout, cell, numbers):
    regions = {}
    for name, (layer, datatype) in numbers.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if all(region.is_empty() for region in regions.values()):
        raise RuleError(f"cell {cell.name} has no shapes on any checked layer")
    return regions


# ==============================================================================
# LU.b
# ==============================================================================

def disc(radius):
    # One vertex per degree keeps the inscribed polygon within 1 nm of the
    # circle at 20 um, and errs towards flagging.
    return db.Polygon([db.Point(round(radius * math.cos(math.radians(angle))),
                                round(radius * math.sin(math.radians(angle))))
                       for angle in range(360)])


def lu_b(regions, extent, dbu):
    """Returns (N+ regions, substrate ties, N+ parts beyond TIE_DISTANCE)."""
    activ = regions["Activ.drawing"]
    psd = regions["pSD.drawing"]
    pwell = (db.Region(extent) - regions["NWell.drawing"] - regions["PWell.block"]) \
        | regions["PWell.drawing"]

    n_active = (activ - psd - regions["nSD.block"]) & pwell
    ties = activ & psd & pwell
    reach = ties.minkowski_sum(disc(TIE_DISTANCE / dbu))
    far = n_active - reach
    return n_active.count(), ties.count(), far.count()


# ==============================================================================
# Wide-metal spacing
# ==============================================================================

def wide_space_count(metal, rules, dbu):
    # Shielding is off because a wide line's own metal edge shields it and
    # hides the gap between two wide lines. Markers that then reach across a
    # line are cut back by the metal, and the markers of both rules are merged,
    # so every gap counts once.
    markers = db.Region()
    for wider, run, space in rules:
        half = round(wider / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(wide, round(space / dbu),
                                       metrics=db.Region.Projection,
                                       min_projection=round(run / dbu) + 1,
                                       shielded=False)
        markers |= pairs.polygons()
    return (markers - metal).count()


# ==============================================================================
# Command line
# ==============================================================================

def measure(path, cell_name=None):
    numbers = kit_layers()
    layout, cell = load_cell(path, cell_name)
    regions = read_regions(layout, cell, numbers)
    dbu = layout.dbu

    n_active, ties, far = lu_b(regions, cell.bbox(), dbu)
    counts = {
        "lu_b_n_active_regions": n_active,
        "lu_b_substrate_ties":   ties,
        "lu_b_violations":       far,
    }
    total = 0
    for metal, rules in WIDE_SPACE_RULES.items():
        count = wide_space_count(regions[f"{metal}.drawing"], rules, dbu)
        counts[f"wide_space_violations_{metal.lower()}"] = count
        total += count
    counts["wide_space_violations"] = total
    return counts


def main(argv):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing counts of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    arguments = parser.parse_args(argv[1:])

    try:
        counts = measure(arguments.gds, arguments.cell)
    except (RuleError, RuntimeError) as error:
        print(f"layout rules: {error}", file=sys.stderr)
        return 1
    for name, value in counts.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
