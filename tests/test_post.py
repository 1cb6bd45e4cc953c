import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tia.model_runs import FIGURE

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def post(script, *arguments, signoff_dir=None, cwd=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(ROOT / "tia" / f"{script}.py"), *arguments],
                          capture_output=True, text=True, env=environment, cwd=cwd or ROOT)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_settle_prints_figures():
    result = post("post_settle", str(CASES / "step_rising.txt"),
                  "--t-start", "2u", "--t-end", "30u", "--name", "t_step_us")
    values = figures(result)
    # 601 points over 30 us: the 50 ns steps are fine against tau = 1 us
    assert values["t_step_us"] == pytest.approx(math.log(100), rel=2e-3)
    assert values["final_mv"] == pytest.approx(300, rel=1e-6)


def test_settle_starts_at_trigger_by_default():
    # EN crosses half scale at 2.37 us, and OUT settles 8 us * ln 100 later.
    values = figures(post("post_settle", str(CASES / "wake_like.txt")))
    assert values["t_wake_us"] == pytest.approx(8 * math.log(100), rel=2e-3)
    assert values["final_mv"] == pytest.approx(300, rel=1e-4)


def test_settle_without_start_or_trigger_fails():
    result = post("post_settle", str(CASES / "step_rising.txt"))
    assert result.returncode == 1
    assert "no --t-start" in result.stderr


def test_settle_falling_option():
    values = figures(post("post_settle", str(CASES / "step_falling.txt"),
                          "--t-start", "2u", "--t-end", "30u", "--falling"))
    assert values["t_wake_us"] == pytest.approx(math.log(200), rel=2e-3)


@pytest.mark.parametrize("case, options, message", [
    ("step_falling.txt", [], "expected a rising step"),
    ("step_rising.txt", ["--falling"], "expected a falling step"),
    ("step_truncated.txt", [], "truncated"),
])
def test_settle_refuses_bad_steps(case, options, message):
    t_end = "5u" if "truncated" in case else "30u"
    result = post("post_settle", str(CASES / case), "--t-start", "2u", "--t-end", t_end, *options)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("case, taus", [
    ("wake4_first_slow.txt", [10, 8, 7, 6]),
    ("wake4_last_slow.txt", [6, 7, 8, 10]),
])
def test_settle_four_channels_prints_slowest(case, taus):
    values = figures(post("post_settle", str(CASES / case), "--channels", "4"))
    for channel, tau in enumerate(taus):
        assert values[f"t_wake{channel}_us"] == pytest.approx(tau * math.log(100), rel=2e-3)
    assert values["t_wake_us"] == pytest.approx(10 * math.log(100), rel=2e-3)
    assert values["final0_mv"] == pytest.approx(300 if taus[0] == 10 else 250, rel=1e-3)


@pytest.mark.parametrize("case, message", [
    ("wake4_unsettled.txt", "truncated"),
    ("wake4_garbled.txt", "not a row of numbers"),
    ("wake_like.txt", "need 5 vectors, the file has 2"),
    ("missing.txt", "no such file"),
])
def test_settle_four_channels_refuses_bad_input(case, message):
    result = post("post_settle", str(CASES / case), "--channels", "4")
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_bw_prints_kilohertz():
    values = figures(post("post_bw", str(CASES / "pole_25k.txt")))
    assert values == {"bw_khz": pytest.approx(25.0, rel=2e-3)}


def test_bw_reads_single_scale_file():
    values = figures(post("post_bw", str(CASES / "rc_ac_names.txt"), "--vectors", "2",
                          "--single-scale"))
    assert values["bw_khz"] == pytest.approx(1e3 / (2 * math.pi), rel=2e-3)


def test_pm_prints_margin_and_crossing():
    values = figures(post("post_pm", str(CASES / "loop_two_pole.txt")))
    a, b, c = 1 / 4e18, 1 / 1e6 + 1 / 4e12, 1 - 1e6
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    assert values["f_unity_khz"] == pytest.approx(crossing / 1e3, rel=2e-3)
    assert values["pm_deg"] == pytest.approx(
        180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 2e6)), abs=0.1)


def test_thd_prints_decibels():
    values = figures(post("post_thd", str(CASES / "sine_1k.txt")))
    assert values["thd_db"] == pytest.approx(20 * math.log10(math.hypot(0.01, 0.005)), abs=0.02)


def test_file_relative_to_signoff_dir(tmp_path):
    values = figures(post("post_bw", "pole_25k.txt", signoff_dir=CASES, cwd=tmp_path))
    assert values["bw_khz"] == pytest.approx(25.0, rel=2e-3)
    result = post("post_bw", "pole_25k.txt", cwd=tmp_path)
    assert result.returncode == 1
    assert "no such file" in result.stderr


