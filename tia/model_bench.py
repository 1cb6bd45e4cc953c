#!/usr/bin/env python3
"""Fit the front-end model at one corner and, under signoff, compare it with the transistors."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tia import measure, model, model_fit  # noqa: E402
from tia.model_runs import Corner, RunError, Simulator  # noqa: E402

PROCESS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}


def block_runs(simulator):
    runs = {}
    for block, (keys, files) in model_fit.BLOCKS.items():
        runs[block] = simulator.run(block, expect=keys, files=files)
    return runs


def fit_corner(simulator):
    corner = simulator.corner
    return model_fit.fit({"name": corner.name, "process": corner.process, "temp": corner.temp,
                          "vdd": corner.vdd, "vdd_logic": corner.vdd_logic},
                         block_runs(simulator))


def transistor_figures(simulator, params):
    """Wake time, bandwidth, noise and sampled noise of the whole front end, from its own runs."""
    figures = {}
    timing = params.timing
    for name in ("hi", "lo"):
        _, folder = simulator.run(f"wake_{name}", files=("wake.dat",))
        t, ys = measure.read_wrdata(folder / "wake.dat", 5)
        t_en = measure.first_rise(t, ys[4])
        figures[f"wake_{name}_us"] = measure.settling_time(t, ys[0], t_en, timing.t_end) * 1e6
        figures[f"t_en_{name}_us"] = t_en * 1e6

        files = ("front_ac.dat", "front_noise.dat") if name == "hi" else ("front_ac.dat",)
        printed, folder = simulator.run(f"front_{name}", files=files,
                                        expect=("sample_uv",) if name == "hi" else ())
        f, (z,) = measure.read_wrdata(folder / "front_ac.dat", 1, complex_data=True)
        figures[f"bw_{name}_khz"] = measure.bandwidth(np.real(f), z) / 1e3
        figures[f"rt_{name}_kohm"] = abs(z[0]) / 1e3
        if name == "hi":
            f, (density,) = measure.read_wrdata(folder / "front_noise.dat", 1)
            figures["noise_hi_na"] = measure.noise_rms(f, density, *model.NOISE_BAND) * 1e9
            figures["sample_hi_uv"] = printed["sample_uv"]
    return figures


def model_figures(params):
    figures = {}
    for name in ("hi", "lo"):
        stage = params.range(name)
        figures[f"wake_{name}_model_us"] = model.wake_time(params, name) * 1e6
        figures[f"bw_{name}_model_khz"] = model.bandwidth(stage) / 1e3
        figures[f"rt_{name}_model_kohm"] = model.dc_transimpedance(stage) / 1e3
        figures[f"offset_{name}_model_mv"] = model.output_offset(stage, params.vcm) * 1e3
    figures["noise_hi_model_na"] = model.noise_rms(params, params.hi) * 1e9
    figures["noise_hi_1k_model_pa"] = float(model.noise_density(params, params.hi, 1e3)) * 1e12
    figures["sample_hi_model_uv"] = model.sample_noise(params, params.hi) * 1e6
    return figures


def compare(params, transistors):
    figures = model_figures(params)
    for name in ("hi", "lo"):
        # The bench's EN edge goes into the model so that both clocks start alike.
        if abs(transistors[f"t_en_{name}_us"] * 1e-6 - params.timing.t_en) > 0.05e-6:
            raise model.ModelError(f"EN of wake_{name} rose at {transistors[f't_en_{name}_us']:g} us, "
                                   f"the model's bench timing has {params.timing.t_en * 1e6:g} us")
        error = model.error_pct(figures[f"wake_{name}_model_us"], transistors[f"wake_{name}_us"])
        figures[f"wake_{name}_err_pct"] = abs(error)
        figures[f"wake_{name}_signed_err_pct"] = error
        error = model.error_pct(figures[f"bw_{name}_model_khz"], transistors[f"bw_{name}_khz"])
        figures[f"bw_{name}_err_pct"] = abs(error)
        figures[f"bw_{name}_signed_err_pct"] = error
    error = model.error_pct(figures["sample_hi_model_uv"], transistors["sample_hi_uv"])
    figures["sample_noise_err_pct"] = abs(error)
    figures["sample_noise_signed_err_pct"] = error
    figures.update({key: value for key, value in transistors.items() if not key.startswith("t_en")})
    return figures


def standalone_corner(options):
    return Corner(options.process, PROCESS[options.process], options.temp, options.vdd,
                  options.vdd_logic)


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("--fit-only", metavar="FOLDER",
                           help="fit at the corner below and write FOLDER/params.json (make model)")
    arguments.add_argument("--process", choices=sorted(PROCESS), default="tt")
    arguments.add_argument("--temp", type=float, default=27.0)
    arguments.add_argument("--vdd", type=float, default=0.6)
    arguments.add_argument("--vdd-logic", type=float, default=1.8)
    arguments.add_argument("--netlist-dir", default="build/netlist")
    options = arguments.parse_args()

    try:
        if options.fit_only:
            out = Path(options.fit_only)
            simulator = Simulator.standalone(standalone_corner(options), out / "runs",
                                             options.netlist_dir)
            params = fit_corner(simulator)
            block, (keys, files) = model_fit.ALC_BLOCK
            figures, folder = simulator.run(block, expect=keys, files=files)
            params.alc = model_fit.fit_alc(figures, folder)
            params.corner["netlist"] = str(Path(options.netlist_dir))
            params.save(out / "params.json")
            for key, value in model_figures(params).items():
                print(f"{key} = {value:.6g}")
            print(f"model parameters in {out / 'params.json'}", file=sys.stderr)
            return

        if "SIGNOFF_DIR" not in os.environ:
            raise RunError("run under signoff, or give --fit-only FOLDER")
        simulator = Simulator.from_signoff()
        params = fit_corner(simulator)
        params.save(simulator.workdir / "params.json")
        figures = compare(params, transistor_figures(simulator, params))
    except (RunError, model.ModelError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

    for key, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {key} is {value}", file=sys.stderr)
            sys.exit(1)
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
