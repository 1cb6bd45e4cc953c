"""Block and whole-circuit runs behind the front-end model, under signoff or on their own."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from tia.corner import CornerError, header as kit_header

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
LEAVES = ("tia_ctrl", "tia_bias", "tia_vcm", "tia_ota", "tia_fb", "tia_alc")

# ngspice set-up, as signoff writes it
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
PROBLEM = re.compile(r"^(error|.*fatal)|failed to load|cannot open|doAnalyses|simulation\(s\) aborted"
                     r"|measure .* failed|no such vector", re.IGNORECASE | re.MULTILINE)
SMALL_SIGNAL = re.compile(r"^\s*(ac|noise|op)\b", re.IGNORECASE | re.MULTILINE)


class RunError(Exception):
    """A block or whole-circuit run failed, or left out a figure or file."""


@dataclass
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    vdd_logic: float


class Simulator:
    """Writes each deck with the corner's header and the leaf netlists, and runs ngspice on it."""

    def __init__(self, corner, workdir, header, netlist):
        self.corner = corner
        self.workdir = Path(workdir).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)

    @classmethod
    def from_signoff(cls):
        """The corner, header and cells that signoff hands a command bench."""
        try:
            environment = os.environ
            corner = Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"],
                            float(environment["SIGNOFF_TEMP"]), float(environment["SIGNOFF_VDD"]),
                            float(environment["SIGNOFF_VDD_LOGIC"]))
            return cls(corner, environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"],
                       environment["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise RunError(f"signoff did not set {missing.args[0]}") from None

    @classmethod
    def standalone(cls, corner, workdir, netlist_dir):
        """Header and cells written here, as tia/rundeck does, for make model."""
        try:
            lines = [f"* {corner.name}"] + kit_header(corner.process, corner.temp, corner.vdd,
                                                      corner.vdd_logic, options="seed=1 reltol=1e-4")
        except CornerError as error:
            raise RunError(str(error)) from None
        workdir = Path(workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        header = workdir / "header.spice"
        header.write_text("\n".join(lines) + "\n")

        cells = []
        for leaf in LEAVES:
            path = Path(netlist_dir) / f"{leaf}.spice"
            if not path.is_file():
                raise RunError(f"no netlist {path} (run make netlist first)")
            cells.append(path.read_text())
        netlist = workdir / "cells.spice"
        netlist.write_text("\n".join(cells))
        return cls(corner, workdir, header, netlist)

    def deck_text(self, deck):
        """The deck with the header and cells in place of its own netlist includes.

        The project's own includes are read in, because $ROOT inside them (the d_cosim
        library) would otherwise reach ngspice unexpanded.
        """
        lines = deck.read_text().splitlines()
        return "\n".join([lines[0], f".include {self.header}", f".include {self.netlist}"]
                         + list(self._expand(lines[1:]))) + "\n"

    def _expand(self, lines, depth=0):
        if depth > 8:
            raise RunError("includes nest too deep")
        for line in lines:
            match = INCLUDE.match(line.strip())
            if match and match.group(1).startswith("build/netlist/"):
                continue
            if match and not match.group(1).startswith("build/"):
                yield from self._expand((ROOT / match.group(1)).read_text().splitlines(), depth + 1)
            else:
                yield line.replace("$ROOT", str(ROOT))

    def run(self, name, expect=(), files=()):
        """Run benches/model/NAME.sp in its own folder; return its printed figures and folder."""
        deck = DECKS / f"{name}.sp"
        if not deck.is_file():
            raise RunError(f"no deck {deck}")
        folder = self.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        for stale in list(folder.glob("*.dat")) + [folder / "run.log"]:
            stale.unlink(missing_ok=True)
        (folder / "run.sp").write_text(self.deck_text(deck))
        (folder / ".spiceinit").write_text(SPICEINIT)

        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True)
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        if result.returncode != 0:
            raise RunError(f"{name}: ngspice exited with {result.returncode}, see {folder}/run.log")
        problem = PROBLEM.search(log)
        if problem:
            raise RunError(f"{name}: ngspice reported '{problem.group(0).strip()}', "
                           f"see {folder}/run.log")

        # ngspice falls back to a transient when an operating point fails, and .ac or
        # .noise then linearise around wherever that transient stopped.
        if SMALL_SIGNAL.search(deck.read_text()) and "Transient op started" in log:
            raise RunError(f"{name}: the operating point did not converge, see {folder}/run.log")

        figures = {}
        for line in log.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise RunError(f"{name}: '{line.strip()}' is not a number") from None
        for key in expect:
            if key not in figures or not math.isfinite(figures[key]):
                raise RunError(f"{name}: no figure {key}, see {folder}/run.log")
        for file in files:
            path = folder / file
            if not path.is_file() or path.stat().st_size == 0:
                raise RunError(f"{name}: wrote no {file}, see {folder}/run.log")
        return figures, folder
