#!/usr/bin/env python3
"""Run each block's bench once at every corner crossing and tabulate the figures."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tia import measure  # noqa: E402

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESCAPS = ("typical", "high", "low")
LIMIT_KEYS = ("min", "max", "headroom", "target", "target_per_vdd", "tolerance", "tolerance_pct")


class CriteriaError(ValueError):
    """A criteria file that cannot be used as it stands."""


@dataclass
class Outcome:
    """What one bench printed at one case."""
    figures: dict = field(default_factory=dict)
    errors: dict = field(default_factory=dict)
    run_error: str = ""
    folder: str = ""


@dataclass
class Cell:
    text: str
    failed: bool


# criteria

def load_criteria(path):
    try:
        with open(path, "rb") as handle:
            criteria = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CriteriaError(f"{path}: {error}") from None

    cases = criteria.get("case", [])
    benches = criteria.get("bench", [])
    if not cases or not benches:
        raise CriteriaError(f"{path}: needs at least one [[case]] and one [[bench]]")

    names = set()
    for case in cases:
        for key in ("name", "process", "temp", "vdd", "vdd_logic", "rescap"):
            if key not in case:
                raise CriteriaError(f"{path}: case {case.get('name', '?')} has no {key}")
        if case["name"] in names:
            raise CriteriaError(f"{path}: case {case['name']} is listed twice")
        names.add(case["name"])
        if case["process"] not in PROCESSES:
            raise CriteriaError(f"{path}: case {case['name']}: unknown process {case['process']}")
        if case["rescap"] not in RESCAPS:
            raise CriteriaError(f"{path}: case {case['name']}: rescap must be one of {RESCAPS}")
        if not 0 <= case["temp"] <= 70 or not 0.55 <= case["vdd"] <= 0.65:
            raise CriteriaError(f"{path}: case {case['name']} is outside 0 to 70 C, 0.55 to 0.65 V")

    for bench in benches:
        if "name" not in bench or "block" not in bench or not bench.get("figure"):
            raise CriteriaError(f"{path}: every bench needs a name, a block and figures")
        deck = ROOT / "benches" / "blocks" / f"{bench['name']}.sp"
        if not deck.is_file():
            raise CriteriaError(f"{path}: no deck {deck}")
        for figure in bench["figure"]:
            unknown = set(figure) - set(LIMIT_KEYS) - {"name", "why"}
            if "name" not in figure or unknown:
                raise CriteriaError(f"{path}: {bench['name']}: bad figure entry {figure}")
            targets = ("target" in figure) + ("target_per_vdd" in figure)
            tolerances = ("tolerance" in figure) + ("tolerance_pct" in figure)
            if targets > 1 or tolerances != targets:
                raise CriteriaError(f"{path}: {bench['name']}.{figure['name']}: "
                                    "a target needs exactly one tolerance")
    return cases, benches


# figures

def parse_figures(text):
    """Figures printed as 'name = value', with an error for each that is not usable."""
    figures, errors = {}, {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, text_value = match.groups()
        if name in figures or name in errors:
            figures.pop(name, None)
            errors[name] = "printed twice"
            continue
        try:
            value = float(text_value)
        except ValueError:
            errors[name] = f"not a number ({text_value})"
            continue
        if not math.isfinite(value):
            errors[name] = f"not finite ({text_value})"
            continue
        figures[name] = value
    return figures, errors


def loop_figures(path, suffix):
    """Phase margin, crossing and 1 Hz gain of a loop from Tian's wrdata file."""
    frequency, responses = measure.read_wrdata(path, complex_data=True)
    if len(responses) != 4:
        raise measure.MeasureError(f"{path}: Tian's method needs 4 vectors, the file has {len(responses)}")
    loop_gain = measure.tian_loop_gain(*responses)
    unity, margin = measure.worst_crossing(frequency, loop_gain)
    return {
        f"pm_{suffix}_deg": margin,
        f"f_unity_{suffix}_khz": unity / 1e3,
        f"gain_{suffix}_db": low_frequency_gain_db(frequency, loop_gain),
    }


