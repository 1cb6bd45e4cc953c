"""Largest voltage between any two terminals of every MOSFET under one instance of a deck."""

import re
from pathlib import Path

import numpy as np

from tia.measure import MeasureError

TERMINALS = ("drain", "gate", "source", "body")
PAIRS = tuple((a, b) for i, a in enumerate(range(4)) for b in range(i + 1, 4))
GROUND = {"0", "gnd"}
KIT_MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$")
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)


# netlist

def logical_lines(text):
    """SPICE lines with continuations joined, comments and blank lines dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]\s", " " + line + " ", maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"a continuation line starts the netlist: {raw.strip()!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def read_deck(path, roots):
    """The text of a deck with every include inside one of the roots inlined.

    Includes elsewhere (the kit's models) are left out, so only the project's own
    circuit is read.
    """
    path = Path(path)
    roots = [Path(root).resolve() for root in roots]

    def expand(file, depth):
        if depth > 8:
            raise MeasureError(f"{file}: includes nest too deep")
        try:
            text = file.read_text()
        except OSError as error:
            raise MeasureError(f"{file}: cannot read ({error})") from None
        out = []
        for line in text.splitlines():
            match = INCLUDE.match(line.strip())
            if not match:
                out.append(line)
                continue
            target = Path(match.group(1).strip("'\""))
            if not target.is_absolute():
                target = file.parent / target
            target = target.resolve()
            if any(target.is_relative_to(root) for root in roots):
                out.extend(expand(target, depth + 1))
        return out

    return "\n".join(expand(path, 0))


def _split_instance(fields):
    """Nodes and subcircuit name of an X line: the names before the first key=value."""
    names = []
    for field in fields[1:]:
        if "=" in field:
            break
        names.append(field)
    if len(names) < 2:
        raise MeasureError(f"instance {fields[0]} names no nodes and subcircuit")
    return names[:-1], names[-1]


def parse(text):
    """(subcircuits, top lines): each subcircuit as (ports, body lines)."""
    subcircuits = {}
    top = []
    current = None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0]
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {fields[1]} starts inside {current[0]}")
            if len(fields) < 2:
                raise MeasureError("a .subckt line without a name")
            ports = [field for field in fields[2:] if "=" not in field]
            current = (fields[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(".ends outside a subcircuit")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(fields)
        else:
            top.append(fields)
    if current is not None:
        raise MeasureError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def mosfets(text, instance):
    """Every MOSFET under the top-level instance, as (name, (drain, gate, source, body)).

    Node and device names are ngspice's flattened ones (xdut.xcore.fh). Kit MOSFETs
    are subcircuits named sky130_fd_pr__nfet_* or _pfet_*, with their ports in the
    order d g s b, and plain M lines count as well.
    """
    subcircuits, top = parse(text)
    instance = instance.lower()
    found = [fields for fields in top if fields[0] == instance]
    if len(found) != 1:
        raise MeasureError(f"the deck has {len(found)} top-level instances named {instance}")
    devices = []

    def walk(fields, path, mapping):
        name = f"{path}.{fields[0]}" if path else fields[0]
        nodes, subcircuit = _split_instance(fields)
        nodes = [mapping(node) for node in nodes]
        if subcircuit in subcircuits:
            ports, body = subcircuits[subcircuit]
            if len(ports) != len(nodes):
                raise MeasureError(f"{name}: {len(nodes)} nodes for the {len(ports)} ports of {subcircuit}")
            outer = dict(zip(ports, nodes))

            def inner(node):
                if node in GROUND:
                    return "0"
                return outer.get(node, f"{name}.{node}")

            for child in body:
                if child[0].startswith("x"):
                    walk(child, name, inner)
                elif child[0].startswith("m"):
                    mosfet_line(child, name, inner)
        elif KIT_MOSFET.match(subcircuit):
            if len(nodes) != 4:
                raise MeasureError(f"{name}: a MOSFET with {len(nodes)} terminals")
            devices.append((name, tuple(nodes)))
        elif not KIT_DEVICE.match(subcircuit):
            raise MeasureError(f"{name}: subcircuit {subcircuit} is not in the deck")

    def mosfet_line(fields, path, mapping):
        if len(fields) < 6:
            raise MeasureError(f"{path}.{fields[0]}: a MOSFET line needs four nodes and a model")
        devices.append((f"{path}.{fields[0]}", tuple(mapping(node) for node in fields[1:5])))

    walk(found[0], "", lambda node: "0" if node in GROUND else node)
    if not devices:
        raise MeasureError(f"no MOSFET under {instance}")
    return devices


# ngspice raw files

def read_raw(path):
    """(names, data) of a real ngspice raw file, binary or ascii; data has a row per point."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    header = {}
    names = []
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: the header ends before the data")
        line = blob[position:end].decode("latin-1")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            try:
                count = int(header.get("no. variables", "0"))
            except ValueError:
                raise MeasureError(f"{path}: the variable count is not a number") from None
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise MeasureError(f"{path}: the file ends inside the variable list")
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 2:
                    raise MeasureError(f"{path}: a variable line without a name")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if "complex" in header.get("flags", "").lower():
        raise MeasureError(f"{path}: complex data, not an operating point or a transient")
    if len(names) != count or count == 0 or points == 0:
        raise MeasureError(f"{path}: {len(names)} names for {count} variables and {points} points")

    if key == "binary":
        size = count * points * 8
        if len(blob) - position < size:
            raise MeasureError(f"{path}: {len(blob) - position} bytes of data where {size} are needed")
        # Only another plot may follow, as 'set appendwrite' leaves it. Other bytes mean the
        # header's counts are wrong, and the data would be read with the wrong stride.
        rest = blob[position + size:]
        if rest and not rest.startswith(b"Title:"):
            raise MeasureError(f"{path}: {len(rest)} bytes after the {size} of data")
        data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=position)
    else:
        values = blob[position:].decode("latin-1").split()
        try:
            numbers = [float(value) for i, value in enumerate(values) if i % (count + 1)]
        except ValueError:
            raise MeasureError(f"{path}: a value that is not a number") from None
        if len(numbers) != count * points:
            raise MeasureError(f"{path}: {len(numbers)} values for {count} x {points}")
        data = np.array(numbers)
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return names, data


