"""Settling time, bandwidth, phase margin and THD from ngspice wrdata files."""

import math
import re
from pathlib import Path

import numpy as np

MINUS_3DB = 1.0 / math.sqrt(2.0)


class MeasureError(ValueError):
    """A waveform or file that does not give a trustworthy figure."""


# wrdata files

def read_wrdata(path, vectors=None, complex_data=False, single_scale=False):
    """Read a file written by ngspice's wrdata and return (x, [y, ...]).

    wrdata writes a scale column before each vector (x y x y ...), or one scale
    column for all of them when wr_singlescale is set (x y y ...), which the
    caller states with single_scale. Complex .ac vectors take two columns, real
    then imaginary, and come back as complex arrays when complex_data is true.
    A header of vector names (wr_vecnames) is skipped. When vectors is None the
    count follows from the columns, otherwise the columns must match it.
    """
    if vectors is not None and vectors < 1:
        raise MeasureError("at least one vector must be read")
    path = Path(path)
    width = 2 if complex_data else 1

    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    header = None
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if number == 1 and not any(_is_number(field) for field in fields):
            header = fields
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if rows and len(row) != len(rows[0]):
            raise MeasureError(
                f"{path}:{number}: {len(row)} columns where earlier rows have {len(rows[0])}")
        rows.append(row)

    if not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        bad = int(np.argwhere(~np.isfinite(data))[0][0])
        raise MeasureError(f"{path}: NaN or infinite value in data row {bad + 1}")

    columns = data.shape[1]
    if header is not None and len(header) != columns:
        raise MeasureError(f"{path}:1: {len(header)} names over {columns} data columns")
    if vectors is None:
        vectors = max(1, (columns - 1) // width if single_scale else columns // (1 + width))
    expected = 1 + vectors * width if single_scale else vectors * (1 + width)
    if columns != expected:
        kind = "complex" if complex_data else "real"
        layout = "one scale column" if single_scale else "a scale column each"
        raise MeasureError(f"{path}: {columns} columns, but {vectors} {kind} vector(s) "
                           f"with {layout} need {expected}")
    if single_scale:
        values = [data[:, 1 + k * width:1 + (k + 1) * width] for k in range(vectors)]
    else:
        stride = 1 + width
        scales = data[:, ::stride]
        if not np.all(scales == scales[:, :1]):
            raise MeasureError(f"{path}: the scale columns of the vectors disagree")
        values = [data[:, k * stride + 1:k * stride + 1 + width] for k in range(vectors)]

    x = data[:, 0]
    if complex_data:
        ys = [value[:, 0] + 1j * value[:, 1] for value in values]
    else:
        ys = [value[:, 0] for value in values]
    return x, ys


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


NUMBER = r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*\s*"
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
               "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """Parse a number the way a deck writes it (2.37u, 1meg, 25k, 1e-6)."""
    match = re.fullmatch(NUMBER, str(text), re.IGNORECASE)
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SPICE_SCALE[match.group(2).lower()]
    return value


# shared checks

def _series(x, y, name_x, name_y, complex_ok=False, minimum=2):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=complex if complex_ok else float)
    if x.ndim != 1 or y.shape != x.shape:
        raise MeasureError(f"{name_x} and {name_y} must be 1-D arrays of equal length")
    if len(x) < minimum:
        raise MeasureError(f"{len(x)} points, at least {minimum} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"NaN or infinite value in {name_x} or {name_y}")
    return x, y


def _frequency_axis(f, response, minimum=3):
    f, response = _series(f, response, "f", "response", complex_ok=True, minimum=minimum)
    if np.any(f <= 0):
        raise MeasureError("frequencies must be positive")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must increase strictly")
    return f, response


def _window(t, v, t_start, t_end):
    """Samples with t_start <= t <= t_end, with interpolated end points added."""
    inside = (t > t_start) & (t < t_end)
    t_window = np.concatenate(([t_start], t[inside], [t_end]))
    v_window = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_end, t, v)]))
    return t_window, v_window


def _mean(t, v):
    """Time average by the trapezoidal rule, since ngspice steps are not uniform."""
    return np.sum((v[1:] + v[:-1]) * np.diff(t)) / (2.0 * (t[-1] - t[0]))


# settling time

def first_rise(t, v):
    """First time v rises through the middle of its own range (a trigger such as EN)."""
    t, v = _series(t, v, "t", "v")
    middle = 0.5 * (v.min() + v.max())
    if v.max() == v.min() or v[0] >= middle:
        raise MeasureError("the trigger does not rise")
    i = np.flatnonzero(v >= middle)[0]
    return t[i - 1] + (middle - v[i - 1]) / (v[i] - v[i - 1]) * (t[i] - t[i - 1])


def final_value(t, v, t_start, t_end, final_fraction=0.05):
    """Time average of v over the last final_fraction of the window [t_start, t_end]."""
    t, v = _series(t, v, "t", "v")
    _check_window(t, t_start, t_end)
    t_tail, v_tail = _window(t, v, t_end - final_fraction * (t_end - t_start), t_end)
    return _mean(t_tail, v_tail)


def _check_window(t, t_start, t_end):
    if np.any(np.diff(t) < 0):
        raise MeasureError("time must not decrease")
    if not t_end > t_start:
        raise MeasureError(f"t_end ({t_end:g}) must be later than t_start ({t_start:g})")
    # A window that ends on the last sample may miss it by rounding (20u against 1.9999999e-5).
    slack = 1e-9 * (t[-1] - t[0])
    if t_start < t[0] - slack or t_end > t[-1] + slack:
        raise MeasureError(
            f"window {t_start:g} to {t_end:g} s is not inside the data ({t[0]:g} to {t[-1]:g} s)")


def settling_time(t, v, t_start, t_end, band=0.01, rising=True, final_fraction=0.05, hold=0.2):
    """Time from t_start until v enters, and then stays within, band * |v_final| of v_final.

    v_final is final_value(), the time average of v over the last final_fraction of the
    window [t_start, t_end]. The band is relative to v_final measured from 0 V (VSSA),
    not to the size of the step. Between samples the waveform is taken as linear.

    Raises MeasureError
      - when the waveform is truncated: it must stay inside the band for at least
        hold * (t_end - t_start) before t_end, otherwise it has not been seen to settle
        and the record must be made longer,
      - when the step from v(t_start) to v_final goes against `rising`,
      - when there is no step (v(t_start) is already inside the band, or v_final is 0),
      - when t_end does not exceed t_start or the data do not cover the window.
    """
    t, v = _series(t, v, "t", "v")
    _check_window(t, t_start, t_end)
    if not (0 < band < 1 and 0 < final_fraction < hold < 1):
        raise MeasureError("need 0 < band < 1 and 0 < final_fraction < hold < 1")
    t_w, v_w = _window(t, v, t_start, t_end)
    span = t_end - t_start

    # final value and band
    v_final = final_value(t_w, v_w, t_start, t_end, final_fraction)
    tolerance = band * abs(v_final)
    if tolerance == 0:
        raise MeasureError("final value is 0 V, so a relative band is empty")

    # step direction
    step = v_final - v_w[0]
    if abs(step) <= tolerance:
        raise MeasureError(
            f"no step: v(t_start) = {v_w[0]:g} V is already within the band of {v_final:g} V")
    if (step > 0) != rising:
        expected, found = ("rising", "falling") if rising else ("falling", "rising")
        raise MeasureError(f"expected a {expected} step, found a {found} one "
                           f"({v_w[0]:g} V to {v_final:g} V)")

    # last exit from the band
    outside = np.abs(v_w - v_final) > tolerance
    last = np.flatnonzero(outside)[-1]
    if last == len(v_w) - 1:
        raise MeasureError("truncated: v is outside the band at t_end")
    edge = v_final + tolerance if v_w[last] > v_final else v_final - tolerance
    fraction = (v_w[last] - edge) / (v_w[last] - v_w[last + 1])
    t_settled = t_w[last] + fraction * (t_w[last + 1] - t_w[last])

    if t_end - t_settled < hold * span:
        raise MeasureError(
            f"truncated: v entered the band {(t_end - t_settled):g} s before t_end, "
            f"less than the {hold * span:g} s needed to call it settled")
    return t_settled - t_start


# bandwidth

def bandwidth(f, magnitude):
    """-3 dB frequency relative to the lowest-frequency value.

    magnitude may be complex (its modulus is used). The first fall below
    1/sqrt(2) of the low-frequency value is interpolated in dB against log f.
    Raises MeasureError when the response never falls that far, when f does not
    increase strictly, or with fewer than 3 points.
    """
    f, response = _frequency_axis(f, magnitude)
    gain = np.abs(response)
    if gain[0] == 0:
        raise MeasureError("the low-frequency value is 0")

    relative_db = 20.0 * np.log10(np.maximum(gain / gain[0], 1e-300))
    level_db = 20.0 * math.log10(MINUS_3DB)
    below = np.flatnonzero(relative_db < level_db)
    if len(below) == 0:
        raise MeasureError(
            f"no -3 dB crossing up to {f[-1]:g} Hz (lowest {relative_db.min():.2f} dB)")
    i = below[0]
    return _log_interpolate(f[i - 1], f[i], relative_db[i - 1], relative_db[i], level_db)


def _log_interpolate(f_a, f_b, y_a, y_b, level):
    fraction = (level - y_a) / (y_b - y_a)
    return 10.0 ** (math.log10(f_a) + fraction * (math.log10(f_b) - math.log10(f_a)))


# loop gain

def unity_gain_crossings(f, loop_gain):
    """Every crossing of |T| = 1 as (frequency, phase margin in degrees).

    T follows the convention closed loop = A / (1 + T), so a negative-feedback
    loop has T real and positive at low frequency. The phase is unwrapped from
    the lowest frequency, where it must lie between -135 and +90 degrees,
    to avoid taking an inverted T (phase near 180 degrees) for a stable loop.
    The margin at each crossing is 180 degrees plus the phase there.
    """
    f, gain = _frequency_axis(f, loop_gain)
    magnitude_db = 20.0 * np.log10(np.maximum(np.abs(gain), 1e-300))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if not -135.0 <= phase[0] <= 90.0:
        raise MeasureError(
            f"loop gain phase is {phase[0]:.1f} deg at {f[0]:g} Hz, "
            "expected T > 0 at low frequency (1 + T convention)")

    above = magnitude_db > 0
    crossings = []
    for i in np.flatnonzero(above[:-1] != above[1:]):
        fraction = -magnitude_db[i] / (magnitude_db[i + 1] - magnitude_db[i])
        log_f = math.log10(f[i]) + fraction * (math.log10(f[i + 1]) - math.log10(f[i]))
        crossing_phase = phase[i] + fraction * (phase[i + 1] - phase[i])
        crossings.append((10.0 ** log_f, 180.0 + crossing_phase))
    return crossings


def tian_loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Loop gain T from Tian's two injections at a break in the loop.

    The probe is a voltage source from the amplifier side x to the load side y and a
    current source into y. The first run drives the voltage source (1 V ac), the second
    the current source (1 A ac). Each run gives V(y) and the current through the voltage
    source from x to y:

        T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) - V1 - I2))
    """
    v1, i1, v2, i2 = (np.asarray(x, dtype=complex) for x in (v_voltage, i_voltage, v_current, i_current))
    if not (v1.shape == i1.shape == v2.shape == i2.shape) or v1.ndim != 1 or v1.size == 0:
        raise MeasureError("Tian's four responses must be equal, non-empty series")
    if not np.all(np.isfinite(v1) & np.isfinite(i1) & np.isfinite(v2) & np.isfinite(i2)):
        raise MeasureError("Tian's responses hold a value that is not finite")
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) - v1 - i2))


