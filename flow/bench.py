#!/usr/bin/env python3
"""Flow bench: the controller through the stock OpenROAD flow, judged on the flow's own final reports."""

import math
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
DESIGN = Path("sky130hd") / "fukal_ctrl" / "base"
CORNERS = ("slow", "fast")

# The flow's summary report rounds to two decimals, the corner report to four.
AGREEMENT_NS = 0.006


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def last_count(message, pattern, text, what):
    """The number in the last line of one log message, which must read as expected."""
    lines = [line.strip() for line in text.splitlines() if line.startswith(message)]
    if not lines:
        raise FlowError(f"no {what} in the log")
    match = re.fullmatch(re.escape(message) + pattern, lines[-1])
    if not match:
        raise FlowError(f"{what} not understood: {lines[-1]!r}")
    return int(match[1])


def route_violations(route_log, drc_report):
    """Detailed-route DRC violations after the router's last pass."""
    logged = last_count("[INFO DRT-0199]", r"\s+Number of violations = (\d+)\.",
                        route_log, "detailed-route violation count")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed == 0 and drc_report.strip():
        raise FlowError("the DRC report is not understood")
    if listed != logged:
        raise FlowError(f"the DRC report lists {listed} violations and the log counts {logged}")
    return logged


def antenna_violations(route_log):
    """Antenna violations of the routed design, from the last check_antennas."""
    nets = last_count("[INFO ANT-0002]", r" Found (\d+) net violations\.", route_log,
                      "antenna net count")
    pins = last_count("[INFO ANT-0001]", r" Found (\d+) pin violations\.", route_log,
                      "antenna pin count")
    if (nets == 0) != (pins == 0):
        raise FlowError(f"antenna check counts {nets} nets and {pins} pins")
    return nets


def corner_slacks(text):
    """{corner: (setup, hold)} in ns from the flow's corner report."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"corner (\w+) setup (\S+) hold (\S+)", line.strip())
        if not match:
            raise FlowError(f"corner report line not understood: {line!r}")
        corner = match[1]
        try:
            setup, hold = float(match[2]), float(match[3])
        except ValueError:
            raise FlowError(f"corner report line not understood: {line!r}") from None
        if not all(math.isfinite(value) and abs(value) < 1e3 for value in (setup, hold)):
            raise FlowError(f"corner {corner} has no constrained path: {line!r}")
        if corner in slacks:
            raise FlowError(f"corner {corner} reported twice")
        slacks[corner] = (setup, hold)
    if set(slacks) != set(CORNERS):
        raise FlowError(f"corner report holds {sorted(slacks)}, not {sorted(CORNERS)}")
    return slacks


def section(report, title):
    """Body of one section of an ORFS metrics report."""
    parts = re.split(r"^=+\n", report, flags=re.MULTILINE)
    for part in parts:
        lines = part.split("\n", 2)
        if len(lines) == 3 and lines[0].strip() == title and set(lines[1].strip()) == {"-"}:
            return lines[2]
    raise FlowError(f"no section '{title}' in the final report")


def final_summary(report):
    """Worst setup slack and worst hold slack over every corner, as the final report gives them."""
    body = section(report, "finish report_worst_slack")
    match = re.search(r"^worst slack max (-?\d+\.\d+)\s*$", body, re.MULTILINE)
    if not match:
        raise FlowError("final report has no worst setup slack")
    setup = float(match[1])
    holds = []
    for line in section(report, "finish report_checks -path_delay min").splitlines():
        if "slack (" not in line:
            continue
        hold = re.fullmatch(r"\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*", line)
        if not hold:
            raise FlowError(f"final report slack not understood: {line!r}")
        holds.append(float(hold[1]))
    if not holds:
        raise FlowError("final report has no hold path")
    return setup, min(holds)


def judge(reports, logs):
    """(violations, setup slack, hold slack) from the report and log folders."""
    route_log = read(Path(logs) / "5_2_route.log")
    violations = route_violations(route_log, read(Path(reports) / "5_route_drc.rpt"))
    # the antenna report is written even when it is empty
    read(Path(reports) / "drt_antennas.log")
    violations += antenna_violations(route_log)

    slacks = corner_slacks(read(Path(reports) / "6_corner_slack.rpt"))
    setup = min(setup for setup, _ in slacks.values())
    hold = min(hold for _, hold in slacks.values())

    summary_setup, summary_hold = final_summary(read(Path(reports) / "6_finish.rpt"))
    if abs(summary_setup - setup) > AGREEMENT_NS or abs(summary_hold - hold) > AGREEMENT_NS:
        raise FlowError(f"corner report ({setup:.4f}, {hold:.4f} ns) disagrees with the final "
                        f"report ({summary_setup:.2f}, {summary_hold:.2f} ns)")
    return violations, setup, hold


def main():
    began = time.time()
    run = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "flow.log").write_text(run.stdout)
    print(f"# flow took {time.time() - began:.0f} s, log in build/flow/flow.log", file=sys.stderr)
    if run.returncode != 0:
        print("\n".join(run.stdout.splitlines()[-30:]), file=sys.stderr)
        print(f"flow failed with exit status {run.returncode}", file=sys.stderr)
        return 1

    results = WORK / "results" / DESIGN
    try:
        for name in ("6_final.odb", "6_final.gds"):
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {name}")
        violations, setup, hold = judge(WORK / "reports" / DESIGN, WORK / "logs" / DESIGN)
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
