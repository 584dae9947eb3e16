#!/usr/bin/env python3
"""Run the sequencer's self-checking testbench in Icarus and print its failures and unknown outputs."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "benches" / "sequencer_tb.sv"]
FIGURES = ("failures", "unknown_outputs")
TIMEOUT_S = 200
SHOWN_FAILURES = 20


def parse_figures(log):
    """Both figures of a testbench log. Raises ValueError when one is missing, repeated or not a count."""
    figures = {}
    for name in FIGURES:
        lines = [line.strip() for line in log.splitlines() if line.split("=")[0].strip() == name]
        if len(lines) != 1:
            raise ValueError(f"expected one line of {name}, found {len(lines)}")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0])
        if match is None:
            raise ValueError(f"unreadable line: {lines[0]!r}")
        figures[name] = int(match.group(1))
    return figures


def run(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        sys.exit(f"sequencer_bench: {command[0]} ran over {TIMEOUT_S} s")
    output = result.stdout + result.stderr
    (folder / log_name).write_text(output)
    if result.returncode != 0:
        sys.exit(f"sequencer_bench: {command[0]} exited with {result.returncode}\n{output[-2000:]}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder, when SIGNOFF_DIR is not set")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR") or arguments.out
    if not folder:
        sys.exit("sequencer_bench: set SIGNOFF_DIR or give --out")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"sequencer_bench: {tool} is not on PATH")

    compiled = folder / "sequencer_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(compiled), *map(str, SOURCES)], folder, "iverilog.log")
    log = run(["vvp", "-n", str(compiled)], folder, "sequencer_tb.log")
    try:
        figures = parse_figures(log)
    except ValueError as error:
        sys.exit(f"sequencer_bench: {error} in {folder / 'sequencer_tb.log'}")

    # failed checks go to stderr, so that no line of theirs can read as a figure
    failed = [line for line in log.splitlines() if line.startswith("FAIL")]
    for line in failed[:SHOWN_FAILURES]:
        print(line, file=sys.stderr)
    if len(failed) > SHOWN_FAILURES:
        print(f"{len(failed) - SHOWN_FAILURES} more failed checks in {folder / 'sequencer_tb.log'}", file=sys.stderr)

    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