def low_frequency_gain_db(frequency, loop_gain):
    """|T| in dB at the lowest frequency of the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain)
    if frequency.size == 0 or frequency.shape != loop_gain.shape:
        raise measure.MeasureError("loop gain and frequency must be equal, non-empty series")
    magnitude = float(abs(loop_gain[int(np.argmin(frequency))]))
    if not math.isfinite(magnitude) or magnitude <= 0:
        raise measure.MeasureError(f"loop gain magnitude {magnitude} at the lowest frequency")
    return 20 * math.log10(magnitude)


def collect(bench, stdout, folder):
    """Figures of one run: those printed, then those of its loop files."""
    figures, errors = parse_figures(stdout)
    for suffix in bench.get("loops", []):
        try:
            loop = loop_figures(Path(folder) / f"loop_{suffix}.dat", suffix)
        except measure.MeasureError as error:
            for name in (f"pm_{suffix}_deg", f"f_unity_{suffix}_khz", f"gain_{suffix}_db"):
                errors[name] = f"measure failed ({error})"
            continue
        for name, value in loop.items():
            if name in figures or name in errors:
                figures.pop(name, None)
                errors[name] = "printed twice"
            else:
                figures[name] = value
    return figures, errors


# limits

def limits(figure, vdd):
    """(low, high) bounds of a figure at this VDDA, None where there is none."""
    low = figure.get("min")
    high = figure.get("max")
    if "headroom" in figure:
        top = vdd - figure["headroom"]
        high = top if high is None else min(high, top)
    target = figure.get("target")
    if "target_per_vdd" in figure:
        target = figure["target_per_vdd"] * vdd
    if target is not None:
        spread = figure["tolerance"] if "tolerance" in figure else abs(target) * figure["tolerance_pct"] / 100
        low = target - spread if low is None else max(low, target - spread)
        high = target + spread if high is None else min(high, target + spread)
    return low, high


def limit_text(figure):
    if "target" in figure or "target_per_vdd" in figure:
        target = f"{figure['target']:g}" if "target" in figure else f"{figure['target_per_vdd']:g} x VDDA"
        spread = f"{figure['tolerance']:g}" if "tolerance" in figure else f"{figure['tolerance_pct']:g}%"
        return f"{target} within {spread}"
    high = None
    if "max" in figure:
        high = f"{figure['max']:g}"
    if "headroom" in figure:
        headroom = f"VDDA - {figure['headroom']:g}"
        high = headroom if high is None else f"{high} and {headroom}"
    if "min" in figure and high is not None:
        return f"{figure['min']:g} to {high}"
    if "min" in figure:
        return f"at least {figure['min']:g}"
    if high is not None:
        return f"at most {high}"
    return "shown"


def number(value):
    return f"{value:.4g}"


def judge(figure, outcome, vdd):
    """The cell of one figure at one case."""
    name = figure["name"]
    if outcome.run_error:
        return Cell("FAIL (run)", True)
    if name in outcome.errors:
        return Cell(f"FAIL ({outcome.errors[name].split(' (')[0]})", True)
    if name not in outcome.figures:
        return Cell("FAIL (missing)", True)
    value = outcome.figures[name]
    low, high = limits(figure, vdd)
    if (low is not None and value < low) or (high is not None and value > high):
        return Cell(f"FAIL {number(value)}", True)
    return Cell(number(value), False)


def bench_row(bench, case, outcome):
    """Cells of one bench at one case, then its verdict."""
    cells = [judge(figure, outcome, case["vdd"]) for figure in bench["figure"]]
    failed = any(cell.failed for cell in cells)
    return cells, Cell("FAIL" if failed else "pass", failed)


# runs

def run_bench(bench, case, run_root, netlist):
    """One bench at one case through tia/rundeck."""
    environment = dict(os.environ)
    environment.pop("POST", None)
    environment.update(RESCAP=case["rescap"], RUN_ROOT=str(run_root / case["name"]),
                       NETLIST_DIR=str(netlist))
    command = [str(ROOT / "tia" / "rundeck"), str(ROOT / "benches" / "blocks" / f"{bench['name']}.sp"),
               case["process"], f"{case['temp']:g}", f"{case['vdd']:g}", f"{case['vdd_logic']:g}"]
    result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT)
    folder = ""
    for line in result.stdout.splitlines():
        if line.startswith("rundeck: "):
            folder = line.split(": ", 1)[1].strip()
    if result.returncode != 0 or not folder:
        message = "; ".join(result.stderr.strip().splitlines()[:3]) or "no message"
        return Outcome(run_error=f"rundeck exit {result.returncode}: {message}", folder=folder)
    figures, errors = collect(bench, result.stdout, folder)
    return Outcome(figures=figures, errors=errors, folder=folder)


def run_all(cases, benches, run_root, netlist, jobs, log=print):
    tasks = [(case, bench) for case in cases for bench in benches]
    outcomes = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(case["name"], bench["name"]): pool.submit(run_bench, bench, case, run_root, netlist)
                   for case, bench in tasks}
        for (case_name, bench_name), future in futures.items():
            # Any error of one run becomes its failed cells, so the table is always whole.
            try:
                outcome = future.result()
            except Exception as error:
                outcome = Outcome(run_error=f"{type(error).__name__}: {error}")
            outcomes[case_name, bench_name] = outcome
            status = "run failed" if outcome.run_error else "done"
            log(f"crossings: {bench_name} at {case_name}: {status}")
    return outcomes


# table

def list_table(header, rows, indent="   "):
    lines = [".. list-table::", f"{indent}:header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"{indent}* - {row[0]}")
        lines.extend(f"{indent}  - {cell}" for cell in row[1:])
    return lines


def heading(text, mark):
    return [text, mark * len(text), ""]


def render(cases, benches, outcomes, description):
    lines = heading("Corner crossings of the blocks", "=")
    lines += [description, ""]
    lines += ["A failed cell reads FAIL with its figure, or with the reason when there is no figure "
              "(run, missing, not finite, measure failed). A figure without a limit is shown but not judged.", ""]

    lines += heading("Cases", "-")
    rows = [[case["name"], case["process"], f"{case['temp']:g} C", f"{case['vdd']:g} V",
             f"{case['vdd_logic']:g} V", case["rescap"], case.get("about", "")] for case in cases]
    lines += list_table(["Case", "Process", "Temperature", "VDDA", "VDDL", "Res and cap", "Kind"], rows)
    lines.append("")

    lines += heading("Verdicts", "-")
    header = ["Case"] + [f"{bench['block']} ({bench['name']})" for bench in benches]
    rows = []
    for case in cases:
        row = [case["name"]]
        for bench in benches:
            _, verdict = bench_row(bench, case, outcomes[case["name"], bench["name"]])
            row.append(verdict.text)
        rows.append(row)
    lines += list_table(header, rows)
    lines.append("")

    for bench in benches:
        lines += heading(f"{bench['name']} ({bench['block']})", "-")
        criteria = [[f"``{figure['name']}``", limit_text(figure), figure.get("why", "")]
                    for figure in bench["figure"]]
        lines += list_table(["Figure", "Limit", "Reason"], criteria)
        lines.append("")
        header = ["Case"] + [f"``{figure['name']}``" for figure in bench["figure"]] + ["Verdict"]
        rows = []
        for case in cases:
            cells, verdict = bench_row(bench, case, outcomes[case["name"], bench["name"]])
            rows.append([case["name"]] + [cell.text for cell in cells] + [verdict.text])
        lines += list_table(header, rows)
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def failed_cells(cases, benches, outcomes):
    failures = []
    for case in cases:
        for bench in benches:
            outcome = outcomes[case["name"], bench["name"]]
            cells, _ = bench_row(bench, case, outcome)
            for figure, cell in zip(bench["figure"], cells):
                if cell.failed:
                    reason = outcome.run_error or outcome.errors.get(figure["name"], "")
                    failures.append((case["name"], bench["name"], figure["name"], cell.text, reason))
    return failures


def describe(cases, benches):
    corners = sum(1 for case in cases if case.get("signoff_corner", False))
    names = [bench["name"] for bench in benches]
    names = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return (f"``make crossings`` ran the block benches {names} once each on the schematic netlists, "
            f"at the {corners} sign-off corners and at {len(cases) - corners} crossings of process, "
            f"temperature, supply and passives, and held their figures to the criteria in "
            f"``tools/crossings.toml``.")


def snapshot_netlists(source, target):
    """Copy the leaf netlists, so that a netlist written while the runs go on cannot
    mix two versions in one table. False when there are none."""
    spices = sorted(Path(source).glob("*.spice"))
    if not spices:
        return False
    shutil.rmtree(target, ignore_errors=True)
    Path(target).mkdir(parents=True)
    for spice in spices:
        shutil.copy2(spice, Path(target) / spice.name)
    return True


# command line

def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("--jobs", type=int, default=4, help="simulations at once (default 4)")
    arguments.add_argument("--criteria", type=Path, default=ROOT / "tools" / "crossings.toml")
    arguments.add_argument("--run-root", type=Path, default=ROOT / "build" / "crossings")
    arguments.add_argument("--output", type=Path, default=ROOT / "build" / "crossings" / "crossings.rst")
    arguments.add_argument("--case", action="append", help="run this case alone (repeatable)")
    arguments.add_argument("--bench", action="append", help="run this bench alone (repeatable)")
    options = arguments.parse_args(argv)
    if options.jobs < 1:
        arguments.error("--jobs must be at least 1")

    try:
        cases, benches = load_criteria(options.criteria)
    except CriteriaError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    if options.case:
        unknown = set(options.case) - {case["name"] for case in cases}
        if unknown:
            arguments.error(f"unknown case {', '.join(sorted(unknown))}")
        cases = [case for case in cases if case["name"] in options.case]
    if options.bench:
        unknown = set(options.bench) - {bench["name"] for bench in benches}
        if unknown:
            arguments.error(f"unknown bench {', '.join(sorted(unknown))}")
        benches = [bench for bench in benches if bench["name"] in options.bench]

    run_root = options.run_root.resolve()
    shutil.rmtree(run_root / "runs", ignore_errors=True)
    netlist = run_root / "netlist"
    if not snapshot_netlists(ROOT / "build" / "netlist", netlist):
        print("crossings: no leaf netlists in build/netlist (make netlist)", file=sys.stderr)
        return 2

    start = time.monotonic()
    outcomes = run_all(cases, benches, run_root / "runs", netlist, options.jobs)
    wall = time.monotonic() - start

    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(render(cases, benches, outcomes, describe(cases, benches)))

    failures = failed_cells(cases, benches, outcomes)
    for case_name, bench_name, figure_name, text, reason in failures:
        detail = f" ({reason})" if reason else ""
        print(f"crossings: failed cell {case_name} {bench_name}.{figure_name}: {text}{detail}")
    runs = len(cases) * len(benches)
    print(f"crossings: {runs} runs in {wall:.0f} s of wall time with {options.jobs} at once, "
          f"{len(failures)} failed cells, table in {options.output}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
