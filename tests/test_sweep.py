import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tia import measure
from tia.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FULL_SCALE = 238e-9
R = 1e6


def ramp(points=2001, reach=2.0):
    return np.linspace(0, reach * FULL_SCALE, points)


def bowed(current, k):
    """1 MOhm with OUT short by k of itself at full scale (a parabola)."""
    return 0.2 + R * current * (1 - k * current / FULL_SCALE)


def bow_error_pct(k, low=0.05):
    # The parabola departs from its chord through low and 1 (in full scale) by at most
    # k (1 - low)^2 / 4 of R full scale, and the chord's slope is R (1 - k (1 + low)).
    return 100 * abs(k) * (1 - low) ** 2 / 4 / (1 - k * (1 + low))


def bump(current, centre, height, width=0.03):
    return height * np.exp(-0.5 * ((current / FULL_SCALE - centre) / width) ** 2)


def dip(current, start, depth, length):
    """OUT flat from start and falling by depth over length (in full scale), then flat again."""
    x = current / FULL_SCALE
    return -depth * np.clip((x - start) / length, 0, 1)


# linearity

def test_straight_line_is_linear_and_monotonic():
    current = ramp()
    out = 0.2 + R * current
    assert measure.linearity_error(current, out, FULL_SCALE) == pytest.approx(0, abs=1e-9)
    assert measure.fold_back(current, out, 2 * FULL_SCALE) == pytest.approx(0, abs=1e-12)
    slope, intercept = measure.endpoint_line(current, out, 0.05 * FULL_SCALE, FULL_SCALE)
    assert slope == pytest.approx(R, rel=1e-9)
    assert intercept == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("k", [0.02, 0.04, -0.03])
def test_bow_against_end_point_line(k):
    current = ramp()
    error = measure.linearity_error(current, bowed(current, k), FULL_SCALE)
    assert error == pytest.approx(bow_error_pct(k), rel=1e-6)
    slope, _ = measure.endpoint_line(current, bowed(current, k), 0.05 * FULL_SCALE, FULL_SCALE)
    assert slope == pytest.approx(R * (1 - 1.05 * k), rel=1e-9)


def test_bow_with_other_low_point():
    current = ramp()
    error = measure.linearity_error(current, bowed(current, 0.02), FULL_SCALE, low=0.2)
    assert error == pytest.approx(bow_error_pct(0.02, low=0.2), rel=1e-6)


def test_linearity_ends_at_full_scale():
    # A bend above full scale is left to the fold-back, and below it counts in full.
    current = ramp()
    out = 0.2 + R * current - 0.05 * np.clip(current / FULL_SCALE - 1.1, 0, None)
    assert measure.linearity_error(current, out, FULL_SCALE) == pytest.approx(0, abs=1e-9)
    out = 0.2 + R * current + bump(current, 0.5, 2.38e-3)
    assert measure.linearity_error(current, out, FULL_SCALE) == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("heights", [(2e-3, -3e-3), (3e-3, -2e-3), (-2e-3, 3e-3)])
def test_linearity_takes_the_worst_deviation(heights):
    current = ramp()
    out = 0.2 + R * current + bump(current, 0.3, heights[0]) + bump(current, 0.7, heights[1])
    expected = 100 * 3e-3 / (R * FULL_SCALE)
    assert measure.linearity_error(current, out, FULL_SCALE) == pytest.approx(expected, rel=1e-6)


def test_falling_transfer_raises():
    current = ramp()
    with pytest.raises(MeasureError, match="does not rise"):
        measure.linearity_error(current, 0.6 - R * current, FULL_SCALE)


def test_linearity_needs_full_scale():
    current = ramp(reach=0.9)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.linearity_error(current, 0.2 + R * current, FULL_SCALE)


# fold-back

def test_fold_back_of_one_dip():
    current = ramp()
    out = 0.2 + R * np.minimum(current, 1.2 * FULL_SCALE) + dip(current, 1.2, 0.04, 0.4)
    assert measure.fold_back(current, out, 2 * FULL_SCALE) == pytest.approx(0.04, rel=1e-9)


