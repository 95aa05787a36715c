#!/usr/bin/env python3
# =============================================================================
# latch_array.py    kit latch array reference, supply power on hold
# =============================================================================
"""Supply power of 256 kit latches (sky130_fd_sc_hd__dlxtp_1) holding the
macro's checkerboard with every gate low, the reference for Escram's standby.

    latch_array.py                             command bench, run by signoff
    latch_array.py --deck FILE --header FILE   write the deck only

As a command bench it writes latch_array.sp into $SIGNOFF_DIR with the
corner's $SIGNOFF_HEADER and the kit's cell netlist, runs ngspice there and
prints "name = number" lines. It exits 1 when ngspice fails, a figure is
missing or garbled, the supply has not settled, or a latch holds the wrong bit.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from write_netlists import COLUMNS, ROWS  # noqa: E402

CELL       = "sky130_fd_sc_hd__dlxtp_1"
KIT_SPICE  = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BITS       = ROWS * COLUMNS
DECK       = "latch_array.sp"
SPICEINIT  = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=12\n"
BANNER     = "* " + "=" * 77

# Write, ns
EDGE_NS      = 0.1
GATE_RISE_NS = 10.0
GATE_FALL_NS = 20.0
PARK_NS      = 30.0

# Hold and windows, ns
# The supply settles within 0.3 ms at tt 27 C, when the inner nodes of the
# off stacks have charged on leakage alone. The figure is taken from 1 ms on.
HOLD_NS      = 10e6
WINDOW_NS    = (1e6, 10e6)
EARLY_NS     = (1e6, 2e6)
LATE_NS      = (9e6, 10e6)
SETTLE_LIMIT = 0.01              # first and last millisecond of the window agree this well

# ngspice limits its step to the print step unless given a largest step. The
# PWL corners still force short steps at every edge.
TRAN_STEP_NS = 1.0
MAX_STEP_NS  = 100e3

FIGURES = ("leakage_nw", "leakage_early_nw", "leakage_late_nw", "errors", "bits_checked")
FAILED  = re.compile(r"(?m)^\s*(Error|error:)|Timestep too small|doAnalyses: |simulation\(s\) aborted")


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def bit(index):
    """The macro's checkerboard, bits counted row by row."""
    row, column = divmod(index, COLUMNS)
    return (row + column) % 2


def seconds(ns):
    # ngspice reads 1e+06n as 1e+06, so times are written in seconds
    return f"{ns * 1e-9:g}"


def pwl(points):
    return "pwl(" + " ".join(f"{seconds(time)} {level}" for time, level in points) + ")"


def section(title):
    return [BANNER, f"* {title}", BANNER]


def stimulus():
    high = "{vdd}"
    gate = [(0, 0), (GATE_RISE_NS, 0), (GATE_RISE_NS + EDGE_NS, high),
            (GATE_FALL_NS, high), (GATE_FALL_NS + EDGE_NS, 0)]
    odd = [(0, high), (PARK_NS, high), (PARK_NS + EDGE_NS, 0)]
    return ["vvdd    vdd    0 {vdd}",
            f"vgate   gate   0 {pwl(gate)}",
            "* d_even writes the 0s and d_odd the 1s. Both then park low, as a write",
            "* bus shared by the words rests between writes, so that every input sits",
            "* at ground and the array's whole power is drawn through vvdd.",
            "vd_even d_even 0 0",
            f"vd_odd  d_odd  0 {pwl(odd)}"]


def latches():
    return [f"x{index} d_{'odd' if bit(index) else 'even'} gate 0 0 vdd vdd q{index} {CELL}"
            for index in range(BITS)]


def control(bits=BITS, columns=COLUMNS):
    """The analysis: supply power over the window, then every q against half the supply."""
    def average(name, window):
        return f"meas tran {name} avg i(vvdd) from={seconds(window[0])} to={seconds(window[1])}"

    return [".control",
            "save i(vvdd) " + " ".join(f"v(q{index})" for index in range(bits)),
            f"tran {seconds(TRAN_STEP_NS)} {seconds(HOLD_NS)} 0 {seconds(MAX_STEP_NS)}",
            "rusage time",
            "",
            "* supply power, and its first and last millisecond",
            average("supply", WINDOW_NS),
            average("supply_early", EARLY_NS),
            average("supply_late", LATE_NS),
            "let leakage_nw = -1e9 * vddc * supply",
            "let leakage_early_nw = -1e9 * vddc * supply_early",
            "let leakage_late_nw = -1e9 * vddc * supply_late",
            "",
            "* stored pattern at the end of the hold",
            "let half = vddc / 2",
            "let last = length(time) - 1",
            "let errors = 0",
            "let checked = 0",
            "let index = 0",
            f"while index < {bits}",
            f"  let row = floor(index / {columns})",
            f"  let site = row + index - {columns} * row",
            "  let expected = site - 2 * floor(site / 2)",
            "  let high = v(q$&index)[$&last] gt half",
            "  if high ne expected",
            "    let errors = errors + 1",
            "  end",
            "  let checked = checked + 1",
            "  let index = index + 1",
            "end",
            "",
            "* A window past the end of the run measures 0 and reports no error.",
            "let stop = time[$&last]",
            f"if stop < {seconds(WINDOW_NS[1])}",
            "  echo \"latch_array: the run stopped at $&stop s, before the window ends\"",
            "else",
            "  echo \"leakage_nw = $&leakage_nw\"",
            "  echo \"leakage_early_nw = $&leakage_early_nw\"",
            "  echo \"leakage_late_nw = $&leakage_late_nw\"",
            "  echo \"errors = $&errors\"",
            "  echo \"bits_checked = $&checked\"",
            "end",
            ".endc"]


