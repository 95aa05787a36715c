#!/usr/bin/env python3
# =============================================================================
# flow.py    controller and sequencer through the OpenROAD flow
# =============================================================================
"""Run the controller and the self-refresh sequencer through the stock OpenROAD flow.

    flow.py [--work DIR]

The work folder is $SIGNOFF_DIR under signoff, else build/flow.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "escram_logic.sdc"
POWER_TB = ROOT / "tb" / "escram_ctrl_power_tb.sv"
DESIGN = "escram_logic"
BLOCKS = ("controller", "sequencer")      # instance names in escram_logic

LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNER_LIBS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
               "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
POWER_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"


class FlowError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Parsers
# -----------------------------------------------------------------------------
def parse_route_violations(report_text, log_text):
    """Violations of the final detailed route.

    The report lists one 'violation type' entry for each violation; the route
    log's last 'Number of violations' must agree with it.
    """
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if "Complete detail routing" not in log_text or not counts:
        raise FlowError("route log holds no completed detailed route")
    final = int(counts[-1])
    if final != listed:
        raise FlowError(f"route log gives {final} violations, its report lists {listed}")
    return final


def parse_worst_slack(text, kind):
    """Worst slack in ns from OpenSTA's report_worst_slack -max or -min."""
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError as error:
        raise FlowError(f"worst slack {kind} is not a number: {found[0]}") from error
    if value != value or abs(value) > 1e6:
        raise FlowError(f"worst slack {kind} out of range: {found[0]}")
    return value


