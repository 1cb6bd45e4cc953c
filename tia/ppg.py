#!/usr/bin/env python3
"""Play a 10 s wrist PPG record with room light through the fitted model of one channel."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tia import model  # noqa: E402

SEED = 1
DURATION = 10.0
PULSE_RATE = 100.0
DUTY = 0.04
HEART_RATE_BPM = 72.0
RESPIRATION_HZ = 0.25
LED_CURRENT = 100e-9         # photocurrent of the LED light at the wrist, high range
PERFUSION = 0.02             # pulsatile share of the LED light
AMBIENT = 1e-6               # room light at the wrist, slowly varying around this
LED_SETTLE = 25e-6           # LED on after the LED-off read, until the LED-on read
HR_BAND = (0.7, 3.5)
# light-to-digital PPG converters quote their SNR in this band of the sampled record
PULSE_BAND = (0.5, 5.0)


def pulse_shape(phase):
    """One beat from 0 to 1: systolic peak, then the dicrotic notch and wave."""
    systolic = np.exp(-((phase - 0.18) / 0.07)**2)
    dicrotic = 0.45 * np.exp(-((phase - 0.45) / 0.09)**2)
    notch = -0.12 * np.exp(-((phase - 0.34) / 0.03)**2)
    return systolic + dicrotic + notch


def led(t, heart_rate_bpm=HEART_RATE_BPM, perfusion=PERFUSION):
    """LED photocurrent at the wrist, A."""
    beat = (t * heart_rate_bpm / 60.0) % 1.0
    breathing = 1 + 0.05 * np.sin(2 * np.pi * RESPIRATION_HZ * t)
    return LED_CURRENT * breathing * (1 - perfusion * pulse_shape(beat))


def ambient(t):
    """Room light drifting by a few percent over seconds, A."""
    return AMBIENT * (1 + 0.08 * np.sin(2 * np.pi * 0.05 * t) + 0.03 * np.sin(2 * np.pi * 0.4 * t + 1))


def heart_rate(samples, rate):
    """Strongest spectral line in the heart-rate band, in beats per minute."""
    centred = samples - np.mean(samples)
    window = np.hanning(len(centred))
    size = 16 * len(centred)
    spectrum = np.abs(np.fft.rfft(centred * window, size))
    f = np.fft.rfftfreq(size, 1 / rate)
    inside = (f >= HR_BAND[0]) & (f <= HR_BAND[1])
    return 60.0 * f[inside][np.argmax(spectrum[inside])]


def band_power(samples, rate, band=PULSE_BAND):
    """Power of a sampled record inside band, from its spectrum."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 4 or not np.all(np.isfinite(samples)):
        raise model.ModelError("no usable sampled record")
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))**2
    f = np.fft.rfftfreq(len(samples), 1 / rate)
    inside = (f >= band[0]) & (f <= band[1])
    if not np.any(inside):
        raise model.ModelError(f"the record holds no line from {band[0]:g} to {band[1]:g} Hz")
    return float(np.sum(spectrum[inside]))


def band_snr_db(pulse, noise, rate, band=PULSE_BAND):
    """Pulse over noise in band of the sampled record, dB."""
    signal, floor = band_power(pulse, rate, band), band_power(noise, rate, band)
    if not (signal > 0 and floor > 0):
        raise model.ModelError("the pulse or the noise holds no power in the band")
    return 10 * math.log10(signal / floor)


def read(params, stage, current, noise):
    """OUT for a photocurrent less the DAC's, clipped to what the output stage can reach."""
    level = params.vcm + model.output_offset(stage, params.vcm) + model.dc_transimpedance(stage) * current
    return np.clip(level + noise, 0.0, params.corner["vdd"] - 0.1)


