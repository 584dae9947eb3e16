#!/usr/bin/env python3
"""Run the sequencer through the stock OpenROAD flow on sky130hd and print its violations and worst slack."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
CORNERS = ("slow", "fast")


def fail(message):
    print(f"sequencer_flow failed: {message}", file=sys.stderr)
    sys.exit(1)


def find(pattern, text, what):
    match = re.search(pattern, text, re.M)
    if not match:
        fail(f"no {what} found")
    return match[1]


class Timer:
    """Runs each tool under /usr/bin/time and adds up its wall and CPU time."""

    def __init__(self):
        self.wall = self.cpu = 0.0

    def run(self, command, log, **options):
        usage = log.with_suffix(".time")
        with open(log, "w") as output:
            done = subprocess.run(["/usr/bin/time", "-v", "-o", usage, *command],
                                  stdout=output, stderr=subprocess.STDOUT, **options)
        text = usage.read_text()
        for kind in ("User", "System"):
            self.cpu += float(find(rf"{kind} time \(seconds\): ([\d.]+)", text, f"{kind.lower()} time in {usage}"))
        clock = find(r"Elapsed \(wall clock\) time .*: ([\d:.]+)$", text, f"wall time in {usage}")
        self.wall += sum(float(part) * 60 ** power for power, part in enumerate(reversed(clock.split(":"))))
        return done.returncode


def drc_errors(report):
    if not report.is_file():
        fail(f"{report} is missing")
    count = 0
    for line in report.read_text().splitlines():
        line = line.strip()
        if line.startswith("violation type:"):
            count += 1
        elif line and not re.match(r"(srcs:|bbox = |congestion information:)", line):
            fail(f"unparsed line in {report}: {line}")
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="work folder, where SIGNOFF_DIR is not set")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR") or arguments.out
    if not folder:
        fail("set SIGNOFF_DIR or give --out")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    folder = Path(folder).resolve()
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    timer = Timer()

    # flow
    make = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW}/config.mk", f"WORK_HOME={work}"]
    if timer.run(make, folder / "flow.log", cwd=work):
        fail(f"the flow stopped; see {folder / 'flow.log'}")
    settings = subprocess.run(make + ["-s", *(f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS)],
                              cwd=work, capture_output=True, text=True).stdout
    results = work / "results/sky130hd/sequencer/base"
    reports = work / "reports/sky130hd/sequencer/base"
    openroad = ["openroad", "-no_init", "-threads", "1", "-exit"]
    environment = os.environ | {"RESULTS": str(results), "SEQUENCER_SDC": str(FLOW / "constraint.sdc")}

    # violations
    drc = drc_errors(reports / "5_route_drc.rpt")
    log = folder / "routing_checks.log"
    if timer.run(openroad + [FLOW / "routing_checks.tcl"], log, env=environment):
        fail(f"the routing checks stopped; see {log}")
    text = log.read_text()
    antennas = int(find(r"^antenna_nets (\d+)$", text, f"antenna count in {log}"))
    unrouted = int(find(r"^unrouted_nets (\d+)$", text, f"unrouted net count in {log}"))

    # slack, one corner a session
    setup, hold = {}, {}
    for corner in CORNERS:
        library = find(rf"^{corner.upper()}_LIB_FILES: (\S+)$", settings, f"{corner} Liberty in the flow settings")
        log = folder / f"timing_{corner}.log"
        if timer.run(openroad + [FLOW / "corner_timing.tcl"], log, env=environment | {"CORNER_LIB": library}):
            fail(f"timing at the {corner} corner stopped; see {log}")
        text = log.read_text()
        setup[corner] = float(find(r"^worst slack max (-?[\d.]+)$", text, f"setup slack in {log}"))
        hold[corner] = float(find(r"^worst slack min (-?[\d.]+)$", text, f"hold slack in {log}"))
        print(f"{corner} corner: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns")

    print(f"DRC errors {drc}, antenna violations {antennas}, unrouted nets {unrouted}")
    print(f"violations = {drc + antennas + unrouted}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"flow_wall_s = {timer.wall:.0f}")
    print(f"flow_cpu_s = {timer.cpu:.0f}")


if __name__ == "__main__":
    main()
