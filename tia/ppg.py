#!/usr/bin/env python3
"""Play a 10 s wrist PPG record through the fitted front-end model."""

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
AMBIENT = 20e-9
HR_BAND = (0.7, 3.5)
# light-to-digital PPG converters quote their SNR in this band of the sampled record
PULSE_BAND = (0.5, 5.0)


def pulse_shape(phase):
    """One beat from 0 to 1: systolic peak, then the dicrotic notch and wave."""
    systolic = np.exp(-((phase - 0.18) / 0.07)**2)
    dicrotic = 0.45 * np.exp(-((phase - 0.45) / 0.09)**2)
    notch = -0.12 * np.exp(-((phase - 0.34) / 0.03)**2)
    return systolic + dicrotic + notch


def photocurrent(t, heart_rate_bpm=HEART_RATE_BPM, perfusion=PERFUSION):
    """LED and ambient photocurrent at the wrist, A."""
    beat = (t * heart_rate_bpm / 60.0) % 1.0
    breathing = 1 + 0.05 * np.sin(2 * np.pi * RESPIRATION_HZ * t)
    led = LED_CURRENT * breathing * (1 - perfusion * pulse_shape(beat))
    ambient = AMBIENT * (1 + 0.1 * np.sin(2 * np.pi * 0.07 * t))
    return led + ambient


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


def play(params, seed=SEED):
    """OUT sampled at READY for each LED pulse, with the noise of one sample and the settling."""
    stage = params.hi
    timing = params.timing
    t_ready = timing.edges()[3]

    # settling left at READY, from the model's own wake at its bench photocurrent
    t, out = model.wake(params, "hi")
    final = float(np.mean(out[t >= 0.95 * timing.t_end]))
    settled = float(np.interp(t_ready, t, out)) / final

    # Each sample holds OUT's whole noise band and the sampling switch's kT/C.
    gain = model.dc_transimpedance(stage)
    noise = model.sample_noise(params, stage)
    times = np.arange(0, DURATION, 1 / PULSE_RATE) + (t_ready - timing.t_en)
    current = photocurrent(times)
    pulse = gain * settled * (current - photocurrent(times, perfusion=0.0))
    random = np.random.default_rng(seed)
    sampled = noise * random.standard_normal(len(times))
    out = params.vcm + model.output_offset(stage, params.vcm) + gain * current * settled + sampled
    return times, current, out, noise, pulse, sampled


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("params", help="params.json written by make model")
    arguments.add_argument("--png", help="plot of the sampled output")
    arguments.add_argument("--seed", type=int, default=SEED)
    options = arguments.parse_args()

    try:
        params = model.Params.load(options.params)
        times, current, out, noise, pulse, sampled = play(params, options.seed)
        snr_band_db = band_snr_db(pulse, sampled, PULSE_RATE)
    except (model.ModelError, OSError) as error:
        print(f"ppg: {error}", file=sys.stderr)
        sys.exit(1)

    # per sample: the pulse's rms against the noise that one sample holds
    recovered = heart_rate(out, PULSE_RATE)
    snr_db = 20 * math.log10(np.std(pulse) / noise)

    # EN is high for 4% of each period, and the analog rail is awake from ana_en until EN falls
    vdd = params.corner["vdd"]
    power = vdd * (DUTY * (params.i_on + np.mean(current)) + (1 - DUTY) * params.i_pd)

    print(f"corner = {params.corner['name']} ({params.corner['process']}, "
          f"{params.corner['vdd']:g} V, {params.corner['temp']:g} C)")
    print(f"hr_played_bpm = {HEART_RATE_BPM:.1f}")
    print(f"hr_recovered_bpm = {recovered:.1f}")
    print(f"pulse_snr_db = {snr_db:.1f}")
    print(f"pulse_snr_band_db = {snr_band_db:.1f}")
    print(f"sample_noise_uv = {noise * 1e6:.1f}")
    print(f"power_avg_nw = {power * 1e9:.1f}")
    print(f"power_awake_uw = {vdd * params.i_on * 1e6:.3f}")

    if options.png:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plot

        png = Path(options.png)
        png.parent.mkdir(parents=True, exist_ok=True)
        figure, axis = plot.subplots(figsize=(6, 2.6), dpi=90)
        axis.plot(times, out * 1e3, linewidth=0.8)
        axis.set_xlabel("time (s)")
        axis.set_ylabel("OUT at READY (mV)")
        axis.set_title(f"PPG at {params.corner['name']}: {HEART_RATE_BPM:.0f} bpm played, "
                       f"{recovered:.1f} bpm recovered", fontsize=9)
        axis.grid(alpha=0.3)
        figure.tight_layout()
        figure.savefig(png)
        print(f"ppg: plot in {png}", file=sys.stderr)


if __name__ == "__main__":
    main()
