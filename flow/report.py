"""Figures of the flow bench, read from the stock flow's reports and logs."""

import argparse
import re
import sys
from pathlib import Path

RULE = re.compile(r"^={20,}\s*$")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def section(text, title, stage="finish"):
    """Lines under the heading 'STAGE TITLE' up to the next rule of equals signs."""
    lines = text.splitlines()
    heading = f"{stage} {title}"
    for index, line in enumerate(lines):
        if line.strip() == heading:
            body = []
            for following in lines[index + 1:]:
                if RULE.match(following):
                    break
                if not set(following.strip()) <= {"-"}:
                    body.append(following)
            return body
    raise ReportError(f"no section '{heading}'")


def worst_setup_slack(text):
    body = [line for line in section(text, "report_worst_slack") if line.strip()]
    if len(body) != 1:
        raise ReportError(f"expected one line under report_worst_slack, found {len(body)}")
    match = re.fullmatch(r"\s*worst slack max " + NUMBER + r"\s*", body[0])
    if not match:
        raise ReportError(f"unparsed line under report_worst_slack: {body[0].strip()!r}")
    return float(match.group(1))


# The min-delay section holds one path for each group (clk, asynchronous) at whichever of the
# slow and fast corners is worse, so the worst hold slack is the least of its slack lines.
def worst_hold_slack(text):
    slacks = []
    for line in section(text, "report_checks -path_delay min"):
        if "slack" not in line:
            continue
        match = re.fullmatch(r"\s*" + NUMBER + r"\s+slack \((MET|VIOLATED)\)\s*", line)
        if not match:
            raise ReportError(f"unparsed slack line under report_checks -path_delay min: {line.strip()!r}")
        slacks.append(float(match.group(1)))
    if not slacks:
        raise ReportError("no path under report_checks -path_delay min")
    return min(slacks)


def route_violations(log_text, drc_text=None):
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", log_text, re.M)
    if not counts:
        raise ReportError("the detailed-routing log gives no violation count")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise ReportError(f"unparsed violation count {counts[-1]!r}")
    count = int(counts[-1])

    # The DRC report lists each violation left after the last iteration.
    if drc_text is not None:
        listed = len(re.findall(r"^\s*violation type:", drc_text, re.M))
        if listed != count:
            raise ReportError(f"the routing log counts {count} violations, its DRC report lists {listed}")
    return count


def design_area(log_text):
    match = re.search(r"^Design area " + NUMBER + r" um\^2 " + NUMBER + r"% utilization\.\s*$", log_text, re.M)
    if match is None:
        raise ReportError("the final report log gives no design area")
    return float(match.group(1)), float(match.group(2))


def figures(work, platform, design, variant="base"):
    reports = Path(work) / "reports" / platform / design / variant
    logs = Path(work) / "logs" / platform / design / variant
    finish = read(reports / "6_finish.rpt")
    area, utilization = design_area(read(logs / "6_report.log"))
    return {
        "setup_slack_ns": worst_setup_slack(finish),
        "hold_slack_ns": worst_hold_slack(finish),
        "route_violations": route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt")),
        "area_um2": area,
        "utilization_pct": utilization,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="WORK_HOME of the flow run")
    parser.add_argument("--platform", default="sky130hd")
    parser.add_argument("--design", default="tia_wake_seq")
    parser.add_argument("--variant", default="base")
    args = parser.parse_args(argv)
    try:
        values = figures(args.work, args.platform, args.design, args.variant)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
