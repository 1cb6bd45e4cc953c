"""Model parameters from the block runs in benches/model."""

import math

import numpy as np
from scipy import integrate, optimize

from tia import measure
from tia.model import OFFSET_DRIFT_START, Alc, ModelError, Params, Range, Timing

# bench photocurrents of the ota_open deck and the wake benches
IPH_WAKE = {"hi": 100e-9, "lo": 1e-6}

BLOCKS = {
    "ota_open": (("vos_hi_mv", "vos_lo_mv", "vos_reset_mv", "out_hi_v", "out_lo_v", "out_reset_v",
                  "gain_hi_db", "gain_lo_db"), ("ota_open.dat", "ota_out.dat")),
    "fb": ((), ("fb_ac.dat", "fb_in.dat", "fb_noise_hi.dat", "fb_noise_lo.dat")),
    "ota_wake": ((), ("ota_wake.dat",)),
    "ota_noise": ((), ("ota_noise.dat",)),
    "vcm": (("vcm_on_ua", "vcm_pd_na"), ("vcm_tran.dat", "vcm_noise.dat")),
    "bias": ((), ("bias_tran.dat",)),
    "power": (("i_on_ua", "i_pd_na"), ()),
}
# the four-channel version's DAC, fitted by make model only: the single channel has none
ALC_BLOCK = ("alc", (("i30_a", "gm30_s"), ("alc_codes.dat", "alc_gate_noise.dat")))
ALC_CODE = 30
# the held error changes from pulse to pulse above the 100 Hz pulse rate
PULSE_RATE_HALF = 50.0
ELECTRON = 1.602176634e-19
VCM_RELEASE = 5e-6
BIAS_RELEASE = 5e-6
OTA_RELEASE = 5e-6


def _read(folder, name, vectors, complex_data=False):
    try:
        return measure.read_wrdata(folder / name, vectors, complex_data=complex_data)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def _at(f, y, frequency):
    return np.interp(math.log10(frequency), np.log10(f), y)


OTA_FIT_BAND = (0.1, 3e6)
OTA_FIT_LIMIT = 0.3
# starting points of the OTA fit, log10 Hz: dominant pole, zero, doublet pole, two high poles
OTA_STARTS = ([2.2, 4.0, 4.5, 6.0, 6.5], [2.4, 4.5, 4.6, 5.8, 6.5],
              [2.4, 3.5, 4.0, 5.5, 6.0], [2.4, 4.3, 4.7, 5.8, 6.8])


def fit_ota(f, gain, current):
    """DC gain, gain-bandwidth, doublet and high poles, and input capacitance of one OTA run.

    The loop crosses over between the doublet and the high poles, so a single second pole
    read at the unity-gain frequency misplaces its phase by several degrees.
    """
    gain = -np.asarray(gain)
    if not np.all(np.isfinite(gain)) or len(gain) < 10:
        raise ModelError("the OTA run holds no usable response")
    a0 = abs(gain[0])
    if a0 <= 1:
        raise ModelError(f"OTA gain {a0:g} at {f[0]:g} Hz is below unity")
    band = (f >= OTA_FIT_BAND[0]) & (f <= OTA_FIT_BAND[1])
    if np.count_nonzero(band) < 10 or np.all(np.abs(gain[band]) > 1):
        raise ModelError("the OTA gain does not cross unity inside the fitted band")
    s = 2j * np.pi * f[band]

    def response(x):
        dominant, zero, *poles = 2 * np.pi * 10**np.asarray(x)
        shaping = (1 + s / zero) / np.prod([1 + s / pole for pole in poles], axis=0)
        return a0 / (1 + s / dominant) * shaping

    def residual(x):
        error = np.log(response(x) / gain[band])
        return np.concatenate([error.real, error.imag])

    best = min((optimize.least_squares(residual, start, bounds=(-1, 9)) for start in OTA_STARTS),
               key=lambda solution: solution.cost)
    worst = np.max(np.abs(residual(best.x)))
    if worst > OTA_FIT_LIMIT:
        raise ModelError(f"the OTA response does not fit (log error {worst:.2f})")

    # the lowest pole is the dominant one, the next is the doublet's
    dominant, zero, *poles = 10**best.x
    poles = sorted([dominant, *poles])
    cin = abs(_at(f, np.imag(current), 1e3)) / (2 * np.pi * 1e3)
    return a0, a0 * poles[0], zero, tuple(poles[1:]), cin


