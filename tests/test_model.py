import json
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from tia import measure, model, model_fit
from tia.model import ModelError, Params, Range, Timing
from tia.model_runs import Corner, RunError, Simulator

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
CORNER = {"name": "tt", "process": "tt", "temp": 27, "vdd": 0.6, "vdd_logic": 1.8}


def stage(**changes):
    values = dict(rf=1e6, cf=4e-12, tau_rf=1e-12, a0=1e7, ugf=1e12, zero=math.inf, poles=(), cin=0.0, cin_fb=0.0,
                  rf_noise=1.287e-13, vos=0.0, vos_reset=0.0, iph_wake=100e-9)
    values.update(changes)
    return Range(**values)


def params(**changes):
    values = dict(corner=dict(CORNER), hi=stage(), lo=stage(rf=1e5, cf=20e-12, iph_wake=1e-6),
                  r_reset=1e6 / 11, cf_reset=24e-12, en_white=0.0, en_corner=0.0, en_shelf_zero=1e12,
                  en_shelf_pole=1e12, vcm=0.2,
                  vcm_delay=0.0, vcm_tau=1e-9, vcm_noise=0.0, vcm_noise_pole=1e5,
                  bias_settle=0.0, offset_drift=0.0, offset_tau=1e-6, i_on=5e-6, i_pd=1e-10, timing=Timing())
    values.update(changes)
    return Params(**values)


# closed loop

def test_ideal_amplifier_leaves_the_rf_cf_pole():
    single = stage()
    assert model.dc_transimpedance(single) == pytest.approx(1e6, rel=1e-4)
    assert model.bandwidth(single) == pytest.approx(1 / (2 * math.pi * 1e6 * 4e-12), rel=0.01)


def test_second_pole_from_the_ota_and_the_photodiode():
    # Rf (Cpd + Cf) / wu against Rf Cf + 1/wu: a second-order low pass
    real = stage(a0=1e6, ugf=250e3)
    wu = 2 * math.pi * 250e3
    c_total = model.input_capacitance(real) + 4e-12
    b1, b2 = 1e6 * 4e-12 + 1 / wu, 1e6 * c_total / wu
    f = np.logspace(2, 6, 401)
    s = 2j * np.pi * f
    expected = 1e6 / (1 + s * b1 + s**2 * b2)
    assert np.allclose(np.abs(model.transimpedance(real, f)), np.abs(expected), rtol=0.01)


def test_doubled_cf_halves_the_bandwidth():
    right, wrong = stage(), stage(cf=8e-12)
    assert model.bandwidth(wrong) / model.bandwidth(right) == pytest.approx(0.5, rel=0.02)


def test_output_impedance_steps_from_its_dc_value_to_its_plateau():
    output = stage(zo_dc=500e3, zo_hf=25e3, zo_pole=300.0)
    assert abs(model.output_impedance(output, 2j * math.pi * 0.01)) == pytest.approx(500e3, rel=1e-4)
    assert abs(model.output_impedance(output, 2j * math.pi * 1e6)) == pytest.approx(25e3, rel=1e-3)


def test_infinite_gain_hides_the_output_impedance():
    ideal, resistive = stage(), stage(zo_dc=40e3, zo_hf=40e3)
    f = np.logspace(2, 6, 41)
    assert np.allclose(model.transimpedance(resistive, f), model.transimpedance(ideal, f), rtol=1e-4)


def test_dead_amplifier_passes_the_photocurrent_through_cf_into_zo():
    # no gain: the photocurrent splits between IN's capacitance and Zf + Zo, and OUT
    # is the share through Zo, with the sign of a current drawn from IN
    dead = stage(a0=1e-12, ugf=1e-12, zo_dc=20e3, zo_hf=20e3)
    f = 1e6
    s = 2j * math.pi * f
    z_f = model.feedback_impedance(dead, s)
    z_in = 1 / (1 / model.R_SHUNT + s * model.input_capacitance(dead))
    expected = -20e3 * z_in / (z_in + z_f + 20e3)
    assert model.transimpedance(dead, f) == pytest.approx(expected, rel=1e-6)


def test_dead_amplifier_carries_none_of_its_own_noise_to_out():
    dead = params(en_white=300e-9, hi=stage(a0=1e-12, ugf=1e-12, rf_noise=0.0, zo_dc=20e3, zo_hf=20e3))
    assert model.output_noise_rms(dead, dead.hi) < 1e-12


# noise

def test_resistor_noise_alone_integrates_over_the_band():
    quiet = params()
    expected = 1.287e-13 * math.sqrt(25e3 - 10)
    assert model.noise_rms(quiet, quiet.hi) == pytest.approx(expected, rel=1e-3)