@pytest.mark.parametrize("depths", [(0.03, 0.05), (0.05, 0.03)])
def test_fold_back_takes_the_largest(depths):
    # 238 mV per full scale, with a fall at 0.5 and another at 1.2, each recovered before the next
    first, second = depths
    x = [0, 0.5, 0.52, 1.2, 1.22, 2]
    y = np.cumsum([0.2, 0.119, -first, 0.238 * 0.68, -second, 0.238 * 0.78])
    current = ramp()
    out = np.interp(current / FULL_SCALE, x, y)
    assert measure.fold_back(current, out, 2 * FULL_SCALE) == pytest.approx(0.05, rel=1e-9)


def test_fold_back_counts_from_running_maximum():
    # Two falls of 20 mV with a short rise of 5 mV between them: 35 mV below the peak.
    current = ramp()
    x = current / FULL_SCALE
    out = 0.2 + np.interp(x, [0, 1, 1.2, 1.3, 1.5, 2], [0, 0.238, 0.218, 0.223, 0.203, 0.203])
    assert measure.fold_back(current, out, 2 * FULL_SCALE) == pytest.approx(0.035, rel=1e-9)


def test_fold_back_stops_at_its_end():
    # OUT falls by 40 mV from 1.8 to 2.2 times full scale, so by 20 mV up to twice full scale.
    current = ramp(points=2201, reach=2.2)
    out = 0.2 + R * np.minimum(current, 1.8 * FULL_SCALE) + dip(current, 1.8, 0.04, 0.4)
    assert measure.fold_back(current, out, 2 * FULL_SCALE) == pytest.approx(0.02, rel=1e-6)
    assert measure.fold_back(current, out, 1.5 * FULL_SCALE) == pytest.approx(0, abs=1e-12)


def test_fold_back_needs_the_whole_span():
    current = ramp(reach=1.3)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.fold_back(current, 0.2 + R * current, 2 * FULL_SCALE)


# overload margin

def test_overload_margin_of_a_rising_transfer_is_zero():
    current = ramp()
    assert measure.overload_margin(current, 0.2 + R * current, FULL_SCALE,
                                   2 * FULL_SCALE) == pytest.approx(0, abs=1e-12)


def test_overload_margin_after_fold_back():
    # OUT rises 20% past full scale and then falls by 40 mV, still 7.6 mV above the full-scale
    # reading, so the lowest reading from full scale up is the full-scale one
    current = ramp()
    out = 0.2 + R * np.minimum(current, 1.2 * FULL_SCALE) + dip(current, 1.2, 0.04, 0.4)
    margin = measure.overload_margin(current, out, FULL_SCALE, 2 * FULL_SCALE)
    assert margin == pytest.approx(0, abs=1e-12)


def test_overload_below_full_scale_reading_is_negative():
    current = ramp()
    out = 0.2 + R * np.minimum(current, 1.1 * FULL_SCALE) + dip(current, 1.1, 0.05, 0.5)
    margin = measure.overload_margin(current, out, FULL_SCALE, 2 * FULL_SCALE)
    assert margin == pytest.approx(0.1 * R * FULL_SCALE - 0.05, rel=1e-9)
    assert margin < 0


def test_overload_margin_needs_the_whole_span():
    current = ramp(reach=1.5)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.overload_margin(current, 0.2 + R * current, FULL_SCALE, 2 * FULL_SCALE)


# order and span

def test_points_in_reverse_raise():
    current = ramp()
    out = 0.2 + R * current
    with pytest.raises(MeasureError, match="out of order"):
        measure.fold_back(current[::-1], out[::-1], 2 * FULL_SCALE)
    with pytest.raises(MeasureError, match="out of order"):
        measure.linearity_error(current[::-1], out[::-1], FULL_SCALE)


