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


def test_mismatch_seed_switches_the_kit_mismatch_on(monkeypatch, tmp_path):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    plain = corner.header("tt", 27, 0.6, 1.8)
    assert "MC_MM_SWITCH=0" in plain[1] and ".option seed=1" in plain
    drawn = corner.header("tt", 27, 0.6, 1.8, options="seed=1 reltol=1e-4", mismatch_seed=7)
    assert "MC_MM_SWITCH=1" in drawn[1] and ".option seed=7 reltol=1e-4" in drawn
    with pytest.raises(corner.CornerError, match="mismatch seed"):
        corner.header("tt", 27, 0.6, 1.8, mismatch_seed=0)
