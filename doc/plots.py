#!/usr/bin/env python3
"""Datasheet plots from the tt runs that `make plots` leaves in build/run."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tia import measure  # noqa: E402

RUNS = ROOT / "build" / "run"
IMAGES = ROOT / "doc" / "img"
CORNER = "tt.27.0.6"


def run_file(bench, name):
    return RUNS / f"{bench}.{CORNER}" / name


def save(figure, name):
    figure.tight_layout()
    figure.savefig(IMAGES / name, dpi=80)
    plt.close(figure)


# transimpedance, high range
f, (out,) = measure.read_wrdata(run_file("ac_hi", "ac.dat"), complex_data=True)
figure, axis = plt.subplots(figsize=(6, 3.5))
axis.semilogx(f, 20 * np.log10(np.abs(out)), color="tab:blue")
axis.axvline(measure.bandwidth(f, np.abs(out)), color="gray", linestyle="--", linewidth=0.8)
axis.set_xlabel("frequency (Hz)")
axis.set_ylabel("transimpedance (dB Ohm)")
axis.set_title("High range, tt, schematic (ac_hi)")
axis.grid(True, which="both", linewidth=0.3)
save(figure, "transimpedance_hi.png")

# loop gain in both ranges and in reset
figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
for bench, label in [("loop_hi", "high range"), ("loop_lo", "low range"), ("loop_rst", "reset")]:
    f, responses = measure.read_wrdata(run_file(bench, "loop.dat"), complex_data=True)
    loop_gain = measure.tian_loop_gain(*responses)
    magnitude.semilogx(f, 20 * np.log10(np.abs(loop_gain)), label=label)
    phase.semilogx(f, np.degrees(np.unwrap(np.angle(loop_gain))))
magnitude.axhline(0, color="gray", linewidth=0.8)
magnitude.set_ylabel("|T| (dB)")
magnitude.set_title("Loop gain, tt, schematic (loop_hi, loop_lo, loop_rst)")
magnitude.legend()
phase.axhline(-180, color="gray", linewidth=0.8)
phase.set_ylabel("phase (deg)")
phase.set_xlabel("frequency (Hz)")
for axis in (magnitude, phase):
    axis.grid(True, which="both", linewidth=0.3)
save(figure, "loop_gain.png")

# wake-up from EN in both ranges
figure, axis = plt.subplots(figsize=(6, 3.5))
for bench, label in [("wake_hi", "high range, 100 nA"), ("wake_lo", "low range, 1 uA")]:
    t, (out, enable) = measure.read_wrdata(run_file(bench, "wake.dat"))
    axis.plot(t * 1e6, out, label=label)
axis.plot(t * 1e6, enable / enable.max() * 0.1, color="gray", linewidth=0.8, label="EN (scaled)")
axis.set_xlabel("time (us)")
axis.set_ylabel("OUT (V)")
axis.set_title("Wake-up, tt, schematic (wake_hi, wake_lo)")
axis.legend(loc="lower right")
axis.grid(True, linewidth=0.3)
save(figure, "wake.png")
