import math
from pathlib import Path

import numpy as np
import pytest

from grulow.cutoff import (
    CutoffError,
    RecordError,
    estimate_cutoff,
    error_percent,
    main,
    normalise,
    prototype_crossings,
    prototype_poles,
    read_record,
    record_crossings,
    shape_error,
    step_response,
)
from grulow import prototype
from grulow.prototype import Placement, gain

CASES = Path(__file__).parent / "cases"


def prototype_record(cutoff_hz, delay=20e-9, toggle=0.4e-6, pedestal=1.65, step=0.4, length=4e-6, points=3000, seed=1):
    rng = np.random.default_rng(seed)
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(0.5, 1.5, points - 1))])
    time *= length / time[-1]
    edge = np.clip(time - toggle - delay, 0.0, None) * cutoff_hz
    return time, pedestal + step * step_response(prototype_poles(), edge)


def write_record(path, time, value):
    lines = [" time            v(tout)"] + [f" {t:.10e}  {v:.10e}" for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")
    return path


# prototype

def test_prototype_cutoff_is_one_hertz():
    assert abs(gain(prototype_poles(), 2 * math.pi)[()]) ** 2 == pytest.approx(0.5, abs=1e-9)


def test_prototype_step_settles_to_one():
    assert step_response(prototype_poles(), 0.0) == pytest.approx(0.0, abs=1e-12)
    assert step_response(prototype_poles(), 20.0) == pytest.approx(1.0, abs=1e-9)


# known answers

@pytest.mark.parametrize("cutoff_mhz", [2.45, 1.9])
def test_known_cutoff(cutoff_mhz):
    time, value = prototype_record(cutoff_mhz * 1e6)
    estimate = estimate_cutoff(time, value, after=0.4e-6)
    assert error_percent(estimate.cutoff_hz, cutoff_mhz * 1e6) < 1
    assert estimate.delay_s == pytest.approx(20e-9, abs=3e-9)


def test_falling_step():
    time, value = prototype_record(2.45e6, step=-0.4)
    estimate = estimate_cutoff(time, value)
    assert error_percent(estimate.cutoff_hz, 2.45e6) < 1
    assert estimate.step_v == pytest.approx(-0.4, rel=1e-3)


OTHER_Q = Placement(real=(0.903, 1.023), pair_frequency=0.940, pair_q=1.60)


# a record of the first placement (pair Q 1.60), read through that placement's poles
def test_fixed_case_file(capsys):
    assert main([str(CASES / "falling_2p45mhz.txt"), "--after", "0.5e-6", "--reference-mhz", "2.45"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("fc_step_mhz = ")
    assert lines[1].startswith("fc_err_pct = ")
    time, value = read_record(CASES / "falling_2p45mhz.txt")
    found = estimate_cutoff(time, value, after=0.5e-6, placement=OTHER_Q)
    assert error_percent(found.cutoff_hz, 2.45e6) < 1


def test_after_skips_the_record_before_the_toggle():
    time, value = prototype_record(1.9e6)
    value[time < 0.2e-6] += 0.2
    assert error_percent(estimate_cutoff(time, value, after=0.4e-6).cutoff_hz, 1.9e6) < 1
    with pytest.raises(CutoffError):
        estimate_cutoff(time, value)


# wrong answers are not passed

def test_wrong_time_scale_fails():
    time, value = prototype_record(2.45e6)
    estimate = estimate_cutoff(2 * time, value)
    assert error_percent(estimate.cutoff_hz, 2.45e6) > 40


def test_reversed_edge_is_refused():
    time, value = prototype_record(2.45e6, toggle=0.0, delay=0.0)
    reversed_value = value[::-1].copy()
    with pytest.raises(CutoffError):
        estimate_cutoff(time[-1] - time[::-1], reversed_value)


def test_swapped_normalisation_is_refused():
    time, value = prototype_record(2.45e6)
    initial, final = value[0], value[-1]
    assert record_crossings(time, normalise(value, initial, final)).size == 9
    with pytest.raises(CutoffError):
        record_crossings(time, normalise(value, final, initial))


def test_first_order_record_is_refused():
    time = np.linspace(0.0, 4e-6, 2000)
    tau = 1 / (2 * math.pi * 2.45e6)
    value = 1.65 + 0.4 * (1 - np.exp(-np.clip(time - 0.4e-6, 0.0, None) / tau))
    with pytest.raises(CutoffError, match="prototype"):
        estimate_cutoff(time, value)


@pytest.mark.parametrize("first, last", [(0.05, 0.01), (0.01, 0.05)])
def test_worst_crossing_is_picked_in_either_order(first, last):
    prototype = np.array(prototype_crossings())
    record = 20e-9 + prototype / 2.45e6
    rise = (prototype[-1] - prototype[0]) / 2.45e6
    record[0] += first * rise
    record[-1] += last * rise
    worst = shape_error(prototype, record)
    assert worst > 0.02
    mirrored = record.copy()
    mirrored[0] = record[0] - first * rise + last * rise
    mirrored[-1] = record[-1] - last * rise + first * rise
    assert shape_error(prototype, mirrored) == pytest.approx(worst, rel=0.2)


# refused records

def test_flat_record_has_no_edge():
    time = np.linspace(0.0, 4e-6, 500)
    with pytest.raises(CutoffError, match="no edge"):
        estimate_cutoff(time, np.full_like(time, 1.65))


def test_small_step_is_refused():
    time, value = prototype_record(2.45e6, step=0.5e-3)
    with pytest.raises(CutoffError, match="no edge"):
        estimate_cutoff(time, value)


def test_unsettled_edge_is_refused():
    time, value = prototype_record(2.45e6)
    keep = time < 0.8e-6
    with pytest.raises(CutoffError, match="not settled"):
        estimate_cutoff(time[keep], value[keep])


# reader

def test_reader_round_trip(tmp_path):
    time, value = prototype_record(2.45e6, points=200)
    read_time, read_value = read_record(write_record(tmp_path / "tout.txt", time, value))
    assert np.allclose(read_time, time) and np.allclose(read_value, value)


def record_text(tmp_path, body):
    path = tmp_path / "tout.txt"
    path.write_text(body)
    return path


def good_lines(count=50):
    time, value = prototype_record(2.45e6, points=count)
    return [f"{t:.10e} {v:.10e}" for t, v in zip(time, value)]


@pytest.mark.parametrize(
    "body",
    [
        "",
        "time v(tout)\n",
        "time v(tout)\n" + "\n".join(good_lines(10)) + "\n",
        "time v(tout)\n" + "\n".join(good_lines()[:30] + ["1.2e-6 1.6 0.3"] + good_lines()[30:]) + "\n",
        "time v(tout)\n" + "\n".join(good_lines()[:30] + ["1.2e-6 abc"]) + "\n",
        "time v(tout)\n" + "\n".join(good_lines()) + "\n4e-6",
        "time v(tout)\n" + "\n".join(good_lines()[:30] + [good_lines()[30].split()[0] + " nan"] + good_lines()[31:]) + "\n",
        "time v(tout)\n" + "\n".join(good_lines()[:30] + good_lines()[29:]) + "\n",
        "time v(tout)\n" + "\n".join(good_lines()[30:] + good_lines()[:30]) + "\n",
        "\n".join(good_lines()) + "\n",
    ],
    ids=["empty", "header only", "truncated", "three columns", "garbled", "cut line", "nan", "repeated time",
         "time goes back", "no header"],
)
def test_bad_record_is_refused(tmp_path, body):
    with pytest.raises(RecordError):
        read_record(record_text(tmp_path, body))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        read_record(tmp_path / "missing.txt")


# command line

def test_command_line_prints_the_figures(tmp_path, capsys):
    path = write_record(tmp_path / "tout.txt", *prototype_record(2.0e6))
    assert main([str(path), "--after", "0.4e-6", "--reference-mhz", "2.0"]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["fc_step_mhz", "fc_err_pct"]


def test_command_line_reads_numbers_from_files(tmp_path, capsys):
    path = write_record(tmp_path / "tout.txt", *prototype_record(2.0e6))
    (tmp_path / "step_time.txt").write_text("0.4e-6\n")
    (tmp_path / "f3db.txt").write_text("f3db_mhz = 2.0\n")
    arguments = [str(path), "--after-file", str(tmp_path / "step_time.txt"), "--reference-file", str(tmp_path / "f3db.txt")]
    assert main(arguments) == 0
    assert float(capsys.readouterr().out.splitlines()[1].split("=")[1]) < 1


@pytest.mark.parametrize("name", ["missing.txt", "truncated.txt"])
def test_command_line_fails_with_the_message(tmp_path, capsys, name):
    time, value = prototype_record(2.45e6)
    write_record(tmp_path / "truncated.txt", time[time < 0.8e-6], value[time < 0.8e-6])
    assert main([str(tmp_path / name)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: ")


def test_command_line_refuses_garbled_case(capsys):
    assert main([str(CASES / "garbled.txt")]) != 0
    assert "expected two numbers" in capsys.readouterr().err


# the table of prototype poles



def placement_record(placement, cutoff_hz, toggle=0.4e-6, length=4e-6, points=3000):
    time = np.linspace(0.0, length, points)
    edge = np.clip(time - toggle, 0.0, None) * cutoff_hz
    return time, 1.65 + 0.4 * step_response(prototype_poles(placement), edge)


def test_table_poles_are_the_extractor_prototype():
    assert np.allclose(prototype_poles(), prototype.TABLE.poles())
    assert prototype.TABLE.real == (1.183, 1.263)
    assert (prototype.TABLE.pair_frequency, prototype.TABLE.pair_q) == (0.981, 1.19)


def test_extractor_follows_the_table(monkeypatch):
    time, value = placement_record(OTHER_Q, 2.45e6)
    today = estimate_cutoff(time, value, after=0.4e-6)
    assert error_percent(today.cutoff_hz, 2.45e6) > 2
    monkeypatch.setattr(prototype, "TABLE", OTHER_Q)
    assert error_percent(estimate_cutoff(time, value, after=0.4e-6).cutoff_hz, 2.45e6) < 0.3
    monkeypatch.undo()
    assert estimate_cutoff(time, value, after=0.4e-6).cutoff_hz == pytest.approx(today.cutoff_hz, rel=1e-9)


def test_placement_can_be_given_to_the_extractor():
    time, value = placement_record(OTHER_Q, 1.9e6)
    assert error_percent(estimate_cutoff(time, value, placement=OTHER_Q).cutoff_hz, 1.9e6) < 0.3
    time, value = placement_record(prototype.TABLE, 1.9e6)
    assert error_percent(estimate_cutoff(time, value, placement=OTHER_Q).cutoff_hz, 1.9e6) > 2


def test_pair_below_half_q_is_refused():
    with pytest.raises(prototype.PrototypeError):
        Placement(real=(1.0, 1.0), pair_frequency=1.0, pair_q=0.4).poles()


# the 10 mhz range

def test_each_range_reads_its_own_table(tmp_path, capsys, monkeypatch):
    time, value = placement_record(prototype.TABLES["10m"], 9.8e6, toggle=0.1e-6, length=1e-6)
    path = write_record(tmp_path / "tout_10m.txt", time, value)
    assert main([str(path), "--after", "0.1e-6", "--reference-mhz", "9.8", "--range", "10m"]) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(found) == ["fc_step_10m_mhz", "fc_err_10m_pct"]
    assert float(found["fc_err_10m_pct"]) < 0.1

    # a table far from the 2.5 MHz range's is read only through --range
    monkeypatch.setitem(prototype.TABLES, "10m", OTHER_Q)
    path = write_record(tmp_path / "other.txt", *placement_record(OTHER_Q, 9.8e6, toggle=0.1e-6, length=1e-6))
    for arguments, low, high in ((["--range", "10m"], 0, 0.3), ([], 2, 100)):
        assert main([str(path), "--after", "0.1e-6", "--reference-mhz", "9.8"] + arguments) == 0
        error = float(capsys.readouterr().out.splitlines()[1].split("=")[1])
        assert low < error < high


def test_unknown_range_is_refused(tmp_path):
    path = write_record(tmp_path / "tout.txt", *prototype_record(2.0e6))
    with pytest.raises(SystemExit):
        main([str(path), "--range", "40m"])