def play(params, seed=SEED):
    """Two reads in every wake, LED off at READY and LED on after it, and their difference.

    The host picks the first code from an LED-off read in the low range, and after that from
    each wake's LED-off read in the high range, for the next wake. The DAC's error held from
    its reset and whatever ambient the code leaves are common to both reads of one wake.
    """
    stage, low = params.hi, params.lo
    timing = params.timing
    t_ready = timing.edges()[3]
    random = np.random.default_rng(seed)

    # settling left at READY, from the model's own wake, and of the LED step after it
    t, out = model.wake(params, "hi")
    final = float(np.mean(out[t >= 0.95 * timing.t_end]))
    settled = float(np.interp(t_ready, t, out) - params.vcm) / (final - params.vcm)
    step = 1 - math.exp(-2 * math.pi * model.bandwidth(stage) * LED_SETTLE)
    gain = model.dc_transimpedance(stage)

    # first code from an LED-off read in the low range
    first = read(params, low, ambient(0.0), model.sample_noise(params, low) * random.standard_normal())
    first -= params.vcm + model.output_offset(low, params.vcm)
    code = model.alc_code(params, float(first) / model.dc_transimpedance(low))

    times = np.arange(1 / PULSE_RATE, DURATION, 1 / PULSE_RATE) + (t_ready - timing.t_en)
    codes, off, on, pulse, noise = (np.zeros(len(times)) for _ in range(5))
    sample_noise = {}
    for k, now in enumerate(times):
        if code not in sample_noise:
            sample_noise[code] = model.sample_noise(params, stage, code=code)
        held = model.alc_sampled_error(params, code) * random.standard_normal()
        left = ambient(now) - model.alc_current(params, code) - held
        first, second = sample_noise[code] * random.standard_normal(2)
        codes[k] = code
        off[k] = read(params, stage, left * settled, first)
        on[k] = read(params, stage, left * settled + led(now) * step, second)
        pulse[k] = gain * step * (led(now) - led(now, perfusion=0.0))
        noise[k] = second - first

        # the next wake's code, from this wake's LED-off read
        seen = (off[k] - params.vcm - model.output_offset(stage, params.vcm)) / gain
        code = model.alc_code(params, model.alc_current(params, code) + seen)
    return {"times": times, "codes": codes, "off": off, "on": on, "difference": on - off,
            "pulse": pulse, "noise": noise, "sample_noise": sample_noise}


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("params", help="params.json written by make model")
    arguments.add_argument("--png", help="plot of the sampled output")
    arguments.add_argument("--seed", type=int, default=SEED)
    options = arguments.parse_args()

    try:
        params = model.Params.load(options.params)
        record = play(params, options.seed)
        recovered = heart_rate(record["difference"], PULSE_RATE)
        snr_band_db = band_snr_db(record["pulse"], record["noise"], PULSE_RATE)
        typical = int(np.median(record["codes"]))
        held = model.alc_sampled_error(params, typical)
    except (model.ModelError, OSError) as error:
        print(f"ppg: {error}", file=sys.stderr)
        sys.exit(1)

    # per sample: the pulse's rms against the noise of one difference of two reads
    snr_db = 20 * math.log10(np.std(record["pulse"]) / np.std(record["noise"]))
    clipped = np.count_nonzero((record["on"] >= params.corner["vdd"] - 0.1) | (record["off"] <= 0.0))

    # EN is high for 4% of each period, and the analog rail is awake from ana_en until EN falls
    vdd = params.corner["vdd"]
    current = np.mean(led(record["times"]) + ambient(record["times"]))
    power = vdd * (DUTY * (params.i_on + current) + (1 - DUTY) * params.i_pd)

    print(f"corner = {params.corner['name']} ({params.corner['process']}, "
          f"{params.corner['vdd']:g} V, {params.corner['temp']:g} C)")
    print(f"hr_played_bpm = {HEART_RATE_BPM:.1f}")
    print(f"hr_recovered_bpm = {recovered:.1f}")
    print(f"pulse_snr_db = {snr_db:.1f}")
    print(f"pulse_snr_band_db = {snr_band_db:.1f}")
    print(f"sample_noise_uv = {record['sample_noise'][typical] * 1e6:.1f}")
    print(f"code_min = {int(record['codes'].min())}")
    print(f"code_max = {int(record['codes'].max())}")
    print(f"alc_held_error_na = {held * 1e9:.3f}")
    print(f"reads_clipped = {clipped}")
    print(f"power_avg_nw = {power * 1e9:.1f}")
    print(f"power_awake_uw = {vdd * params.i_on * 1e6:.3f}")

    if options.png:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plot

        png = Path(options.png)
        png.parent.mkdir(parents=True, exist_ok=True)
        figure, (top, bottom) = plot.subplots(2, 1, figsize=(6, 4.2), dpi=90, sharex=True)
        top.plot(record["times"], record["off"] * 1e3, linewidth=0.8, label="LED off")
        top.plot(record["times"], record["on"] * 1e3, linewidth=0.8, label="LED on")
        top.set_ylabel("OUT (mV)")
        top.legend(fontsize=8, loc="upper right")
        top.grid(alpha=0.3)
        bottom.plot(record["times"], record["difference"] * 1e3, linewidth=0.8)
        bottom.set_xlabel("time (s)")
        bottom.set_ylabel("on less off (mV)")
        bottom.grid(alpha=0.3)
        top.set_title(f"PPG with 1 uA of room light at {params.corner['name']}: "
                      f"{HEART_RATE_BPM:.0f} bpm played, {recovered:.1f} bpm recovered", fontsize=9)
        figure.tight_layout()
        figure.savefig(png)
        print(f"ppg: plot in {png}", file=sys.stderr)


if __name__ == "__main__":
    main()
