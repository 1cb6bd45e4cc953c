#!/usr/bin/env python3
"""Result tables of the README and the datasheet from the last sign-off runs."""

import csv
import math
import re
import sys
import tomllib
from collections import OrderedDict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tia.model_runs import FIGURE  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot", "sf_cold", "fs_hot"]
RUNS = {
    "tia": ("signoff/tia.toml", "build/signoff/tia/spec/values.csv"),
    "ota": ("signoff/ota.toml", "build/signoff/ota/spec/values.csv"),
    "tia4": ("signoff/tia4.toml", "build/signoff/tia4/spec/values.csv"),
}
# the datasheet's tables are of the single channel and the drawn OTA
SINGLE = ("tia", "ota")
MODEL_RUNS = "build/signoff/tia/spec/model/{corner}/command.log"
MODEL_ROWS = [
    ("1% wake time, high range", "us", "wake_hi_model_us", "wake_hi_us"),
    ("1% wake time, low range", "us", "wake_lo_model_us", "wake_lo_us"),
    ("Bandwidth, high range", "kHz", "bw_hi_model_khz", "bw_hi_khz"),
    ("Bandwidth, low range", "kHz", "bw_lo_model_khz", "bw_lo_khz"),
    ("DC transimpedance, high range", "kOhm", "rt_hi_model_kohm", "rt_hi_kohm"),
    ("DC transimpedance, low range", "kOhm", "rt_lo_model_kohm", "rt_lo_kohm"),
    ("Input noise, high range, 10 Hz to 25 kHz", "nA rms", "noise_hi_model_na", "noise_hi_na"),
    ("Noise of one sample on 2 pF, high range", "uV rms", "sample_hi_model_uv", "sample_hi_uv"),
]
README_START = "<!-- results table: written by doc/tables.py from the last sign-off runs -->"
README_END = "<!-- end of results table -->"


