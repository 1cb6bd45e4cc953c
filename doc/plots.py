#!/usr/bin/env python3
"""Datasheet plots: runs the benches through tia/rundeck with the extracted OTA, then draws them."""

import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tia import measure  # noqa: E402

RUNS = ROOT / "build" / "plots"
IMAGES = ROOT / "doc" / "img"
EXTRACTED = ROOT / "build" / "layout" / "netlist"

# the sign-off corners as rundeck takes them: process, temperature, VDDA, VDDL
CORNERS = {
    "tt": ("tt", 27, 0.6, 1.8),
    "slow_cold": ("ss", 0, 0.55, 1.6),
    "fast_hot": ("ff", 70, 0.65, 1.95),
    "sf_cold": ("sf", 0, 0.55, 1.6),
    "fs_hot": ("fs", 70, 0.55, 1.95),
}
EVERY_CORNER = ["ac_hi", "ac_lo", "wake_hi", "wake_lo", "noise_hi", "noise_lo", "sweep"]
TT_ONLY = ["loop_hi", "loop_lo", "loop_rst", "blocks/seq_cosim"]


# fixed mismatch seeds of the DAC's plot
DAC_SEEDS = (1, 2, 3, 4, 5)


def run_folder(bench, corner, seed=None):
    process, temp, vdd, _ = CORNERS[corner]
    suffix = f".seed{seed}" if seed else ""
    return RUNS / f"{Path(bench).name}.{process}.{temp}.{vdd}{suffix}"


def run(job):
    bench, corner, *seed = job
    process, temp, vdd, vdd_logic = CORNERS[corner]
    environment = dict(os.environ, NETLIST_DIR=str(EXTRACTED), RUN_ROOT=str(RUNS))
    environment.pop("POST", None)
    environment.pop("MISMATCH_SEED", None)
    if seed:
        environment["MISMATCH_SEED"] = str(seed[0])
    result = subprocess.run(
        [str(ROOT / "tia" / "rundeck"), str(ROOT / "benches" / f"{bench}.sp"),
         process, str(temp), str(vdd), str(vdd_logic)],
        cwd=ROOT, env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{bench} at {corner} failed:\n{result.stderr}")
    return job


def run_all(jobs, only_dac=False):
    if not (EXTRACTED / "tia_ota.spice").is_file():
        sys.exit("plots: no extracted OTA in build/layout/netlist, run make ota-layout first")
    work = [("model/alc", corner) for corner in CORNERS]
    work += [("model/alc", corner, seed) for corner in CORNERS for seed in DAC_SEEDS]
    if not only_dac:
        work += [(bench, corner) for bench in EVERY_CORNER for corner in CORNERS]
        work += [(bench, "tt") for bench in TT_ONLY]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for job in pool.map(run, work):
            print(f"plots: {' at '.join(str(part) for part in job[:2])}"
                  + (f", mismatch seed {job[2]}" if len(job) > 2 else ""))


def save(figure, name):
    figure.tight_layout()
    figure.savefig(IMAGES / name, dpi=80)
    plt.close(figure)


def transimpedance():
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.5), sharey=False)
    for axis, bench, title in [(axes[0], "ac_hi", "high range"), (axes[1], "ac_lo", "low range")]:
        for corner in CORNERS:
            f, (out,) = measure.read_wrdata(run_folder(bench, corner) / "ac.dat", complex_data=True)
            axis.semilogx(f, 20 * np.log10(np.abs(out)), label=corner)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylabel("transimpedance (dB Ohm)")
        axis.set_title(f"{title} ({bench})")
        axis.grid(True, which="both", linewidth=0.3)
    axes[1].legend(fontsize=8)
    figure.suptitle("Transimpedance over the corners, extracted OTA", fontsize=10)
    save(figure, "transimpedance.png")


def loop_gain():
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for bench, label in [("loop_hi", "high range"), ("loop_lo", "low range"), ("loop_rst", "reset")]:
        f, responses = measure.read_wrdata(run_folder(bench, "tt") / "loop.dat", complex_data=True)
        gain = measure.tian_loop_gain(*responses)
        magnitude.semilogx(f, 20 * np.log10(np.abs(gain)), label=label)
        phase.semilogx(f, np.degrees(np.unwrap(np.angle(gain))))
    magnitude.axhline(0, color="gray", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_title("Loop gain, tt, extracted OTA (loop_hi, loop_lo, loop_rst)")
    magnitude.legend()
    phase.axhline(-180, color="gray", linewidth=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
    save(figure, "loop_gain.png")


def noise():
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.5), sharey=True)
    for axis, bench, title in [(axes[0], "noise_hi", "high range"), (axes[1], "noise_lo", "low range")]:
        for corner in CORNERS:
            f, (density,) = measure.read_wrdata(run_folder(bench, corner) / "noise.dat")
            axis.loglog(f, density * 1e12, label=corner)
        axis.set_xlabel("frequency (Hz)")
        axis.set_title(f"{title} ({bench})")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("input noise (pA/rtHz)")
    axes[1].legend(fontsize=8)
    figure.suptitle("Input-referred current noise density, extracted OTA", fontsize=10)
    save(figure, "noise.png")


def wake():
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.5))
    for axis, bench, title in [(axes[0], "wake_hi", "high range, 100 nA"),
                               (axes[1], "wake_lo", "low range, 1 uA")]:
        for corner in CORNERS:
            t, (out, enable) = measure.read_wrdata(run_folder(bench, corner) / "wake.dat")
            keep = t <= 80e-6
            axis.plot(t[keep] * 1e6, out[keep], label=corner)
        axis.set_xlabel("time from the start of the run (us)")
        axis.set_ylabel("OUT (V)")
        axis.set_title(f"{title} ({bench})")
        axis.grid(True, linewidth=0.3)
    axes[1].legend(fontsize=8, loc="lower right")
    figure.suptitle("Wake-up from EN, extracted OTA", fontsize=10)
    save(figure, "wake.png")


