import pytest

from grulow import parallel

EXTRACTED = """* slp_core, extracted by Magic
.subckt slp_core OUTP OUTN VSS VDD
X0 OUTP gate VSS VSS sg13_hv_nmos ad=2p pd=10u as=3p ps=12u w=10u l=2u pre_layout=0
X1 VSS gate OUTP VSS sg13_hv_nmos ad=5p pd=20u as=7p ps=30u w=10u l=2u pre_layout=0
X2 OUTN gate VSS VSS sg13_hv_nmos ad=2p pd=10u as=3p ps=12u w=10u l=2u pre_layout=0
X3 OUTP gate VSS VSS sg13_hv_nmos ad=2p pd=10u as=3p ps=12u w=10u l=1u pre_layout=0
X4 OUTP e1 cap_cmim l=28.28u w=28.28u
Cw0 OUTP OUTN 1.5e-16
X5 OUTP e1 cap_cmim l=28.28u w=28.28u
X6 e1 OUTP cap_cmim l=28.28u w=28.28u
X7 OUTP e1 VSS rppd l=3.21u w=2u
.ends
"""


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_fingers_on_the_same_nets_merge_with_drain_and_source_in_either_order():
    text, mos, capacitors, count = parallel.merged(EXTRACTED)
    first = devices(text)[0].split()
    assert first[:6] == ["X0", "OUTP", "gate", "VSS", "VSS", "sg13_hv_nmos"]
    sizes = dict(word.split("=") for word in first[6:])
    # X1 has its source on OUTP, so its as counts towards the merged ad
    assert float(sizes["w"]) == pytest.approx(20e-6)
    assert float(sizes["ad"]) == pytest.approx(2e-12 + 7e-12)
    assert float(sizes["as"]) == pytest.approx(3e-12 + 5e-12)
    assert float(sizes["pd"]) == pytest.approx(10e-6 + 30e-6)
    assert float(sizes["ps"]) == pytest.approx(12e-6 + 20e-6)
    assert sizes["ng"] == "2" and sizes["l"] == "2u" and sizes["pre_layout"] == "0"
    assert (mos, capacitors, count) == (4, 3, 5)


def test_other_nets_or_lengths_stay_apart():
    text = parallel.merged(EXTRACTED)[0]
    names = [line.split()[0] for line in devices(text)]
    assert names == ["X0", "X2", "X3", "X4", "X6", "X7"]


def test_capacitors_of_one_orientation_take_m():
    text = parallel.merged(EXTRACTED)[0]
    assert "X4 OUTP e1 cap_cmim w=28.28u l=28.28u m=2" in text
    assert "X6 e1 OUTP cap_cmim w=28.28u l=28.28u m=1" in text


def test_every_other_line_is_kept_in_place():
    lines = parallel.merged(EXTRACTED)[0].splitlines()
    assert lines[0] == "* slp_core, extracted by Magic" and lines[-1] == ".ends"
    assert "Cw0 OUTP OUTN 1.5e-16" in lines and "X7 OUTP e1 VSS rppd l=3.21u w=2u" in lines


@pytest.mark.parametrize("text", [EXTRACTED.replace("w=10u l=2u", "w=10u"),
                                  EXTRACTED.replace("X5 OUTP e1 cap_cmim l=28.28u", "X5 OUTP e1 cap_cmim m=2 l=28.28u"),
                                  "\n".join(line for line in EXTRACTED.splitlines() if "nmos" not in line),
                                  EXTRACTED.replace("w=10u l=1u", "w=10x l=1u")])
def test_a_netlist_it_cannot_read_fails(text):
    with pytest.raises(parallel.ParallelError):
        parallel.merged(text)


def test_missing_netlist_fails(tmp_path, capsys):
    assert parallel.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "grulow-parallel" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
