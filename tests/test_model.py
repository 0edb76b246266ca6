import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from grulow import model
from grulow import model_bench
from grulow import prototype
from grulow.model import Filter, ModelError, Ota

CASES = Path(__file__).parent / "cases"
KT4 = 4 * model.BOLTZMANN * (27 + 273.15)


def unity_filter(**changes):
    values = dict(r_source=50, r_in=1750, r_f=1800, c_f=39.4e-12, r_a=900, c_a=95.6e-12, r_b=900, r_q=450,
                  r_fb=1800, c_i=57.3e-12, c_x=74.1e-12, temperature=27.0)
    values.update(changes)
    return Filter(**values)


def pair(filt, ota_in=None, ota_bq=None):
    found = [(f, q) for f, q in model.pole_pairs(model.poles(filt, ota_in, ota_bq)) if q is not None]
    assert len(found) == 1
    return found[0]


# ideal amplifiers

def test_ideal_core_gives_the_slp_equations():
    # a vanishing ra and no ca leave the biquad driven from a voltage source, as in the equations
    filt = unity_filter(r_a=1e-6, c_a=0.0)
    _, w0, q = model.slp(filt.r_b, filt.r_fb, filt.r_q, filt.c_x, filt.c_i, -1)
    f0, found_q = pair(filt)
    assert f0 == pytest.approx(w0 / (2 * math.pi), rel=1e-6)
    assert found_q == pytest.approx(q, rel=1e-6)
    real = [f for f, q in model.pole_pairs(model.poles(filt)) if q is None]
    assert real[0] == pytest.approx(model.input_stage_pole(filt), rel=1e-6)


def test_slp_equations_against_numbers():
    h0, w0, q = model.slp(1e3, 2e3, 1e3, 1e-9, 1e-9, 0)
    assert h0 == -2
    assert w0 == pytest.approx(1 / math.sqrt(2e-12))
    assert q == pytest.approx(1e3 * math.sqrt(2e-12) / (1e-9 * (2e6 + 1e6 + 2e6)))


def biquad_roots(filt):
    """The two roots of the core, once the input stage's real pole is taken out."""
    roots = list(model.poles(filt))
    stage = -2 * math.pi * model.input_stage_pole(filt)
    roots.pop(int(np.argmin([abs(root - stage) for root in roots])))
    assert len(roots) == 2
    return roots


def test_k_plus_one_lowers_q_as_the_equations_say():
    # with k = +1 the q falls below one half, so the pair splits into two real roots: w0^2 = s1 s2, w0/q = -(s1 + s2)
    for k in (-1.0, 1.0):
        filt = unity_filter(r_a=1e-6, c_a=0.0, k=k)
        _, w0, q = model.slp(filt.r_b, filt.r_fb, filt.r_q, filt.c_x, filt.c_i, k)
        first, second = biquad_roots(filt)
        assert (first * second).real == pytest.approx(w0 ** 2, rel=1e-6)
        assert -(first + second).real == pytest.approx(w0 / q, rel=1e-6)
    assert model.slp(900, 1800, 450, 74.1e-12, 57.3e-12, 1.0)[2] < 0.5 < model.slp(900, 1800, 450, 74.1e-12,
                                                                                    57.3e-12, -1.0)[2]


def test_unity_passband():
    assert abs(model.transfer(unity_filter(r_in=1800, r_source=0.0), 10.0)[0]) == pytest.approx(1, rel=1e-5)


# noise

def test_feedback_resistor_noise_is_4ktr():
    # at low frequency e1 sits at the virtual ground, so rfb's current flows through rfb itself: 4kT rfb a side
    filt = unity_filter()
    quiet = Ota(gain=1e9, bandwidth=1e18, pole2=1e18)
    found = model.output_noise(filt, quiet, quiet, 10.0)
    assert found["rfb"][0] == pytest.approx(2 * KT4 * filt.r_fb, rel=1e-4)
    assert found["rb"][0] == pytest.approx(2 * KT4 * filt.r_b * (filt.r_fb / (filt.r_a + filt.r_b)) ** 2, rel=1e-4)


