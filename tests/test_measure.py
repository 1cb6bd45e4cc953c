import math
from pathlib import Path

import numpy as np
import pytest

from tia import measure
from tia.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
TAU = 1e-6


def exponential_step(t, t_step, v_initial, v_final, tau=TAU):
    return np.where(t < t_step, v_initial,
                    v_final + (v_initial - v_final) * np.exp(-(t - t_step) / tau))


def single_pole(f, gain, pole):
    return gain / (1 + 1j * f / pole)


def loop_from_bode(f, points_db, points_phase):
    """Loop gain whose dB and phase are piecewise linear in log f through the given points."""
    log_f = np.log10(f)
    magnitude_db = np.interp(log_f, *zip(*points_db))
    phase = np.interp(log_f, *zip(*points_phase))
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


# wrdata reader

def test_reads_real_transient_pair():
    t, (v_out, v_in) = measure.read_wrdata(CASES / "rc_tran.txt", vectors=2)
    assert t[0] == 0 and t[-1] == pytest.approx(25e-6)
    assert v_in.max() == pytest.approx(1.0)
    assert v_out[-1] == pytest.approx(1 - math.exp(-24), abs=1e-3)


def test_reads_complex_ac_both_layouts():
    f, (response,) = measure.read_wrdata(CASES / "rc_ac.txt", complex_data=True)
    f_named, (named, source) = measure.read_wrdata(CASES / "rc_ac_names.txt", vectors=2,
                                                  complex_data=True, single_scale=True)
    assert np.array_equal(f, f_named)
    assert np.allclose(response, named)
    assert np.allclose(source, 1.0)
    expected = 1 / (1 + 2j * math.pi * f[0] * 1e-6)
    assert response[0] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no such file"),
    ("empty.txt", "no data"),
    ("garbled.txt", "not a row of numbers"),
    ("ragged.txt", "columns where earlier rows have"),
    ("nan.txt", "NaN"),
])
def test_broken_files_raise(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(CASES / name, complex_data=True)


def test_column_count_must_match_vectors():
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(CASES / "rc_ac.txt", vectors=1, complex_data=False)
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(CASES / "rc_tran.txt", vectors=3)
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(CASES / "rc_ac_names.txt", vectors=2, complex_data=True)


def test_single_scale_file_read_as_pairs_raises(tmp_path):
    # Three vectors under one scale have as many columns as two vectors with a scale each.
    path = tmp_path / "three.txt"
    path.write_text("0 1 2 3\n1 1 2 3\n2 1 2 3\n")
    t, ys = measure.read_wrdata(path, vectors=3, single_scale=True)
    assert [y[0] for y in ys] == [1, 2, 3]
    with pytest.raises(MeasureError, match="scale columns"):
        measure.read_wrdata(path, vectors=2)


def test_header_must_name_every_column(tmp_path):
    path = tmp_path / "named.txt"
    path.write_text(" time v(out)\n0 1\n1 2\n")
    t, (v,) = measure.read_wrdata(path)
    assert list(v) == [1, 2]
    path.write_text(" time v(out) v(in)\n0 1\n1 2\n")
    with pytest.raises(MeasureError, match="names over"):
        measure.read_wrdata(path)


def test_vector_count_from_columns():
    _, ys = measure.read_wrdata(CASES / "rc_tran.txt")
    assert len(ys) == 2
    _, ys = measure.read_wrdata(CASES / "rc_ac_names.txt", complex_data=True, single_scale=True)
    assert len(ys) == 2
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(CASES / "rc_tran.txt", complex_data=True)


def test_spice_numbers():
    assert measure.spice_number("2.37u") == pytest.approx(2.37e-6)
    assert measure.spice_number("1meg") == pytest.approx(1e6)
    assert measure.spice_number("25k") == pytest.approx(25e3)
    assert measure.spice_number("1m") == pytest.approx(1e-3)
    assert measure.spice_number("5e-6") == pytest.approx(5e-6)
    with pytest.raises(MeasureError):
        measure.spice_number("fast")


# settling time

def test_settling_of_rising_exponential():
    t = np.linspace(0, 30e-6, 3001)
    v = exponential_step(t, 2e-6, 0.0, 0.3)
    settle = measure.settling_time(t, v, 2e-6, 30e-6)
    assert settle == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_band_is_relative_to_final_value_not_step():
    # From 0.2 V to 1.0 V the 1 % band is 10 mV, which the 0.8 V step crosses at tau ln 80.
    t = np.linspace(0, 20e-6, 2001)
    v = exponential_step(t, 0.0, 0.2, 1.0)
    assert measure.settling_time(t, v, 0.0, 20e-6) == pytest.approx(TAU * math.log(80), rel=1e-3)


def test_settling_of_falling_exponential():
    # 0.3 V to 0.1 V: band 1 mV, so 0.2 V * exp(-t / tau) = 1 mV at tau ln 200.
    t = np.linspace(0, 30e-6, 3001)
    v = exponential_step(t, 2e-6, 0.3, 0.1)
    settle = measure.settling_time(t, v, 2e-6, 30e-6, rising=False)
    assert settle == pytest.approx(TAU * math.log(200), rel=1e-3)


def test_settling_band_option():
    t = np.linspace(0, 30e-6, 3001)
    v = exponential_step(t, 0.0, 0.0, 1.0)
    assert measure.settling_time(t, v, 0.0, 30e-6, band=0.1) == pytest.approx(
        TAU * math.log(10), rel=1e-3)


def test_settling_counts_from_last_exit():
    # In the band at 1 us, out again on a 30 mV bump from 2 to 3 us, back in at 3 - 0.5 / 3 us.
    t = np.array([0, 1, 2, 2.5, 3, 20]) * 1e-6
    v = np.array([0, 1, 1, 1.03, 1, 1])
    assert measure.settling_time(t, v, 0.0, 20e-6) == pytest.approx((3 - 0.5 / 3) * 1e-6, rel=1e-9)


def test_settling_on_nonuniform_steps():
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate(([0.0, 30e-6], rng.uniform(0, 30e-6, 4000))))
    v = exponential_step(t, 0.0, 0.0, 0.5)
    assert measure.settling_time(t, v, 0.0, 30e-6) == pytest.approx(TAU * math.log(100), rel=2e-3)


