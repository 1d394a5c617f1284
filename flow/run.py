"""Stock flow run of the self-test logic.

Runs OpenROAD-flow-scripts on rtl/selftest.sv with flow/config.mk, then
prints the routing violations and the worst setup and hold slack of the
slow and fast corners from the flow's own reports. Extra arguments go to
make, such as NUM_CORES=1. A figure that can't be read is not printed, and
the run then exits non-zero.
"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "sky130hd/selftest/base"
NUMBER = r"(-?\d+(?:\.\d+)?)"
SLACK = re.compile(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)", re.MULTILINE)


def work_folder():
    # Use the bench's own folder under signoff, else build/
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    return ROOT / "build" / "flow" / "orfs"


def run_flow(work, arguments):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("flow: FLOW_HOME names no OpenROAD-flow-scripts folder", flush=True)
        return False
    command = ["make", "-C", flow_home,
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", *arguments]
    log_path = work / "flow.log"
    print(f"flow: {' '.join(command)}", flush=True)
    print(f"flow: log in {log_path}", flush=True)
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            # Echo each stage as it starts
            stage = re.match(r"Running (\S+), stage (\S+)", line)
            if stage:
                elapsed = time.monotonic() - start
                print(f"flow: {elapsed:6.0f} s  {stage.group(2)}", flush=True)
        status = process.wait()
    print(f"flow: make ended with status {status} after "
          f"{time.monotonic() - start:.0f} s", flush=True)
    if status != 0:
        # Show the failure without the whole log
        lines = log_path.read_text().splitlines()
        print("\n".join(f"flow| {line}" for line in lines[-30:]), flush=True)
    return status == 0


def last_count(text, pattern, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise ValueError(f"no line gives {what}")
    return int(counts[-1])


def section(text, title, what):
    # Cut one titled section out of a report_metrics report
    match = re.search(rf"^{re.escape(title)}\n-+\n(.*?)(?=^=+$|\Z)", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"no section '{title}' for {what}")
    return match.group(1)


def violations(work):
    log = (work / "logs" / DESIGN / "5_2_route.log").read_text()
    drc = (work / "reports" / DESIGN / "5_route_drc.rpt").read_text()
    routed = last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                        "the detailed router's violations")
    listed = len(re.findall(r"^violation type:", drc, re.MULTILINE))
    if listed != routed:
        raise ValueError(f"the router counts {routed} violations "
                         f"and its DRC report lists {listed}")
    antenna = last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations",
                         "the antenna check's net violations")
    return routed + antenna


def setup_slack(work):
    report = (work / "reports" / DESIGN / "6_finish.rpt").read_text()
    text = section(report, "finish report_worst_slack", "setup slack")
    match = re.search(rf"^worst slack max {NUMBER}$", text, re.MULTILINE)
    if not match:
        raise ValueError("no worst slack line")
    return float(match.group(1))


def hold_slack(work):
    report = (work / "reports" / DESIGN / "6_finish.rpt").read_text()
    text = section(report, "finish report_checks -path_delay min", "hold slack")
    slacks = SLACK.findall(text)
    if not slacks:
        raise ValueError("no hold path")
    for slack in slacks:
        if not re.fullmatch(NUMBER, slack):
            raise ValueError(f"hold slack '{slack}' is no number")
    return min(float(slack) for slack in slacks)


def main():
    work = work_folder()
    # Start clean, so no report of an earlier run is read
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    passed = run_flow(work, sys.argv[1:])

    figures = [("violations", violations, "{:d}"),
               ("setup_slack_ns", setup_slack, "{:.3f}"),
               ("hold_slack_ns", hold_slack, "{:.3f}")]
    for name, read, form in figures:
        try:
            value = read(work)
        except (OSError, ValueError) as error:
            print(f"flow: {name} not read ({error})", flush=True)
            passed = False
            continue
        print(f"{name} = {form.format(value)}", flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