def phase_margin(f, loop_gain):
    """Phase margin in degrees, the worst over every unity-gain crossing.

    Raises MeasureError when |T| never crosses 1.
    """
    return worst_crossing(f, loop_gain)[1]


def worst_crossing(f, loop_gain):
    """The unity-gain crossing with the smallest margin, as (frequency, margin)."""
    crossings = unity_gain_crossings(f, loop_gain)
    if not crossings:
        magnitude = np.abs(np.asarray(loop_gain))
        raise MeasureError(
            f"|T| does not cross 1 (from {magnitude.min():g} to {magnitude.max():g})")
    return min(crossings, key=lambda crossing: crossing[1])


# distortion

def thd(t, v, f0, harmonics=5, t_start=None, periods=None, samples_per_period=256):
    """Total harmonic distortion in dB (harmonics 2 to `harmonics` against the fundamental).

    Uses the largest whole number of periods of f0 (at most `periods`) that ends
    at the last sample and starts no earlier than t_start. The record is resampled
    uniformly by linear interpolation, so the deck's time step must be small
    against 1/f0.
    """
    t, v = _series(t, v, "t", "v")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time must not decrease")
    if not f0 > 0:
        raise MeasureError("f0 must be positive")
    if harmonics < 2 or 2 * harmonics >= samples_per_period:
        raise MeasureError("harmonics must be at least 2 and well below the resampling rate")

    begin = t[0] if t_start is None else max(t[0], t_start)
    period = 1.0 / f0
    available = int(math.floor((t[-1] - begin) / period * (1 + 1e-9)))
    if available < 1:
        raise MeasureError(f"the record holds no whole period of {f0:g} Hz")
    if periods is not None and periods < 1:
        raise MeasureError("at least one period must be used")
    periods = available if periods is None else min(periods, available)

    count = periods * samples_per_period
    t_uniform = t[-1] - periods * period + np.arange(count) * (period / samples_per_period)
    spectrum = np.fft.rfft(np.interp(t_uniform, t, v)) / count
    amplitudes = 2.0 * np.abs(spectrum[[k * periods for k in range(1, harmonics + 1)]])

    fundamental = amplitudes[0]
    if fundamental == 0:
        raise MeasureError("no fundamental")
    distortion = math.sqrt(np.sum(amplitudes[1:] ** 2)) / fundamental
    return 20.0 * math.log10(max(distortion, 1e-15))