def test_settling_of_ngspice_rc_step():
    t, (v_out, _) = measure.read_wrdata(CASES / "rc_tran.txt", vectors=2)
    settle = measure.settling_time(t, v_out, 1.0005e-6, 25e-6)
    assert settle == pytest.approx(TAU * math.log(100), rel=2e-3)


def test_first_rise_of_trigger():
    t = np.array([0, 1, 2, 3, 4]) * 1e-6
    en = np.array([0, 0, 0.6, 1.8, 1.8])
    # 0.9 V is a quarter of the way from 0.6 V at 2 us to 1.8 V at 3 us
    assert measure.first_rise(t, en) == pytest.approx(2.25e-6, rel=1e-9)
    with pytest.raises(MeasureError, match="does not rise"):
        measure.first_rise(t, en[::-1])


def test_reversed_step_raises():
    t = np.linspace(0, 30e-6, 3001)
    falling = exponential_step(t, 2e-6, 0.3, 0.1)
    rising = exponential_step(t, 2e-6, 0.1, 0.3)
    with pytest.raises(MeasureError, match="expected a rising step"):
        measure.settling_time(t, falling, 2e-6, 30e-6, rising=True)
    with pytest.raises(MeasureError, match="expected a falling step"):
        measure.settling_time(t, rising, 2e-6, 30e-6, rising=False)


def test_truncated_waveform_raises():
    # Cut at 3 tau the record never reaches the band of its own last value.
    t = np.linspace(0, 5e-6, 501)
    v = exponential_step(t, 2e-6, 0.0, 0.3)
    with pytest.raises(MeasureError, match="truncated"):
        measure.settling_time(t, v, 2e-6, 5e-6)


def test_barely_settled_waveform_raises():
    # Settles at 4.6 tau in a 5 tau window, so it holds for under 20 % of the window.
    t = np.linspace(0, 5e-6, 5001)
    v = exponential_step(t, 0.0, 0.0, 1.0)
    with pytest.raises(MeasureError, match="truncated"):
        measure.settling_time(t, v, 0.0, 5e-6)


def test_no_step_raises():
    t = np.linspace(0, 30e-6, 301)
    with pytest.raises(MeasureError, match="no step"):
        measure.settling_time(t, np.full_like(t, 0.3), 2e-6, 30e-6)
    ramp_to_zero = np.interp(t, [0, 2e-6, 5e-6, 30e-6], [0.3, 0.3, 0.0, 0.0])
    with pytest.raises(MeasureError, match="0 V"):
        measure.settling_time(t, ramp_to_zero, 2e-6, 30e-6, rising=False)


