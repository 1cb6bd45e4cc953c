import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from tia.measure import MeasureError
from tools import crossings

CASES = Path(__file__).resolve().parent / "cases"
CRITERIA = Path(crossings.__file__).with_suffix(".toml")

FB_RATIO = {
    "name": "fb_ratio",
    "block": "tia_fb",
    "figure": [
        {"name": "gain_ratio", "target": 10.0, "tolerance_pct": 1, "why": "ratio"},
        {"name": "bw_hi_khz", "min": 25, "why": "bandwidth"},
        {"name": "rt_hi_mohm", "why": "shown"},
    ],
}
TT = {"name": "tt", "process": "tt", "temp": 27, "vdd": 0.6, "vdd_logic": 1.8, "rescap": "typical",
      "about": "typical"}
SLOW = {"name": "slow", "process": "ss", "temp": 0, "vdd": 0.55, "vdd_logic": 1.6, "rescap": "high",
        "about": "slow"}


def outcome_from(log, bench=FB_RATIO, folder=""):
    figures, errors = crossings.collect(bench, (CASES / log).read_text(), folder)
    return crossings.Outcome(figures=figures, errors=errors)


def texts(cells):
    return [cell.text for cell in cells]


# printed figures

def test_figures_of_a_full_log():
    figures, errors = crossings.parse_figures((CASES / "crossings_fb_ratio.log").read_text())
    assert errors == {}
    assert figures["gain_ratio"] == 10
    assert figures["bw_hi_khz"] == pytest.approx(40.728)
    assert figures["vin_err_mv"] == pytest.approx(-0.00220228)
    assert "rundeck" not in figures


def test_garbled_figures_are_errors():
    figures, errors = crossings.parse_figures((CASES / "crossings_fb_ratio_garbled.log").read_text())
    assert "rt_hi_mohm" not in figures and "rt_hi_mohm" not in errors
    assert errors["gain_ratio"] == "printed twice"
    assert errors["bw_hi_khz"].startswith("not a number")
    assert errors["bw_lo_khz"].startswith("not finite")
    assert figures == {"rt_lo_kohm": pytest.approx(100.047)}


# cells

def test_full_log_passes():
    cells, verdict = crossings.bench_row(FB_RATIO, TT, outcome_from("crossings_fb_ratio.log"))
    assert texts(cells) == ["10", "40.73", "1"]
    assert not any(cell.failed for cell in cells)
    assert verdict.text == "pass" and not verdict.failed


def test_missing_figure_is_a_failed_cell():
    cells, verdict = crossings.bench_row(FB_RATIO, SLOW, outcome_from("crossings_fb_ratio_missing.log"))
    assert texts(cells) == ["FAIL 10.52", "FAIL (missing)", "1"]
    assert [cell.failed for cell in cells] == [True, True, False]
    assert verdict.text == "FAIL" and verdict.failed


def test_garbled_log_fails_every_cell():
    cells, verdict = crossings.bench_row(FB_RATIO, TT, outcome_from("crossings_fb_ratio_garbled.log"))
    assert texts(cells) == ["FAIL (printed twice)", "FAIL (not a number)", "FAIL (missing)"]
    assert verdict.failed


def test_failed_run_fails_every_cell_even_with_figures():
    outcome = outcome_from("crossings_fb_ratio.log")
    outcome.run_error = "rundeck exit 1: ngspice reported errors"
    cells, verdict = crossings.bench_row(FB_RATIO, TT, outcome)
    assert texts(cells) == ["FAIL (run)"] * 3
    assert verdict.failed


