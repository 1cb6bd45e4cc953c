#!/usr/bin/env python3
"""Kit header of a run outside signoff, as signoff writes it (tia/rundeck and make model)."""

import argparse
import os
import sys
from pathlib import Path

# res and cap follow the process: ss takes the high corner, ff the low one
RESCAP_OF_PROCESS = {"tt": "typical", "sf": "typical", "fs": "typical", "ss": "high", "ff": "low"}
RESCAP = {"typical": ("nom", "nom", "res_typical__cap_typical"),
          "high": ("high", "high", "res_high__cap_high"),
          "low": ("low", "low", "res_low__cap_low")}


class CornerError(Exception):
    """No kit models, or a corner the kit does not have."""


def kit_models():
    root = os.environ.get("PDK_ROOT", "")
    kit = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not root or not kit.is_dir():
        raise CornerError(f"no kit models at {kit} (is PDK_ROOT set?)")
    return kit


def header(process, temp, vdd, vdd_logic, rescap=None, options="seed=1", mismatch_seed=None):
    """Lines that load the kit at one corner and set the bench's parameters.

    With mismatch_seed the kit draws its device mismatch from that seed, as a sign-off sample does.
    """
    if process not in RESCAP_OF_PROCESS:
        raise CornerError(f"unknown process corner '{process}' (tt, ss, ff, sf, fs)")
    rescap = rescap or RESCAP_OF_PROCESS[process]
    if rescap not in RESCAP:
        raise CornerError(f"res and cap corner '{rescap}' is not high, low or typical")
    res, cap, library = RESCAP[rescap]
    kit = kit_models()
    mismatch = 0
    if mismatch_seed is not None:
        if not isinstance(mismatch_seed, int) or mismatch_seed < 1:
            raise CornerError(f"mismatch seed {mismatch_seed!r} is not a positive integer")
        mismatch = 1
        options = " ".join([f"seed={mismatch_seed}"] + [part for part in options.split()
                                                         if not part.startswith("seed=")])
    lines = [f"* res {res}, cap {cap}",
             f".param MC_MM_SWITCH={mismatch} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1"
             " mismatch_factor=1",
             f".include {kit}/continuous/parameters_fet_{process}.spice",
             f".include {kit}/continuous/parameters_res_{res}.spice",
             f".include {kit}/continuous/parameters_cap_{cap}.spice"]
    lines += [f".include {kit}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/{library}.spice",
              f".include {kit}/rescap/{library}__lin.spice",
              f".option {options}",
              f".temp {temp:g}",
              f".param vdd={vdd:g}",
              f".param vdd_logic={vdd_logic:g}"]
    return lines


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("process")
    arguments.add_argument("temp", type=float)
    arguments.add_argument("vdd", type=float)
    arguments.add_argument("vdd_logic", type=float)
    arguments.add_argument("--rescap", choices=sorted(RESCAP))
    arguments.add_argument("--mismatch-seed", type=int)
    options = arguments.parse_args()
    try:
        print("\n".join(header(options.process, options.temp, options.vdd, options.vdd_logic,
                               options.rescap, mismatch_seed=options.mismatch_seed)))
    except CornerError as error:
        print(f"corner: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