def sweep():
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.5))
    for axis, name, title in [(axes[0], "sweep_hi.dat", "high range"), (axes[1], "sweep_lo.dat", "low range")]:
        for corner in CORNERS:
            _, (out, current) = measure.read_wrdata(run_folder("sweep", corner) / name)
            axis.plot(np.abs(current) * 1e6, out, label=corner)
        axis.set_xlabel("photocurrent (uA)")
        axis.set_ylabel("OUT (V)")
        axis.set_title(f"{title} (sweep)")
        axis.grid(True, linewidth=0.3)
    axes[1].legend(fontsize=8, loc="lower right")
    figure.suptitle("Photocurrent sweep to twice full scale, extracted OTA", fontsize=10)
    save(figure, "sweep.png")


def edges(t, trace, rising):
    high = trace > trace.max() / 2
    step = np.flatnonzero(high[1:] & ~high[:-1] if rising else ~high[1:] & high[:-1])
    return t[step + 1]


def sequencer():
    t, signals = measure.read_wrdata(run_folder("blocks/seq_cosim", "tt") / "seq.dat")
    names = ["EN", "ana_en", "hold", "fb_rst", "READY", "RANGE", "rng_hi"]
    trace = dict(zip(names, signals))
    figure, axis = plt.subplots(figsize=(9, 3.8))
    for row, name in enumerate(names):
        base = (len(names) - 1 - row) * 1.5
        axis.plot(t * 1e6, base + trace[name] / trace[name].max(), color="tab:blue", linewidth=1)
        axis.text(-2, base + 0.3, name, ha="right", fontsize=9)

    # reset and settle windows, read off the edges
    # fb_rst is already high in power-down, so a reset starts at ana_en or at a restart
    starts = np.concatenate([edges(t, trace["ana_en"], rising=True), edges(t, trace["fb_rst"], rising=True)])
    reset_end = edges(t, trace["fb_rst"], rising=False)
    ready = edges(t, trace["READY"], rising=True)
    if len(reset_end) < 2 or len(ready) < 2:
        sys.exit("plots: seq_cosim shows fewer than two wake sequences")
    reset_start = [starts[starts < end].max() for end in reset_end]
    labels = [("N = 24", "M = 38"), ("N = 0", "M = 0")]
    for start, end, rise, (reset, settle) in zip(reset_start, reset_end, ready, labels):
        spans = [(start, end, f"{reset}: {(end - start) * 1e6:.0f} us"),
                 (end, rise, f"{settle}: {(rise - end) * 1e6:.0f} us")]
        for left, right, text in spans:
            axis.annotate("", xy=(right * 1e6, -0.6), xytext=(left * 1e6, -0.6),
                          arrowprops=dict(arrowstyle="<->", linewidth=0.8))
            axis.text((left + right) / 2 * 1e6, -1.1, text, ha="center", fontsize=8)
    axis.set_xlim(0, 140)
    axis.set_ylim(-1.5, len(names) * 1.5)
    axis.set_yticks([])
    axis.set_xlabel("time (us), 1 MHz clock")
    axis.set_title("Wake sequence: N = 24 and M = 38, then a RANGE change with N = M = 0 on the floors (seq_cosim, tt)",
                   fontsize=10)
    axis.grid(True, axis="x", linewidth=0.3)
    save(figure, "sequencer.png")


def dac():
    figure, (transfer, steps) = plt.subplots(1, 2, figsize=(9, 3.3))
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        codes, (current,) = measure.read_wrdata(run_folder("model/alc", corner) / "alc_codes.dat")
        transfer.plot(codes, current * 1e6, color=colour, label=corner)
        for seed in DAC_SEEDS:
            codes, (current,) = measure.read_wrdata(run_folder("model/alc", corner, seed)
                                                    / "alc_codes.dat")
            lsb = (current[-1] - current[0]) / 63
            steps.plot(codes[1:], np.diff(current) / lsb - 1, color=colour, linewidth=0.5,
                       label=corner if seed == DAC_SEEDS[0] else None)
    transfer.set_xlabel("code")
    transfer.set_ylabel("current into IN (uA)")
    transfer.set_title("tia_alc transfer, in reset, IN at VDDA/3", fontsize=9)
    steps.set_xlabel("code")
    steps.set_ylabel("DNL (LSB)")
    steps.set_title(f"DNL of {len(DAC_SEEDS)} mismatch seeds at each corner", fontsize=9)
    for axis in (transfer, steps):
        axis.grid(alpha=0.3)
    transfer.legend(fontsize=7)
    steps.legend(fontsize=7)
    save(figure, "dac.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="rundeck runs at once")
    parser.add_argument("--no-run", action="store_true", help="draw from the runs in build/plots")
    parser.add_argument("--dac", action="store_true", help="the DAC's plot alone")
    args = parser.parse_args()
    if args.jobs < 1:
        sys.exit("plots: --jobs must be at least 1")
    if not args.no_run:
        run_all(args.jobs, only_dac=args.dac)
    IMAGES.mkdir(parents=True, exist_ok=True)
    dac()
    if args.dac:
        return
    transimpedance()
    loop_gain()
    noise()
    wake()
    sweep()
    sequencer()
    ppg = ROOT / "build" / "ppg" / "ppg.png"
    if ppg.is_file():
        shutil.copyfile(ppg, IMAGES / "ppg.png")
    else:
        sys.exit("plots: no build/ppg/ppg.png, run make model ppg first")


if __name__ == "__main__":
    main()
