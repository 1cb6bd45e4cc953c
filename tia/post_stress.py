#!/usr/bin/env python3
"""Largest voltage between any two terminals of every MOSFET of dally_tia, from ngspice raw files."""

import argparse
import sys
from pathlib import Path

# run as a plain script too
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tia import measure, stress  # noqa: E402
from tia.post_common import input_path, number, report, run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

EPILOG = """Each STATE=FILE names a raw file that the deck wrote with 'write FILE', an
operating point or a transient, and prints vmax_STATE_v. vmax_v is the worst of all
states. The devices are those under --instance in the deck that was run (run.sp in
$SIGNOFF_DIR), read with every include inside the run folder or the project.
With --average, a transient's differences are averaged over that window first, from
the first rise of the --start node to the first rise of the --end node, or from
--from to --to in seconds."""


def state(text):
    name, separator, file = text.partition("=")
    if not separator or not name.isidentifier() or not file:
        raise argparse.ArgumentTypeError(f"'{text}' is not STATE=FILE")
    return name, file


def main():
    arguments = argparse.ArgumentParser(description=__doc__, epilog=EPILOG)
    arguments.add_argument("states", nargs="+", type=state, help="STATE=FILE")
    arguments.add_argument("--deck", default="run.sp", help="the deck that was run (default run.sp)")
    arguments.add_argument("--instance", default="xdut", help="top-level instance (default xdut)")
    arguments.add_argument("--average", type=number, help="averaging window of a transient, e.g. 2n")
    arguments.add_argument("--start", help="node whose first rise opens the transient's window")
    arguments.add_argument("--end", help="node whose first rise closes it")
    arguments.add_argument("--from", dest="t_from", type=number, help="start of the window, e.g. 5u")
    arguments.add_argument("--to", dest="t_to", type=number, help="end of the window, e.g. 40u")
    arguments.add_argument("--worst", type=int, default=3, help="devices listed on stderr (default 3)")
    options = arguments.parse_args()
    if (options.start is None) != (options.end is None):
        raise measure.MeasureError("--start and --end go together")
    if (options.t_from is None) != (options.t_to is None):
        raise measure.MeasureError("--from and --to go together")
    if options.start is not None and options.t_from is not None:
        raise measure.MeasureError("a window by nodes or by times, not both")
    timed = options.start is not None or options.t_from is not None

    deck = input_path(options.deck)
    devices = stress.mosfets(stress.read_deck(deck, [deck.parent, ROOT]), options.instance)
    nodes = sorted({node for _, terminals in devices for node in terminals})

    figures = {}
    for name, file in options.states:
        names, data = stress.read_raw(input_path(file))
        voltages = stress.node_voltages(names, data, nodes)
        time = None
        if timed or options.average is not None:
            if names[0] != "time":
                raise measure.MeasureError(f"{file}: a transient is needed, the first vector is {names[0]}")
            time = data[:, 0]
        if options.start is not None:
            start, end = (measure.first_rise(time, stress.node_voltages(names, data, [node])[node])
                          for node in (options.start.lower(), options.end.lower()))
            if end <= start:
                raise measure.MeasureError(f"{options.end} rises at {end:.4g} s, before {options.start}")
        elif options.t_from is not None:
            start, end = options.t_from, options.t_to
            if end <= start or start < time[0] or end > time[-1]:
                raise measure.MeasureError(f"the window {start:.4g} to {end:.4g} s is not inside the run "
                                           f"({time[0]:.4g} to {time[-1]:.4g} s)")
        if timed:
            inside = stress.window(time, start, end)
            time = time[inside]
            voltages = {node: value[inside] for node, value in voltages.items()}
        worst = stress.terminal_stress(devices, voltages, options.average, time)
        figures[f"vmax_{name}_v"] = worst[0][0]
        for volts, device, terminals, pair, levels in worst[:options.worst]:
            print(f"post_stress: {name}: {device} {terminals[0]} to {terminals[1]} {volts:.4f} V "
                  f"({pair[0]} {levels[0]:.4f} V, {pair[1]} {levels[1]:.4f} V)", file=sys.stderr)
    print(f"post_stress: {len(devices)} MOSFETs under {options.instance}", file=sys.stderr)
    figures["vmax_v"] = max(figures.values())
    report(figures)


if __name__ == "__main__":
    run(main)
