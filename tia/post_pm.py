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
    options = arguments.parse_args()

    f, ys = measure.read_wrdata(input_path(options.file), options.vectors,
                                complex_data=True, single_scale=options.single_scale)
    frequency, margin = measure.worst_crossing(f, pick(ys, options.index))
    report({options.name: margin, "f_unity_khz": frequency / 1e3})


if __name__ == "__main__":
    run(main)