def test_ota_white_noise_through_the_input_admittance():
    # 200 nV/rtHz at 10 kHz into 1/Rf + 1/Rsh and 10 pF + 5 fF + 4 pF
    noisy = params(en_white=200e-9)
    density = model.noise_density(noisy, replace(noisy.hi, rf_noise=0.0), 10e3)
    admittance = math.hypot(1e-6 + 1e-9, 2 * math.pi * 10e3 * 14.005e-12)
    assert density == pytest.approx(200e-9 * admittance, rel=1e-6)


def test_ota_noise_steps_up_by_the_shelf():
    shelved = params(en_white=200e-9, en_shelf_zero=100e3, en_shelf_pole=300e3)
    assert model.ota_noise(shelved, 1e3) == pytest.approx(200e-9, rel=1e-3)
    assert model.ota_noise(shelved, 1e9) == pytest.approx(600e-9, rel=1e-3)


# noise of one sample

BOLTZMANN = 1.380649e-23


def single_pole_rms(density, rf, cf, band=model.SAMPLE_BAND):
    """A white current density through Rf || Cf, integrated over band."""
    corner = 1 / (2 * math.pi * rf * cf)
    arc = math.atan(band[1] / corner) - math.atan(band[0] / corner)
    return density * rf * math.sqrt(corner * arc)


def test_feedback_resistor_alone_integrates_to_kt_over_cf():
    # the resistor's own current noise, 4kT/Rf, through Rf || Cf with an ideal amplifier
    kt = BOLTZMANN * 300.15
    quiet = params(hi=stage(rf_noise=math.sqrt(4 * kt / 1e6)))
    assert model.output_noise_rms(quiet, quiet.hi) == pytest.approx(math.sqrt(kt / 4e-12), rel=2e-3)


def test_white_current_through_a_single_pole():
    # 1 pA/rtHz into 1 MOhm || 4 pF: 1 uV/rtHz up to 39.8 kHz, so 250 uV rms
    white = params(hi=stage(rf_noise=1e-12))
    expected = single_pole_rms(1e-12, 1e6, 4e-12)
    assert expected == pytest.approx(250e-6, rel=2e-3)
    assert model.output_noise_rms(white, white.hi) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("temp", [0.0, 27.0, 70.0])
def test_sample_adds_kt_over_c_of_the_sampling_capacitor(temp):
    corner = dict(CORNER, temp=temp)
    white = params(corner=corner, hi=stage(rf_noise=1e-12))
    kt_c = BOLTZMANN * (temp + 273.15) / 2e-12
    expected = math.sqrt(single_pole_rms(1e-12, 1e6, 4e-12)**2 + kt_c)
    assert model.sample_noise(white, white.hi) == pytest.approx(expected, rel=2e-3)
    silent = params(corner=corner, hi=stage(rf_noise=0.0))
    assert model.sample_noise(silent, silent.hi) == pytest.approx(math.sqrt(kt_c), rel=1e-6)


def test_sample_band_reaches_past_the_closed_loop():
    # a real OTA: the integral has settled at the band's top
    real = params(en_white=280e-9, en_corner=200.0, vcm_noise=60e-9,
                  hi=stage(a0=800, ugf=225e3, poles=(3e6,)))
    wide = model.output_noise_rms(real, real.hi, band=(10.0, 1e10))
    assert model.output_noise_rms(real, real.hi) == pytest.approx(wide, rel=1e-3)


def test_sample_noise_needs_a_temperature_and_a_capacitor():
    broken = params(corner={key: value for key, value in CORNER.items() if key != "temp"})
    with pytest.raises(ModelError, match="temperature"):
        model.sample_noise(broken, broken.hi)
    with pytest.raises(ModelError, match="temperature"):
        model.sample_noise(params(corner=dict(CORNER, temp="27")), stage())
    with pytest.raises(ModelError, match="capacitance"):
        model.sample_noise(params(), stage(), c_sample=0.0)


# wake

def test_sequencer_edges_follow_the_rtl():
    t_ana, t_hold, t_release, t_ready = Timing().edges()
    assert t_ana == pytest.approx(5.205e-6)
    assert t_hold - t_ana == pytest.approx(6e-6)
    assert t_release - t_ana == pytest.approx(20e-6)
    assert t_ready - t_release == pytest.approx(36e-6)
    _, _, short_release, short_ready = Timing(n=3, m=0).edges()
    assert short_release - t_ana == pytest.approx(20e-6)
    assert short_ready - short_release == pytest.approx(34e-6)
    _, _, long_release, long_ready = Timing(n=24, m=38).edges()
    assert long_release - t_ana == pytest.approx(24e-6)
    assert long_ready - long_release == pytest.approx(38e-6)