@pytest.mark.parametrize("figure, value, vdd, passes", [
    ({"name": "x", "min": 50}, 50.0, 0.6, True),
    ({"name": "x", "min": 50}, 49.9, 0.6, False),
    ({"name": "x", "max": 10}, 9.9, 0.6, True),
    ({"name": "x", "max": 10}, 10.1, 0.6, False),
    ({"name": "x", "max": 0}, 1.0, 0.6, False),
    ({"name": "x", "min": 0.05, "headroom": 0.05}, 0.52, 0.6, True),
    ({"name": "x", "min": 0.05, "headroom": 0.05}, 0.52, 0.55, False),
    ({"name": "x", "min": 0.05, "headroom": 0.05}, 0.04, 0.6, False),
    ({"name": "x", "target": 10, "tolerance_pct": 1}, 10.09, 0.6, True),
    ({"name": "x", "target": 10, "tolerance_pct": 1}, 9.89, 0.6, False),
    ({"name": "x", "target": 10, "tolerance_pct": 1}, 10.11, 0.6, False),
    ({"name": "x", "target": 20, "tolerance": 0.02}, 20.03, 0.6, False),
    ({"name": "x", "target_per_vdd": 1 / 3, "tolerance": 0.015}, 0.195, 0.55, True),
    ({"name": "x", "target_per_vdd": 1 / 3, "tolerance": 0.015}, 0.195, 0.65, False),
    ({"name": "x", "target_per_vdd": 1 / 3, "tolerance": 0.015}, 0.22, 0.6, False),
    ({"name": "x"}, -1e9, 0.6, True),
])
def test_limits(figure, value, vdd, passes):
    cell = crossings.judge(figure, crossings.Outcome(figures={"x": value}), vdd)
    assert cell.failed is not passes
    assert cell.text.startswith("FAIL") is not passes


# loop figures

def toy_loop(f):
    """Return ratio of the probe deck tian_toy.sp: gm 1 mS into 100k || 10p || (10k + 100p)."""
    s = 2j * np.pi * np.asarray(f)
    z_out = 1 / (1 / 100e3 + s * 10e-12 + 1 / (10e3 + 1 / (s * 100e-12)))
    return 1e-3 * z_out / (1 + s * 10e3 * 100e-12)


def test_loop_figures_from_an_ngspice_probe(tmp_path):
    shutil.copy(CASES / "tian_toy.txt", tmp_path / "loop_hi.dat")
    figures = crossings.loop_figures(tmp_path / "loop_hi.dat", "hi")
    expected = 20 * math.log10(abs(toy_loop(1e3)))
    assert expected == pytest.approx(39.98, abs=0.01)
    assert figures["gain_hi_db"] == pytest.approx(expected, abs=0.01)
    assert set(figures) == {"pm_hi_deg", "f_unity_hi_khz", "gain_hi_db"}


def test_low_frequency_gain_in_either_order():
    f = np.array([1.0, 10.0, 100.0, 1e3])
    loop = np.array([100.0, 50.0, 10.0, 1.0]) * np.exp(-1j * np.radians(30))
    assert crossings.low_frequency_gain_db(f, loop) == pytest.approx(40.0)
    assert crossings.low_frequency_gain_db(f[::-1], loop[::-1]) == pytest.approx(40.0)


