#!/usr/bin/env python3
"""rms noise over the signal band (10 Hz to 25 kHz) of densities that ngspice wrote with wrdata."""

import argparse
import re
import sys
from pathlib import Path

# run as a plain script too
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tia import measure  # noqa: E402
from tia.post_common import input_path, number, report, run  # noqa: E402

UNITS = {"pa": 1e-12, "na": 1e-9, "nv": 1e-9, "uv": 1e-6, "mv": 1e-3}


def figure(text):
    name, _, file = text.partition("=")
    if not (re.fullmatch(r"[a-z][a-z0-9_]*_[a-z]+", name) and file):
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=FILE")
    unit = name.rsplit("_", 1)[1]
    if unit not in UNITS:
        raise argparse.ArgumentTypeError(
            f"{name} does not end in a unit ({', '.join('_' + key for key in UNITS)})")
    return name, file


def main():
    arguments = argparse.ArgumentParser(
        description=__doc__,
        epilog="Each FILE holds one density vector, as 'wrdata FILE onoise_spectrum' writes it, "
               "and is read relative to $SIGNOFF_DIR when that is set. The unit at the end of "
               "NAME scales the figure.")
    arguments.add_argument("figures", nargs="+", type=figure, metavar="NAME=FILE",
                           help="a figure and the file of its density (in_rms_na=noise.dat)")
    arguments.add_argument("--band", nargs=2, type=number, default=measure.SIGNAL_BAND,
                           metavar=("START", "STOP"),
                           help="band in Hz (default 10 25k)")
    options = arguments.parse_args()

    names = [name for name, _ in options.figures]
    if len(set(names)) != len(names):
        arguments.error("a figure is named twice")

    figures = {}
    for name, file in options.figures:
        path = input_path(file)
        f, (density,) = measure.read_wrdata(path, 1)
        try:
            rms = measure.noise_rms(f, density, *options.band)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{path}: {error}") from None
        figures[name] = rms / UNITS[name.rsplit("_", 1)[1]]
    report(figures)


if __name__ == "__main__":
    run(main)
