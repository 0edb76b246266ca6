import pytest

from grulow import model, placement, prototype
from grulow.model import ModelError

TODAY = model.Filter(r_source=50, r_in=1753.2, r_f=1800.1, c_f=39.38e-12, r_a=900.0, c_a=95.64e-12, r_b=899.6,
                     r_q=449.8, r_fb=1799.2, c_i=57.56e-12, c_x=74.34e-12, r_switch_in=28.5, r_switch_f=28.5)


def test_table_synthesis_gives_the_elements_as_built():
    units = placement.Units(TODAY)
    candidate = placement.synthesised(prototype.TABLE, 2.45e6, TODAY, units, TODAY.r_f, 4, 1, 2)
    assert candidate.c_f == pytest.approx(TODAY.c_f, rel=0.03)
    assert candidate.c_a == pytest.approx(TODAY.c_a, rel=0.03)
    assert (candidate.i_units, candidate.x_units) == pytest.approx((48, 62), abs=1.5)
    assert candidate.r_in == pytest.approx(TODAY.r_in, abs=1)


def test_lower_q_needs_less_cx_against_ci():
    units = placement.Units(TODAY)
    table = placement.synthesised(prototype.TABLE, 2.45e6, TODAY, units, TODAY.r_f, 4, 1, 2)
    lower = prototype.Placement(real=(1.1, 1.1), pair_frequency=0.97, pair_q=1.2)
    found = placement.synthesised(lower, 2.45e6, TODAY, units, TODAY.r_f, 4, 1, 2)
    assert found.x_units / found.i_units < table.x_units / table.i_units
    assert found.c_f < table.c_f


def test_area_of_today():
    units = placement.Units(TODAY)
    area = units.area(units.candidate_of(TODAY))
    expected = 2 * 161.98 ** 2 + 2 * 178.5 ** 2 + 2 * 110 * 28.22 ** 2
    assert area == pytest.approx(expected, rel=1e-6)


def test_missing_model_run_fails(tmp_path, capsys):
    (tmp_path / "tt_3v3_27c").mkdir()
    (tmp_path / "tt_3v3_27c" / "cells.spice").write_text("* cells\n")
    assert placement.main(["--runs", str(tmp_path), "--out", str(tmp_path / "out"), "--jobs", "1"]) == 1
    assert "missing" in capsys.readouterr().err


def test_corner_run_names_the_missing_file(tmp_path):
    with pytest.raises(ModelError, match="header.spice"):
        (tmp_path / "ss_3v0_125c").mkdir()
        (tmp_path / "ss_3v0_125c" / "cells.spice").write_text("* cells\n")
        placement.corner_run(("ss_3v0_125c", tmp_path, tmp_path / "out", "benches/board.sp"))
