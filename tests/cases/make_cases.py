#!/usr/bin/env python3
"""Write the synthetic wrdata files of the measurement tests (run from any directory)."""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
TAU = 1e-6


def write(name, columns, header=None):
    lines = [] if header is None else [" ".join(header)]
    for row in np.column_stack(columns):
        lines.append(" ".join(f"{value: .8e}" for value in row))
    (HERE / name).write_text("\n".join(lines) + "\n")


def step(t, t_step, v_initial, v_final):
    return np.where(t < t_step, v_initial,
                    v_final + (v_initial - v_final) * np.exp(-(t - t_step) / TAU))


# steps, tau = 1 us, starting at 2 us
t = np.linspace(0, 30e-6, 601)
write("step_rising.txt", [t, step(t, 2e-6, 0.0, 0.3)])
write("step_falling.txt", [t, step(t, 2e-6, 0.3, 0.1)])
t_short = t[t <= 5e-6]
write("step_truncated.txt", [t_short, step(t_short, 2e-6, 0.0, 0.3)])

# wake-like record written as 'wrdata wake.dat v(out) v(en)': EN crosses 0.9 V at 2.37 us,
# and OUT then rises to 0.3 V with tau = 8 us
t = np.union1d(np.linspace(0, 100e-6, 1001), [2.365e-6, 2.375e-6])
en = np.interp(t, [0, 2.365e-6, 2.375e-6, 100e-6], [0, 0, 1.8, 1.8])
out = np.where(t < 2.37e-6, 0.0, 0.3 * (1 - np.exp(-(t - 2.37e-6) / 8e-6)))
write("wake_like.txt", [t, out, t, en])

# four-channel wakes as 'wrdata wake.dat v(out0) v(out1) v(out2) v(out3) v(en)' writes them: EN
# as above, and each channel rises to its own level with its own tau, the slowest first in one
# file and last in the other; in the third, channel 2 is still rising at the end
def wake4(taus, finals):
    columns = [t]
    for tau, final in zip(taus, finals):
        columns += [np.where(t < 2.37e-6, 0.0, final * (1 - np.exp(-(t - 2.37e-6) / tau))), t]
    return columns + [en]


write("wake4_first_slow.txt", wake4([10e-6, 8e-6, 7e-6, 6e-6], [0.3, 0.28, 0.32, 0.25]))
write("wake4_last_slow.txt", wake4([6e-6, 7e-6, 8e-6, 10e-6], [0.25, 0.32, 0.28, 0.3]))
write("wake4_unsettled.txt", wake4([6e-6, 7e-6, 80e-6, 8e-6], [0.25, 0.32, 0.28, 0.3]))
lines = (HERE / "wake4_first_slow.txt").read_text().splitlines()
lines[500] = lines[500].replace("e-0", "e-O", 1)
(HERE / "wake4_garbled.txt").write_text("\n".join(lines) + "\n")

# single pole at 25 kHz, 1 MOhm, and a two-pole loop gain with 60 dB at DC
f = np.logspace(1, 8, 141)
response = 1e6 / (1 + 1j * f / 25e3)
write("pole_25k.txt", [f, response.real, response.imag])
loop = 1e3 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 2e6))
write("loop_two_pole.txt", [f, loop.real, loop.imag])

# 1 kHz sine with 1 % second and 0.5 % third harmonic over 2 ms
t = np.linspace(0, 2e-3, 1001)
w = 2 * math.pi * 1e3
write("sine_1k.txt", [t, np.sin(w * t) + 0.01 * np.sin(2 * w * t) + 0.005 * np.sin(3 * w * t)])

# broken files
lines = (HERE / "pole_25k.txt").read_text().splitlines()
(HERE / "empty.txt").write_text("")
nan_row = lines[40].split()
nan_row[1] = "nan"
broken = {
    "garbled.txt": "1.00000000e+03  9.9960x23e-01",
    "ragged.txt": " ".join(lines[40].split()[:2]),
    "nan.txt": " ".join(nan_row),
}
for name, line in broken.items():
    (HERE / name).write_text("\n".join(lines[:40] + [line] + lines[41:]) + "\n")

# photocurrent sweeps as 'wrdata FILE v(out) i(vph)' writes them, 0 to twice full scale in 2 ms:
# 1 MOhm with 2% compression at full scale, and 100 kOhm folding back by 40 mV above 1.2 times it
FULL_SCALE_HI, FULL_SCALE_LO = 238e-9, 2.38e-6
t = np.linspace(100e-6, 2.1e-3, 2001)
current = np.linspace(0, 2 * FULL_SCALE_HI, 2001)
out = 0.2 + 1e6 * current * (1 - 0.02 * current / FULL_SCALE_HI)
write("sweep_hi.txt", [t, out, t, current])
current = np.linspace(0, 2 * FULL_SCALE_LO, 2001)
x = current / FULL_SCALE_LO
out = 0.2 + 1e5 * FULL_SCALE_LO * np.interp(x, [0, 1.2, 1.6, 2], [0, 1.2, 1.2, 1.2])
out -= np.interp(x, [0, 1.2, 1.6, 2], [0, 0, 0.04, 0.04])
write("sweep_lo.txt", [t, out, t, current])

# broken sweeps: cut at 1.3 times full scale, rows in reverse, a NaN, a garbled number
lines = (HERE / "sweep_hi.txt").read_text().splitlines()
(HERE / "sweep_truncated.txt").write_text("\n".join(lines[:1301]) + "\n")
(HERE / "sweep_reversed.txt").write_text("\n".join(lines[::-1]) + "\n")
nan_row = lines[500].split()
nan_row[1] = "nan"
broken = {
    "sweep_nan.txt": " ".join(nan_row),
    "sweep_garbled.txt": lines[500].replace("e-0", "e-O", 1),
}
for name, line in broken.items():
    (HERE / name).write_text("\n".join(lines[:500] + [line] + lines[501:]) + "\n")

# noise densities as 'wrdata FILE onoise_spectrum' writes them, 20 points a decade from 10 Hz to
# 100 kHz: white at 10 nV/rtHz and 1/f at 1 uV/rtHz at 1 Hz; then white ending at 22.4 kHz, where
# 'dec 20 10 25k' ends, white from 1 Hz, and white with a garbled row
f = 10 * 10 ** (np.arange(81) / 20)
write("noise_white.txt", [f, np.full_like(f, 10e-9)])
write("noise_flicker.txt", [f, 1e-6 / np.sqrt(f)])
write("noise_short.txt", [f[:68], np.full(68, 10e-9)])
f_low = 10 ** (np.arange(101) / 20)
write("noise_from_1hz.txt", [f_low, np.full_like(f_low, 10e-9)])
lines = (HERE / "noise_white.txt").read_text().splitlines()
lines[30] = lines[30].replace("e-0", "e-O", 1)
(HERE / "noise_garbled.txt").write_text("\n".join(lines) + "\n")
