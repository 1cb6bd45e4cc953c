import subprocess
from pathlib import Path

from tia.model_runs import FIGURE

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cosim"


# The four-channel decks list din and dout bit by bit, so every bit of both vectors is read back
# through ngspice from the library that make cosim builds.
def test_tia4_seq_vectors_in_ngspice(tmp_path):
    library = ROOT / "build" / "cosim" / "tia4_seq_cosim.so"
    assert library.is_file(), f"no {library}: run make cosim first"
    deck = (CASES / "tia4_seq_vectors.sp").read_text().replace("$ROOT", str(ROOT))
    (tmp_path / "vectors.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "vectors.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    assert figures.get("missing_measures") == 0, result.stdout
    assert figures.get("wrong_bits") == 0, result.stdout