def test_amplifier_noise_reaches_the_output_with_its_noise_gain():
    filt = unity_filter()
    loud = Ota(gain=1e9, bandwidth=1e18, pole2=1e18, noise_frequency=np.array([1.0, 1e9]),
               noise_density=np.array([5e-9, 5e-9]))
    found = model.output_noise(filt, loud, loud, 10.0)
    # ota_bq sees rfb against rq + (rb + ra) to ground at dc: noise gain 1 + rfb / (ra + rb)
    assert math.sqrt(found["ota_bq"][0]) == pytest.approx(5e-9 * (1 + filt.r_fb / (filt.r_a + filt.r_b)), rel=1e-4)


# finite amplifiers

def test_twice_the_bandwidth_halves_the_pole_error():
    filt = unity_filter()
    ideal = pair(filt)
    slow = Ota(gain=1e4, bandwidth=50e6, pole2=1e12)
    fast = Ota(gain=1e4, bandwidth=100e6, pole2=1e12)
    error_slow = pair(filt, slow, slow)[0] / ideal[0] - 1
    error_fast = pair(filt, fast, fast)[0] / ideal[0] - 1
    assert error_slow * error_fast > 0
    assert 0.001 < abs(error_slow) < 0.2
    assert abs(error_slow / error_fast) == pytest.approx(2, rel=0.25)
    assert model.f3db(filt, fast, fast) == pytest.approx(model.f3db(filt), rel=abs(error_slow))


def test_fitted_ota_recovers_two_poles():
    frequency = np.logspace(1, 9, 161)
    known = Ota(gain=2000, bandwidth=80e6, pole2=30e6)
    fitted = model.fitted_ota(frequency, known.open_loop(frequency))
    assert fitted.gain == pytest.approx(2000, rel=1e-3)
    assert fitted.bandwidth == pytest.approx(80e6, rel=1e-3)
    assert fitted.pole2 == pytest.approx(30e6, rel=1e-3)
    unity = fitted.unity
    assert abs(known.open_loop(np.array([unity])))[0] == pytest.approx(1, rel=0.02)


def test_fitted_ota_refuses_a_response_without_a_crossing():
    frequency = np.logspace(1, 9, 161)
    with pytest.raises(ModelError):
        model.fitted_ota(frequency, 1000 / (1 + 1j * frequency / 1e9) + 2)


def test_fitted_ota_refuses_a_short_response():
    with pytest.raises(ModelError):
        model.fitted_ota(np.logspace(1, 3, 20), np.ones(20) * 100)


# reading the netlists and the runs

def core_devices():
    return model_bench.devices(model_bench.subcircuits((CASES / "model_core.sp").read_text())["slp_core"])


def test_chain_follows_split_resistors_past_a_branch():
    path, nets = model_bench.chain(core_devices(), "OUTP", "e1_p")
    assert [d.name for d in path] == ["x7", "x8"]
    assert nets == ["n3"]


def test_chain_refuses_a_missing_path():
    with pytest.raises(ModelError):
        model_bench.chain(core_devices(), "OUTP", "nowhere")


def test_gate_drive_follows_an_extracted_resistor_chain():
    level = model_bench.devices([".subckt x", "x1 g1 n1 vss rppd w=0.5u l=16u", "x2 n1 n2 vss rppd w=0.5u l=16u",
                                 "x3 n2 RGB vss rppd w=0.5u l=16u", "x4 d g1 s vss sg13_hv_nmos w=1u l=0.6u",
                                 ".ends"])
    assert model_bench.driven_by(level, "g1") == "rgb"
    assert model_bench.driven_by(level, "rg") == "rg"


def test_gate_drive_refuses_a_chain_that_ends_nowhere():
    level = model_bench.devices([".subckt x", "x1 g1 n1 vss rppd w=0.5u l=16u", ".ends"])
    with pytest.raises(ModelError):
        model_bench.driven_by(level, "g1")


