from pathlib import Path

import pytest

from grulow import stress

CASES = Path(__file__).parent / "cases"

BLOCK = " PSP103VA: x\n device n.m1\n model a\n vgs 1\n vds 1\n l 6e-07\n ctype 1\n"


def write(tmp_path, text):
    path = tmp_path / "show.txt"
    path.write_text(text)
    return path


def test_worst_is_gate_to_drain_across_snapshots():
    found = stress.worst(stress.read_snapshots(CASES / "stress_show.txt"))
    assert found.volts == pytest.approx(3.6)
    assert found.quantity == "vgd"
    assert found.snapshot == "ramp at 2u"
    assert found.device == "n.xm1.nsg13_hv_nmos"


def test_worst_does_not_depend_on_order(tmp_path):
    text = (CASES / "stress_show.txt").read_text()
    first, second = text.split("snapshot ramp at 2u")
    swapped = write(tmp_path, "snapshot ramp at 2u" + second + "\n\n" + first)
    assert stress.worst(stress.read_snapshots(swapped)).volts == pytest.approx(3.6)


def test_negative_voltages_count_by_magnitude(tmp_path):
    path = write(tmp_path, "snapshot a\n PSP103VA: x\n device n.m1 n.m2\n model a b\n vgs -3.4 0.1\n vds 0 0.2\n"
                           " l 5e-07 6e-07\n ctype -1 1\n")
    found = stress.worst(stress.read_snapshots(path))
    assert (found.volts, found.device, found.quantity) == (pytest.approx(3.4), "n.m1", "vgs")


def test_channel_and_length_are_read():
    transistors = stress.read_snapshots(CASES / "stress_show.txt")["operating point"]
    assert [(t.channel, t.length) for t in transistors] == [("pmos", pytest.approx(0.5e-6)),
                                                            ("nmos", pytest.approx(0.6e-6))]


@pytest.mark.parametrize("case, short", [
    ("stress_short_nmos.txt", 1),
    ("stress_rated_nmos.txt", 0),
    ("stress_short_pmos.txt", 1),
    ("stress_rated_pmos.txt", 0),
    ("stress_show.txt", 0),
])
def test_short_devices(case, short, capsys):
    assert stress.main([str(CASES / case)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert f"short_devices = {short}" in printed


def test_short_nmos_at_full_drive_is_named(capsys):
    assert stress.main([str(CASES / "stress_short_nmos.txt")]) == 0
    printed = capsys.readouterr().out
    assert "vgs_max_v = 3.2400" in printed
    assert "short device: n.xdut.xmode.xmtbn.ns nmos, 0.45 um long" in printed


def test_pmos_is_held_to_its_own_length():
    transistors = stress.read_snapshots(CASES / "stress_rated_pmos.txt")
    assert stress.short_devices(transistors) == []
    short = stress.short_devices(stress.read_snapshots(CASES / "stress_short_pmos.txt"))
    assert [(t.channel, t.length) for t in short] == [("pmos", pytest.approx(0.4e-6))]


@pytest.mark.parametrize("case", ["stress_garbled_length.txt", "stress_missing_length.txt"])
def test_unreadable_length_fails(case, capsys):
    with pytest.raises(stress.StressError):
        stress.read_snapshots(CASES / case)
    assert stress.main([str(CASES / case)]) == 1
    assert "short_devices" not in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    "",
    "snapshot a\n",
    BLOCK,
    "snapshot a\n" + BLOCK.replace(" vgs 1", " vgs ?????????"),
    "snapshot a\n PSP103VA: x\n device n.m1 n.m2\n model a b\n vgs 1\n vds 1 2\n l 6e-07 6e-07\n ctype 1 1\n",
    "snapshot a\n PSP103VA: x\n device n.m1\n model a\n vgs 1\n l 6e-07\n ctype 1\n",
    "snapshot a\n" + BLOCK.replace(" ctype 1", " ctype ?????????"),
    "snapshot a\n" + BLOCK.replace(" ctype 1", " ctype 0"),
    "snapshot a\n" + BLOCK.replace("6e-07", "0"),
    "snapshot a\n" + BLOCK.replace("PSP103VA", "bsim4"),
])
def test_garbled_show_output_fails(tmp_path, text):
    with pytest.raises(stress.StressError):
        stress.read_snapshots(write(tmp_path, text))


def test_missing_file_fails_from_the_command_line(tmp_path, capsys):
    assert stress.main([str(tmp_path / "absent.txt")]) == 1
    assert "absent.txt" in capsys.readouterr().err
