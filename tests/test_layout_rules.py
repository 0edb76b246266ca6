import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

from grulow import layout_rules

ROOT = Path(__file__).parent.parent

# drawing layers as the kit lists them, kept apart from the module's own table
KIT = {
    "Activ.drawing": (1, 0), "pSD.drawing": (14, 0), "nSD.block": (7, 21), "NWell.drawing": (31, 0),
    "PWell.block": (46, 21), "IND.drawing": (27, 0), "Metal1.drawing": (8, 0), "Metal2.drawing": (10, 0),
    "Metal3.drawing": (30, 0), "Metal4.drawing": (50, 0), "Metal5.drawing": (67, 0),
    "TopMetal2.drawing": (134, 0),
}
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, IND = (KIT[name] for name in (
    "Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "IND.drawing"))

# rule, layer, width, run, space, minimum width of the neighbour (um)
RULES = [
    ("m1_wide", (8, 0), 0.3, 1.0, 0.22, 0.16),
    ("m2_wide", (10, 0), 0.39, 1.0, 0.24, 0.2),
    ("m3_wide", (30, 0), 0.39, 1.0, 0.24, 0.2),
    ("m4_wide", (50, 0), 0.39, 1.0, 0.24, 0.2),
    ("m5_wide", (67, 0), 0.39, 1.0, 0.24, 0.2),
    ("m1_wide10", (8, 0), 10.0, 10.0, 0.6, 0.16),
    ("m2_wide10", (10, 0), 10.0, 10.0, 0.6, 0.2),
    ("m3_wide10", (30, 0), 10.0, 10.0, 0.6, 0.2),
    ("m4_wide10", (50, 0), 10.0, 10.0, 0.6, 0.2),
    ("m5_wide10", (67, 0), 10.0, 10.0, 0.6, 0.2),
    ("tm2_wide", (134, 0), 5.0, 50.0, 5.0, 2.0),
]
NAMES = ["lu_b_violations"] + [f"{rule[0]}_space_violations" for rule in RULES]


def write(tmp_path, boxes, cell="slp_core"):
    """boxes: (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for (layer, datatype), *corners in boxes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*corners))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


def counts(tmp_path, boxes):
    return layout_rules.counts(write(tmp_path, boxes), "slp_core")


def tie(x, y, size=1.0):
    return [(ACTIV, x, y, x + size, y + size), (PSD, x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)]


def n_plus(x, y, size=0.5):
    return [(ACTIV, x, y, x + size, y + size)]


def wide_pair(layer, width, run, space, neighbour, x=0.0, y=0.0, side=1):
    """A line of the given width, longer than the run, and a narrow neighbour beside it over exactly the run."""
    line = (layer, x, y, x + run + 2.0, y + width)
    low = y + width + space if side > 0 else y - space - neighbour
    return [line, (layer, x + 1.0, low, x + 1.0 + run, low + neighbour)]


def clean_layout():
    boxes = tie(0, 0) + n_plus(10, 0) + [(NWELL, 50, 0, 60, 10)] + n_plus(52, 2)
    for row, (_, layer, width, run, space, neighbour) in enumerate(RULES):
        boxes += wide_pair(layer, width + 0.5, run + 5.0, space, neighbour, x=100.0, y=100.0 * row)
    return boxes


def test_layer_numbers_match_the_kit():
    lyp = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    sources = {entry.findtext("name"): entry.findtext("source") for entry in ElementTree.parse(lyp).iter("properties")}
    for name, (layer, datatype) in KIT.items():
        assert sources[name] == f"{layer}/{datatype}", name
    assert sorted(layout_rules.LAYERS.values()) == sorted(KIT.values())


def test_clean_layout_passes_every_rule(tmp_path):
    assert counts(tmp_path, clean_layout()) == dict.fromkeys(NAMES, 0)


def test_cli_prints_one_line_per_rule(tmp_path):
    path = write(tmp_path, clean_layout())
    result = subprocess.run([sys.executable, "-m", "grulow.layout_rules", str(path), "--cell", "slp_core"],
                            capture_output=True, text=True, cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT / "python")})
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"{name} = 0" for name in NAMES]


# wide-metal spacing

@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("rule", RULES, ids=[rule[0] for rule in RULES])
def test_space_just_under_the_limit_counts_once(tmp_path, rule, side):
    name, layer, width, run, space, neighbour = rule
    found = counts(tmp_path, wide_pair(layer, width + 0.01, run + 0.01, space - 0.01, neighbour, side=side))
    assert found == {**dict.fromkeys(NAMES, 0), f"{name}_space_violations": 1}


@pytest.mark.parametrize("change", ["space", "width", "run"])
@pytest.mark.parametrize("rule", RULES, ids=[rule[0] for rule in RULES])
def test_each_value_at_its_limit_passes(tmp_path, rule, change):
    name, layer, width, run, space, neighbour = rule
    values = {"width": width + 0.01, "run": run + 0.01, "space": space - 0.01}
    values[change] = {"width": width, "run": run, "space": space}[change]
    found = counts(tmp_path, wide_pair(layer, values["width"], values["run"], values["space"], neighbour))
    assert found[f"{name}_space_violations"] == 0


def test_two_wide_lines_count_as_one_place(tmp_path):
    found = counts(tmp_path, [((10, 0), 0, 0, 5, 0.5), ((10, 0), 0, 0.73, 5, 1.23)])
    assert found["m2_wide_space_violations"] == 1


def test_neighbours_on_both_sides_count_twice(tmp_path):
    boxes = wide_pair((8, 0), 0.4, 2.0, 0.2, 0.16) + wide_pair((8, 0), 0.4, 2.0, 0.2, 0.16, side=-1)
    assert counts(tmp_path, boxes)["m1_wide_space_violations"] == 2


def test_ten_micron_tier_between_two_plates(tmp_path):
    plates = [((30, 0), 0, 0, 12, 12), ((30, 0), 0, 12.59, 12, 24.59)]
    found = counts(tmp_path, plates)
    assert (found["m3_wide10_space_violations"], found["m3_wide_space_violations"]) == (1, 0)
    plates[1] = ((30, 0), 0, 12.6, 12, 24.6)
    assert counts(tmp_path, plates)["m3_wide10_space_violations"] == 0


def test_topmetal2_under_an_inductor_is_not_wide(tmp_path):
    boxes = wide_pair((134, 0), 5.01, 50.01, 4.99, 2.0) + [(IND, -1, -1, 60, 6)]
    assert counts(tmp_path, boxes)["tm2_wide_space_violations"] == 0


def test_shapes_in_placed_cells_count_once_per_placement(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("slp_core"), layout.create_cell("pair")
    for box in wide_pair((50, 0), 0.4, 1.01, 0.23, 0.2):
        child.shapes(layout.layer(*box[0])).insert(db.DBox(*box[1:]))
    for x in (0, 20):
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, 0))))
    layout.write(str(tmp_path / "placed.gds"))
    assert layout_rules.counts(tmp_path / "placed.gds", "slp_core")["m4_wide_space_violations"] == 2


# latch-up LU.b

@pytest.mark.parametrize("gap, expected", [(19.0, 0), (21.0, 1)])
@pytest.mark.parametrize("side", [1, -1])
def test_n_plus_distance_from_tie(tmp_path, gap, expected, side):
    x = 1.0 + gap if side > 0 else -gap - 0.5
    assert counts(tmp_path, tie(0, 0) + n_plus(x, 0.25))["lu_b_violations"] == expected


@pytest.mark.parametrize("offset, expected", [(13.5, 0), (15.0, 1)])
def test_distance_is_euclidian_on_the_diagonal(tmp_path, offset, expected):
    # 13.5 um in x and y is 19.1 um away, 15 um is 21.2 um away but within 20 um along each axis
    assert counts(tmp_path, tie(0, 0) + n_plus(1.0 + offset, 1.0 + offset))["lu_b_violations"] == expected


def test_part_of_an_n_plus_area_beyond_reach_counts(tmp_path):
    assert counts(tmp_path, tie(0, 0) + [(ACTIV, 20.8, 0, 21.3, 1)])["lu_b_violations"] == 1


def test_nearest_of_two_ties_sets_the_distance(tmp_path):
    assert counts(tmp_path, tie(0, 0) + n_plus(22.0, 0.25) + tie(41.5, 0))["lu_b_violations"] == 0
    assert counts(tmp_path, tie(0, 0) + n_plus(22.0, 0.25) + tie(43.5, 0))["lu_b_violations"] == 1
    assert counts(tmp_path, tie(0, 0) + n_plus(19.0, 0.25) + tie(43.5, 0))["lu_b_violations"] == 0


def test_a_tie_inside_nwell_is_no_tie(tmp_path):
    boxes = tie(0, 0) + [(NWELL, -2, -2, 3, 3)] + n_plus(8, 0)
    assert counts(tmp_path, boxes)["lu_b_violations"] == 1


def test_activ_without_psd_is_n_plus(tmp_path):
    assert counts(tmp_path, n_plus(0, 0, 1.0) + n_plus(30, 0))["lu_b_violations"] == 2


@pytest.mark.parametrize("cover", [NWELL, NSD_BLOCK, PWELL_BLOCK])
def test_covered_activ_is_not_n_plus(tmp_path, cover):
    assert counts(tmp_path, tie(0, 0) + n_plus(40, 0) + [(cover, 39, -1, 41.5, 1.5)])["lu_b_violations"] == 0


# failures

def fails(path, cell, capsys):
    assert layout_rules.main([str(path), "--cell", cell]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert len(output.err.strip().splitlines()) == 1
    return output.err


def test_missing_gds_fails(tmp_path, capsys):
    assert "no such file" in fails(tmp_path / "absent.gds", "slp_core", capsys)


def test_garbage_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 4)
    assert "not a readable layout" in fails(path, "slp_core", capsys)


def test_missing_cell_fails(tmp_path, capsys):
    assert "no cell other" in fails(write(tmp_path, clean_layout()), "other", capsys)


def test_empty_layout_fails(tmp_path, capsys):
    assert "no shapes" in fails(write(tmp_path, [((99, 0), 0, 0, 1, 1)]), "slp_core", capsys)


def test_a_netlist_without_the_cell_fails(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A B\n.ends other\n")
    assert layout_rules.main([str(tmp_path / "none.gds"), "--cell", "slp_core", "--netlist", str(netlist)]) == 1
    assert "no subcircuit slp_core" in capsys.readouterr().err


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert layout_rules.main([str(tmp_path / "none.gds"), "--cell", "slp_core", "--netlist", str(tmp_path / "none.sp")]) == 1
    assert capsys.readouterr().out == ""