def test_wiring_lumps_by_side():
    values = model_bench.Values({("rppd", 2000, 3212): 450.0})
    names = {"e1_p": ("E", 1), "e1_n": ("E", -1), "virtual_p": ("V", 1), "virtual_n": ("V", -1),
             "outp": ("O", 1), "outn": ("O", -1), "inp": ("P", 1), "inn": ("P", -1)}
    chains = {("inp", "e1_p"): ["n1"], ("inn", "e1_n"): ["n2"]}
    ground, same, cross = model_bench.wiring(core_devices(), values, names, chains)
    assert cross[("O", "V")] == pytest.approx(1e-15)
    assert ground["E"] == pytest.approx(6e-15)
    assert ground["P"] == pytest.approx(2e-15)
    assert ground["E"] and not same


def test_values_scale_by_count():
    values = model_bench.Values({("cap_cmim", 28220, 28220): 1.2e-12, ("rppd", 2000, 3212): 450.0})
    devices = {d.name: d for d in core_devices()}
    assert values.of(devices["x13"]) == pytest.approx(48 * 1.2e-12)
    assert values.resistance(core_devices(), "INP", "e1_p") == pytest.approx(900)
    with pytest.raises(ModelError):
        values.of(devices["x11"])


def test_printed_needs_each_name_once():
    assert model_bench.printed("f3db_tr_mhz = 2.45\n", ["f3db_tr_mhz"]) == [2.45]
    with pytest.raises(ModelError):
        model_bench.printed("f3db_tr_mhz = 2.45\nf3db_tr_mhz = 2.46\n", ["f3db_tr_mhz"])
    with pytest.raises(ModelError):
        model_bench.printed("f3db_tr_mhz = nothing\n", ["f3db_tr_mhz"])


def test_tables_refuse_garbled_and_missing_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("".join(f"{10 ** (k / 10):.6e} 1.0 0.5\n" for k in range(20)))
    frequency, values = model_bench.complex_table(good)
    assert values[0] == 1 + 0.5j
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text().replace("1.0 0.5", "1.0 nope", 1))
    with pytest.raises(ModelError):
        model_bench.complex_table(garbled)
    with pytest.raises(ModelError):
        model_bench.complex_table(tmp_path / "missing.txt")
    short = tmp_path / "short.txt"
    short.write_text("1 2 3\n")
    with pytest.raises(ModelError):
        model_bench.complex_table(short)


def test_amplifier_noise_refuses_a_missing_record(tmp_path):
    with pytest.raises(ModelError):
        model_bench.amplifier_noise(tmp_path / "missing.txt", (np.array([1e3]), np.array([10.0])), "xcore", set())


def test_bench_fails_cleanly_without_its_netlist(tmp_path, capsys):
    header = tmp_path / "header.sp"
    header.write_text(".temp 27\n")
    assert model_bench.main(["--netlist", str(tmp_path / "missing.spice"), "--header", str(header),
                             str(tmp_path / "run")]) == 1
    assert "grulow-model" in capsys.readouterr().err


# synthesis from the table of prototype poles

def test_section_polynomial_has_the_equations_roots():
    filt = unity_filter(r_source=0.0, r_a=1100, r_b=700)
    polynomial = model.section_polynomial(filt.r_a, filt.c_a, filt.r_b, filt.r_q, filt.r_fb, filt.c_i, filt.c_x)
    stage = -2 * math.pi * model.input_stage_pole(filt)
    found = [root for root in model.poles(filt) if abs(root - stage) > 1e-6 * abs(stage)]
    expected = np.real(np.poly(found))[::-1]
    assert polynomial == pytest.approx(expected / expected[0], rel=1e-6)


@pytest.mark.parametrize("placement", [prototype.TABLE,
                                       prototype.Placement(real=(1.15, 1.05), pair_frequency=0.97, pair_q=1.3)])