def test_ideal_release_settles_as_one_exponential():
    # From 100 nA through Rf/11 to 100 nA through Rf with Rf Cf = 4 us: the band is 1% of
    # 0.3 V, so OUT settles ln((0.1 - 0.1/11) / 0.003) time constants after release.
    ideal = params(cf_reset=4e-12)
    t_release = ideal.timing.edges()[2]
    expected = t_release - ideal.timing.t_en + 4e-6 * math.log((0.1 - 0.1 / 11) / 0.003)
    assert model.wake_time(ideal, "hi") == pytest.approx(expected, rel=0.02)


def test_output_impedance_behind_a_large_gain_leaves_the_release_alone():
    ideal = params(cf_reset=4e-12)
    resistive = params(cf_reset=4e-12, hi=stage(a0=1e5, ugf=1e9, zo_dc=500e3, zo_hf=25e3, zo_pole=300.0))
    assert model.wake_time(resistive, "hi") == pytest.approx(model.wake_time(ideal, "hi"), rel=0.01)
    t, out = model.wake(resistive, "hi")
    assert out[-1] == pytest.approx(0.2 + 0.1, rel=0.01)


def test_doubled_cf_fails_the_wake_comparison():
    right = params(cf_reset=4e-12)
    wrong = params(cf_reset=8e-12, hi=stage(cf=8e-12))
    error = model.error_pct(model.wake_time(wrong, "hi"), model.wake_time(right, "hi"))
    assert abs(error) > 15


def test_params_round_trip(tmp_path):
    original = params()
    original.save(tmp_path / "params.json")
    assert Params.load(tmp_path / "params.json") == original


def test_params_without_the_noise_shelf_fail(tmp_path):
    path = tmp_path / "params.json"
    params().save(path)
    data = json.loads(path.read_text())
    del data["en_shelf_pole"]
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        Params.load(path)


def test_garbled_params_fail(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps({"corner": CORNER}))
    with pytest.raises(ModelError):
        Params.load(path)


# fits on block runs with known answers

def test_feedback_fit_finds_rf_cf_and_the_lag():
    f, (z, _, _) = measure.read_wrdata(CASES / "good" / "fb_ac.dat", 3, complex_data=True)
    rf, cf, tau = model_fit.fit_feedback(np.real(f), z)
    assert rf == pytest.approx(1e6, rel=1e-3)
    assert cf == pytest.approx(4e-12, rel=0.01)
    assert tau == pytest.approx(100e-9, rel=0.05)


def test_ota_fit_finds_gain_doublet_poles_and_input():
    f, ys = measure.read_wrdata(CASES / "good" / "ota_open.dat", 4, complex_data=True)
    a0, ugf, zero, poles, cin = model_fit.fit_ota(np.real(f), ys[0], ys[2])
    assert a0 == pytest.approx(800, rel=1e-3)
    assert ugf == pytest.approx(250e3, rel=0.02)
    assert zero == pytest.approx(50e3, rel=0.05)
    assert poles[0] == pytest.approx(60e3, rel=0.05)
    assert sorted(poles[1:]) == pytest.approx([2e6, 4e6], rel=0.1)
    assert cin == pytest.approx(0.5e-12, rel=1e-3)


def test_unloading_recovers_the_ota_behind_its_output_impedance():
    # A 1000 behind 20 kOhm into a 1 MOhm branch: the run sees the divider and the split
    f = np.logspace(1, 6, 11)
    z_o, z_branch, gain = 20e3, 1e6, -1000.0
    z_out = np.full(len(f), z_o * z_branch / (z_o + z_branch), dtype=complex)
    branch = z_out / z_branch
    out = np.full(len(f), gain * z_branch / (z_o + z_branch), dtype=complex)
    unloaded, impedance = model_fit.unload(f, out, z_out, branch)
    assert np.allclose(impedance, z_o, rtol=1e-9)
    assert np.allclose(unloaded, gain, rtol=1e-9)
    with pytest.raises(ModelError):
        model_fit.unload(f, out, z_out[:-1], branch)


def test_output_impedance_fit_finds_its_steps():
    truth = stage(zo_dc=500e3, zo_hf=25e3, zo_pole=300.0, zo_rolloff=6e6)
    f = np.logspace(-1, 8, 181)
    values = model_fit.fit_output_impedance(f, model.output_impedance(truth, 2j * np.pi * f))
    assert values == pytest.approx((500e3, 25e3, 300.0, 6e6), rel=0.02)
    garbled = model.output_impedance(truth, 2j * np.pi * f)
    garbled[90] = np.nan
    with pytest.raises(ModelError):
        model_fit.fit_output_impedance(f, garbled)