def deck(header_path, kit_path):
    lines = [f"Kit latch array: {BITS} {CELL} hold a checkerboard with every gate low",
             "* Generated by scripts/latch_array.py for one run; not a committed deck.",
             "",
             f".include {header_path}",
             f".include {kit_path}",
             "",
             "* Gear integration: trapezoidal rang at 22 uA on the supply once the steps",
             "* grew, against 1 nA of leakage. A cell's branch currents are a few pA.",
             ".option method=gear abstol=1e-16",
             ".csparam vddc = {vdd}",
             "",
             *section("Supply and inputs"),
             *stimulus(),
             "",
             *section("Latches"),
             *latches(),
             "",
             *section("Analysis"),
             *control(),
             "",
             ".end"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def figures(log):
    """The figures echoed in an ngspice log; a missing, repeated or garbled one raises."""
    if FAILED.search(log):
        raise BenchError("ngspice reported an error")
    values = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S*)\s*$", log)
        if len(found) != 1:
            raise BenchError(f"{name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"{name} = {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} = {found[0]} is not finite")
        values[name] = value
    return values


def drift(values):
    """Change of the supply power from the first to the last millisecond, as a share."""
    late = values["leakage_late_nw"]
    return abs(late - values["leakage_early_nw"]) / late if late > 0 else math.inf


def problems(values, bits=BITS):
    """What makes a run's figures unfit, each in a sentence; none for a good run."""
    found = []
    if values["bits_checked"] != bits:
        found.append(f"{values['bits_checked']:g} bits checked, not {bits}")
    if values["errors"] != 0:
        found.append(f"{values['errors']:g} latches hold the wrong bit")
    if min(values[name] for name in ("leakage_nw", "leakage_early_nw", "leakage_late_nw")) <= 0:
        found.append("the supply delivered no power")
    elif drift(values) > SETTLE_LIMIT:
        found.append(f"the supply moved {100 * drift(values):.2f}% over the window, more than "
                     f"{100 * SETTLE_LIMIT:g}%")
    return found


def report(values, cpu_s, bits=BITS):
    lines = [f"leakage_nw = {values['leakage_nw']:.5g}",
             f"leakage_pw_per_bit = {1e3 * values['leakage_nw'] / bits:.5g}"]
    if math.isfinite(drift(values)):
        lines.append(f"settle_pct = {100 * drift(values):.3g}")
    return lines + [f"errors = {values['errors']:g}",
                    f"bits_checked = {values['bits_checked']:g}",
                    f"cpu_s = {cpu_s:.1f}"]


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def kit_spice():
    path = Path(environment("PDK_ROOT")) / KIT_SPICE
    if not path.exists():
        raise BenchError(f"{path} does not exist")
    return path


def run(workdir, header_path):
    """Write the deck into workdir, run it, and return its log and the CPU seconds."""
    workdir = Path(workdir)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    (workdir / DECK).write_text(deck(Path(header_path).resolve(), kit_spice()))
    before = child_cpu()
    done = subprocess.run(["ngspice", "-b", DECK], cwd=workdir, capture_output=True, text=True)
    cpu_s = child_cpu() - before
    log = done.stdout + done.stderr
    (workdir / "latch_array.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited {done.returncode}: see {workdir / 'latch_array.log'}")
    return log, cpu_s


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--deck", type=Path, help="write the deck here and run nothing")
    parser.add_argument("--header", type=Path, help="the corner's header, for --deck")
    args = parser.parse_args(argv)

    try:
        if args.deck:
            if not args.header:
                raise BenchError("--deck needs --header")
            args.deck.write_text(deck(args.header.resolve(), kit_spice()))
            return 0

        log, cpu_s = run(environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"))
        values = figures(log)
    except BenchError as error:
        print(f"latch_array: {error}", file=sys.stderr)
        return 1

    print("\n".join(report(values, cpu_s)))
    found = problems(values)
    for problem in found:
        print(f"latch_array: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
