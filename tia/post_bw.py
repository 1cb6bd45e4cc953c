#!/usr/bin/env python3
"""-3 dB bandwidth of a complex .ac vector in a wrdata file."""

import sys
from pathlib import Path

# run as a plain script too
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tia import measure  # noqa: E402
from tia.post_common import input_path, parser, pick, report, run  # noqa: E402


def main():
    arguments = parser(__doc__)
    arguments.add_argument("--name", default="bw_khz",
                           help="name of the printed figure (default bw_khz)")
    options = arguments.parse_args()

    f, ys = measure.read_wrdata(input_path(options.file), options.vectors,
                                complex_data=True, single_scale=options.single_scale)
    response = pick(ys, options.index)
    report({options.name: measure.bandwidth(f, response) / 1e3})


if __name__ == "__main__":
    run(main)