def unload(f, out, z_out, branch):
    """Open-circuit gain and output impedance of the OTA from its runs with the feedback network.

    With a test current into OUT, branch is the share of it that the feedback network takes,
    so the OTA alone has Zo = Zout / (1 - branch). The network loads the source -A v(inn)
    behind Zo by Zout / Zo, so the open-circuit output is out (1 + Zo branch / Zout).
    """
    z_out, branch = np.asarray(z_out), np.asarray(branch)
    if len(z_out) != len(f) or len(branch) != len(f) or np.any(branch == 1) or np.any(z_out == 0):
        raise ModelError("the OTA output run does not match its gain run")
    z_o = z_out / (1 - branch)
    return np.asarray(out) * (1 + z_o * branch / z_out), z_o


ZO_FIT_BAND = (10.0, 1e7)
ZO_FIT_LIMIT = 0.3


def fit_output_impedance(f, z_o, band=ZO_FIT_BAND):
    """zo_dc, zo_hf, zo_pole and zo_rolloff of model.output_impedance, on a log scale."""
    f, z_o = np.asarray(f, dtype=float), np.asarray(z_o)
    inside = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(inside) < 10 or not np.all(np.isfinite(z_o[inside])):
        raise ModelError("the OTA output run does not cover its fitted band")
    s, z_o = 2j * np.pi * f[inside], z_o[inside]

    def response(x):
        dc, hf, pole, rolloff = 10**np.asarray(x)
        step = hf + (dc - hf) / (1 + s / (2 * np.pi * pole))
        return step / (1 + s / (2 * np.pi * rolloff))

    def residual(x):
        error = np.log(response(x) / z_o)
        return np.concatenate([error.real, error.imag])

    starts = ([6.0, 4.5, 2.5, 6.5], [5.5, 4.0, 3.0, 6.0], [6.5, 4.5, 2.0, 7.0])
    best = min((optimize.least_squares(residual, start, bounds=([2, 1, 0, 4], [9, 7, 7, 9]))
                for start in starts), key=lambda solution: solution.cost)
    worst = np.max(np.abs(residual(best.x)))
    if worst > ZO_FIT_LIMIT:
        raise ModelError(f"the OTA output impedance does not fit (log error {worst:.2f})")
    return tuple(10**best.x)


def fit_feedback(f, z, name="feedback"):
    """Rf, Cf and the resistor's lag from the network's transimpedance around an ideal amplifier."""
    rf = abs(z[0])
    try:
        f3 = measure.bandwidth(f, z)
    except measure.MeasureError as error:
        raise ModelError(f"tia_fb {name}: {error}") from None
    inside = f <= 10 * f3

    def residual(x):
        cf, tau = x[0] * 1e-12, x[1] * 1e-9
        s = 2j * np.pi * f[inside]
        model = 1 / (s * cf + 1 / (rf * (1 + s * tau)))
        error = np.log(model / z[inside])
        return np.concatenate([np.real(error), np.imag(error)])

    start = [1e12 / (2 * np.pi * rf * f3), 10.0]
    solution = optimize.least_squares(residual, start, bounds=([0.01, 0.01], [1000, 1e5]))
    if not solution.success:
        raise ModelError(f"tia_fb {name}: {solution.message}")
    return rf, solution.x[0] * 1e-12, solution.x[1] * 1e-9


