#!/usr/bin/env python3
# =============================================================================
# ctrl_bench.py    refresh controller reset test in Icarus
# =============================================================================
"""Compile and run the controller's reset test, and print its figures.

    ctrl_bench.py [--work DIR]

The work folder is $SIGNOFF_DIR under signoff, else build/ctrl. Prints
reset_unknowns and reset_order_failures; exits 1 when the test cannot be
built or run, times out, or leaves a figure unprinted.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "escram_ctrl.sv", ROOT / "tb" / "escram_ctrl_reset_tb.sv"]
FIGURES = ("reset_unknowns", "reset_order_failures")
TIMEOUT_S = 300


class BenchError(RuntimeError):
    pass


def parse_reset_log(text):
    """The reset test's figures, and the count of its FAIL lines, from its output."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.M)
        if len(found) != 1:
            raise BenchError(f"the reset test printed {name} {len(found)} times, not once")
        if not found[0].isdigit():
            raise BenchError(f"{name} = {found[0]} is not a count")
        figures[name] = int(found[0])
    failed_lines = len(re.findall(r"^FAIL\b", text, flags=re.M))
    if failed_lines and not figures["reset_order_failures"]:
        raise BenchError(f"the reset test printed {failed_lines} FAIL lines but no order failure")
    return figures


def run_reset_test(work):
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset_tb.vvp"
    for source in SOURCES:
        if not source.exists():
            raise BenchError(f"{source} does not exist")
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True, timeout=TIMEOUT_S)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work, timeout=TIMEOUT_S)
    (work / "reset_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the reset test exited {run.returncode}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return parse_reset_log(run.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.strip().split("\n\n")[0])
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl")))
    args = parser.parse_args(argv)
    try:
        figures = run_reset_test(args.work)
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"ctrl_bench: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