# noise

# the specification's signal band, Hz
SIGNAL_BAND = (10.0, 25e3)


def noise_rms(f, density, start, stop):
    """rms of a noise density (per rtHz) from start to stop Hz.

    The squared density is taken as a power law of frequency between points, as ngspice
    integrates its own .noise totals, and its value at stop follows the same law from the
    points on either side. The spectrum must start at start and reach stop, to within the
    rounding of wrdata, so that a sweep over some other band gives no figure.
    """
    f, density = _series(f, density, "f", "density")
    if not 0 < start < stop:
        raise MeasureError(f"need 0 < start ({start:g} Hz) < stop ({stop:g} Hz)")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must increase strictly")
    if np.any(density <= 0):
        raise MeasureError("a noise density must be positive")
    slack = 1e-6
    if abs(f[0] - start) > slack * start:
        raise MeasureError(f"the spectrum starts at {f[0]:g} Hz, not at {start:g} Hz")
    if f[-1] < stop * (1 - slack):
        raise MeasureError(f"the spectrum ends at {f[-1]:g} Hz, short of {stop:g} Hz")

    power = density**2
    end = int(np.searchsorted(f, stop * (1 - slack)))
    exponent = math.log(power[end] / power[end - 1]) / math.log(f[end] / f[end - 1])
    f_band = np.append(f[:end], stop)
    power_band = np.append(power[:end], power[end - 1] * (stop / f[end - 1])**exponent)
    return math.sqrt(_power_law_area(f_band, power_band))