def fit_input_capacitance(f, current, rf, cf, tau, frequency=10e3):
    """Capacitance from IN to the rails inside tia_fb, beside Rf and Cf, from IN's admittance."""
    s = 2j * np.pi * f
    admittance = -np.asarray(current) - (s * cf + 1 / (rf * (1 + s * tau)))
    capacitance = _at(f, np.imag(admittance), frequency) / (2 * np.pi * frequency)
    if not 0 <= capacitance < cf:
        raise ModelError(f"tia_fb input capacitance {capacitance:g} F is out of range")
    return capacitance


def fit_flicker(f, density, band=measure.SIGNAL_BAND):
    """White level and 1/f corner of a voltage noise density, by least squares on its square."""
    inside = (f >= band[0]) & (f <= band[1])
    if inside.sum() < 4:
        raise ModelError("too few noise points in the band")
    columns = np.vstack([np.ones(inside.sum()), 1 / f[inside]]).T
    weights = 1 / density[inside]**2
    solution, *_ = np.linalg.lstsq(columns * weights[:, None], density[inside]**2 * weights,
                                   rcond=None)
    white, flicker = solution
    if white <= 0:
        raise ModelError(f"noise fit has no white floor ({white:g})")
    return math.sqrt(white), max(flicker, 0.0) / white


SHELF_BAND = (25e3, 1e6)
SHELF_LIMIT = 0.1


def fit_shelf(f, density, white, corner, band=SHELF_BAND):
    """Zero and pole of the step in the OTA noise above the signal band, fitted on a log scale.

    Above about 1 MHz the block run's gain from the noise source falls into a notch, so its
    input-referred density means little there, and the front end has rolled off anyway.
    """
    f, density = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    inside = (f >= band[0]) & (f <= band[1])
    if inside.sum() < 6 or f.max() < 0.99 * band[1]:
        raise ModelError(f"the OTA noise run does not cover {band[0]:g} to {band[1]:g} Hz")
    if not np.all(np.isfinite(density[inside]) & (density[inside] > 0)):
        raise ModelError("the OTA noise run holds a value that is not a positive number")
    f, density = f[inside], density[inside]
    floor = white**2 * (1 + corner / f)

    def residual(x):
        zero, pole = 10**np.asarray(x)
        shelf = (1 + (f / zero)**2) / (1 + (f / pole)**2)
        return 0.5 * np.log(floor * shelf) - np.log(density)

    starts = ([5.0, 5.3], [5.5, 5.7], [6.0, 6.5], [5.3, 5.0])
    best = min((optimize.least_squares(residual, start, bounds=(3, 8)) for start in starts),
               key=lambda solution: solution.cost)
    worst = np.max(np.abs(residual(best.x)))
    if worst > SHELF_LIMIT:
        raise ModelError(f"the OTA noise shelf does not fit (log error {worst:.2f})")
    zero, pole = 10**best.x
    return zero, pole


def fit_lowpass_noise(f, density):
    """Low-frequency level and pole of a first-order noise density."""
    level = density[0]
    if not level > 0:
        raise ModelError("VCM noise is zero")
    below = np.flatnonzero(density < level / math.sqrt(2))
    pole = f[below[0]] if len(below) else f[-1] * 10
    return level, pole


def fit_offset_drift(t, error, release):
    """Offset left OFFSET_DRIFT_START after enable and its time constant, from IN - VCM."""
    late = t >= release + OFFSET_DRIFT_START
    if np.count_nonzero(late) < 20:
        raise ModelError("the OTA wake run ends before its offset can be fitted")
    t, error = t[late] - release - OFFSET_DRIFT_START, error[late]

    def tail(t, final, drift, tau):
        return final + drift * np.exp(-t / tau)

    try:
        (_, drift, tau), _ = optimize.curve_fit(tail, t, error, p0=[error[-1], error[0] - error[-1], 3e-6],
                                                bounds=([-1, -1, 1e-8], [1, 1, 1e-3]))
    except (RuntimeError, ValueError) as error:
        raise ModelError(f"offset drift fit failed: {error}") from None
    return drift, tau