def test_synthesised_filter_has_the_placement(placement):
    filt = model.synthesised(placement, 2.45e6, 50, 1750, 1800, 900, 900, 450, 1800)
    assert model.f3db(filt) == pytest.approx(2.45e6, rel=1e-4)
    expected = placement.poles() * 2.45e6
    assert model.input_stage_pole(filt) == pytest.approx(-expected[0].real / (2 * math.pi), rel=1e-9)
    pairs = model.pole_pairs(model.poles(filt))
    real = sorted(f for f, q in pairs if q is None)
    assert real == pytest.approx(sorted(-expected[:2].real / (2 * math.pi)), rel=1e-5)
    (f0, q), = [(f, q) for f, q in pairs if q is not None]
    assert f0 == pytest.approx(abs(expected[2]) / (2 * math.pi), rel=1e-5)
    assert q == pytest.approx(placement.pair_q, rel=1e-5)



def test_stage_current_at_dc_is_the_feedback_and_passive_branches():
    filt = unity_filter()
    stage = -(filt.r_f + filt.r_switch_f) / (filt.r_source + filt.r_in + filt.r_switch_in)
    expected = stage * (1 / (filt.r_f + filt.r_switch_f) + 1 / (filt.r_a + filt.r_b))
    assert model.stage_current(filt, 1.0)[0] == pytest.approx(expected, rel=1e-6)


def test_lower_ra_lets_ca_load_the_stage_near_the_cutoff():
    filt, heavier = unity_filter(), unity_filter(r_a=450)
    dc, near = (abs(model.stage_current(heavier, f)[0]) / abs(model.stage_current(filt, f)[0]) for f in (1e3, 3e6))
    assert dc == pytest.approx((1 / 1800 + 1 / 1350) / (1 / 1800 + 1 / 1800), rel=1e-3)
    assert near > 1.4


# capacitor banks of the 2.5 MHz range

def banked(r_switch, **changes):
    filt = unity_filter(**changes)
    parts = {name: getattr(filt, name) for name in ("c_f", "c_a", "c_i", "c_x")}
    filt.banks = {name: (0.75 * value, r_switch) for name, value in parts.items()}
    for name, value in parts.items():
        setattr(filt, name, 0.25 * value)
    return filt


def test_banks_with_ideal_switches_are_the_whole_capacitors():
    whole = unity_filter()
    assert model.with_banks(banked(0.0)) == pytest.approx({n: getattr(whole, n) for n in ("c_f", "c_a", "c_i", "c_x")})
    assert model.f3db(banked(0.0)) == pytest.approx(model.f3db(whole), rel=1e-6)


def test_bank_admittance_is_a_series_rc():
    filt = banked(100.0)
    s = 2j * math.pi * 1e6
    c_bank = filt.banks["c_i"][0]
    expected = s * filt.c_i + 1 / (100.0 + 1 / (s * c_bank))
    assert model.admittance(filt, "c_i", s) == pytest.approx(expected, rel=1e-12)
    assert model.admittance(unity_filter(), "c_i", s) == pytest.approx(s * unity_filter().c_i, rel=1e-12)


def test_series_switches_lower_the_pair_q_and_the_cutoff():
    # the phase lead of a series resistance lowers q, about 2 q w0 ron cbank^2 / c on ci's bank
    def below_10mhz(filt):
        found = [q for f, q in model.pole_pairs(model.poles(filt)) if q is not None and f < 10e6]
        assert len(found) == 1
        return found[0]

    q_ideal, q_switched = below_10mhz(banked(0.0)), below_10mhz(banked(30.0))
    assert q_switched < q_ideal
    assert model.f3db(banked(30.0)) < model.f3db(banked(0.0))


def test_open_banks_leave_a_quarter_of_each_capacitor():
    filt = banked(10.0)
    four_times = dataclasses.replace(filt, banks={})
    assert model.f3db(four_times) == pytest.approx(4 * model.f3db(unity_filter()), rel=1e-5)


def test_figure_names_of_the_10mhz_range():
    span = model.RANGES["10m"]
    assert model_bench.named("f3db_err_pct", span) == "f3db_err_10m_pct"
    assert model_bench.named("pair_q_model", span) == "pair_q_model_10m"
    assert model_bench.named("f3db_err_pct", model.RANGES["2m5"]) == "f3db_err_pct"