def rows_of(config):
    """Every [[spec]] row of a configuration and the files that it includes, in order."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = []
    if "include" in data:
        rows += rows_of(data["include"])
    rows += data.get("spec", [])
    return rows


def values_of(path):
    table = OrderedDict()
    with open(ROOT / path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["value"] == "":
                continue
            corner = re.match(r"[a-z_]+", record["where"]).group(0)
            table.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return table


def number(value):
    """Four significant digits; a figure under a thousandth of its unit reads as 0."""
    if abs(value) < 1e-3:
        return "0"
    return f"{value:.4g}"


def bound(value):
    return f"{value:g}"


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{bound(row['min'])} to {bound(row['max'])}"
    if "min" in row:
        return f"at least {bound(row['min'])}"
    return f"at most {bound(row['max'])}"


def margin(row, value):
    bounds = []
    if "min" in row:
        bounds.append(value - row["min"])
    if "max" in row:
        bounds.append(row["max"] - value)
    return min(bounds)


def worst(row, by_corner):
    pairs = [(value, corner) for corner in CORNERS for value in by_corner.get(corner, [])]
    return min(pairs, key=lambda pair: margin(row, pair[0]))


def span(values):
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def source_of(run, row):
    bench = row["figure"].split(".")[0]
    if run == "ota":
        return "extracted OTA alone"
    if run == "tia4":
        if bench in ("seq4_bench", "seq4_reset"):
            return "four-channel sequencer RTL"
        if bench == "flow4":
            return "four-channel sequencer, routed by OpenROAD"
        if bench == "alc":
            return "DAC with tia_bias, schematic"
        return "four channels, extracted OTA"
    if bench == "model":
        return "model against the whole front end, extracted OTA"
    if bench in ("seq_bench", "seq_reset"):
        return "sequencer RTL"
    if bench == "flow":
        return "sequencer, routed by OpenROAD"
    return "whole front end, extracted OTA"


def typical(by_corner):
    values = by_corner.get("tt")
    if not values:
        values = [v for corner in CORNERS for v in by_corner.get(corner, [])]
    return float(np.median(values))


def collect():
    table = []
    for run, (config, values_path) in RUNS.items():
        values = values_of(values_path)
        for row in rows_of(config):
            if row["name"] not in values:
                continue
            table.append((run, row, values[row["name"]], source_of(run, row)))
    return table


def readme_block(table):
    lines = [README_START, "",
             "| Row | Limit | Unit | Worst | Corner | Over the corners | Source |",
             "|---|---|---|---|---|---|---|"]
    for run, row, by_corner, source in table:
        value, corner = worst(row, by_corner)
        every = [v for values in by_corner.values() for v in values]
        kind = " (stretch)" if row.get("stretch") else ""
        name = f"tia4 {row['name']}" if run == "tia4" else row["name"]
        lines.append(f"| {name}{kind} | {limit_text(row)} | {row.get('unit', '')} | "
                     f"{number(value)} | {corner} | {span(every)} | {source} |")
    lines += ["", README_END]
    return "\n".join(lines)


def datasheet_table(table):
    lines = [".. Written by doc/tables.py from the last sign-off runs; do not edit by hand.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Unit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines.append("     - Source")
    for _, row, by_corner, source in table:
        lines.append(f"   * - {row['name']}")
        lines.append(f"     - {limit_text(row)}")
        lines.append(f"     - {row.get('unit', '')}")
        for corner in CORNERS:
            values = by_corner.get(corner)
            lines.append(f"     - {span(values) if values else ''}")
        lines.append(f"     - {source}")
    return "\n".join(lines) + "\n"


def electrical_table(table):
    lines = [".. Written by doc/tables.py from the last sign-off runs; do not edit by hand.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Min", "     - Typ", "     - Max", "     - Unit",
             "     - Source"]
    for _, row, by_corner, source in table:
        every = [v for values in by_corner.values() for v in values]
        kind = " (stretch)" if row.get("stretch") else ""
        lines.append(f"   * - {row['name']}{kind}")
        lines.append(f"     - {limit_text(row)}")
        lines.append(f"     - {number(min(every))}")
        lines.append(f"     - {number(typical(by_corner))}")
        lines.append(f"     - {number(max(every))}")
        lines.append(f"     - {row.get('unit', '')}")
        lines.append(f"     - {source}")
    return "\n".join(lines) + "\n"


def model_figures():
    figures = {}
    for corner in CORNERS:
        path = ROOT / MODEL_RUNS.format(corner=corner)
        if not path.is_file():
            sys.exit(f"tables: no {path.relative_to(ROOT)}; run signoff on signoff/tia.toml first")
        figures[corner] = {match.group(1): float(match.group(2))
                           for match in map(FIGURE.match, path.read_text().splitlines()) if match}
    return figures


def model_table(figures):
    lines = [".. Written by doc/tables.py from the model bench of the last sign-off run; do not edit by hand.",
             "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Figure (model / transistors)", "     - Unit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for label, unit, model_key, transistor_key in MODEL_ROWS:
        lines += [f"   * - {label}", f"     - {unit}"]
        for corner in CORNERS:
            try:
                pair = figures[corner][model_key], figures[corner][transistor_key]
            except KeyError as missing:
                sys.exit(f"tables: the model bench at {corner} printed no {missing.args[0]}")
            lines.append(f"     - {number(pair[0])} / {number(pair[1])}")
    return "\n".join(lines) + "\n"


def main():
    for _, values_path in RUNS.values():
        if not (ROOT / values_path).is_file():
            sys.exit(f"tables: no {values_path}; run signoff on every configuration first")
    table = collect()
    if not table:
        sys.exit("tables: the sign-off runs hold no measured row")

    readme = (ROOT / "README.md").read_text()
    pattern = re.compile(re.escape(README_START) + ".*?" + re.escape(README_END), re.S)
    if not pattern.search(readme):
        sys.exit("tables: README.md has no results-table markers")
    (ROOT / "README.md").write_text(pattern.sub(lambda _: readme_block(table), readme))
    single = [entry for entry in table if entry[0] in SINGLE]
    (ROOT / "doc" / "results.rst").write_text(datasheet_table(single))
    (ROOT / "doc" / "electrical.rst").write_text(electrical_table(single))
    (ROOT / "doc" / "model.rst").write_text(model_table(model_figures()))


if __name__ == "__main__":
    main()
