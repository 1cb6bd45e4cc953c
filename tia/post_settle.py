#!/usr/bin/env python3
"""Settling time of a step in a .tran wrdata file."""

import sys
from pathlib import Path

# run as a plain script too
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tia import measure  # noqa: E402
from tia.post_common import input_path, number, parser, pick, report, run  # noqa: E402

EPILOG = """Without --t-start the step starts where the last vector (the trigger) first
rises through the middle of its range, so a wake deck writes
'wrdata wake.dat v(out) v(en)'. The window ends at --t-end or the last sample."""


def main():
    arguments = parser(__doc__, EPILOG)
    arguments.add_argument("--t-start", type=number, help="start of the step, e.g. 2.37u")
    arguments.add_argument("--t-end", type=number, help="end of the window, e.g. 100u")
    arguments.add_argument("--trigger", type=int, help="vector that marks the start, from 0")
    arguments.add_argument("--band", type=float, default=0.01,
                           help="band as a fraction of the final value (default 0.01)")
    arguments.add_argument("--falling", action="store_true", help="expect a falling step")
    arguments.add_argument("--name", default="t_wake_us",
                           help="name of the printed figure (default t_wake_us)")
    options = arguments.parse_args()

    t, ys = measure.read_wrdata(input_path(options.file), options.vectors,
                                single_scale=options.single_scale)
    v = pick(ys, options.index)

    t_start = options.t_start
    if t_start is None:
        trigger = options.trigger if options.trigger is not None else len(ys) - 1
        if trigger == options.index:
            raise measure.MeasureError("no --t-start and no trigger vector beside the output")
        t_start = measure.first_rise(t, pick(ys, trigger))
    t_end = t[-1] if options.t_end is None else options.t_end

    settle = measure.settling_time(t, v, t_start, t_end,
                                   band=options.band, rising=not options.falling)
    report({options.name: settle * 1e6,
            "final_mv": measure.final_value(t, v, t_start, t_end) * 1e3})


if __name__ == "__main__":
    run(main)