def fit_settling(t, v, release):
    """Final value, delay and time constant of a first-order rise after release."""
    final = v[-1]
    after = t >= release
    t, v = t[after] - release, v[after]

    def rise(t, delay, tau):
        return final * (1 - np.exp(-np.clip(t - delay, 0, None) / tau))

    try:
        (delay, tau), _ = optimize.curve_fit(rise, t, v, p0=[0.5e-6, 2e-6],
                                             bounds=([0, 1e-9], [20e-6, 50e-6]))
    except (RuntimeError, ValueError) as error:
        raise ModelError(f"settling fit failed: {error}") from None
    return final, delay, tau


def time_to_band(t, v, release, band=0.01):
    """Time after release for v to enter and stay within band of its final value."""
    final = v[-1]
    outside = np.flatnonzero(np.abs(v - final) > band * abs(final))
    if len(outside) == 0 or t[outside[-1]] < release:
        raise ModelError("no settling seen after release")
    return t[outside[-1] + 1] - release


def fit_alc(figures, folder):
    """The DAC's transfer, its units' shot noise, their transconductance and the gate line's noise.

    The units sit in subthreshold, so each makes close to the shot noise of its current. In
    reset the reference loop's own noise reaches the output through the gate line, which is
    what the filter holds at release, so the run gives the line's noise in reset.
    """
    for key in ALC_BLOCK[1][0]:
        if key not in figures or not math.isfinite(figures[key]):
            raise ModelError(f"alc: no figure {key}")
    codes, (currents,) = _read(folder, "alc_codes.dat", 1)
    if len(codes) != 64 or not np.allclose(codes, np.arange(64)):
        raise ModelError("alc: the code sweep does not hold codes 0 to 63")
    unit = currents[63] / 63
    if not unit > 0 or abs(currents[ALC_CODE] - figures["i30_a"]) > 0.01 * currents[ALC_CODE]:
        raise ModelError("alc: the code sweep and the code-30 run disagree")
    f, (gate,) = _read(folder, "alc_gate_noise.dat", 1)
    above = f >= PULSE_RATE_HALF
    if np.count_nonzero(above) < 10 or not np.all(np.isfinite(gate[above])):
        raise ModelError("alc: the gate line's noise run holds too few points")
    gate_noise = math.sqrt(integrate.trapezoid(gate[above]**2, f[above]))
    return Alc(currents=tuple(float(value) for value in currents),
               noise_unit=math.sqrt(2 * ELECTRON * unit), noise_corner=0.0,
               gm_unit=abs(figures["gm30_s"]) / ALC_CODE, gate_noise=gate_noise)


