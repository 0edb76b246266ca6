"""Counts the places where a layout breaks the IHP SG13G2 latch-up rule LU.b or the wide-metal spacing rules.

Layer numbers are those of the drawing layers in the kit's KLayout layer properties, and the N+ area, substrate
tie and wide line are derived as in the kit's KLayout rule deck.

lu_b_violations counts the separate pieces of N+ area (Activ without pSD or nSD block, outside NWell and PWell
block) that lie farther than 20 um from every substrate tie (Activ with pSD, outside NWell and PWell block).

Each wide-space count is the number of separate gaps narrower than the rule's space between a shape and the
part of a line on the same layer that is wider than the rule's width, where the two face each other over a run
longer than the rule's run.
"""
import argparse
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nsd_block": (7, 21), "nwell": (31, 0), "pwell_block": (46, 21),
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
    "topmetal2": (134, 0), "inductor": (27, 0),
}

LU_B_REACH = 20.0

# name, layer, width, run, space (um)
SPACING = [
    ("m1_wide", "metal1", 0.3, 1.0, 0.22),
    *[(f"m{number}_wide", f"metal{number}", 0.39, 1.0, 0.24) for number in range(2, 6)],
    *[(f"m{number}_wide10", f"metal{number}", 10.0, 10.0, 0.6) for number in range(1, 6)],
    ("tm2_wide", "topmetal2", 5.0, 50.0, 5.0),
]


class LayoutRulesError(ValueError):
    pass


def flat_regions(path, cell_name):
    if not Path(path).is_file():
        raise LayoutRulesError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutRulesError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutRulesError(f"{path}: no cell {cell_name}")

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    if all(region.is_empty() for region in regions.values()):
        raise LayoutRulesError(f"{path}: cell {cell_name} holds no shapes on the rule layers")
    return regions, layout.dbu


def lu_b(regions, dbu):
    wells = regions["nwell"] + regions["pwell_block"]
    n_plus = regions["activ"] - regions["psd"] - regions["nsd_block"] - wells
    ties = (regions["activ"] & regions["psd"]) - wells

    # the disc's vertices lie on the circle, so the reach falls short of 20 um by at most 2 nm between them
    radius = round(LU_B_REACH / dbu)
    disc = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 256)
    return (n_plus - ties.minkowski_sum(disc)).merged().count()


def wide_space(metal, width, run, space, dbu, excluded=None):
    half = round(width / 2 / dbu)
    wide = (metal - excluded if excluded is not None else metal).sized(-half).sized(half)

    # shielding is off because the wide line is part of the metal itself, and its own edges would otherwise
    # hide a neighbour that is wide too
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None,
                                   round(run / dbu) + 1, None, False)
    return pairs.polygons().merged().count()


def counts(path, cell_name):
    regions, dbu = flat_regions(path, cell_name)
    found = {"lu_b_violations": lu_b(regions, dbu)}
    for name, layer, width, run, space in SPACING:
        excluded = regions["inductor"] if layer == "topmetal2" else None
        found[f"{name}_space_violations"] = wide_space(regions[layer], width, run, space, dbu, excluded)
    return found


def check_netlist(path, cell_name):
    """Refuses a netlist that holds no subcircuit of the measured cell, so the counts belong to the simulated cell."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LayoutRulesError(f"{path}: {error.strerror}") from None
    names = [line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt ") and len(line.split()) > 1]
    if cell_name.lower() not in names:
        raise LayoutRulesError(f"{path}: no subcircuit {cell_name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m grulow.layout_rules",
                                     description="LU.b and wide-metal spacing counts of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", help="the simulated netlist, which must hold the cell")
    arguments = parser.parse_args(argv)
    try:
        if arguments.netlist:
            check_netlist(arguments.netlist, arguments.cell)
        found = counts(arguments.gds, arguments.cell)
    except LayoutRulesError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    for name, count in found.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