def test_settling_window_outside_data_raises():
    t = np.linspace(0, 30e-6, 301)
    v = exponential_step(t, 2e-6, 0.0, 0.3)
    with pytest.raises(MeasureError, match="not inside the data"):
        measure.settling_time(t, v, 2e-6, 40e-6)
    with pytest.raises(MeasureError, match="later than"):
        measure.settling_time(t, v, 20e-6, 10e-6)


def test_final_value_is_time_average_of_tail():
    t = np.array([0.0, 95.0, 96.0, 100.0])
    v = np.array([0.0, 1.0, 2.0, 2.0])
    # last 5 of 100: 1 to 2 over the first second, then 2 for four seconds
    assert measure.final_value(t, v, 0.0, 100.0) == pytest.approx((1.5 + 8.0) / 5.0)


# bandwidth

def test_bandwidth_of_single_pole():
    f = np.logspace(1, 8, 141)
    assert measure.bandwidth(f, single_pole(f, 1e6, 25e3)) == pytest.approx(25e3, rel=2e-3)


def test_bandwidth_of_two_equal_poles():
    # |H| = 1 / (1 + (f/p)^2) is 1/sqrt(2) at f = p sqrt(sqrt(2) - 1).
    f = np.logspace(1, 8, 141)
    response = 1 / (1 + 1j * f / 40e3) ** 2
    expected = 40e3 * math.sqrt(math.sqrt(2) - 1)
    assert measure.bandwidth(f, response) == pytest.approx(expected, rel=2e-3)


def test_bandwidth_takes_magnitudes():
    f = np.logspace(1, 8, 141)
    magnitude = np.abs(single_pole(f, 1e5, 250e3))
    assert measure.bandwidth(f, magnitude) == pytest.approx(250e3, rel=2e-3)


def test_bandwidth_of_ngspice_rc():
    f, (response,) = measure.read_wrdata(CASES / "rc_ac.txt", complex_data=True)
    assert measure.bandwidth(f, response) == pytest.approx(1 / (2 * math.pi * 1e-6), rel=2e-3)


def test_bandwidth_without_crossing_raises():
    f = np.logspace(1, 4, 61)
    with pytest.raises(MeasureError, match="no -3 dB crossing"):
        measure.bandwidth(f, single_pole(f, 1e6, 25e3))


def test_bandwidth_bad_axis_raises():
    f = np.logspace(1, 8, 141)
    response = single_pole(f, 1e6, 25e3)
    with pytest.raises(MeasureError, match="increase"):
        measure.bandwidth(f[::-1], response[::-1])
    repeated = f.copy()
    repeated[10] = repeated[9]
    with pytest.raises(MeasureError, match="increase"):
        measure.bandwidth(repeated, response)
    with pytest.raises(MeasureError, match="at least 3"):
        measure.bandwidth(f[:2], response[:2])
    with pytest.raises(MeasureError, match="NaN"):
        measure.bandwidth(f, np.where(f > 1e5, np.nan, response))


# phase margin

def test_phase_margin_of_two_pole_loop():
    # Scale the DC gain so that |T| = 1 at exactly 400 kHz.
    f = np.logspace(0, 8, 161)
    p1, p2, crossing = 10.0, 1e6, 400e3
    gain = math.sqrt((1 + (crossing / p1) ** 2) * (1 + (crossing / p2) ** 2))
    loop = gain / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
    expected = 180 - math.degrees(math.atan(crossing / p1) + math.atan(crossing / p2))
    assert measure.phase_margin(f, loop) == pytest.approx(expected, abs=0.1)
    frequency, margin = measure.worst_crossing(f, loop)
    assert frequency == pytest.approx(crossing, rel=2e-3)


def test_phase_is_unwrapped_past_180():
    # Three poles at 1 kHz with 40 dB: |T| = 1 at 1 kHz * sqrt(100^(2/3) - 1).
    f = np.logspace(1, 7, 121)
    loop = 100 / (1 + 1j * f / 1e3) ** 3
    expected = 180 - 3 * math.degrees(math.atan(math.sqrt(100 ** (2 / 3) - 1)))
    assert expected < 0
    assert measure.phase_margin(f, loop) == pytest.approx(expected, abs=0.2)


