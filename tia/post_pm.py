#!/usr/bin/env python3
"""Phase margin of a complex loop gain T (closed loop = A / (1 + T)) in a wrdata file."""

import sys
from pathlib import Path

# run as a plain script too
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tia import measure  # noqa: E402
from tia.post_common import input_path, parser, pick, report, run  # noqa: E402


def main():
    arguments = parser(__doc__)
    arguments.add_argument("--name", default="pm_deg",
                           help="name of the printed figure (default pm_deg)")
    arguments.add_argument("--tian", action="store_true",
                           help="the file holds Tian's V1 I1 V2 I2, not T")
    options = arguments.parse_args()

    f, ys = measure.read_wrdata(input_path(options.file), options.vectors,
                                complex_data=True, single_scale=options.single_scale)
    if options.tian:
        if len(ys) != 4:
            raise measure.MeasureError(f"Tian's method needs 4 vectors, the file has {len(ys)}")
        loop_gain = measure.tian_loop_gain(*ys)
    else:
        loop_gain = pick(ys, options.index)
    frequency, margin = measure.worst_crossing(f, loop_gain)
    report({options.name: margin, "f_unity_khz": frequency / 1e3})


if __name__ == "__main__":
    run(main)