def power_totals(text):
    """Internal, switching, leakage and total power in W from OpenSTA's report_power."""
    found = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one Total line in the power report, found {len(found)}")
    internal, switching, leakage, total = (float(value) for value in found[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise FlowError(f"power report's Total line does not add up: {found[0]}")
    return internal, switching, leakage, total


def parse_total_power(text):
    """Total power in W from OpenSTA's report_power."""
    return power_totals(text)[3]


INSTANCE_LINE = re.compile(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def parse_leakage_by_block(text, blocks):
    """{block: (cells, leakage W)} from OpenSTA's report_power -instances.

    An instance belongs to the block whose name leads its own before a '/'
    (escaped or not); every other instance is counted under "top". Every
    block must hold at least one cell, and the instances' leakage must add
    up to the Total line's.
    """
    groups = {name: [0, 0.0] for name in (*blocks, "top")}
    rows = 0
    for line in text.splitlines():
        found = INSTANCE_LINE.match(line)
        if not found:
            continue
        try:
            internal, switching, leakage, total = (float(value) for value in found.groups()[:4])
        except ValueError:
            continue
        if leakage < 0:
            raise FlowError(f"a negative leakage in '{line.strip()}'")
        name = found.group(5).replace("\\/", "/")
        block = name.split("/", 1)[0] if "/" in name else "top"
        group = groups[block if block in groups else "top"]
        group[0] += 1
        group[1] += leakage
        rows += 1
    if not rows:
        raise FlowError("the instance power report lists no instance")
    for name, (cells, _) in groups.items():
        if name != "top" and not cells:
            raise FlowError(f"the instance power report holds no cell of {name}")
    # a line dropped by the parser would show as leakage missing from the total
    listed = sum(leakage for _, leakage in groups.values())
    total = power_totals(text)[2]
    if abs(listed - total) > 0.01 * total:
        raise FlowError(f"the instances' leakage adds up to {listed:.6g} W, the report's total to {total:.6g} W")
    return {name: (cells, leakage) for name, (cells, leakage) in groups.items()}


def worst(values):
    """The least slack of a corner map, with its corner."""
    if not values:
        raise FlowError("no corner gave a slack")
    corner = min(values, key=values.get)
    return values[corner], corner


# -----------------------------------------------------------------------------
# Steps
# -----------------------------------------------------------------------------
def run(command, log_path, cwd):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with {result.returncode}, see {log_path}")
    return log_path.read_text()


def run_flow(work, flow_home):
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={FLOW_CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=2"]
    run(command, work / "flow.log", work)


def sta_session(work, results, lib, extra, name):
    script = work / f"{name}.tcl"
    script.write_text("\n".join([
        f"read_liberty {lib}",
        f"read_verilog {results / '6_final.v'}",
        f"link_design {DESIGN}",
        f"read_sdc {SDC}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {results / '6_final.spef'}",
        "set sta_recovery_removal_checks_enabled 1",
        *extra,
        "exit",
    ]) + "\n")
    return run(["sta", "-no_init", "-no_splash", "-exit", str(script)], work / f"{name}.log", work)


def corner_slacks(work, results, pdk_root):
    setup, hold = {}, {}
    for corner, lib_name in CORNER_LIBS.items():
        lib = Path(pdk_root) / LIB_DIR / lib_name
        text = sta_session(work, results, lib, [
            "report_checks -path_delay max -format full_clock_expanded -digits 4",
            "report_checks -path_delay min -format full_clock_expanded -digits 4",
            "report_worst_slack -max -digits 4",
            "report_worst_slack -min -digits 4",
        ], f"sta_{corner}")
        setup[corner] = parse_worst_slack(text, "max")
        hold[corner] = parse_worst_slack(text, "min")
    return setup, hold


def refresh_power(work, results, pdk_root):
    verilog = Path(pdk_root) / CELL_VERILOG
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-o", "power.vvp", str(POWER_TB),
         str(results / "6_final.v"), str(verilog / "primitives.v"), str(verilog / "sky130_fd_sc_hd.v")],
        work / "power_compile.log", work)
    sim = run(["vvp", "-n", "power.vvp"], work / "power_sim.log", work)
    slots = re.findall(r"^refresh_slots_recorded = (\d+)$", sim, re.MULTILINE)
    if slots != ["1"]:
        raise FlowError(f"the power window must hold one refresh slot, the simulation gave {slots}")

    # osc_clk is stopped while the controller owns the macro. A clock with no
    # transitions in the VCD would be taken as running at its constrained
    # period, which adds 640 uW of sequencer that never toggles.
    lib = Path(pdk_root) / LIB_DIR / POWER_LIB
    text = sta_session(work, results, lib, [
        "delete_clock [get_clocks osc_clk]",
        f"read_vcd -scope escram_ctrl_power_tb/dut {work / 'power.vcd'}",
        "report_power -digits 6",
    ], "sta_power")
    return parse_total_power(text)


def leakage_by_block(work, results, pdk_root):
    """Cells and Liberty leakage at tt, 25 C of the controller, the sequencer and the top."""
    lib = Path(pdk_root) / LIB_DIR / POWER_LIB
    text = sta_session(work, results, lib, ["report_power -digits 6",
                                            "report_power -instances [get_cells *] -digits 6"], "sta_leakage")
    return parse_leakage_by_block(text, BLOCKS)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")))
    args = parser.parse_args(argv)

    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        print("flow.py: FLOW_HOME and PDK_ROOT must be set", file=sys.stderr)
        return 2

    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / "sky130hd" / DESIGN / "base"
    reports = work / "reports" / "sky130hd" / DESIGN / "base"
    logs = work / "logs" / "sky130hd" / DESIGN / "base"

    try:
        run_flow(work, flow_home)
        for needed in ("6_final.v", "6_final.spef", "6_final.odb"):
            if not (results / needed).is_file():
                raise FlowError(f"the flow wrote no {needed}")
        route_report = reports / "5_route_drc.rpt"
        route_log = logs / "5_2_route.log"
        if not route_report.is_file() or not route_log.is_file():
            raise FlowError("the flow wrote no route report or route log")
        violations = parse_route_violations(route_report.read_text(), route_log.read_text())

        setup, hold = corner_slacks(work, results, pdk_root)
        setup_slack, setup_corner = worst(setup)
        hold_slack, hold_corner = worst(hold)
        power_w = refresh_power(work, results, pdk_root)
        blocks = leakage_by_block(work, results, pdk_root)
    except (FlowError, OSError) as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1

    print(f"# setup slack by corner (ns): {setup}, worst at {setup_corner}")
    print(f"# hold slack by corner (ns): {hold}, worst at {hold_corner}")
    print("# power: tt 25 C 1.8 V, activity from a gate-level simulation of the routed netlist "
          "over one 250 us refresh period holding one refresh slot, clock at 20 MHz")
    print(f"drc_violations = {violations}")
    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")
    print(f"refresh_power_nw = {power_w * 1e9:.1f}")
    print("# cells and leakage: tt 25 C 1.8 V Liberty of the routed netlist; top holds the owner "
          "select, the isolation, both clock trees and the hold buffers")
    for name, (cells, leakage) in blocks.items():
        print(f"{name}_cells = {cells}")
        print(f"{name}_leakage_nw = {leakage * 1e9:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
