import shutil
import subprocess

import numpy as np
import pytest

from test_post import CASES, figures, post
from tia import stress
from tia.measure import MeasureError

DECK = CASES / "stress" / "run.sp"
DEVICE = "xdut.xcore.xfb.xmfh_p"
LEVELS = {"xdut.xcore.fh": -0.242, "vg": 1.8, "vs": 0.9, "vb": 1.2}


def write_raw(path, names, rows, flags="real", counts=None):
    """An ngspice binary raw file; counts overrides the header's (variables, points)."""
    rows = np.atleast_2d(np.asarray(rows, dtype=float))
    variables, points = counts or (len(names), len(rows))
    plot = "Transient Analysis" if names[0] == "time" else "Operating Point"
    lines = ["Title: * stress case", "Date: Thu Jan  1 00:00:00  1970", f"Plotname: {plot}",
             f"Flags: {flags}", f"No. Variables: {variables}", f"No. Points: {points}",
             "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    path.write_bytes(("\n".join(lines) + "\n").encode() + rows.astype("<f8").tobytes())
    return path


def op_raw(path, levels):
    names = ["i(vg)"] + [f"v({node})" for node in levels]
    return write_raw(path, names, [[-1e-6] + list(levels.values())])


def deck_devices(text=None):
    return stress.mosfets(text if text is not None else stress.read_deck(DECK, [DECK.parent]),
                          "xdut")


def worst_of(devices, levels):
    voltages = {node: np.array([level]) for node, level in levels.items()}
    return stress.terminal_stress(devices, voltages)[0]


def pulse(t, height, start, width, edge=10e-12):
    """A trapezoid whose width is taken at half height, so its area is height * width."""
    corners = [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2]
    return np.interp(t, corners, [0, height, height, 0], left=0, right=0)


def time_axis(stop, *edges):
    points = [np.linspace(0, stop, 401)]
    for start, width in edges:
        points.append(start + np.array([-5e-12, 5e-12, width - 5e-12, width + 5e-12]))
    return np.unique(np.concatenate(points))


# known voltage

def test_kit_pfet_gate_to_drain():
    devices = deck_devices()
    assert devices == [(DEVICE, ("xdut.xcore.fh", "vg", "vs", "vb"))]

    volts, device, terminals, pair, levels = worst_of(devices, LEVELS)
    assert volts == pytest.approx(2.042, abs=1e-12)
    assert device == DEVICE
    assert terminals == ("drain", "gate")
    assert pair == ("xdut.xcore.fh", "vg")
    assert levels == pytest.approx((-0.242, 1.8))


@pytest.mark.parametrize("line, swapped, terminals, pair", [
    (".subckt fb d g s b", ".subckt fb d s g b", ("drain", "source"), ("xdut.xcore.fh", "vg")),
    ("xfb fh vg vs vb fb", "xfb vg fh vs vb fb", ("drain", "gate"), ("vg", "xdut.xcore.fh")),
    ("xmfh_p d g s b", "xmfh_p b g s d", ("gate", "body"), ("vg", "xdut.xcore.fh")),
])
def test_swapped_terminals_follow_mapping(line, swapped, terminals, pair):
    text = stress.read_deck(DECK, [DECK.parent])
    assert line in text
    worst = worst_of(deck_devices(text.replace(line, swapped)), LEVELS)
    assert worst[0] == pytest.approx(2.042, abs=1e-12)
    assert worst[2:4] == (terminals, pair)


def test_ground_names_are_zero_volts(tmp_path):
    text = """* ground
.subckt cell d g s
xmn d g s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
mpass g s gnd gnd nshort W=1 L=1
.ends
xdut out in GND cell
"""
    devices = deck_devices(text)
    assert devices == [("xdut.xmn", ("out", "in", "0", "0")), ("xdut.mpass", ("in", "0", "0", "0"))]

    # ngspice writes no column for ground
    names, data = stress.read_raw(op_raw(tmp_path / "op.raw", {"out": 1.5, "in": 1.0}))
    voltages = stress.node_voltages(names, data, ["out", "in", "0"])
    assert voltages["0"].tolist() == [0.0]
    worst = stress.terminal_stress(devices, voltages)
    assert worst[0][0] == pytest.approx(1.5)
    assert worst[0][2:] == (("drain", "source"), ("out", "0"), (1.5, 0.0))
    assert worst[1][0] == pytest.approx(1.0)
    assert worst[1][2:] == (("drain", "gate"), ("in", "0"), (1.0, 0.0))


# picking the worst

@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_in_both_orders(order):
    # first pair (d-g) wins on one device, last pair (s-b) and a negative swing on the other
    devices = [("xa", ("a1", "a2", "a3", "a4")), ("xb", ("b1", "b2", "b3", "b4"))][::order]
    voltages = {"a1": [1.0, 1.3], "a2": [0.0, -0.2], "a3": [0.2, 0.2], "a4": [0.4, 0.4],
                "b1": [0.1, 0.1], "b2": [0.0, 0.0], "b3": [0.3, -0.9], "b4": [1.1, 1.1]}
    worst = stress.terminal_stress(devices, {node: np.array(v) for node, v in voltages.items()})
    assert [entry[1] for entry in worst] == ["xb", "xa"]
    assert worst[0][0] == pytest.approx(2.0)
    assert worst[0][2:] == (("source", "body"), ("b3", "b4"), (-0.9, 1.1))
    assert worst[1][0] == pytest.approx(1.5)
    assert worst[1][2:] == (("drain", "gate"), ("a1", "a2"), (1.3, -0.2))


def test_shorted_device_reads_zero():
    worst = stress.terminal_stress([("xs", ("n", "n", "n", "n"))], {"n": np.array([1.8])})
    assert worst[0][0] == 0.0


# bad decks and raw files

@pytest.mark.parametrize("text, message", [
    ("* no dut\nxother a b c tia\n", "0 top-level instances named xdut"),
    ("* unknown\n.subckt tia a b\nxm a b mystery\n.ends\nxdut a b tia\n", "mystery is not in the deck"),
    ("* ports\n.subckt tia a b\n.ends\nxdut a tia\n", "1 nodes for the 2 ports"),
    ("* empty\n.subckt tia a b\nr1 a b 1k\n.ends\nxdut a b tia\n", "no MOSFET under xdut"),
    ("* open\n.subckt tia a b\nxm a b a b sky130_fd_pr__nfet_01v8\nxdut a b tia\n", "has no .ends"),
])
def test_bad_deck_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        deck_devices(text)


def test_missing_node_fails(tmp_path):
    levels = dict(LEVELS)
    del levels["xdut.xcore.fh"]
    names, data = stress.read_raw(op_raw(tmp_path / "op.raw", levels))
    with pytest.raises(MeasureError, match="such as xdut.xcore.fh"):
        stress.node_voltages(names, data, ["vg", "xdut.xcore.fh", "0"])


def test_binary_raw_reads_back(tmp_path):
    path = op_raw(tmp_path / "op.raw", LEVELS)
    names, data = stress.read_raw(path)
    assert names == ["i(vg)", "v(xdut.xcore.fh)", "v(vg)", "v(vs)", "v(vb)"]
    assert data.tolist() == [[-1e-6, -0.242, 1.8, 0.9, 1.2]]


@pytest.mark.parametrize("damage, message", [
    ("truncated", "bytes of data where 40 are needed"),
    ("more points", "bytes of data where 80 are needed"),
    ("more variables", "variable line without a name"),
    ("fewer variables", "bytes after the 32 of data"),
    ("complex", "complex data"),
    ("cut in variables", "ends inside the variable list"),
    ("cut in header", "header ends before the data"),
    ("bad count", "variable count is not a number"),
    ("not finite", "not finite"),
])
def test_garbled_raw_fails(tmp_path, damage, message):
    names = ["v(a)", "v(b)", "v(c)", "v(d)", "v(e)"]
    row = [0.1, 0.2, 0.3, 0.4, float("nan") if damage == "not finite" else 0.5]
    counts = {"more points": (5, 2), "more variables": (6, 1), "fewer variables": (4, 1)}
    path = write_raw(tmp_path / "op.raw", names, [row], counts=counts.get(damage),
                     flags="complex" if damage == "complex" else "real")
    blob = path.read_bytes()
    if damage == "truncated":
        blob = blob[:-8]
    elif damage == "cut in variables":
        blob = blob[:blob.index(b"v(c)")]
    elif damage == "cut in header":
        blob = blob[:blob.index(b"No. Points")]
    elif damage == "bad count":
        blob = blob.replace(b"No. Variables: 5", b"No. Variables: five")
    path.write_bytes(blob)
    with pytest.raises(MeasureError, match=message):
        stress.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        stress.read_raw(tmp_path / "none.raw")


# window average

@pytest.mark.parametrize("height", [0.7, -0.7])
def test_short_pulse_counts_by_area(height):
    t = time_axis(10e-9, (4e-9, 0.5e-9))
    average = stress.window_average(t, pulse(t, height, 4e-9, 0.5e-9), 2e-9)
    assert np.max(np.abs(average)) == pytest.approx(0.7 * 0.5 / 2, rel=1e-9)
    assert average[np.argmax(np.abs(average))] * height > 0


def test_wide_pulse_gives_its_height():
    t = time_axis(10e-9, (2e-9, 5e-9))
    average = stress.window_average(t, 0.3 + pulse(t, 1.2, 2e-9, 5e-9), 2e-9)
    assert average.max() == pytest.approx(1.5, rel=1e-12)
    assert average.min() == pytest.approx(0.3, rel=1e-12)


def test_ramp_averages_to_its_middle():
    t = np.linspace(0, 10e-9, 11) ** 1.5 / 10e-9 ** 0.5
    average = stress.window_average(t, 2e8 * t, 2e-9)
    starts = t[t <= t[-1] - 2e-9]
    assert average == pytest.approx(2e8 * (starts + 1e-9), rel=1e-12)


@pytest.mark.parametrize("t, message", [
    ([0, 1e-9, 1e-9, 3e-9], "must rise"),
    ([0, 2e-9, 1e-9, 3e-9], "must rise"),
    ([0, 1e-9, 1.5e-9], "less than the 2e-09 s window"),
])
def test_bad_time_axis_fails(t, message):
    with pytest.raises(MeasureError, match=message):
        stress.window_average(t, np.zeros(len(t)), 2e-9)


def test_averaged_stress_uses_the_window():
    t = time_axis(10e-9, (4e-9, 1e-9))
    voltages = {"d": 1.0 + pulse(t, 0.8, 4e-9, 1e-9), "g": np.full(len(t), -0.2)}
    worst = stress.terminal_stress([("xm", ("d", "g", "g", "g"))], voltages, 2e-9, t)
    assert worst[0][0] == pytest.approx(1.2 + 0.4, rel=1e-9)
    assert worst[0][2] == ("drain", "gate")


# post script

@pytest.fixture
def signoff(tmp_path):
    shutil.copy(DECK, tmp_path / "run.sp")
    return tmp_path


@pytest.mark.parametrize("order", [1, -1])
def test_post_prints_each_state_and_worst(signoff, order):
    op_raw(signoff / "hi.raw", LEVELS)
    op_raw(signoff / "lo.raw", {**LEVELS, "xdut.xcore.fh": 0.5})
    states = ["hi=hi.raw", "lo=lo.raw"][::order]
    result = post("post_stress", *states, signoff_dir=signoff)
    assert figures(result) == {"vmax_hi_v": pytest.approx(2.042), "vmax_lo_v": pytest.approx(1.3),
                               "vmax_v": pytest.approx(2.042)}
    assert f"{DEVICE} drain to gate 2.0420 V" in result.stderr


def transient(path):
    """Drain spikes to 3 V before EN rises, and pulses to 1 V for 1 ns between EN and DONE."""
    t = time_axis(40e-9, (2e-9, 4e-9), (15e-9, 1e-9), (10e-9, 1e-9), (30e-9, 1e-9))
    drain = pulse(t, 3.0, 2e-9, 4e-9) + pulse(t, 1.0, 15e-9, 1e-9)
    en = np.where(t < 10e-9, 0.0, 1.8)
    done = np.where(t < 30e-9, 0.0, 1.8)
    zero = np.zeros(len(t))
    names = ["time", "v(en)", "v(done)", "v(xdut.xcore.fh)", "v(vg)", "v(vs)", "v(vb)"]
    write_raw(path, names, np.column_stack([t, en, done, drain, zero, zero, zero]))


@pytest.mark.parametrize("options, expected", [
    ([], 3.0),
    (["--start", "EN", "--end", "done"], 1.0),
    (["--start", "en", "--end", "done", "--average", "2n"], 0.5),
    (["--from", "10n", "--to", "30n"], 1.0),
    (["--from", "1n", "--to", "30n"], 3.0),
    (["--from", "10n", "--to", "30n", "--average", "2n"], 0.5),
])
def test_post_transient_window(signoff, options, expected):
    transient(signoff / "tran.raw")
    values = figures(post("post_stress", "wake=tran.raw", *options, signoff_dir=signoff))
    assert values == {"vmax_wake_v": pytest.approx(expected, rel=1e-6),
                      "vmax_v": pytest.approx(expected, rel=1e-6)}


@pytest.mark.parametrize("arguments, message", [
    (["wake=tran.raw", "--start", "done", "--end", "en"], "before done"),
    (["wake=tran.raw", "--start", "en"], "go together"),
    (["hi=hi.raw", "--average", "2n"], "a transient is needed"),
    (["hi=none.raw"], "no such file"),
    (["wake=tran.raw", "--from", "10n"], "go together"),
    (["wake=tran.raw", "--from", "30n", "--to", "10n"], "not inside the run"),
    (["wake=tran.raw", "--from", "10n", "--to", "50n"], "not inside the run"),
    (["wake=tran.raw", "--from", "10n", "--to", "30n", "--start", "en", "--end", "done"], "not both"),
])
def test_post_refuses_bad_runs(signoff, arguments, message):
    transient(signoff / "tran.raw")
    op_raw(signoff / "hi.raw", LEVELS)
    result = post("post_stress", *arguments, signoff_dir=signoff)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("argument", ["hi.raw", "2hi=hi.raw"])
def test_post_refuses_bad_state(signoff, argument):
    op_raw(signoff / "hi.raw", LEVELS)
    result = post("post_stress", argument, signoff_dir=signoff)
    assert result.returncode != 0
    assert "is not STATE=FILE" in result.stderr
    assert result.stdout == ""


# real ngspice output

def test_ngspice_raw_files(tmp_path):
    deck = shutil.copy(CASES / "stress" / "divider.sp", tmp_path / "divider.sp")
    result = subprocess.run(["ngspice", "-b", "divider.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    devices = stress.mosfets(stress.read_deck(deck, [tmp_path]), "xo")
    assert devices == [("xo.xi.m1", ("xo.xi.mid", "top", "0", "0"))]
    for file in ("op.raw", "op_ascii.raw"):
        names, data = stress.read_raw(tmp_path / file)
        assert "v(xo.xi.mid)" in names
        voltages = stress.node_voltages(names, data, ["xo.xi.mid", "top", "0"])
        assert voltages["xo.xi.mid"] == pytest.approx([0.5], rel=1e-6)
        assert voltages["top"] == pytest.approx([1.0], rel=1e-9)
        worst = stress.terminal_stress(devices, voltages)[0]
        assert worst[0] == pytest.approx(1.0, rel=1e-9)
        assert worst[2:4] == (("gate", "source"), ("top", "0"))