def test_repeated_current_takes_last_point():
    current = np.array([0, 1, 1, 2]) * FULL_SCALE
    out = np.array([0.2, 0.3, 0.4, 0.5])
    # 0.3 V at half scale and 0.4 V at full scale; the first point at full scale would give 0.1 V
    slope, _ = measure.endpoint_line(current, out, 0.5 * FULL_SCALE, FULL_SCALE)
    assert slope * FULL_SCALE == pytest.approx(0.2, rel=1e-9)


def test_span_tells_the_ranges_apart():
    measure.sweep_span(ramp(), FULL_SCALE)
    with pytest.raises(MeasureError, match="beyond 2.5 times"):
        measure.sweep_span(ramp() * 10, FULL_SCALE)
    with pytest.raises(MeasureError, match="short of 2 times"):
        measure.sweep_span(ramp(), FULL_SCALE * 10)
    with pytest.raises(MeasureError, match="not at 0"):
        measure.sweep_span(ramp() + 0.1 * FULL_SCALE, FULL_SCALE)


def test_sparse_sweep_raises():
    current = ramp(points=11)
    out = 0.2 + R * current
    with pytest.raises(MeasureError, match="at least 10 needed"):
        measure.linearity_error(current, out, FULL_SCALE)
    with pytest.raises(MeasureError, match="at least 10 needed"):
        measure.fold_back(current[:9], out[:9], 1.6 * FULL_SCALE)


def test_nan_raises():
    current = ramp()
    out = 0.2 + R * current
    out[700] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.fold_back(current, out, 2 * FULL_SCALE)
    with pytest.raises(MeasureError, match="NaN"):
        measure.linearity_error(current, out, FULL_SCALE)


# post script

def post(*arguments):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, str(ROOT / "tia" / "post_sweep.py"), *arguments],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def test_post_prints_both_ranges():
    values = figures(post(str(CASES / "sweep_hi.txt"), str(CASES / "sweep_lo.txt")))
    assert values["lin_hi_pct"] == pytest.approx(bow_error_pct(0.02), rel=1e-5)
    assert values["fold_hi_mv"] == pytest.approx(0, abs=1e-9)
    assert values["over_hi_mv"] == pytest.approx(0, abs=1e-9)
    assert values["rt_hi_mohm"] == pytest.approx(1 - 1.05 * 0.02, rel=1e-5)
    assert values["lin_lo_pct"] == pytest.approx(0, abs=1e-4)
    assert values["fold_lo_mv"] == pytest.approx(40, rel=1e-5)
    assert values["over_lo_mv"] == pytest.approx(0, abs=1e-6)
    assert values["rt_lo_kohm"] == pytest.approx(100, rel=1e-5)


def test_post_ranges_swapped_fails():
    result = post(str(CASES / "sweep_lo.txt"), str(CASES / "sweep_hi.txt"))
    assert result.returncode == 1
    assert "another range" in result.stderr
    assert result.stdout == ""


def test_post_columns_swapped_fails(tmp_path):
    rows = np.loadtxt(CASES / "sweep_hi.txt")
    path = tmp_path / "swapped.txt"
    np.savetxt(path, rows[:, [2, 3, 0, 1]])
    result = post(str(path), str(CASES / "sweep_lo.txt"))
    assert result.returncode == 1
    assert "not at 0" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "no such file"),
    ("empty.txt", "no data"),
    ("sweep_garbled.txt", "not a row of numbers"),
    ("sweep_nan.txt", "NaN"),
    ("sweep_truncated.txt", "short of 2 times"),
    ("sweep_reversed.txt", "out of order"),
])
def test_post_broken_input_fails(case, message):
    for files in ([case, "sweep_lo.txt"], ["sweep_hi.txt", case]):
        result = post(*(str(CASES / name) for name in files))
        assert result.returncode == 1
        assert result.stderr.startswith("post_sweep: ")
        assert message in result.stderr
        assert result.stdout == ""
