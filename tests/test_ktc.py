import math
import shutil
import subprocess
from pathlib import Path

import pytest

from tia.model_runs import FIGURE

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23


def ktc_uv(temp):
    return math.sqrt(BOLTZMANN * (temp + 273.15) / 2e-12) * 1e6


@pytest.fixture(scope="module")
def ktc_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ktc")
    shutil.copy(CASES / "ktc_noise.sp", folder)
    result = subprocess.run(["ngspice", "-b", "ktc_noise.sp"], cwd=folder, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# The sample_noise bench rests on ngspice's .noise giving sqrt(kT/C) for a resistor onto a
# capacitor once the sweep runs far past the corner, whatever the resistance.
@pytest.mark.parametrize("name, temp", [("ktc_1k_uv", 27.0), ("ktc_100k_uv", 27.0),
                                        ("ktc_1k_70c_uv", 70.0)])
def test_noise_of_r_onto_2pf_is_kt_over_c(ktc_figures, name, temp):
    assert name in ktc_figures
    assert ktc_figures[name] == pytest.approx(ktc_uv(temp), rel=3e-3)


def test_kt_over_c_of_2pf_at_27c():
    assert ktc_uv(27.0) == pytest.approx(45.5, abs=0.05)
