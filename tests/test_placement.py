import math

import pytest

from grulow import model, placement, prototype
from grulow.model import ModelError

ADOPTED = model.Filter(r_source=50, r_in=2203.0, r_f=2250.0, c_f=23.24e-12, r_a=899.6, c_a=85.25e-12, r_b=899.6,
                       r_q=449.8, r_fb=1799.2, c_i=46 * 1.1991e-12, c_x=54 * 1.1991e-12, r_switch_in=28.5,
                       r_switch_f=28.5)


def test_synthesis_returns_the_elements_of_its_own_poles():
    f3db = model.f3db(ADOPTED)
    (pair, q), stage, passive = model.pole_pairs(model.poles(ADOPTED))
    assert stage[0] == pytest.approx(1 / (2 * math.pi * (ADOPTED.r_f + ADOPTED.r_switch_f) * ADOPTED.c_f), rel=1e-6)
    poles = prototype.Placement(real=(stage[0] / f3db, passive[0] / f3db), pair_frequency=pair / f3db, pair_q=q)
    units = placement.Units(ADOPTED)
    candidate = placement.synthesised(poles, f3db, ADOPTED, units, ADOPTED.r_f, 4, 1, 2)
    assert candidate.c_f == pytest.approx(ADOPTED.c_f, rel=1e-3)
    assert candidate.c_a == pytest.approx(ADOPTED.c_a, rel=1e-3)
    assert (candidate.i_units, candidate.x_units) == (46, 54)


def test_lower_q_needs_less_cx_against_ci():
    units = placement.Units(ADOPTED)
    higher = prototype.Placement(real=(0.903, 1.023), pair_frequency=0.940, pair_q=1.60)
    lower = prototype.Placement(real=(1.1, 1.1), pair_frequency=0.97, pair_q=1.2)
    first = placement.synthesised(higher, 2.45e6, ADOPTED, units, ADOPTED.r_f, 4, 1, 2)
    found = placement.synthesised(lower, 2.45e6, ADOPTED, units, ADOPTED.r_f, 4, 1, 2)
    assert found.x_units / found.i_units < first.x_units / first.i_units
    assert found.c_f < first.c_f


def test_every_grid_point_rounds_to_even_units():
    units = placement.Units(ADOPTED)
    points = list(placement.grid())[::97]
    counts = set()
    for quality, first, second, fb_units, q_units, b_units, r_f in points:
        poles = prototype.Placement(real=(first, second), pair_frequency=1.0, pair_q=quality).rescaled()
        try:
            candidate = placement.synthesised(poles, 2.45e6, ADOPTED, units, r_f, fb_units, q_units, b_units)
        except ModelError:
            continue
        counts.update((candidate.i_units, candidate.x_units))
    assert len(counts) > 5
    assert all(count % 2 == 0 for count in counts)


def test_even_units_rounds_to_the_nearest_pair():
    assert placement.even_units(57 * 1.2e-12, 1.2e-12) == 56
    assert placement.even_units(59.2 * 1.2e-12, 1.2e-12) == 60
    assert placement.even_units(0.2e-12, 1.2e-12) == 2


def test_area_of_today():
    units = placement.Units(ADOPTED)
    area = units.area(units.candidate_of(ADOPTED))
    expected = 2 * 124.42 ** 2 + 2 * 168.52 ** 2 + 2 * 100 * 28.22 ** 2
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