def test_dac_fit_reads_its_transfer_and_gate_line():
    figures = {"i30_a": 1e-6, "gm30_s": -30e-6}
    dac = model_fit.fit_alc(figures, CASES / "good")
    assert dac.currents[63] == pytest.approx(2.1e-6, rel=1e-6)
    assert dac.gm_unit == pytest.approx(1e-6, rel=1e-9)
    assert dac.noise_unit == pytest.approx(math.sqrt(2 * 1.602176634e-19 * 100e-9 / 3), rel=1e-6)
    # 100 nV/rtHz from 50 Hz to 1 MHz
    assert dac.gate_noise == pytest.approx(100e-9 * math.sqrt(1e6 - 50), rel=0.05)
    with pytest.raises(ModelError, match="disagree"):
        model_fit.fit_alc(dict(figures, i30_a=2e-6), CASES / "good")
    with pytest.raises(ModelError, match="no figure"):
        model_fit.fit_alc({"i30_a": 1e-6}, CASES / "good")
    with pytest.raises(ModelError):
        model_fit.fit_alc(figures, CASES / "truncated")


def test_input_capacitance_beside_rf_and_cf():
    f, (current, _) = measure.read_wrdata(CASES / "good" / "fb_in.dat", 2, complex_data=True)
    capacitance = model_fit.fit_input_capacitance(np.real(f), current, 1e6, 4e-12, 100e-9)
    assert capacitance == pytest.approx(0.8e-12, rel=1e-3)


def test_offset_drift_fit():
    t, (error, _) = measure.read_wrdata(CASES / "good" / "ota_wake.dat", 2)
    drift, tau = model_fit.fit_offset_drift(t, error, 5e-6)
    assert drift == pytest.approx(2e-3, rel=0.01)
    assert tau == pytest.approx(3e-6, rel=0.01)


def test_flicker_fit():
    f, (density,) = measure.read_wrdata(CASES / "good" / "ota_noise.dat", 1)
    white, corner = model_fit.fit_flicker(f, density)
    assert white == pytest.approx(250e-9, rel=1e-3)
    assert corner == pytest.approx(300, rel=0.01)


def test_shelf_fit():
    f, (density,) = measure.read_wrdata(CASES / "good" / "ota_noise.dat", 1)
    white, corner = model_fit.fit_flicker(f, density)
    zero, pole = model_fit.fit_shelf(f, density, white, corner)
    assert zero == pytest.approx(400e3, rel=0.02)
    assert pole == pytest.approx(600e3, rel=0.02)


def test_shelf_fit_without_the_shelf_band_fails():
    # the block run as it was, ending at 100 kHz
    f, (density,) = measure.read_wrdata(CASES / "truncated" / "ota_noise.dat", 1)
    with pytest.raises(ModelError, match="does not cover"):
        model_fit.fit_shelf(f, density, 250e-9, 300.0)


def test_garbled_ota_noise_fails_the_fit():
    with pytest.raises(ModelError):
        f, (density,) = model_fit._read(CASES / "garbled", "ota_noise.dat", 1)
        model_fit.fit_shelf(f, density, 250e-9, 300.0)


def test_settling_fit_on_a_pure_exponential():
    t, (v,) = measure.read_wrdata(CASES / "good" / "vcm_tran.dat", 1)
    final, delay, tau = model_fit.fit_settling(t, v, 5e-6)
    assert final == pytest.approx(0.2, rel=1e-3)
    assert delay == pytest.approx(0.5e-6, rel=0.02)
    assert tau == pytest.approx(2e-6, rel=0.01)


@pytest.mark.parametrize("case", ["garbled", "truncated"])
def test_bad_ota_run_fails_the_fit(case):
    with pytest.raises(ModelError):
        f, ys = model_fit._read(CASES / case, "ota_open.dat", 4, complex_data=True)
        model_fit.fit_ota(np.real(f), ys[0], ys[2])


def test_missing_block_run_fails_the_fit():
    with pytest.raises(ModelError, match="no ota_open run"):
        model_fit.fit(CORNER, {})


def test_missing_figure_fails_the_fit(tmp_path):
    runs = {block: ({}, tmp_path) for block in model_fit.BLOCKS}
    with pytest.raises(ModelError, match="no figure"):
        model_fit.fit(CORNER, runs)


