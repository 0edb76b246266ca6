import pytest

from grulow import probe

LEVEL = """.subckt input_stage INP INN OUTP OUTN VDD VSS
XRF OUTP summing_p VSS rppd w=2u l=15u b=0
XOTA summing_n summing_p OUTP OUTN VOCM IB VDD VSS ota_in ; the amplifier
.ends input_stage
"""


def test_ota_outputs_move_behind_the_probes():
    text = probe.probed_level(LEVEL, "input_stage")
    assert text.startswith(".subckt input_stage_probed ")
    assert "XOTA summing_n summing_p amplifier_p amplifier_n VOCM IB VDD VSS ota_in" in text
    assert "VPROBEP OUTP amplifier_p dc 0 ac {in_vp}" in text
    assert "VPROBEN OUTN amplifier_n dc 0 ac {in_vn}" in text
    assert "IPROBEP 0 OUTP dc 0 ac {in_ip}" in text
    assert "XRF OUTP summing_p" in text


def test_top_level_takes_the_probed_levels():
    top = ".subckt grulow A B\nXIN a b input_stage\nXCORE c d slp_core\nXB e f bias\n.ends grulow\n"
    text = probe.probed_top(top)
    assert "XIN a b input_stage_probed" in text and "XCORE c d slp_core_probed" in text
    assert "XB e f bias\n" in text and text.startswith(".subckt grulow_probed A B")


@pytest.mark.parametrize("text", [LEVEL.replace("ota_in ;", "ota_bq ;"), LEVEL.replace(".subckt input_stage", ".subckt other"),
                                  LEVEL.replace("XRF", "XOTB n p q r s t u v ota_in\nXRF")])
def test_a_level_without_exactly_one_amplifier_fails(text):
    with pytest.raises(probe.ProbeError):
        probe.probed_level(text, "input_stage")


def test_missing_level_fails(tmp_path, capsys):
    assert probe.main(["--cells", str(tmp_path), str(tmp_path / "out.sp")]) == 1
    assert "grulow-probe" in capsys.readouterr().err
