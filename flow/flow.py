# ------------------------------------------------------------------------------
# flow.py    sequencer through the stock OpenROAD flow
# ------------------------------------------------------------------------------
"""Runs gw_seq through OpenROAD-flow-scripts on ihp-sg13g2 and prints the
routing violations and the worst setup and hold slack from its final reports.

Run from anywhere: python3 flow/flow.py
"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "gw_seq" / "base"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


# ==============================================================================
# Stock flow
# ==============================================================================


def run_flow():
    """Runs the flow up to its final report in build/flow."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts")

    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    # The flow runs in its own work folder, so that nothing it writes lands in
    # FLOW_HOME, and on one thread, so that its cost is its wall time.
    command = [
        "make", f"--file={flow_home}/Makefile", "--no-print-directory",
        f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"GW_ROOT={ROOT}",
        f"WORK_HOME={WORK}", "NUM_CORES=1", "finish",
    ]
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    log = WORK / "flow.log"
    with log.open("w") as output:
        status = subprocess.run(command, cwd=WORK, env=environment,
                                stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        lines = log.read_text(errors="replace").splitlines()
        print("\n".join(lines[-40:]), file=sys.stderr)
        raise FlowError(f"the stock flow stopped with status {status}, see {log}")


# ==============================================================================
# Final reports
# ==============================================================================


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def section(report, title):
    """Body of one section of a report_metrics report."""
    pattern = rf"^finish {re.escape(title)}\n-+\n(.*?)(?=^=====|\Z)"
    match = re.search(pattern, report, re.S | re.M)
    if not match:
        raise FlowError(f"the final report has no section '{title}'")
    return match.group(1)


def route_violations(logs, reports):
    """Violations left by the detailed router, from its last pass and its report."""
    counts = re.findall(r"Number of violations = (\d+)", read(logs / "5_2_route.log"))
    if not counts:
        raise FlowError("the detailed-route log gives no violation count")
    from_log = int(counts[-1])
    from_report = len(re.findall(r"^\s*violation type:", read(reports / "5_route_drc.rpt"), re.M))
    if from_log != from_report:
        raise FlowError(f"the route log gives {from_log} violations and its report lists {from_report}")
    return from_log


def setup_slack(report):
    match = re.search(r"^worst slack max (\S+)$", section(report, "report_worst_slack"), re.M)
    if not match:
        raise FlowError("the final report gives no worst setup slack")
    return float(match.group(1))


def hold_slack(report):
    """Least slack of the worst min path of every path group."""
    text = section(report, "report_checks -path_delay min")
    slacks = re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", text, re.M)
    if not slacks:
        raise FlowError("the final report gives no hold slack")
    return min(float(slack) for slack in slacks)


def check_corners(logs):
    """Both Liberty sets must have been read for the final timing."""
    log = read(logs / "6_report.log")
    for corner in CORNERS:
        if not re.search(rf"read_liberty -corner {corner} \S+", log):
            raise FlowError(f"the final report was timed without the {corner} corner")


def main():
    start = time.monotonic()
    try:
        run_flow()
        logs = WORK / "logs" / STAGE
        reports = WORK / "reports" / STAGE
        final = read(reports / "6_finish.rpt")
        check_corners(logs)
        figures = {
            "route_violations": route_violations(logs, reports),
            "setup_slack_ns": setup_slack(final),
            "hold_slack_ns": hold_slack(final),
        }
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"flow wall time {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