def fit(corner, runs):
    """Params from the runs of each block, given as {block: (figures, folder)}."""
    for block, (keys, _) in BLOCKS.items():
        if block not in runs:
            raise ModelError(f"no {block} run")
        figures = runs[block][0]
        for key in keys:
            if key not in figures or not math.isfinite(figures[key]):
                raise ModelError(f"{block}: no figure {key}")

    # OTA open loop, each range's load
    open_loop, folder = runs["ota_open"]
    f, (out_hi, out_lo, current_hi, current_lo) = _read(folder, "ota_open.dat", 4, True)
    f = np.real(f)
    f_z, (z_hi, z_lo, branch_hi, branch_lo) = _read(folder, "ota_out.dat", 4, True)
    if len(f_z) != len(f) or not np.allclose(np.real(f_z), f, rtol=1e-9):
        raise ModelError("the OTA gain and output runs differ in frequency")
    ota, z_out = {}, {}
    for name, out, current, z, branch in (("hi", out_hi, current_hi, z_hi, branch_hi),
                                          ("lo", out_lo, current_lo, z_lo, branch_lo)):
        gain, z_o = unload(f, out, z, branch)
        ota[name] = fit_ota(f, gain, current)
        z_out[name] = fit_output_impedance(f, z_o)

    # feedback network
    _, folder = runs["fb"]
    f_fb, (z_hi, z_lo, z_reset) = _read(folder, "fb_ac.dat", 3, True)
    f_fb = np.real(f_fb)
    values = {name: fit_feedback(f_fb, z, name)
              for name, z in (("hi", z_hi), ("lo", z_lo), ("reset", z_reset))}
    f_in, currents = _read(folder, "fb_in.dat", 2, True)
    cin_fb = {name: fit_input_capacitance(np.real(f_in), current, *values[name])
              for name, current in zip(("hi", "lo"), currents)}
    rf_noise = {}
    for name in ("hi", "lo"):
        f_n, (density,) = _read(folder, f"fb_noise_{name}.dat", 1)
        rf_noise[name] = float(_at(f_n, density, 1e3))

    # OTA and VCM noise
    _, folder = runs["ota_noise"]
    f_n, (density,) = _read(folder, "ota_noise.dat", 1)
    en_white, en_corner = fit_flicker(f_n, density)
    shelf_zero, shelf_pole = fit_shelf(f_n, density, en_white, en_corner)
    _, folder = runs["vcm"]
    f_n, (density,) = _read(folder, "vcm_noise.dat", 1)
    vcm_noise, vcm_pole = fit_lowpass_noise(f_n, density)

    # VCM and bias settling
    t, (v,) = _read(folder, "vcm_tran.dat", 1)
    vcm, vcm_delay, vcm_tau = fit_settling(t, v, VCM_RELEASE)
    _, folder = runs["bias"]
    t, (v,) = _read(folder, "bias_tran.dat", 1)
    bias_settle = time_to_band(t, v, BIAS_RELEASE)
    _, folder = runs["ota_wake"]
    t, (error, _) = _read(folder, "ota_wake.dat", 2)
    drift, drift_tau = fit_offset_drift(t, error, OTA_RELEASE)

    # Each offset is read at its bench's output level and referred back to zero output,
    # since the model's amplifier carries its finite gain itself.
    offset = {name: open_loop[f"vos_{name}_mv"] * 1e-3 + open_loop[f"out_{name}_v"] / ota[load][0]
              for name, load in (("hi", "hi"), ("lo", "lo"), ("reset", "hi"))}
    ranges = {}
    for name in ("hi", "lo"):
        a0, ugf, zero, poles, cin = ota[name]
        rf, cf, tau_rf = values[name]
        ranges[name] = Range(rf=rf, cf=cf, tau_rf=tau_rf, a0=a0, ugf=ugf, zero=zero, poles=poles,
                             cin=cin, cin_fb=cin_fb[name], rf_noise=rf_noise[name], vos=offset[name],
                             vos_reset=offset["reset"] if name == "hi" else offset[name],
                             iph_wake=IPH_WAKE[name], zo_dc=z_out[name][0], zo_hf=z_out[name][1],
                             zo_pole=z_out[name][2], zo_rolloff=z_out[name][3])
    power = runs["power"][0]
    return Params(corner=corner, hi=ranges["hi"], lo=ranges["lo"],
                  r_reset=values["reset"][0], cf_reset=values["reset"][1],
                  en_white=en_white, en_corner=en_corner, en_shelf_zero=shelf_zero,
                  en_shelf_pole=shelf_pole, vcm=vcm, vcm_delay=vcm_delay,
                  vcm_tau=vcm_tau, vcm_noise=vcm_noise, vcm_noise_pole=vcm_pole,
                  bias_settle=bias_settle, offset_drift=drift, offset_tau=drift_tau, i_on=power["i_on_ua"] * 1e-6,
                  i_pd=power["i_pd_na"] * 1e-9, timing=Timing())
