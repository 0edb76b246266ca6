import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GROUPS = {"a": "XCIP", "A": "XCIBP", "b": "XCIN", "B": "XCIBN",
          "c": "XCXP", "C": "XCXBP", "d": "XCXN", "D": "XCXBN"}
# Cx's banks join e1 in the 2.5 MHz range, so they count as e1 plates
E1_P = {"c", "C"}
E1_N = {"d", "D"}


def capacitor_map(text):
    found = re.search(r"set map \{\n(.*?)\n\}", text, re.S)
    if not found:
        raise ValueError("no capacitor map")
    rows = [line.strip() for line in found.group(1).splitlines()]
    if len({len(row) for row in rows}) != 1 or not all(set(row) <= set(GROUPS) | {"x"} for row in rows):
        raise ValueError("the map's rows differ in length or hold an unknown unit")
    return rows


def unturned(rows):
    """Units that a half turn of the array does not map onto their own group."""
    turned = [row[::-1] for row in rows[::-1]]
    return [(r, c) for r, row in enumerate(rows) for c, unit in enumerate(row) if unit != turned[r][c]]


def facing_e1(rows):
    """Neighbours in a row whose plates are e1 of opposite sides."""
    return [(r, c) for r, row in enumerate(rows) for c in range(len(row) - 1)
            if {row[c], row[c + 1]} & E1_P and {row[c], row[c + 1]} & E1_N]


def schematic_units(text):
    counts = {}
    for letter, name in GROUPS.items():
        found = re.search(rf"^{name} .* m=(\d+)", text, re.M)
        if not found:
            raise ValueError(f"{name} has no unit count")
        counts[letter] = int(found.group(1))
    return counts


@pytest.fixture(scope="module")
def drawn():
    return capacitor_map((ROOT / "layout" / "slp_core.tcl").read_text())


def test_every_group_is_unchanged_by_a_half_turn(drawn):
    assert unturned(drawn) == []


def test_group_counts_match_the_schematic(drawn):
    counts = Counter("".join(drawn))
    expected = schematic_units((ROOT / "cells" / "slp_core.sp").read_text())
    assert {letter: counts[letter] for letter in GROUPS} == expected
    assert all(count % 2 == 0 for count in expected.values())


def test_dummies_ring_the_array_and_fill_the_rest(drawn):
    rows, columns = len(drawn), len(drawn[0])
    assert (rows, columns) == (13, 16)
    assert Counter("".join(drawn))["x"] == rows * columns - 200


def test_always_connected_units_are_spread(drawn):
    # each always-connected group reaches at least four columns and four rows
    for letter in "abcd":
        places = [(r, c) for r, row in enumerate(drawn) for c, unit in enumerate(row) if unit == letter]
        assert len({r for r, _ in places}) >= 4 and len({c for _, c in places}) >= 4


def test_no_e1_plate_faces_the_other_side(drawn):
    assert facing_e1(drawn) == []


def test_a_swapped_unit_breaks_the_half_turn():
    rows = ["xcdx", "addc", "cdda", "xcdx"]
    assert unturned(rows) != []
    assert unturned(["ab", "ba"]) == []
    assert unturned(["aA", "aA"]) != []


def test_facing_e1_is_found_in_either_order_and_with_the_banks():
    assert facing_e1(["acd", "dca"]) == [(0, 1), (1, 0)]
    assert facing_e1(["aCd", "Dca", "cA", "CD"]) == [(0, 1), (1, 0), (3, 0)]


def test_garbled_map_fails():
    with pytest.raises(ValueError):
        capacitor_map("set map {\n    abcd\n    abc\n}\n")
    with pytest.raises(ValueError):
        capacitor_map("set map {\n    abcd\n    abce\n}\n")
    with pytest.raises(ValueError):
        capacitor_map("set rows 13\n")
    with pytest.raises(ValueError):
        schematic_units("XCIP OUTP virtual_p cap_cmim w=28.22u l=28.22u\n")
