#!/usr/bin/env python3
"""Compare the leaf netlists of a git commit with those of the working tree, device by device."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["tia_bias", "tia_ota", "tia_fb", "tia_vcm", "tia_ctrl"]
PARAMETER = re.compile(r"(\w+)=('[^']*'|\"[^\"]*\"|\S+)")


def netlist(tree, out, leaves):
    out.mkdir(parents=True, exist_ok=True)
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    for leaf in leaves:
        target = out / f"{leaf}.spice"
        target.unlink(missing_ok=True)
        command = ["xschem", "-q", "-x", "--rcfile", str(tree / "xschem/xschemrc"), "-n", "-s",
                   "--tcl", "set top_is_subckt 1; set undo_type memory",
                   "-o", str(out), "-N", f"{leaf}.spice", str(tree / f"xschem/{leaf}.sch")]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or not target.is_file() or target.stat().st_size == 0:
            sys.exit(f"xschem could not netlist {tree / 'xschem' / leaf}.sch "
                     f"(exit {result.returncode}): {result.stderr.strip()}")


def read_subckt(path):
    """Ports and devices of the one subcircuit in a leaf netlist."""
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    ports, devices = None, {}
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            ports = line.split()[1:]
            continue
        if lower.startswith("."):
            continue
        parameters = dict(PARAMETER.findall(line))
        positional = PARAMETER.sub("", line).split()
        name = positional[0]
        if name[0].upper() == "X":
            nodes, model = positional[1:-1], positional[-1]
        else:
            nodes, model = positional[1:3], " ".join(positional[3:])
        if name in devices:
            sys.exit(f"{path}: instance {name} appears twice")
        devices[name] = (model, tuple(nodes), tuple(sorted(parameters.items())))
    if ports is None:
        sys.exit(f"{path}: no .subckt line")
    return ports, devices


def describe(device):
    model, nodes, parameters = device
    sizes = " ".join(f"{k}={v}" for k, v in parameters if k in ("W", "L", "nf", "MF", "mult", "m"))
    return f"{model.replace('sky130_fd_pr__', '')} ({' '.join(nodes)}) {sizes}".strip()


def compare(leaf, old_path, new_path, verbose):
    old_ports, old = read_subckt(old_path)
    new_ports, new = read_subckt(new_path)
    problems = []
    if old_ports != new_ports:
        problems.append(f"ports differ: {' '.join(old_ports)} against {' '.join(new_ports)}")
    for name in sorted(set(old) | set(new)):
        if name not in new:
            problems.append(f"{name} missing from the working tree")
        elif name not in old:
            problems.append(f"{name} not in the reference")
        elif old[name] != new[name]:
            problems.append(f"{name}: {describe(old[name])} became {describe(new[name])}")
            if old[name][2] != new[name][2]:
                changed = set(old[name][2]) ^ set(new[name][2])
                problems.append(f"{name}: parameters differ in {sorted(changed)}")
        elif verbose:
            print(f"  {name:16s} same  {describe(old[name])}")
    old_nets = {net for device in old.values() for net in device[1]}
    new_nets = {net for device in new.values() for net in device[1]}
    if old_nets != new_nets:
        problems.append(f"net names differ: {sorted(old_nets ^ new_nets)}")
    return len(old), len(new), len(old_nets), problems


def run_netgen(leaf, old_path, new_path, out):
    setup = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    report = out / f"{leaf}.netgen.out"
    command = ["netgen", "-batch", "lvs", f"{old_path} {leaf}", f"{new_path} {leaf}",
               str(setup), str(report)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=out)
    text = result.stdout + (report.read_text() if report.is_file() else "")
    if "Circuits match uniquely" in text:
        return "match uniquely"
    if "Netlists match" in text or "Circuits match" in text:
        return "match"
    return f"NO MATCH (exit {result.returncode}, see {report})"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ref", required=True, help="commit to compare against")
    parser.add_argument("--leaves", nargs="+", default=LEAVES)
    parser.add_argument("--netgen", action="store_true", help="also run netgen LVS on each pair")
    parser.add_argument("--verbose", action="store_true", help="list every device")
    args = parser.parse_args()

    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", args.ref + "^{commit}"],
                            capture_output=True, text=True)
    if commit.returncode != 0:
        sys.exit(f"unknown commit {args.ref}")
    commit = commit.stdout.strip()
    work = ROOT / "build/compare"
    tree = work / f"tree-{commit}"

    # reference tree and both sets of netlists
    shutil.rmtree(tree, ignore_errors=True)
    tree.mkdir(parents=True)
    archive = subprocess.run(["git", "-C", str(ROOT), "archive", commit, "xschem"], capture_output=True)
    if archive.returncode != 0:
        sys.exit(f"git archive {commit} failed: {archive.stderr.decode().strip()}")
    subprocess.run(["tar", "-x", "-C", str(tree)], input=archive.stdout, check=True)
    netlist(tree, work / f"ref-{commit}", args.leaves)
    netlist(ROOT, work / "working", args.leaves)

    print(f"{'leaf':10s} {'devices':>9s} {'nets':>5s}  result")
    failed = 0
    for leaf in args.leaves:
        old_path = work / f"ref-{commit}" / f"{leaf}.spice"
        new_path = work / "working" / f"{leaf}.spice"
        if args.verbose:
            print(f"{leaf}:")
        old_count, new_count, nets, problems = compare(leaf, old_path, new_path, args.verbose)
        verdict = "same circuit" if not problems else f"{len(problems)} differences"
        if args.netgen:
            verdict += ", netgen: " + run_netgen(leaf, old_path, new_path, work)
            failed += "NO MATCH" in verdict
        print(f"{leaf:10s} {old_count:4d}/{new_count:<4d} {nets:5d}  {verdict}")
        for problem in problems:
            print(f"    {problem}")
        failed += bool(problems)
    print(f"reference {commit}, working tree {ROOT}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
