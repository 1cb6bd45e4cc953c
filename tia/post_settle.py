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
'wrdata wake.dat v(out) v(en)'. The window ends at --t-end or the last sample.
With --channels N the first N vectors are the outputs of N channels, each is measured,
and NAME is the slowest of them ('wrdata wake.dat v(out0) v(out1) v(out2) v(out3) v(en)'
with --channels 4 prints t_wake_us and t_wake0_us to t_wake3_us)."""


def channel_name(name, channel):
    """The name of one channel's figure: t_wake_us becomes t_wake2_us."""
    stem, separator, unit = name.rpartition("_")
    if not separator:
        return f"{name}{channel}"
    return f"{stem}{channel}_{unit}"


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
    arguments.add_argument("--channels", type=int,
                           help="measure the first CHANNELS vectors and print the slowest as NAME")
    options = arguments.parse_args()

    t, ys = measure.read_wrdata(input_path(options.file), options.vectors,
                                single_scale=options.single_scale)
    if options.channels is None:
        outputs = [options.index]
    elif options.channels < 1:
        raise measure.MeasureError("--channels must be at least 1")
    else:
        outputs = list(range(options.channels))
        # a wake file holds the channels and EN, so a missing channel must not pass for EN
        if options.t_start is None and options.trigger is None and len(ys) != options.channels + 1:
            raise measure.MeasureError(f"{options.channels} channels and a trigger need "
                                       f"{options.channels + 1} vectors, the file has {len(ys)}")
    for index in outputs:
        pick(ys, index)

    t_start = options.t_start
    if t_start is None:
        trigger = options.trigger if options.trigger is not None else len(ys) - 1
        if trigger in outputs:
            raise measure.MeasureError("no --t-start and no trigger vector beside the output")
        t_start = measure.first_rise(t, pick(ys, trigger))
    t_end = t[-1] if options.t_end is None else options.t_end

    settles = [measure.settling_time(t, ys[index], t_start, t_end,
                                     band=options.band, rising=not options.falling)
               for index in outputs]
    finals = [measure.final_value(t, ys[index], t_start, t_end) for index in outputs]
    if options.channels is None:
        report({options.name: settles[0] * 1e6, "final_mv": finals[0] * 1e3})
        return

    figures = {options.name: max(settles) * 1e6}
    for channel, (settle, final) in enumerate(zip(settles, finals)):
        figures[channel_name(options.name, channel)] = settle * 1e6
        figures[f"final{channel}_mv"] = final * 1e3
    report(figures)


if __name__ == "__main__":
    run(main)