def test_phase_margin_from_file():
    f, (loop,) = measure.read_wrdata(CASES / "loop_two_pole.txt", complex_data=True)
    # 1e3 / ((1 + jf/1k)(1 + jf/2M)): |T| = 1 where (1 + x/1e6)(1 + x/4e12) = 1e6, x = f^2
    a, b, c = 1 / 4e18, 1 / 1e6 + 1 / 4e12, 1 - 1e6
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 2e6))
    assert measure.phase_margin(f, loop) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("phases, worst", [
    # crossings at 100 Hz (down), 1 kHz (up) and 10 kHz (down) with margins 45, 60, 70
    ([(0, -30), (2, -135), (3, -120), (4, -110), (7, -200)], 45),
    # the same crossings with margins 70, 60, 45
    ([(0, -30), (2, -110), (3, -120), (4, -135), (7, -200)], 45),
])
def test_worst_of_several_crossings(phases, worst):
    f = np.logspace(0, 7, 141)
    points_db = [(0, 40), (2, 0), (2.5, -10), (3, 0), (3.5, 10), (4, 0), (7, -60)]
    loop = loop_from_bode(f, points_db, phases)
    crossings = measure.unity_gain_crossings(f, loop)
    assert [round(frequency) for frequency, _ in crossings] == [100, 1000, 10000]
    assert measure.phase_margin(f, loop) == pytest.approx(worst, abs=1e-6)
    frequency, _ = measure.worst_crossing(f, loop)
    assert frequency == pytest.approx(100 if phases[1][1] == -135 else 10000, rel=1e-9)


def test_phase_margin_without_crossing_raises():
    f = np.logspace(0, 8, 161)
    with pytest.raises(MeasureError, match="does not cross"):
        measure.phase_margin(f, 0.5 / (1 + 1j * f / 1e3))
    with pytest.raises(MeasureError, match="does not cross"):
        measure.phase_margin(f[:50], 1e3 / (1 + 1j * f[:50] / 1e3))


def test_inverted_loop_gain_raises():
    f = np.logspace(0, 8, 161)
    with pytest.raises(MeasureError, match="1 \\+ T"):
        measure.phase_margin(f, -1e3 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 2e6)))


# distortion

def test_thd_of_known_harmonics():
    t = np.linspace(0, 3e-3, 3001)
    w = 2 * math.pi * 1e3
    v = 0.15 * (np.sin(w * t) + 0.01 * np.sin(2 * w * t) + 0.005 * np.cos(3 * w * t)) + 0.2
    expected = 20 * math.log10(math.hypot(0.01, 0.005))
    assert measure.thd(t, v, 1e3) == pytest.approx(expected, abs=0.02)


def test_thd_counts_only_requested_harmonics():
    t = np.linspace(0, 2e-3, 2001)
    w = 2 * math.pi * 1e3
    v = np.sin(w * t) + 0.01 * np.sin(2 * w * t) + 0.1 * np.sin(6 * w * t)
    assert measure.thd(t, v, 1e3, harmonics=5) == pytest.approx(-40.0, abs=0.02)
    assert measure.thd(t, v, 1e3, harmonics=6) == pytest.approx(
        20 * math.log10(math.hypot(0.01, 0.1)), abs=0.02)


def test_thd_skips_start_up_and_partial_periods():
    # A start-up burst before 1 ms and a record that ends mid-period must not matter.
    t = np.linspace(0, 3.4e-3, 6801)
    w = 2 * math.pi * 1e3
    v = np.sin(w * t) + 0.02 * np.sin(2 * w * t)
    v = np.where(t < 1e-3, 5 * np.sin(7 * w * t), v)
    assert measure.thd(t, v, 1e3, t_start=1e-3) == pytest.approx(20 * math.log10(0.02), abs=0.02)


def test_thd_periods_count_back_from_end():
    t = np.linspace(0, 4e-3, 8001)
    w = 2 * math.pi * 1e3
    early = np.sin(w * t) + 0.1 * np.sin(2 * w * t)
    late = np.sin(w * t) + 0.001 * np.sin(3 * w * t)
    v = np.where(t < 2e-3, early, late)
    assert measure.thd(t, v, 1e3, periods=2) == pytest.approx(-60.0, abs=0.05)
    assert measure.thd(t, v, 1e3, periods=9) == measure.thd(t, v, 1e3)


def test_thd_from_file():
    t, (v,) = measure.read_wrdata(CASES / "sine_1k.txt")
    expected = 20 * math.log10(math.hypot(0.01, 0.005))
    assert measure.thd(t, v, 1e3) == pytest.approx(expected, abs=0.02)


def test_thd_short_record_raises():
    t = np.linspace(0, 0.5e-3, 501)
    with pytest.raises(MeasureError, match="no whole period"):
        measure.thd(t, np.sin(2 * math.pi * 1e3 * t), 1e3)


# Tian's loop gain

