from pathlib import Path

import pytest

from grulow import noise_shares

CASES = Path(__file__).parent / "cases"


def test_shares_of_a_known_spectrum():
    shares = noise_shares.device_shares(noise_shares.read_spectra(CASES / "noise_shares.txt"))
    names = [device for device, _, _ in shares]
    assert names == ["xdut.xin.xota.xminp", "xdut.xin.xrinp", "xdut.xin.xota.xmloadp"]
    assert shares[0][1] == pytest.approx(16e-18)
    assert shares[0][2] == pytest.approx(16 / 25)
    assert shares[1][2] == pytest.approx(9 / 25)


def test_order_follows_power_not_position():
    first = noise_shares.device_shares({"onoise_spectrum": 1.0, "onoise_n.a.nr1": 0.2, "onoise_n.b.nr1": 0.6})
    second = noise_shares.device_shares({"onoise_spectrum": 1.0, "onoise_n.b.nr1": 0.6, "onoise_n.a.nr1": 0.2})
    assert [entry[0] for entry in first] == [entry[0] for entry in second] == ["b", "a"]


def test_the_other_row_gives_other_shares():
    shares = dict((device, share) for device, _, share in noise_shares.device_shares(noise_shares.read_spectra(CASES / "noise_shares.txt", row=0)))
    assert shares["xdut.xin.xrinp"] == pytest.approx(16e-18 / 5.1e-9**2)


@pytest.mark.parametrize("text", [
    "",
    " frequency onoise_spectrum\n",
    " frequency onoise_spectrum onoise_n.a.nr1\n 1 1 1\n 2 x 1\n",
    " frequency onoise_spectrum onoise_n.a.nr1\n 1 1 1\n 2 1\n",
])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(noise_shares.SharesError):
        noise_shares.read_spectra(path)


@pytest.mark.parametrize("spectra", [{"onoise_n.a.nr1": 1.0}, {"onoise_spectrum": 0.0, "onoise_n.a.nr1": 1.0}, {"onoise_spectrum": 1.0}])
def test_spectra_without_total_or_devices_fail(spectra):
    with pytest.raises(noise_shares.SharesError):
        noise_shares.device_shares(spectra)


def test_missing_file_fails_from_the_command_line(tmp_path, capsys):
    assert noise_shares.main([str(tmp_path / "absent.txt")]) == 1
    assert "absent.txt" in capsys.readouterr().err