def test_unknown_deck_fails_the_run(tmp_path):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    cells.write_text("* cells\n")
    simulator = Simulator(Corner("tt", "tt", 27, 0.6, 1.8), tmp_path, header, cells)
    with pytest.raises(RunError):
        simulator.run("no_such_block")


def test_pulse_band_snr_of_two_tones():
    # 1.25 Hz at 1 V against 2 Hz at 0.5 V and 20 Hz at 10 V, which lies outside the band
    from tia import ppg
    t = np.arange(0, 8, 1 / 100)
    pulse = np.sin(2 * np.pi * 1.25 * t)
    noise = 0.5 * np.sin(2 * np.pi * 2 * t) + 10 * np.sin(2 * np.pi * 20 * t)
    assert ppg.band_snr_db(pulse, noise, 100) == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert ppg.band_snr_db(noise, pulse, 100) == pytest.approx(-20 * math.log10(2), abs=1e-6)
    with pytest.raises(ModelError):
        ppg.band_snr_db(pulse, np.zeros(len(t)), 100)
    with pytest.raises(ModelError):
        ppg.band_power(np.full(len(t), np.nan), 100)
    with pytest.raises(ModelError):
        ppg.band_power(pulse, 100, band=(60.0, 70.0))


# ambient-light DAC

UNIT = 100e-9 / 3


def with_dac(**changes):
    values = dict(currents=[code * UNIT for code in range(64)], noise_unit=math.sqrt(2 * 1.602e-19 * UNIT),
                  noise_corner=0.0, gm_unit=1e-6, gate_noise=20e-6)
    values.update(changes)
    return params(alc=model.Alc(**values))


def test_dac_code_nearest_the_ambient():
    dac = with_dac()
    assert model.alc_current(dac, 30) == pytest.approx(1e-6, rel=1e-9)
    assert model.alc_code(dac, 1e-6) == 30
    assert model.alc_code(dac, 1e-6 + 0.4 * UNIT) == 30
    assert model.alc_code(dac, 1e-6 + 0.6 * UNIT) == 31
    assert model.alc_code(dac, 5e-6) == 63
    for code in (-1, 64, 3.0):
        with pytest.raises(ModelError):
            model.alc_current(dac, code)
    with pytest.raises(ModelError, match="no DAC"):
        model.alc_code(params(), 1e-6)
    with pytest.raises(ModelError):
        model.Alc(currents=[0.0] * 63, noise_unit=0.0, noise_corner=0.0, gm_unit=0.0, gate_noise=0.0)


def test_dac_noise_adds_the_units_in_power():
    dac = with_dac()
    band = 25e3 - 10
    assert model.noise_rms(dac, dac.hi) == pytest.approx(1.287e-13 * math.sqrt(band), rel=1e-3)
    expected = math.sqrt(1.287e-13**2 * band + 30 * 2 * 1.602e-19 * UNIT * band)
    assert model.noise_rms(dac, dac.hi, code=30) == pytest.approx(expected, rel=1e-3)
    assert np.all(model.alc_noise(dac, 0, [10.0, 1e3]) == 0)


def test_dac_error_held_from_reset_is_the_gate_noise_through_the_units():
    dac = with_dac()
    assert model.alc_sampled_error(dac, 30) == pytest.approx(30 * 1e-6 * 20e-6, rel=1e-9)
    assert model.alc_sampled_error(dac, 0) == 0.0


def test_params_with_a_dac_round_trip(tmp_path):
    original = with_dac()
    original.save(tmp_path / "params.json")
    assert Params.load(tmp_path / "params.json") == original


def test_ppg_reads_the_pulse_through_room_light():
    from tia import ppg
    record = ppg.play(with_dac())
    assert set(np.unique(record["codes"])) <= set(range(27, 34))
    assert ppg.heart_rate(record["difference"], ppg.PULSE_RATE) == pytest.approx(ppg.HEART_RATE_BPM, abs=1.0)
    # the DAC's held error and the ambient it leaves are common to both reads
    dac = with_dac()
    gain = model.dc_transimpedance(dac.hi)
    step = 1 - math.exp(-2 * math.pi * model.bandwidth(dac.hi) * ppg.LED_SETTLE)
    assert np.allclose(record["difference"] - record["noise"], gain * step * ppg.led(record["times"]),
                       rtol=1e-9, atol=1e-12)
    with pytest.raises(ModelError, match="no DAC"):
        ppg.play(params())


def test_ppg_without_params_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tia" / "ppg.py"),
                             str(tmp_path / "params.json")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "ppg:" in result.stderr


def test_bench_outside_signoff_exits_non_zero():
    environment = {key: value for key, value in __import__("os").environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "tia" / "model_bench.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
