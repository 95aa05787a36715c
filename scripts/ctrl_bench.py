#!/usr/bin/env python3
# =============================================================================
# ctrl_bench.py    controller and self-refresh bench, reset test
# =============================================================================
"""Run the logic's testbench around the model, and the controller's reset test.

    ctrl_bench.py [--work DIR] [--reset-only]

The work folder is $SIGNOFF_DIR under signoff, else build/ctrl. The model's
parameters come from this run's own characterisation of the extracted column
at the leakiest corner (sf), whose header is made from the one that signoff
gives, with the corner's values from the locked limits. The leak is scaled so
that a 1 held with wbl parked high reaches the lowest readable level in 8 ms.
The monitor bench runs once at the same corner; its period over the worst
cell's retention, times the scaled hold, is the monitor's period in the
testbench. The testbench runs twice, with the refresh oscillator at each end
of its half-period range. Prints failures (summed over both runs), the rows lost
without refresh and the self-refresh bursts (the fewer of the two runs), each
run's own failures and bursts, reset_unknowns, reset_order_failures, the
monitor's period as simulated and as scaled, and the CPU seconds of the
children; exits 1 when a test cannot be built or run, times out, or leaves a
figure unprinted.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import monitor_figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "escram_ctrl.sv", ROOT / "tb" / "escram_ctrl_reset_tb.sv"]
BENCH_SOURCES = [ROOT / "rtl" / "escram_ctrl.sv", ROOT / "rtl" / "escram_selfrefresh.sv", ROOT / "rtl" / "escram_logic.sv",
                 ROOT / "model" / "escram_model.sv", ROOT / "tb" / "escram_osc_model.sv",
                 ROOT / "tb" / "escram_monitor_model.sv", ROOT / "tb" / "escram_ctrl_tb.sv"]
LIMITS = ROOT / "signoff" / "escram.limits.toml"
FIGURES = ("reset_unknowns", "reset_order_failures")
LEAKIEST = "sf"
HOLD_S = 8e-3
TIMEOUT_S = 900                  # a testbench run takes about 130 s alone, longer on a loaded machine

# Oscillator half periods: the shortest that a read allows and the longest
# that the late-sae margin covers.
OSC_HALF_NS = (6.0, 25.0)

MONITOR_DECK = ROOT / "benches" / "monitor.sp"
MONITOR_INCLUDE = ".include ../cells/escram_retention_monitor.spice"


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


# -----------------------------------------------------------------------------
# Corner header
# -----------------------------------------------------------------------------
def corner_values(name, limits=LIMITS):
    """process, vdd, temp and vwr of a locked corner."""
    corners = [corner for corner in tomllib.loads(Path(limits).read_text()).get("corner", []) if corner.get("name") == name]
    if len(corners) != 1:
        raise BenchError(f"{limits} holds {len(corners)} corners named {name}, not one")
    corner = corners[0]
    try:
        return corner["process"], float(corner["vdd"]), float(corner["temp"]), float(corner["params"]["vwr"])
    except (KeyError, TypeError, ValueError):
        raise BenchError(f"corner {name} lacks process, vdd, temp or vwr") from None


def corner_header(text, process, vdd, temp, vwr):
    """The typical corner's header moved to another process, supply and temperature.

    Every line that names the typical process or sets temp, vdd and vwr must be
    found exactly once, so that a header of another shape fails.
    """
    rules = [(r"^\* tt$", f"* {process}"),
             (r"parameters_fet_tt\.spice$", f"parameters_fet_{process}.spice"),
             (r"corners/tt\.spice$", f"corners/{process}.spice"),
             (r"corners/tt/specialized_cells\.spice$", f"corners/{process}/specialized_cells.spice"),
             (r"^\.temp \S+$", f".temp {temp:g}"),
             (r"^\.param vdd=\S+$", f".param vdd={vdd:g}"),
             (r"^\.param vwr=\S+$", f".param vwr={vwr:g}")]
    for pattern, replacement in rules:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise BenchError(f"the header has {count} lines matching '{pattern}', not one")
    return text


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def parse_bench_log(text):
    """failures, from the testbench's output; every FAIL line must be counted in it."""
    found = re.findall(r"^failures = (\S+)\s*$", text, flags=re.M)
    if len(found) != 1 or not found[0].isdigit():
        raise BenchError(f"the testbench printed failures {len(found)} times or not as a count")
    failures = int(found[0])
    failed_lines = len(re.findall(r"^FAIL\b", text, flags=re.M))
    if failed_lines != failures:
        raise BenchError(f"the testbench printed {failed_lines} FAIL lines for {failures} failures")
    lost = re.findall(r"^rows lost without refresh = (\d+)\s*$", text, flags=re.M)
    if len(lost) != 1:
        raise BenchError("the testbench did not print the rows lost without refresh")
    bursts = re.findall(r"^self_refresh_bursts = (\d+)\s*$", text, flags=re.M)
    if len(bursts) != 1:
        raise BenchError("the testbench did not print its self-refresh bursts")
    return {"failures": failures, "rows_lost_without_refresh": int(lost[0]), "self_refresh_bursts": int(bursts[0])}


