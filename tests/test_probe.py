import pytest

from grulow import probe

LEVEL = """.subckt slp_core INP INN OUTP OUTN VOCM IB VDD VSS
XRQP e1_p virtual_p VSS rppd w=2u l=3.212u b=0 ; unit
XRQN e1_n virtual_n VSS rppd w=2u l=3.212u b=0
XOTA virtual_n virtual_p OUTP OUTN VOCM IB VDD VSS ota_bq
.ends slp_core
"""

AMPLIFIER = """.subckt ota_bq INP INN OUTP OUTN VOCM IB VDD VSS
XMINP first_p INP tail tail sg13_hv_pmos w=1400u l=0.7u ng=140
XMINN first_n INN tail tail sg13_hv_pmos w=1400u l=0.7u ng=140
XMDRIVEP OUTP first_p VSS VSS sg13_hv_nmos w=663u l=2u ng=51
XMDRIVEN OUTN first_n VSS VSS sg13_hv_nmos w=663u l=2u ng=51
XMSOURCEP OUTP cm_gate VDD VDD sg13_hv_pmos w=192u l=0.5u ng=32
XRSENSEP OUTP sense_cm VSS rppd w=1u l=115u b=0
XMCMSENSE cm_other sense_cm
+ cm_tail VSS sg13_hv_nmos w=40u l=1u ng=4
.ends ota_bq
"""

# the drawn core as extraction gives it: flat, parts split, drain and source in either order
EXTRACTED = """.subckt slp_core INP INN OUTP OUTN VOCM IB VDD VSS
X0 first_p virtual_p xota_tail xota_tail sg13_hv_pmos w=700u l=0.7u
X1 xota_tail virtual_p first_p xota_tail sg13_hv_pmos w=700u l=0.7u
X2 first_n virtual_n xota_tail xota_tail sg13_hv_pmos w=1400u l=0.7u
X3 VSS first_p OUTP VSS sg13_hv_nmos w=663u l=2u
X4 OUTN first_n VSS VSS sg13_hv_nmos w=663u l=2u
X5 cm_other xota_sense_cm cm_tail VSS sg13_hv_nmos w=40u l=1u
C0 virtual_p VSS 12f
.ends slp_core
"""


def cells(*texts):
    found = {}
    for text in texts:
        found.update(probe.subcircuits(text))
    return found


def test_the_amplifier_is_flattened_into_its_level():
    lines = probe.flattened("slp_core", "ota_bq", cells(LEVEL, AMPLIFIER))
    text = "\n".join(lines)
    assert "XOTA " not in text
    assert "Xota_MINP xota_first_p virtual_n xota_tail xota_tail sg13_hv_pmos w=1400u" in text
    assert "Xota_MINN xota_first_n virtual_p xota_tail" in text
    assert "Xota_MCMSENSE xota_cm_other xota_sense_cm xota_cm_tail VSS sg13_hv_nmos w=40u" in text
    assert lines[0].startswith(".subckt slp_core") and lines[-1].startswith(".ends")


def test_an_extracted_level_is_taken_as_it_is():
    assert probe.flattened("slp_core", "ota_bq", cells(EXTRACTED)) == probe.subcircuits(EXTRACTED)["slp_core"]


def test_each_gate_on_the_net_moves_behind_the_probes():
    lines = probe.gates_broken(probe.subcircuits(EXTRACTED)["slp_core"], "virtual_p", "bq_gate_p", "PROBEP",
                               ("bq_vp", "bq_ip"))
    text = "\n".join(lines)
    assert "X0 first_p bq_gate_p xota_tail" in text and "X1 xota_tail bq_gate_p first_p" in text
    assert "X2 first_n virtual_n" in text and "C0 virtual_p VSS" in text
    assert "VPROBEP bq_gate_p virtual_p dc 0 ac {bq_vp}" in text
    assert "IPROBEP 0 bq_gate_p dc 0 ac {bq_ip}" in text
    assert lines[-1].startswith(".ends")


def test_drivers_are_fed_whichever_terminal_is_the_drain():
    lines = probe.drivers_fed(probe.subcircuits(EXTRACTED)["slp_core"], "OUTP", "bq_drive_p", "DRIVEP")
    text = "\n".join(lines)
    assert "X3 VSS first_p bq_drive_p VSS" in text and "VDRIVEP OUTP bq_drive_p dc 0" in text
    assert "X4 OUTN first_n VSS VSS" in text


def test_the_whole_filter_takes_the_probed_levels():
    top = ".subckt grulow A B\nXIN a b input_stage\nXCORE c d slp_core\nXB e f bias\n.ends grulow\n"
    stage = LEVEL.replace("slp_core", "input_stage").replace("ota_bq", "ota_in").replace("virtual", "summing")
    ota_in = AMPLIFIER.replace("ota_bq", "ota_in")
    text = probe.probed(EXTRACTED + ota_in, {"grulow": top, "input_stage": stage})
    assert "XIN a b input_stage_probed" in text and "XCORE c d slp_core_probed" in text and "XB e f bias" in text
    assert "Xota_MCMSENSE xota_cm_other in_sense_gate" in text and "X5 cm_other bq_sense_gate" in text
    for name in ("in_vp", "in_ci", "bq_vn", "bq_cv"):
        assert f"{name}=0" in text.splitlines()[0]


@pytest.mark.parametrize("text", [LEVEL.replace("ota_bq\n", "other\n"),
                                  LEVEL.replace("XRQP", "XOTB n p q r s t u v ota_bq\nXRQP")])
def test_a_level_without_exactly_one_amplifier_fails(text):
    with pytest.raises(probe.ProbeError):
        probe.flattened("slp_core", "ota_bq", cells(text, AMPLIFIER))


def test_a_net_that_no_gate_reads_fails():
    with pytest.raises(probe.ProbeError):
        probe.gates_broken(probe.subcircuits(EXTRACTED)["slp_core"], "e1_p", "gate", "PROBEP", ("a", "b"))


def test_missing_amplifier_fails():
    with pytest.raises(probe.ProbeError):
        probe.flattened("slp_core", "ota_bq", cells(LEVEL))


def test_missing_netlist_fails(tmp_path, capsys):
    arguments = ["--netlist", str(tmp_path / "none.sp"), "--header", str(tmp_path / "none.sp"), str(tmp_path)]
    assert probe.main(arguments) == 1
    assert "grulow-probe" in capsys.readouterr().err
