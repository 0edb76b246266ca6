import pytest

from grulow import centring, model
from grulow.model import Filter


def banked_filter():
    filt = Filter(r_source=50, r_in=1750, r_f=1800, c_f=9.85e-12, r_a=900, c_a=23.9e-12, r_b=900, r_q=450,
                  r_fb=1800, c_i=14.3e-12, c_x=18.5e-12)
    filt.banks = {"c_f": (29.55e-12, 20.0), "c_a": (71.7e-12, 8.0), "c_i": (43e-12, 10.0), "c_x": (55.6e-12, 12.0)}
    return filt


def test_fixed_parts_centre_the_open_banks():
    filt = banked_filter()
    open_banks = Filter(**{**filt.__dict__, "banks": {}})
    target = 1.02 * model.f3db(open_banks)
    scale = centring.scaled_to(open_banks, None, None, ("c_f", "c_a"), target, 10e3)
    assert 0.9 < scale < 1.0
    moved = Filter(**{**open_banks.__dict__, "c_f": open_banks.c_f * scale, "c_a": open_banks.c_a * scale})
    assert model.f3db(moved) == pytest.approx(target, rel=1e-4)


def test_banks_centre_the_closed_range_and_leave_the_fixed_parts():
    filt = banked_filter()
    target = 0.97 * model.f3db(filt)
    scale = centring.scaled_to(filt, None, None, (("bank", "c_f"), ("bank", "c_a")), target, 10e3)
    assert scale > 1
    assert filt.banks["c_f"][0] == 29.55e-12 and filt.c_f == 9.85e-12


def test_an_unreachable_target_is_refused():
    with pytest.raises(model.ModelError):
        centring.scaled_to(banked_filter(), None, None, ("c_f",), 100e6, 10e3)


def test_a_run_without_both_cutoffs_fails(tmp_path, capsys):
    (tmp_path / "command.log").write_text("f3db_tr_mhz = 2.45\n")
    assert centring.main(["--run", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "both ranges" in capsys.readouterr().err
