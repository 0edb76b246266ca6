from pathlib import Path

import pytest

from grulow import stress

CASES = Path(__file__).parent / "cases"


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
    path = write(tmp_path, "snapshot a\n PSP103VA: x\n device n.m1 n.m2\n model a b\n vgs -3.4 0.1\n vds 0 0.2\n")
    found = stress.worst(stress.read_snapshots(path))
    assert (found.volts, found.device, found.quantity) == (pytest.approx(3.4), "n.m1", "vgs")


@pytest.mark.parametrize("text", [
    "",
    "snapshot a\n",
    " PSP103VA: x\n device n.m1\n model a\n vgs 1\n vds 1\n",
    "snapshot a\n PSP103VA: x\n device n.m1\n model a\n vgs ?????????\n vds 1\n",
    "snapshot a\n PSP103VA: x\n device n.m1 n.m2\n model a b\n vgs 1\n vds 1 2\n",
    "snapshot a\n PSP103VA: x\n device n.m1\n model a\n vgs 1\n",
])
def test_garbled_show_output_fails(tmp_path, text):
    with pytest.raises(stress.StressError):
        stress.read_snapshots(write(tmp_path, text))


def test_missing_file_fails_from_the_command_line(tmp_path, capsys):
    assert stress.main([str(tmp_path / "absent.txt")]) == 1
    assert "absent.txt" in capsys.readouterr().err