def one_transconductor_loop(f, gm=1e-3, ro=100e3, co=10e-12, r1=10e3, c1=100e-12):
    """Injection responses and true return ratio of gm driving Zo, fed back through Zl = R1 + 1/sC1."""
    s = 2j * np.pi * f
    z_out = 1 / (1 / ro + s * co)
    z_load = r1 + 1 / (s * c1)
    divider = (1 / (s * c1)) / z_load
    k = gm * z_out * divider
    d = z_out + z_load + k * z_load
    v1, i1 = -z_load / d, -1 / d
    v2, i2 = z_load * z_out / d, -(1 + k) * z_load / d
    return (v1, i1, v2, i2), k * z_load / (z_out + z_load)


def test_tian_gives_return_ratio():
    f = np.logspace(3, 8, 51)
    responses, true_loop = one_transconductor_loop(f)
    assert np.allclose(measure.tian_loop_gain(*responses), true_loop, rtol=1e-9)


def test_tian_runs_swapped_are_wrong():
    f = np.logspace(3, 8, 51)
    (v1, i1, v2, i2), true_loop = one_transconductor_loop(f)
    swapped = measure.tian_loop_gain(v2, i2, v1, i1)
    assert np.max(np.abs(swapped / true_loop - 1)) > 0.5


def test_tian_from_ngspice_probe():
    f, ys = measure.read_wrdata(CASES / "tian_toy.txt", complex_data=True)
    _, true_loop = one_transconductor_loop(f)
    assert np.allclose(measure.tian_loop_gain(*ys), true_loop, rtol=1e-4)


def test_tian_unequal_lengths_raise():
    with pytest.raises(MeasureError):
        measure.tian_loop_gain([1, 2], [1, 2], [1, 2], [1])


# noise over a band

DECADE_20 = 10 * 10 ** (np.arange(81) / 20)


def test_white_noise_over_the_band():
    density = np.full_like(DECADE_20, 10e-9)
    expected = 10e-9 * math.sqrt(25e3 - 10)
    assert measure.noise_rms(DECADE_20, density, 10, 25e3) == pytest.approx(expected, rel=1e-9)


def test_flicker_noise_integrates_to_a_logarithm():
    density = 1e-6 / np.sqrt(DECADE_20)
    expected = 1e-6 * math.sqrt(math.log(25e3 / 10))
    assert measure.noise_rms(DECADE_20, density, 10, 25e3) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("power", [-2.0, -0.5, 1.0])
def test_power_laws_are_exact_up_to_the_band_end(power):
    # 25 kHz falls between the points at 22.4 and 25.1 kHz
    density = np.sqrt(1e-16 * (DECADE_20 / 1e3) ** power)
    area = 1e-16 * 1e3 ** -power * (25e3 ** (power + 1) - 10 ** (power + 1)) / (power + 1)
    assert measure.noise_rms(DECADE_20, density, 10, 25e3) == pytest.approx(math.sqrt(area), rel=1e-9)


def test_white_and_flicker_noise_within_the_sampling_error():
    white, corner = 10e-9, 1e3
    density = white * np.sqrt(1 + corner / DECADE_20)
    expected = white * math.sqrt(25e3 - 10 + corner * math.log(25e3 / 10))
    assert measure.noise_rms(DECADE_20, density, 10, 25e3) == pytest.approx(expected, rel=1e-4)


def test_band_ending_on_the_last_point():
    f = np.linspace(10, 25e3, 500)
    density = np.full_like(f, 10e-9)
    assert measure.noise_rms(f, density, 10, 25e3) == pytest.approx(10e-9 * math.sqrt(24990), rel=1e-9)


@pytest.mark.parametrize("f, start, stop, message", [
    (DECADE_20[:68], 10, 25e3, "ends at 22387.2 Hz, short of 25000 Hz"),
    (DECADE_20[1:], 10, 25e3, "starts at 11.2202 Hz, not at 10 Hz"),
    (DECADE_20 / 10, 10, 25e3, "starts at 1 Hz, not at 10 Hz"),
    (DECADE_20, 25e3, 10, "need 0 < start"),
    (DECADE_20[::-1], 10, 25e3, "increase strictly"),
])
def test_spectrum_outside_the_band_raises(f, start, stop, message):
    with pytest.raises(MeasureError, match=message):
        measure.noise_rms(f, np.full_like(f, 10e-9), start, stop)


def test_density_that_is_not_positive_raises():
    density = np.full_like(DECADE_20, 10e-9)
    density[40] = 0
    with pytest.raises(MeasureError, match="must be positive"):
        measure.noise_rms(DECADE_20, density, 10, 25e3)