@pytest.mark.parametrize("script, extra", [
    ("post_settle", ["--t-start", "0", "--t-end", "1u"]),
    ("post_bw", []),
    ("post_pm", []),
    ("post_thd", []),
])
@pytest.mark.parametrize("case", ["missing.txt", "empty.txt", "garbled.txt", "nan.txt"])
def test_broken_input_fails(script, extra, case):
    result = post(script, str(CASES / case), *extra)
    assert result.returncode == 1
    assert result.stderr.startswith(f"{script}: ")
    assert result.stdout == ""


def test_bad_option_fails():
    result = post("post_thd", str(CASES / "sine_1k.txt"), "--f0", "fast")
    assert result.returncode == 2
    assert "not a number" in result.stderr


# noise over the signal band

def test_noise_prints_each_figure_in_its_unit():
    values = figures(post("post_noise", f"out_rms_uv={CASES / 'noise_white.txt'}",
                          f"in_rms_na={CASES / 'noise_flicker.txt'}"))
    # 10 nV/rtHz white and 1 uV/rtHz at 1 Hz of 1/f, read as volts and as amperes
    assert values["out_rms_uv"] == pytest.approx(0.01 * math.sqrt(25e3 - 10), rel=1e-5)
    assert values["in_rms_na"] == pytest.approx(1e3 * math.sqrt(math.log(2500)), rel=1e-5)


def test_noise_band_option():
    values = figures(post("post_noise", f"out_rms_uv={CASES / 'noise_white.txt'}",
                          "--band", "10", "10k"))
    assert values["out_rms_uv"] == pytest.approx(0.01 * math.sqrt(9990), rel=1e-5)


def test_noise_of_ngspice_rc_matches_closed_form_and_ngspice(tmp_path):
    shutil.copy(CASES / "rc_noise.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "rc_noise.sp"], cwd=tmp_path, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    printed = dict(match.groups() for match in map(FIGURE.match, run.stdout.splitlines()) if match)

    # 4kTR through the RC low pass, 100 kOhm and 318.31 pF at 27 C
    kt = 1.380649e-23 * 300.15
    corner = 1 / (2 * math.pi * 100e3 * 318.31e-12)

    def exact_uv(stop):
        area = 4 * kt * 100e3 * corner * (math.atan(stop / corner) - math.atan(10 / corner))
        return 1e6 * math.sqrt(area)

    values = figures(post("post_noise", "rc_uv=rc_noise.dat", signoff_dir=tmp_path))
    assert values["rc_uv"] == pytest.approx(exact_uv(25e3), rel=1e-3)
    # over ngspice's own band, which 'dec 20 10 25k' ends at 22.39 kHz
    last = f"{10 * 10 ** (67 / 20):.10g}"
    values = figures(post("post_noise", "rc_uv=rc_noise.dat", "--band", "10", last,
                          signoff_dir=tmp_path))
    assert values["rc_uv"] == pytest.approx(float(printed["rc_22k_uv"]), rel=1e-5)
    assert values["rc_uv"] == pytest.approx(exact_uv(float(last)), rel=1e-3)


@pytest.mark.parametrize("case, message", [
    ("noise_short.txt", "ends at 22387.2 Hz, short of 25000 Hz"),
    ("noise_from_1hz.txt", "starts at 1 Hz, not at 10 Hz"),
    ("noise_garbled.txt", "not a row of numbers"),
    ("wake_like.txt", "4 columns, but 1 real vector(s)"),
    ("missing.txt", "no such file"),
    ("empty.txt", "no data"),
    ("nan.txt", "NaN"),
])
def test_noise_refuses_bad_spectra(case, message):
    # the good figure before the bad one is not printed either
    result = post("post_noise", f"out_rms_uv={CASES / 'noise_white.txt'}",
                  f"in_rms_na={CASES / case}")
    assert result.returncode == 1
    assert result.stderr.startswith("post_noise: ")
    assert message in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("arguments, message", [
    (["noise_white.txt"], "is not NAME=FILE"),
    (["out_rms=noise_white.txt"], "does not end in a unit"),
    (["out_uv=noise_white.txt", "out_uv=noise_flicker.txt"], "named twice"),
    (["out_uv=noise_white.txt", "--band", "10", "fast"], "not a number"),
])
def test_noise_bad_arguments_fail(arguments, message):
    result = post("post_noise", *arguments, signoff_dir=CASES)
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""
