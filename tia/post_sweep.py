#!/usr/bin/env python3
"""Linearity to full scale and fold-back to twice full scale of the photocurrent sweeps."""

import argparse
import sys
from pathlib import Path

# run as a plain script too
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tia import measure  # noqa: E402
from tia.post_common import input_path, number, report, run  # noqa: E402

EPILOG = """Each file is written as 'wrdata FILE v(out) i(vph)', OUT against the photocurrent
along a ramp from 0 to twice full scale. Full scale is quoted at slow_cold and used at every
corner. Linearity is taken against the line through OUT at --low-point times full scale and at
full scale, fold-back is the largest fall of OUT below its running maximum, and the overload
margin is the lowest OUT from full scale to twice full scale less OUT at full scale."""


def measure_range(path, full_scale, low_point):
    _, (out, current) = measure.read_wrdata(input_path(path), vectors=2)
    measure.sweep_span(current, full_scale)
    slope, _ = measure.endpoint_line(current, out, low_point * full_scale, full_scale)
    return (measure.linearity_error(current, out, full_scale, low_point),
            measure.fold_back(current, out, 2 * full_scale) * 1e3,
            measure.overload_margin(current, out, full_scale, 2 * full_scale) * 1e3,
            slope)


def main():
    arguments = argparse.ArgumentParser(description=__doc__, epilog=EPILOG)
    arguments.add_argument("hi", help="high-range sweep (relative to $SIGNOFF_DIR when set)")
    arguments.add_argument("lo", help="low-range sweep (relative to $SIGNOFF_DIR when set)")
    arguments.add_argument("--full-scale-hi", type=number, default=238e-9,
                           help="high-range full scale (default 238n)")
    arguments.add_argument("--full-scale-lo", type=number, default=2.38e-6,
                           help="low-range full scale (default 2.38u)")
    arguments.add_argument("--low-point", type=float, default=0.05,
                           help="lower end of the line, as a fraction of full scale (default 0.05)")
    options = arguments.parse_args()

    lin_hi, fold_hi, over_hi, slope_hi = measure_range(options.hi, options.full_scale_hi,
                                                        options.low_point)
    lin_lo, fold_lo, over_lo, slope_lo = measure_range(options.lo, options.full_scale_lo,
                                                        options.low_point)
    report({"lin_hi_pct": lin_hi, "fold_hi_mv": fold_hi, "over_hi_mv": over_hi,
            "rt_hi_mohm": slope_hi / 1e6,
            "lin_lo_pct": lin_lo, "fold_lo_mv": fold_lo, "over_lo_mv": over_lo,
            "rt_lo_kohm": slope_lo / 1e3})


if __name__ == "__main__":
    run(main)