def _power_law_area(f, power):
    """Area under a power density that is a power law between neighbouring points."""
    log_ratio = np.log(f[1:] / f[:-1])
    rise = np.log(power[1:] / power[:-1]) / log_ratio + 1
    # a 1/f segment integrates to a logarithm
    one_over_f = np.abs(rise) < 1e-12
    scale = np.where(one_over_f, log_ratio,
                     np.expm1(rise * log_ratio) / np.where(one_over_f, 1.0, rise))
    return float(np.sum(power[:-1] * f[:-1] * scale))


# photocurrent sweep

def _sweep(current, out, minimum=3):
    """A sweep as arrays, checked to run forward in photocurrent."""
    current, out = _series(current, out, "current", "out", minimum=minimum)
    if np.any(np.diff(current) < 0):
        step = int(np.flatnonzero(np.diff(current) < 0)[0])
        raise MeasureError(f"the photocurrent falls from {current[step]:g} A to "
                           f"{current[step + 1]:g} A at point {step + 2}: points out of order")
    return current, out


def _covers(current, start, end):
    # wrdata keeps ten digits, so an end point written as 2 * full scale may fall short by rounding
    slack = 1e-6 * abs(end)
    if current[0] > start + slack or current[-1] < end - slack:
        raise MeasureError(f"the sweep runs from {current[0]:g} A to {current[-1]:g} A "
                           f"and does not cover {start:g} A to {end:g} A")


def _enough(inside, start, end, points=10):
    # A sparse sweep can step over a bend or a dip, so it gives no figure.
    if np.count_nonzero(inside) < points:
        raise MeasureError(f"{np.count_nonzero(inside)} points from {start:g} A to {end:g} A, "
                           f"at least {points} needed")