def test_low_frequency_gain_of_bad_series_raises():
    with pytest.raises(MeasureError):
        crossings.low_frequency_gain_db([], [])
    with pytest.raises(MeasureError):
        crossings.low_frequency_gain_db([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        crossings.low_frequency_gain_db([1.0, 2.0], [0.0, 1.0])


def test_missing_or_garbled_loop_file_fails_its_cells(tmp_path):
    bench = {"name": "ota_loop", "block": "tia_ota", "loops": ["hi", "lo"],
             "figure": [{"name": "pm_hi_deg", "min": 50}, {"name": "gain_lo_db", "min": 40}]}
    shutil.copy(CASES / "garbled.txt", tmp_path / "loop_hi.dat")
    figures, errors = crossings.collect(bench, "", tmp_path)
    assert figures == {}
    assert errors["pm_hi_deg"].startswith("measure failed")
    assert errors["gain_lo_db"].startswith("measure failed")
    cells, verdict = crossings.bench_row(bench, TT, crossings.Outcome(figures=figures, errors=errors))
    assert texts(cells) == ["FAIL (measure failed)"] * 2
    assert verdict.failed


# criteria and table

def test_project_criteria_load():
    cases, benches = crossings.load_criteria(CRITERIA)
    assert {"tt", "slow_cold", "fast_hot", "sf_cold", "fs_hot"} <= {case["name"] for case in cases}
    assert all(bench["figure"] for bench in benches)


def test_target_without_tolerance_is_refused(tmp_path):
    text = CRITERIA.read_text().replace("tolerance_pct = 1\n", "", 1)
    path = tmp_path / "criteria.toml"
    path.write_text(text)
    with pytest.raises(crossings.CriteriaError, match="tolerance"):
        crossings.load_criteria(path)


def test_table_has_no_blank_cell_and_fails_the_verdict():
    outcomes = {("tt", "fb_ratio"): outcome_from("crossings_fb_ratio.log"),
                ("slow", "fb_ratio"): outcome_from("crossings_fb_ratio_missing.log")}
    table = crossings.render([TT, SLOW], [FB_RATIO], outcomes, "One line.")
    cells = [line.split("- ", 1)[1] if "- " in line else "" for line in table.splitlines()
             if line.lstrip().startswith(("* -", "- "))]
    assert all(cell.strip() for cell in cells)
    assert "- FAIL (missing)" in table
    verdicts = table.split("Verdicts")[1].split("fb_ratio (tia_fb)\n---")[0]
    assert "pass" in verdicts and "FAIL" in verdicts
    failures = crossings.failed_cells([TT, SLOW], [FB_RATIO], outcomes)
    assert [(case, figure) for case, _, figure, _, _ in failures] == [
        ("slow", "gain_ratio"), ("slow", "bw_hi_khz")]


def test_main_writes_the_whole_table_and_exits_nonzero(tmp_path, monkeypatch):
    logs = {"tt": "crossings_fb_ratio.log", "slow_cold": "crossings_fb_ratio_missing.log"}

    def fake_run(bench, case, run_root, netlist):
        return outcome_from(logs[case["name"]], bench=bench)

    def fake_snapshot(source, target):
        return True

    monkeypatch.setattr(crossings, "run_bench", fake_run)
    monkeypatch.setattr(crossings, "snapshot_netlists", fake_snapshot)
    output = tmp_path / "crossings.rst"
    status = crossings.main(["--jobs", "2", "--case", "tt", "--case", "slow_cold", "--bench", "fb_ratio",
                             "--run-root", str(tmp_path / "runs"), "--output", str(output)])
    assert status == 1
    table = output.read_text()
    assert "slow_cold" in table and "tt" in table
    assert "FAIL (missing)" in table


def test_main_passes_when_every_cell_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "run_bench",
                        lambda bench, case, run_root, netlist: outcome_from("crossings_fb_ratio.log", bench))
    monkeypatch.setattr(crossings, "snapshot_netlists", lambda source, target: True)
    output = tmp_path / "crossings.rst"
    status = crossings.main(["--jobs", "1", "--case", "tt", "--bench", "fb_ratio",
                             "--run-root", str(tmp_path / "runs"), "--output", str(output)])
    assert status == 0
    assert "- FAIL" not in output.read_text()


def test_main_turns_a_crashed_run_into_failed_cells(tmp_path, monkeypatch):
    def crash(bench, case, run_root, netlist):
        raise RuntimeError("no ngspice")

    monkeypatch.setattr(crossings, "run_bench", crash)
    monkeypatch.setattr(crossings, "snapshot_netlists", lambda source, target: True)
    output = tmp_path / "crossings.rst"
    status = crossings.main(["--jobs", "1", "--case", "tt", "--bench", "fb_ratio",
                             "--run-root", str(tmp_path / "runs"), "--output", str(output)])
    assert status == 1
    assert output.read_text().count("- FAIL (run)") == 4