def combined(runs):
    """Figures of the runs by half period: failures summed, the evidence of each run at its weakest."""
    figures = {"failures": sum(run["failures"] for run in runs.values()),
               "rows_lost_without_refresh": min(run["rows_lost_without_refresh"] for run in runs.values()),
               "self_refresh_bursts": min(run["self_refresh_bursts"] for run in runs.values())}
    for half_ns, run in runs.items():
        figures[f"failures_osc_{half_ns:g}ns"] = run["failures"]
        figures[f"self_refresh_bursts_osc_{half_ns:g}ns"] = run["self_refresh_bursts"]
    return figures


def run_icarus(work, name, sources, plusargs=()):
    """Compile sources into work/NAME.vvp, run it there, keep its output in NAME.log and return it."""
    work.mkdir(parents=True, exist_ok=True)
    for source in sources:
        if not source.exists():
            raise BenchError(f"{source} does not exist")
    image = work / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True, timeout=TIMEOUT_S)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=work,
                         timeout=TIMEOUT_S)
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name} exited {run.returncode}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout


# -----------------------------------------------------------------------------
# Monitor period
# -----------------------------------------------------------------------------
def monitor_deck(text, header_path, netlist_path, flat):
    """The monitor bench's deck with the corner's header, and the monitor taken from the netlist."""
    if text.count(MONITOR_INCLUDE) != 1:
        raise BenchError(f"the monitor deck has {text.count(MONITOR_INCLUDE)} monitor includes, not one")
    return characterise.placed(text.replace(MONITOR_INCLUDE + "\n", ""), header_path, netlist_path, flat)


def scaled_period_ns(period_ms, retention_ms, hold_s=HOLD_S):
    """The monitor's period in the bench's time, where the cell's retention is scaled to hold_s."""
    if not 0 < period_ms < retention_ms:
        raise BenchError(f"a monitor period of {period_ms:g} ms against a cell retention of {retention_ms:g} ms")
    return hold_s * period_ms / retention_ms * 1e9


def monitor_run(header_path, netlist_path, workdir):
    """The figures of one run of the monitor bench's deck, in workdir."""
    netlist_path = Path(netlist_path).resolve()
    text = monitor_deck(MONITOR_DECK.read_text(), Path(header_path).resolve(), netlist_path,
                        characterise.flat_netlist(netlist_path))
    characterise.run_deck("run", text, workdir)
    return monitor_figures.figures(workdir)


def monitor_period(header_path, netlist_path, workdir):
    """period_ms and retention_cell_ms of one run of the monitor bench, in workdir."""
    figures = monitor_run(header_path, netlist_path, workdir)
    return figures["period_ms"], figures["retention_cell_ms"]


def run_bench(work, params_path, leak_scale, monitor_period_ns, half_periods=OSC_HALF_NS):
    runs = {}
    for half_ns in half_periods:
        plusargs = [f"+escram_params={params_path}", f"+escram_leak_scale={leak_scale:.6g}",
                    f"+osc_half_ns={half_ns:g}", f"+monitor_period_ns={monitor_period_ns:.6f}"]
        runs[half_ns] = parse_bench_log(run_icarus(work, f"ctrl_tb_osc_{half_ns:g}ns", BENCH_SOURCES, plusargs))
    return combined(runs)


def run_reset_test(work):
    return parse_reset_log(run_icarus(work, "reset_tb", SOURCES))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.strip().split("\n\n")[0])
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl")))
    parser.add_argument("--reset-only", action="store_true", help="run the reset test alone")
    args = parser.parse_args(argv)
    try:
        figures = run_reset_test(args.work)
        if not args.reset_only:
            for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
                if not os.environ.get(name):
                    raise BenchError(f"${name} is not set")
            process, vdd, temp, vwr = corner_values(LEAKIEST)
            header = args.work / f"header_{LEAKIEST}.spice"
            header.write_text(corner_header(Path(os.environ["SIGNOFF_HEADER"]).read_text(), process, vdd, temp, vwr))
            params = characterise.characterise(header, os.environ["SIGNOFF_NETLIST"], args.work / "characterise",
                                               vdd, vwr)
            params_path = args.work / "params.txt"
            characterise.write_params(params, params_path)
            # the controller parks wbl high, so a held 1 leaks on that curve
            scale = characterise.leak_scale_for(params, HOLD_S, curve="leak_high")
            period_ms, retention_ms = monitor_period(header, os.environ["SIGNOFF_NETLIST"], args.work / "monitor")
            period_ns = scaled_period_ns(period_ms, retention_ms)
            figures |= run_bench(args.work, params_path.resolve(), scale, period_ns)
            figures |= {"leak_scale": scale, "monitor_period_ms": period_ms, "retention_cell_ms": retention_ms,
                        "monitor_period_scaled_ms": period_ns * 1e-6}
    except (BenchError, characterise.CharacteriseError, monitor_figures.MonitorError, subprocess.TimeoutExpired,
            OSError) as error:
        print(f"ctrl_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