def _value_at(current, out, level):
    """OUT at one photocurrent, linear between points; a repeated current takes its last point."""
    reversed_current = current[::-1]
    unique, first = np.unique(reversed_current, return_index=True)
    return float(np.interp(level, unique, out[::-1][first]))


def sweep_span(current, full_scale, reach=2.0, most=2.5):
    """Check that a sweep runs from 0 to between reach and most times full_scale.

    The upper end tells one range's sweep from the other's, whose full scale is ten times
    larger. Raises MeasureError otherwise, or when the photocurrent falls along the sweep.
    """
    current, _ = _sweep(current, np.zeros_like(np.asarray(current, dtype=float)))
    if not full_scale > 0:
        raise MeasureError("full scale must be positive")
    slack = 1e-6 * full_scale
    if abs(current[0]) > slack:
        raise MeasureError(f"the sweep starts at {current[0]:g} A, not at 0")
    if current[-1] < reach * full_scale - slack:
        raise MeasureError(f"the sweep ends at {current[-1]:g} A, short of {reach:g} times "
                           f"full scale ({reach * full_scale:g} A)")
    if current[-1] > most * full_scale + slack:
        raise MeasureError(f"the sweep ends at {current[-1]:g} A, beyond {most:g} times "
                           f"full scale ({most * full_scale:g} A): another range's sweep?")


def endpoint_line(current, out, low_current, high_current):
    """Slope (V/A) and intercept (V) of the line through OUT at two photocurrents.

    OUT is interpolated linearly at each current. Raises MeasureError when the sweep does not
    cover both, when they are not in order, or when the line does not rise.
    """
    current, out = _sweep(current, out)
    if not 0 <= low_current < high_current:
        raise MeasureError(f"need 0 <= low ({low_current:g} A) < high ({high_current:g} A)")
    _covers(current, low_current, high_current)
    out_low = _value_at(current, out, low_current)
    out_high = _value_at(current, out, high_current)
    slope = (out_high - out_low) / (high_current - low_current)
    if not slope > 0:
        raise MeasureError(f"OUT does not rise from {low_current:g} A to {high_current:g} A "
                           f"({out_low:g} V to {out_high:g} V)")
    return slope, out_low - slope * low_current


def linearity_error(current, out, full_scale, low=0.05):
    """Largest deviation of OUT from the end-point line, in percent of the full-scale swing.

    The line runs through OUT at low * full_scale and at full_scale, and the deviation is taken
    at every point between them. The full-scale swing is the line's slope times full_scale.
    An end-point line does not depend on how the simulator spaced its points, as a least-squares
    line would, and it keeps the reading at full scale on the line.
    """
    if not 0 < low < 1:
        raise MeasureError("low must lie between 0 and 1 of full scale")
    current, out = _sweep(current, out)
    slope, intercept = endpoint_line(current, out, low * full_scale, full_scale)
    inside = (current >= low * full_scale) & (current <= full_scale)
    _enough(inside, low * full_scale, full_scale)
    deviation = np.abs(out[inside] - (intercept + slope * current[inside]))
    return 100.0 * float(deviation.max()) / (slope * full_scale)


def fold_back(current, out, end):
    """Largest fall of OUT below its running maximum from 0 to `end` A of photocurrent, in V.

    0 for a transfer that never falls. The sweep must start at 0 and reach `end`; points beyond
    it are left out, and OUT at `end` is interpolated.
    """
    current, out = _sweep(current, out, minimum=2)
    if not end > 0:
        raise MeasureError("the end of the sweep must be a positive current")
    _covers(current, 0.0, end)
    inside = current <= end
    _enough(inside, 0.0, end)
    values = np.append(out[inside], _value_at(current, out, end))
    return float(np.max(np.maximum.accumulate(values) - values))


def overload_margin(current, out, full_scale, end):
    """Lowest OUT from full_scale to `end` A of photocurrent, less OUT at full_scale, in V.

    0 when no overload reads below the full-scale reading, negative otherwise. OUT at both ends is
    interpolated, and the sweep must cover full_scale to `end`.
    """
    current, out = _sweep(current, out, minimum=2)
    if not 0 < full_scale < end:
        raise MeasureError(f"need 0 < full scale ({full_scale:g} A) < end ({end:g} A)")
    _covers(current, full_scale, end)
    inside = (current >= full_scale) & (current <= end)
    _enough(inside, full_scale, end)
    at_full_scale = _value_at(current, out, full_scale)
    values = np.append(out[inside], _value_at(current, out, end))
    return float(values.min()) - at_full_scale
