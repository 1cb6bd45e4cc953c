#!/usr/bin/env python3
"""Write the synthetic block runs of the model tests (run from any directory)."""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
RF, CF, TAU_RF = 1e6, 4e-12, 100e-9
A0, UGF, ZERO, POLES, CIN = 800.0, 250e3, 50e3, (60e3, 2e6, 4e6), 0.5e-12
EN_WHITE, EN_CORNER = 250e-9, 300.0
SHELF_ZERO, SHELF_POLE = 400e3, 600e3


def write(folder, name, columns):
    path = HERE / folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(f"{value: .10e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


def complex_columns(f, *vectors):
    columns = []
    for vector in vectors:
        columns += [f, np.real(vector), np.imag(vector)]
    return columns


# feedback network around an ideal amplifier: Rf 1 MOhm, Cf 4 pF, resistor lag 100 ns
f = np.logspace(2, 7, 251)
s = 2j * np.pi * f
z = 1 / (s * CF + 1 / (RF * (1 + s * TAU_RF)))
write("good", "fb_ac.dat", complex_columns(f, z, z / 10, z / 11))

# IN admittance of the same network with 0.8 pF from IN to VSSA beside it, as source current
admittance = 1 / z + s * 0.8e-12
write("good", "fb_in.dat", complex_columns(f, -admittance, -admittance))

# OTA: DC gain 800, gain-bandwidth 250 kHz, a 50/60 kHz doublet and poles at 2 and 4 MHz,
# inverting; 0.5 pF input
f = np.logspace(-1, 8, 181)
s = 2j * np.pi * f
gain = -A0 / (1 + s * A0 / (2 * np.pi * UGF)) * (1 + s / (2 * np.pi * ZERO))
for pole in POLES:
    gain = gain / (1 + s / (2 * np.pi * pole))
current = -s * CIN
write("good", "ota_open.dat", complex_columns(f, gain, gain, current, current))

# OTA noise, white 250 nV/rtHz with a 300 Hz flicker corner, stepping up by 1.5 between
# 400 and 600 kHz
f = np.logspace(1, 6, 51)
shelf = (1 + (f / SHELF_ZERO)**2) / (1 + (f / SHELF_POLE)**2)
write("good", "ota_noise.dat", [f, EN_WHITE * np.sqrt((1 + EN_CORNER / f) * shelf)])

# VCM rising with a 0.5 us delay and a 2 us time constant after release at 5 us
t = np.linspace(0, 45e-6, 901)
rise = np.clip(t - 5e-6 - 0.5e-6, 0, None)
write("good", "vcm_tran.dat", [t, 0.2 * (1 - np.exp(-rise / 2e-6))])

# IN - VCM of the OTA waking at 5 us: 0.6 mV left, plus 2 mV at 12 us after enable decaying
# with 3 us; OUT settled at 0.2 V
t = np.linspace(0, 60e-6, 1201)
late = np.clip(t - 5e-6 - 12e-6, 0, None)
write("good", "ota_wake.dat", [t, 0.6e-3 + 2e-3 * np.exp(-late / 3e-6), t, np.full_like(t, 0.2)])

# garbled and cut-short copies
good = (HERE / "good" / "ota_open.dat").read_text().splitlines()
(HERE / "garbled").mkdir(exist_ok=True)
(HERE / "garbled" / "ota_open.dat").write_text(
    "\n".join(good[:50] + ["1.0e+03 nan-ish 0.0 1.0e+03 1.0 0.0"] + good[51:]) + "\n")
noise = (HERE / "good" / "ota_noise.dat").read_text().splitlines()
(HERE / "garbled" / "ota_noise.dat").write_text(
    "\n".join(noise[:45] + ["5.0e+05 -"] + noise[46:]) + "\n")
(HERE / "truncated").mkdir(exist_ok=True)
(HERE / "truncated" / "ota_open.dat").write_text("\n".join(good[:20]) + "\n")
(HERE / "truncated" / "ota_noise.dat").write_text("\n".join(noise[:41]) + "\n")

# DAC: 33.3 nA units, and a gate line with 100 nV/rtHz from 1 Hz to 1 MHz, 100 uV rms above 50 Hz
codes = np.arange(64.0)
write("good", "alc_codes.dat", [codes, codes * 100e-9 / 3])
f = np.logspace(0, 8, 161)
write("good", "alc_gate_noise.dat", [f, np.where(f <= 1e6, 100e-9, 1e-12)])
write("truncated", "alc_codes.dat", [codes[:40], codes[:40] * 100e-9 / 3])
