import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from grulow import antenna

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def run(arguments):
    return subprocess.run([sys.executable, "-m", "grulow.antenna", *map(str, arguments)], capture_output=True,
                          text=True, cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT / "python")})


def gate_with_plate(path, plate_um):
    """A 0.4 x 1 um gate whose poly runs onto the field to a contact under a square metal1 plate."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("slp_core")
    for (layer, datatype), box in [((1, 0), (0, 0, 2, 1)), ((5, 0), (0.8, -0.5, 1.2, 3.0)),
                                   ((6, 0), (0.92, 2.5, 1.08, 2.66)),
                                   ((8, 0), (0.5, 2.3, 0.5 + plate_um, 2.3 + plate_um))]:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


# report database

def test_report_counts_each_rule():
    counts = antenna.violations(CASES / "antenna_violations.lyrdb", "slp_core")
    assert counts == {"Ant.a": 0, "Ant.c": 2, "Ant.b_Metal1": 2, "Ant.b_Metal2": 1, "Ant.e_Metal2": 0}


def test_clean_report_counts_zero():
    counts = antenna.violations(CASES / "antenna_clean.lyrdb", "slp_core")
    assert len(counts) == 5 and sum(counts.values()) == 0


@pytest.mark.parametrize("case, message", [
    ("antenna_garbled.lyrdb", "not a report database"),
    ("antenna_absent.lyrdb", "no such file"),
])
def test_unreadable_report_fails(case, message):
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.violations(CASES / case, "slp_core")


@pytest.mark.parametrize("changes, message", [
    ([("'Ant.c'", "'Ant.x'")], "unknown rule 'Ant.x'"),
    ([("<top-cell>slp_core", "<top-cell>ota_bq")], "top cell is not slp_core"),
    ([("<multiplicity>2", "<multiplicity>two")], "multiplicity 'two'"),
    ([("<items>", "<others>"), ("</items>", "</others>")], "no items section"),
    ([("<name>Ant.a</name>", "")], "no rules"),
])
def test_damaged_report_fails(tmp_path, changes, message):
    text = (CASES / "antenna_violations.lyrdb").read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "damaged.lyrdb"
    path.write_text(text)
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.violations(path, "slp_core")


# the kit's deck in klayout

def test_plate_over_the_ratio_fails_every_metal(tmp_path):
    # 60 x 60 um of metal1 on a 0.4 um2 gate is a ratio near 9000, over the 200 of Ant.b from Metal1 up
    result = run([gate_with_plate(tmp_path / "plate.gds", 60.0), "--cell", "slp_core",
                  "--report", tmp_path / "plate.lyrdb"])
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "antenna_violations = 7"
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    assert lines[2:] == [f"violations of Ant.b_{metal}: 1" for metal in metals]


def test_plate_under_the_ratio_passes(tmp_path):
    # 8 x 8 um is a ratio of 160
    result = run([gate_with_plate(tmp_path / "plate.gds", 8.0), "--cell", "slp_core",
                  "--report", tmp_path / "plate.lyrdb"])
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "antenna_violations = 0"


def fails(arguments, capsys):
    assert antenna.main([str(argument) for argument in arguments]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    return output.err


def test_missing_gds_fails(tmp_path, capsys):
    assert "no such file" in fails([tmp_path / "absent.gds", "--cell", "slp_core", "--report", tmp_path / "r.lyrdb"],
                                   capsys)


def test_klayout_failure_fails_and_an_old_report_is_not_read(tmp_path, capsys):
    report = tmp_path / "r.lyrdb"
    report.write_text((CASES / "antenna_clean.lyrdb").read_text())
    gds = gate_with_plate(tmp_path / "plate.gds", 8.0)
    assert "klayout exited with" in fails([gds, "--cell", "nocell", "--report", report], capsys)
    assert not report.exists()


def test_a_deck_that_writes_no_report_fails(tmp_path, capsys):
    deck = tmp_path / "silent.drc"
    deck.write_text("source($input, $topcell)\n")
    gds = gate_with_plate(tmp_path / "plate.gds", 8.0)
    assert "wrote no report" in fails([gds, "--cell", "slp_core", "--report", tmp_path / "r.lyrdb", "--deck", deck],
                                      capsys)


def test_missing_kit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    gds = gate_with_plate(tmp_path / "plate.gds", 8.0)
    assert "antenna.drc: no such file" in fails([gds, "--cell", "slp_core", "--report", tmp_path / "r.lyrdb"], capsys)


def test_a_netlist_without_the_cell_fails(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A B\n.ends other\n")
    gds = gate_with_plate(tmp_path / "plate.gds", 8.0)
    assert "no subcircuit slp_core" in fails([gds, "--cell", "slp_core", "--report", tmp_path / "r.lyrdb",
                                              "--netlist", netlist], capsys)
