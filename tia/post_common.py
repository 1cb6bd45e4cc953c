"""Command-line plumbing shared by the post scripts."""

import argparse
import os
import sys
from pathlib import Path

from tia.measure import MeasureError, spice_number


def input_path(name):
    """A wrdata file named on the command line, relative to $SIGNOFF_DIR when it is set."""
    path = Path(name)
    base = os.environ.get("SIGNOFF_DIR")
    if base and not path.is_absolute():
        path = Path(base) / path
    return path


def parser(description, epilog=None):
    arguments = argparse.ArgumentParser(description=description, epilog=epilog)
    arguments.add_argument("file", help="wrdata file (relative to $SIGNOFF_DIR when set)")
    arguments.add_argument("--vectors", type=int, default=None,
                           help="vectors in the file (default: from the columns)")
    arguments.add_argument("--index", type=int, default=0,
                           help="which vector to measure, from 0 (default 0)")
    arguments.add_argument("--single-scale", action="store_true",
                           help="the file was written with wr_singlescale")
    return arguments


def number(text):
    try:
        return spice_number(text)
    except MeasureError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def pick(ys, index):
    if not 0 <= index < len(ys):
        raise MeasureError(f"vector index {index} is out of range (0 to {len(ys) - 1})")
    return ys[index]


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main):
    """Run main() and turn a measurement or file error into a message and exit status 1."""
    program = Path(sys.argv[0]).stem
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        sys.exit(1)
