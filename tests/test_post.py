import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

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