def node_voltages(names, data, nodes):
    """A column of data for each node; ground is zero. A node the file lacks is an error."""
    columns = {name: i for i, name in enumerate(names)}
    voltages = {}
    missing = []
    for node in nodes:
        if node == "0":
            voltages[node] = np.zeros(len(data))
        elif f"v({node})" in columns:
            voltages[node] = data[:, columns[f"v({node})"]]
        elif node in columns:
            voltages[node] = data[:, columns[node]]
        else:
            missing.append(node)
    if missing:
        raise MeasureError(f"no voltage saved for {len(missing)} nodes, such as {missing[0]}")
    return voltages


# the figure

def window_average(t, v, width):
    """Mean of v over [t_i, t_i + width] for every sample t_i that starts a whole window.

    v is taken as linear between samples, so a pulse shorter than the window counts
    by its area.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if width <= 0:
        raise MeasureError("the averaging window must be longer than zero")
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("the time axis must rise through at least two points")
    if t[-1] - t[0] < width:
        raise MeasureError(f"the run spans {t[-1] - t[0]:.3g} s, less than the {width:.3g} s window")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))

    def integral(at):
        k = np.clip(np.searchsorted(t, at, side="right") - 1, 0, len(t) - 2)
        step = t[k + 1] - t[k]
        into = at - t[k]
        slope = (v[k + 1] - v[k]) / step
        return area[k] + v[k] * into + 0.5 * slope * into ** 2

    starts = t[t <= t[-1] - width]
    return (integral(starts + width) - integral(starts)) / width


def terminal_stress(devices, voltages, average=None, time=None):
    """Every device's largest terminal-to-terminal voltage, worst first.

    Each entry is (volts, device, (terminal, terminal), (node, node), (va, vb)) with
    va and vb the two nodes' voltages where the worst average occurs. With average
    (seconds) and time, each difference is first averaged over that window.
    """
    cache = {}
    results = []
    for name, nodes in devices:
        best = None
        for a, b in PAIRS:
            key = (nodes[a], nodes[b])
            if nodes[a] == nodes[b]:
                continue
            if key not in cache:
                difference = voltages[nodes[a]] - voltages[nodes[b]]
                if average is not None:
                    difference = window_average(time, difference, average)
                index = int(np.argmax(np.abs(difference)))
                cache[key] = (abs(float(difference[index])), index)
            value, index = cache[key]
            if best is None or value > best[0]:
                best = (value, name, (TERMINALS[a], TERMINALS[b]), key,
                        (float(voltages[nodes[a]][index]), float(voltages[nodes[b]][index])))
        if best is None:
            best = (0.0, name, (TERMINALS[0], TERMINALS[1]), (nodes[0], nodes[1]),
                    (float(voltages[nodes[0]][0]),) * 2)
        results.append(best)
    results.sort(key=lambda entry: entry[0], reverse=True)
    return results


def window(t, start, end):
    """Indices of the samples from start to end."""
    inside = np.flatnonzero((t >= start) & (t <= end))
    if len(inside) < 2:
        raise MeasureError(f"fewer than two samples from {start:.4g} to {end:.4g} s")
    return inside
