import pytest

from grulow import thd_record

COMMAND = "signoff sim corners/sweeps.toml thd_sweep --corner tt_3v3_27c --samples 0 --at vdd=3.0"


def run_log(tone, drive, level, thd):
    return (
        "No. of Data Rows : 12009\n"
        "c1                  =  -1.78484e-07 from=  5.00000e-06 to=  6.00000e-06\n"
        f"const.tone_hz = {tone}\n"
        f"tran1.drive_v = {drive}\n"
        f"tran1.out_vppd = {level}\n"
        f"tran1.thd_db = {thd}\n"
        "Note: Simulation executed from .control section\n"
    )


def make_runs(tmp_path, logs):
    folder = tmp_path / "thd_sweep"
    for name, text in logs.items():
        (folder / name).mkdir(parents=True)
        (folder / name / "run.log").write_text(text)
    return folder


@pytest.fixture
def runs(tmp_path):
    return make_runs(tmp_path, {
        "tt_3v3_27c_level_1.6_tone_2meg_vdd_3.0": run_log("2.0000000000e+06", "4.0228100000e-01", "1.5990021829e+00", "-7.044689817e+01"),
        "tt_3v3_27c_level_0.4_tone_200k_vdd_3.0": run_log("2.0000000000e+05", "1.0010000000e-01", "3.9990000000e-01", "-1.201234567e+02"),
        "tt_3v3_27c_level_1.6_tone_200k_vdd_3.0": run_log("2.0000000000e+05", "4.0050000000e-01", "1.6000000000e+00", "-1.036000000e+02"),
    })


def test_known_runs_make_the_table(tmp_path, runs):
    table = tmp_path / "thd_level.csv"
    assert thd_record.main([str(runs), "--count", "3", "--command", COMMAND, "--out", str(table)]) == 0
    assert table.read_text().splitlines() == [
        f"# {COMMAND}",
        "tone_hz,drive_v,out_vppd,thd_db",
        "200000,0.10010,0.3999,-120.12",
        "200000,0.40050,1.6000,-103.60",
        "2000000,0.40228,1.5990,-70.45",
    ]


def test_a_missing_run_fails(tmp_path, runs):
    with pytest.raises(thd_record.RecordError, match="3 runs, 4 expected"):
        thd_record.read_runs(runs, 4)


def test_a_run_without_its_log_fails(tmp_path, runs):
    (runs / "empty_run").mkdir()
    with pytest.raises(thd_record.RecordError, match="run.log"):
        thd_record.read_runs(runs, 4)


@pytest.mark.parametrize("text, words", [
    ("", "no line for tone_hz, drive_v, out_vppd, thd_db"),
    (run_log("2e5", "0.1", "0.4", "-120").replace("tran1.thd_db = -120\n", ""), "no line for thd_db"),
    (run_log("2e5", "0.1", "0.4", "-1.2e+0x"), "not a number"),
    (run_log("2e5", "0.1", "0.4", "-inf"), "thd_db is -inf"),
    (run_log("2e5", "0.1", "0.4", "-120") + "tran2.out_vppd = 0.5\n", "more than once"),
])
def test_a_garbled_log_fails(tmp_path, text, words):
    folder = make_runs(tmp_path, {"run": text})
    with pytest.raises(thd_record.RecordError, match=words):
        thd_record.read_runs(folder, 1)


def test_a_missing_folder_fails_from_the_command_line(tmp_path, capsys):
    table = tmp_path / "thd_level.csv"
    assert thd_record.main([str(tmp_path / "absent"), "--count", "1", "--command", COMMAND, "--out", str(table)]) == 1
    assert "absent: no such folder of runs" in capsys.readouterr().err
    assert not table.exists()
