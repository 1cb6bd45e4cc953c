import pytest

from tia import corner


def test_slow_process_takes_the_high_passives(monkeypatch, tmp_path):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    lines = corner.header("ss", 0, 0.55, 1.6)
    assert lines[0] == "* res high, cap high"
    assert any(line.endswith("rescap/res_high__cap_high.spice") for line in lines)
    assert ".temp 0" in lines and ".param vdd=0.55" in lines and ".param vdd_logic=1.6" in lines
    typical = corner.header("ss", 0, 0.55, 1.6, rescap="typical")
    assert any(line.endswith("rescap/res_typical__cap_typical.spice") for line in typical)


def test_unknown_corner_or_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(corner.CornerError, match="no kit models"):
        corner.header("tt", 27, 0.6, 1.8)
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(corner.CornerError, match="unknown process"):
        corner.header("xx", 27, 0.6, 1.8)
    with pytest.raises(corner.CornerError, match="not high, low or typical"):
        corner.header("tt", 27, 0.6, 1.8, rescap="medium")
