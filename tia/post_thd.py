#!/usr/bin/env python3
"""THD of a .tran wrdata vector over whole periods of the fundamental."""

import sys
from pathlib import Path

# run as a plain script too
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tia import measure  # noqa: E402
from tia.post_common import input_path, number, parser, pick, report, run  # noqa: E402


def main():
    arguments = parser(__doc__)
    arguments.add_argument("--f0", type=number, default=1e3,
                           help="fundamental (default 1k)")
    arguments.add_argument("--harmonics", type=int, default=5,
                           help="highest harmonic counted (default 5)")
    arguments.add_argument("--t-start", type=number, default=None,
                           help="ignore the record before this time, e.g. 2m")
    arguments.add_argument("--periods", type=int, default=2,
                           help="whole periods at the end of the record to use (default 2), "
                                "which leaves the start-up out")
    arguments.add_argument("--name", default="thd_db",
                           help="name of the printed figure (default thd_db)")
    options = arguments.parse_args()

    t, ys = measure.read_wrdata(input_path(options.file), options.vectors,
                                single_scale=options.single_scale)
    report({options.name: measure.thd(t, pick(ys, options.index), options.f0,
                                      options.harmonics, options.t_start, options.periods)})


if __name__ == "__main__":
    run(main)
