#!/usr/bin/env python3
# =============================================================================
# sr_bench.py    one self-refresh on transistors, and its standby lines
# =============================================================================
"""Run one self-refresh of the macro on transistors and print the standby lines.

    sr_bench.py [--work DIR]

Three decks at the bench's corner, each with the header and netlist that
signoff gives: the monitor bench's deck, for the monitor's period and its
power over a whole period; the parked leakage of the macro's blocks, the
oscillator and the reference, each on its own supply; and the self-refresh
itself, with escram_logic in d_cosim, which gives the errors and each
supply's energy from the trip until the macro has settled after the burst.
A burst's energy is that gross energy less the parked leakage over the same
time. Lines in nW: macro leakage, refresh (the macro's burst energy over the
period), oscillator (off leakage and its burst), reference (its burst), and
monitor; analog_nw is their sum. The logic's lines come from the flow bench.
Exits 1 when a deck cannot run or leaves a figure unprinted.
"""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import ctrl_bench  # noqa: E402
import monitor_figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SR_DECK = ROOT / "benches" / "sr.sp"
LEAK_DECK = ROOT / "benches" / "sr_leak.sp"
SR_LIMIT_S = 5400                # the self-refresh deck takes about 1,000 s alone

MACRO = ("vcol", "vwwl_vdd", "vwwl_vwr", "vrwl")
OSCILLATOR = ("vosc",)
REFERENCE = ("vref_supply",)
SOURCES = MACRO + OSCILLATOR + REFERENCE
SETTLED_SHARE = 0.02             # the late leakage window within 2% of the early one,
SETTLED_FLOOR_NW = 0.001         # or within 1 pW, which no standby line feels (0 C corners settle slowly)
ERRORS = ("errors", "stored_errors", "written_errors", "unfinished")


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Log figures
# -----------------------------------------------------------------------------
def figure(log, name):
    """The one number that a log prints as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log)
    if len(found) != 1:
        raise BenchError(f"the log prints {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]} is not a number") from None


def parked_leakage(log, sources=SOURCES, settled_share=SETTLED_SHARE, floor_nw=SETTLED_FLOOR_NW):
    """Leakage in nW of each source over the late window, which must agree with the early one."""
    leakage = {}
    for source in sources:
        early, late = figure(log, f"leak_early_{source}_nw"), figure(log, f"leak_late_{source}_nw")
        if late < 0:
            raise BenchError(f"{source} gives {late:g} nW over the late window")
        if abs(late - early) > max(settled_share * late, floor_nw):
            raise BenchError(f"{source} has not settled: {early:g} nW then {late:g} nW")
        leakage[source] = late
    return leakage


def burst_energy(log, leakage, sources=SOURCES):
    """Each source's energy in pJ from the trip until settled, less its parked leakage over that time."""
    seconds = figure(log, "burst_s")
    if seconds <= 0:
        raise BenchError(f"a burst of {seconds:g} s")
    return {source: figure(log, f"burst_{source}_pj") - leakage[source] * seconds * 1e3 for source in sources}


def lines(leakage, energy, period_s, monitor_nw):
    """The standby lines in nW, each burst spread over the monitor's period."""
    if period_s <= 0:
        raise BenchError(f"a monitor period of {period_s:g} s")

    def spread(sources):
        return sum(energy[source] for source in sources) / period_s * 1e-3

    result = {"macro_leak_nw": sum(leakage[source] for source in MACRO),
              "refresh_nw": spread(MACRO),
              "osc_nw": sum(leakage[source] for source in OSCILLATOR) + spread(OSCILLATOR),
              "vref_nw": sum(leakage[source] for source in REFERENCE) + spread(REFERENCE),
              "monitor_nw": monitor_nw}
    result["analog_nw"] = sum(result.values())
    return result


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def placed(path, header_path, netlist_path):
    """A committed deck with the corner's header, the netlist and the project's root in place."""
    if not characterise.flat_netlist(netlist_path):
        raise BenchError("the self-refresh decks name the extracted column's storage nodes, "
                         "and the netlist holds a schematic column")
    text = characterise.placed(path.read_text(), header_path, netlist_path, True)
    return text.replace("$ROOT", str(ROOT))


def monitor(header_path, netlist_path, workdir):
    """Period in s and power in nW of the monitor over a whole period, from one run of its deck."""
    values = ctrl_bench.monitor_run(header_path, netlist_path, workdir)
    return values["period_ms"] * 1e-3, values["power_nw"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sr")))
    args = parser.parse_args(argv)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("sr_bench.py: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    header, netlist, work = Path(header).resolve(), Path(netlist).resolve(), args.work.resolve()

    try:
        period_s, monitor_nw = monitor(header, netlist, work / "monitor")
        leak_log, _ = characterise.run_deck("sr_leak", placed(LEAK_DECK, header, netlist), work)
        leakage = parked_leakage(leak_log)
        sr_log, _ = characterise.run_deck("sr", placed(SR_DECK, header, netlist), work, SR_LIMIT_S)
        errors = {name: figure(sr_log, name) for name in ERRORS}
        energy = burst_energy(sr_log, leakage)
        standby = lines(leakage, energy, period_s, monitor_nw)
    except (BenchError, characterise.CharacteriseError, ctrl_bench.BenchError, monitor_figures.MonitorError,
            OSError) as error:
        print(f"sr_bench.py: {error}", file=sys.stderr)
        return 1

    for name, value in errors.items():
        print(f"{name} = {value:g}")
    print(f"period_s = {period_s:.6g}")
    print("# parked leakage by supply (nW), and each burst's energy above it (pJ)")
    for source in SOURCES:
        print(f"leak_{source}_nw = {leakage[source]:.6g}")
    for source in SOURCES:
        print(f"burst_{source}_pj = {energy[source]:.6g}")
    print(f"macro_burst_pj = {sum(energy[source] for source in MACRO):.6g}")
    print("# standby lines (nW), each burst spread over the monitor's period")
    for name, value in standby.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
