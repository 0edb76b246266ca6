import pytest

from grulow import probe

LEVEL = """.subckt input_stage INP INN OUTP OUTN VDD VSS
XRF OUTP summing_p VSS rppd w=2u l=15u b=0

XOTA summing_n summing_p OUTP OUTN VOCM IB VDD VSS ota_in ; the amplifier
.ends input_stage
"""

AMPLIFIER = """.subckt ota_in INP INN OUTP OUTN VOCM IB VDD VSS
XRSENSEP OUTP sense_cm VSS rppd w=1u l=115u b=0

XMCMREF cm_gate VOCM cm_tail VSS sg13_hv_nmos w=40u l=1u ng=4 ; reference side
XMCMSENSE cm_other sense_cm cm_tail VSS sg13_hv_nmos w=40u l=1u ng=4 ; sense side
.ends ota_in
"""


def test_ota_outputs_move_behind_the_probes():
    text = probe.output_probed(LEVEL, "input_stage")
    assert text.startswith(".subckt input_stage_probed ")
    assert text.rstrip().endswith(".ends input_stage_probed")
    assert "XOTA summing_n summing_p amplifier_p amplifier_n VOCM IB VDD VSS ota_in" in text
    assert "VPROBEP OUTP amplifier_p dc 0 ac {in_vp}" in text
    assert "VPROBEN OUTN amplifier_n dc 0 ac {in_vn}" in text
    assert "IPROBEP 0 OUTP dc 0 ac {in_ip}" in text
    assert "XRF OUTP summing_p" in text


def test_sense_gate_moves_behind_the_common_mode_probe():
    text = probe.sense_probed(AMPLIFIER, "ota_in", "in")
    assert text.startswith(".subckt ota_in_cm ")
    assert "XMCMSENSE cm_other sense_gate cm_tail VSS" in text
    assert "VPROBECM sense_gate sense_cm dc 0 ac {in_cv}" in text
    assert "IPROBECM 0 sense_gate dc 0 ac {in_ci}" in text
    assert "XRSENSEP OUTP sense_cm" in text and "XMCMREF cm_gate VOCM" in text


def test_levels_take_the_probed_copies():
    top = ".subckt grulow A B\nXIN a b input_stage\nXCORE c d slp_core\nXB e f bias\n.ends grulow\n"
    text = probe.retargeted(top, "grulow", "_probed", probe.LEVELS)
    assert "XIN a b input_stage_probed" in text and "XCORE c d slp_core_probed" in text
    assert "XB e f bias\n" in text and text.startswith(".subckt grulow_probed A B")


@pytest.mark.parametrize("text", [LEVEL.replace("ota_in ;", "ota_bq ;"), LEVEL.replace(".subckt input_stage", ".subckt other"),
                                  LEVEL.replace("XRF", "XOTB n p q r s t u v ota_in\nXRF")])
def test_a_level_without_exactly_one_amplifier_fails(text):
    with pytest.raises(probe.ProbeError):
        probe.output_probed(text, "input_stage")


@pytest.mark.parametrize("text", [AMPLIFIER.replace("sense_cm cm_tail", "other cm_tail"),
                                  AMPLIFIER.replace("XMCMREF cm_gate VOCM", "XMCMREF cm_gate sense_cm")])
def test_an_amplifier_without_exactly_one_sense_transistor_fails(text):
    with pytest.raises(probe.ProbeError):
        probe.sense_probed(text, "ota_in", "in")


def test_missing_level_fails(tmp_path, capsys):
    assert probe.main(["--cells", str(tmp_path), str(tmp_path / "out.sp")]) == 1
    assert "grulow-probe" in capsys.readouterr().err
