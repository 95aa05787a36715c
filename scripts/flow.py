#!/usr/bin/env python3
# =============================================================================
# flow.py    controller and sequencer through the OpenROAD flow
# =============================================================================
"""Run the controller and the self-refresh sequencer through the stock OpenROAD flow.

    flow.py [--work DIR]

The work folder is $SIGNOFF_DIR under signoff, else build/flow. Besides the
route, slack, refresh power and Liberty leakage, the routed cells' leakage
is simulated on transistors at the locked tt, ff and sf corners, with each
corner's header made from $SIGNOFF_HEADER, and the always-on logic's energy
of one self-refresh burst is read from a gate-level simulation.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cell_leakage  # noqa: E402
import ctrl_bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FLOW_CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "escram_logic.sdc"
POWER_TB = ROOT / "tb" / "escram_ctrl_power_tb.sv"
SR_POWER_TB = ROOT / "tb" / "escram_sr_power_tb.sv"
OSC_MODEL = ROOT / "tb" / "escram_osc_model.sv"
DESIGN = "escram_logic"
BLOCKS = ("controller", "sequencer")      # instance names in escram_logic
ALWAYS_ON = ("sequencer", "top")          # powered in self-refresh

SR_OSC_HALF_NS = 10.0
SR_ROWS = 16
LEAKAGE_CORNERS = ("tt", "ff", "sf")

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


POWER_COLUMNS = ("internal", "switching", "leakage")


def power_by_block(text, blocks):
    """{block: {cells, internal, switching, leakage in W}} from OpenSTA's report_power -instances.

    An instance belongs to the block whose name leads its own before a '/'
    (escaped or not); every other instance is counted under "top". Every
    block must hold at least one cell.
    """
    groups = {name: dict.fromkeys(("cells", *POWER_COLUMNS), 0) for name in (*blocks, "top")}
    for line in text.splitlines():
        found = INSTANCE_LINE.match(line)
        if not found:
            continue
        try:
            powers = dict(zip(POWER_COLUMNS, [float(value) for value in found.groups()[:4]]))
        except ValueError:
            continue
        if powers["leakage"] < 0:
            raise FlowError(f"a negative leakage in '{line.strip()}'")
        group = groups[cell_leakage.block_of(found.group(5).replace("\\/", "/"), blocks)]
        group["cells"] += 1
        for column, value in powers.items():
            group[column] += value
    if not any(group["cells"] for group in groups.values()):
        raise FlowError("the instance power report lists no instance")
    for name, group in groups.items():
        if name != "top" and not group["cells"]:
            raise FlowError(f"the instance power report holds no cell of {name}")
    return groups


def check_sum(groups, text, columns):
    """The instances' power must add up to the Total line's, or the parser dropped a line."""
    listed = sum(group[column] for group in groups.values() for column in columns)
    totals = dict(zip(POWER_COLUMNS, power_totals(text)))
    total = sum(totals[column] for column in columns)
    if abs(listed - total) > 0.01 * abs(total):
        raise FlowError(f"the instances' {' and '.join(columns)} power adds up to {listed:.6g} W, "
                        f"the report's total to {total:.6g} W")


def parse_leakage_by_block(text, blocks):
    """{block: (cells, leakage W)} from OpenSTA's report_power -instances."""
    groups = power_by_block(text, blocks)
    check_sum(groups, text, ("leakage",))
    return {name: (group["cells"], group["leakage"]) for name, group in groups.items()}


def parse_dynamic_by_block(text, blocks):
    """{block: internal + switching W} from OpenSTA's report_power -instances."""
    groups = power_by_block(text, blocks)
    check_sum(groups, text, ("internal", "switching"))
    return {name: group["internal"] + group["switching"] for name, group in groups.items()}


def parse_sr_log(text):
    """Window in ns of the burst testbench, which must hold one whole burst and no failure."""
    figures = {}
    for name in ("sr_rows_recorded", "sr_arms_recorded", "failures", "sr_window_ns", "sr_osc_half_ns"):
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the burst testbench printed {name} {len(found)} times, not once")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise FlowError(f"the burst testbench printed {name} = {found[0]}") from None
    expected = {"sr_rows_recorded": SR_ROWS, "sr_arms_recorded": 1, "failures": 0, "sr_osc_half_ns": SR_OSC_HALF_NS}
    for name, value in expected.items():
        if figures[name] != value:
            raise FlowError(f"the burst window gave {name} = {figures[name]:g}, not {value:g}")
    if not figures["sr_window_ns"] > 0:
        raise FlowError(f"a burst window of {figures['sr_window_ns']:g} ns")
    return figures["sr_window_ns"]


VCD_UNITS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


def vcd_span_ns(text):
    """Time from a VCD's first timestamp to its last, in ns."""
    scale = re.search(r"\$timescale\s+(1|10|100)\s*([munpf]?s)\s+\$end", text)
    stamps = re.findall(r"^#(\d+)\s*$", text, re.MULTILINE)
    if not scale or scale.group(2) not in VCD_UNITS or len(stamps) < 2:
        raise FlowError("the VCD has no timescale or fewer than two timestamps")
    return (int(stamps[-1]) - int(stamps[0])) * int(scale.group(1)) * VCD_UNITS[scale.group(2)]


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


def gate_level_sim(work, results, pdk_root, name, testbench, plusargs=()):
    """Output of a testbench (a list of sources) around the routed netlist, as NAME.vvp in work."""
    verilog = Path(pdk_root) / CELL_VERILOG
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-o", f"{name}.vvp", *map(str, testbench),
         str(results / "6_final.v"), str(verilog / "primitives.v"), str(verilog / "sky130_fd_sc_hd.v")],
        work / f"{name}_compile.log", work)
    return run(["vvp", "-n", f"{name}.vvp", *plusargs], work / f"{name}_sim.log", work)


def refresh_power(work, results, pdk_root):
    sim = gate_level_sim(work, results, pdk_root, "power", [POWER_TB])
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


def sr_burst_energy(work, results, pdk_root):
    """Window in ns and energy in J of the always-on logic over one self-refresh burst, tt 25 C Liberty."""
    sim = gate_level_sim(work, results, pdk_root, "sr_power", [SR_POWER_TB, OSC_MODEL],
                         [f"+osc_half_ns={SR_OSC_HALF_NS:g}"])
    window_ns = parse_sr_log(sim)
    recorded_ns = vcd_span_ns((work / "sr_power.vcd").read_text())
    if abs(recorded_ns - window_ns) > 1e-3:
        raise FlowError(f"the VCD spans {recorded_ns:g} ns, the burst window {window_ns:g} ns")

    # Here clk is the one stopped: the controller is off through the whole
    # window, while osc_clk runs the burst and its activity comes from the VCD.
    lib = Path(pdk_root) / LIB_DIR / POWER_LIB
    text = sta_session(work, results, lib, [
        "delete_clock [get_clocks clk]",
        f"read_vcd -scope escram_sr_power_tb/dut {work / 'sr_power.vcd'}",
        "report_power -digits 6",
        "report_power -instances [get_cells *] -digits 6",
    ], "sta_sr_power")
    dynamic = parse_dynamic_by_block(text, BLOCKS)
    return window_ns, sum(dynamic[name] for name in ALWAYS_ON) * window_ns * 1e-9


def spice_leakage(work, results, pdk_root, header_text, liberty_blocks):
    """{corner: (always-on W, controller W, settling ratio)} of the placed cells on transistors.

    Every placed cell is counted, fill and tap cells among them; those sit
    at the top level, so the always-on figure holds them all.
    """
    verilog_text = (results / "6_final.v").read_text()
    instances = cell_leakage.routed_instances(verilog_text, (results / "6_final.def").read_text())
    logic = cell_leakage.counts_by_block(cell_leakage.verilog_instances(verilog_text), BLOCKS)
    for name, (cells, _) in liberty_blocks.items():
        if sum(logic[name].values()) != cells:
            raise FlowError(f"the netlist puts {sum(logic[name].values())} cells in {name}, the Liberty report {cells}")
    counts = cell_leakage.counts_by_block(instances, BLOCKS)

    figures = {}
    for corner in LEAKAGE_CORNERS:
        process, vdd, temp, vwr = ctrl_bench.corner_values(corner)
        header = work / f"header_leakage_{corner}.spice"
        header.write_text(ctrl_bench.corner_header(header_text, process, vdd, temp, vwr))
        name = f"cell_leakage_{corner}"
        leakage, settle = cell_leakage.simulate(set(instances.values()), header, pdk_root, vdd, work, name)
        write_cell_table(work / f"{name}.csv", counts, leakage)
        always_on = sum(cell_leakage.sum_over_instances(counts[block], leakage) for block in ALWAYS_ON)
        figures[corner] = (always_on, cell_leakage.sum_over_instances(counts["controller"], leakage), settle)
    return figures


def write_cell_table(path, counts, leakage):
    names = list(counts)
    lines = ["cell,leakage_pw," + ",".join(f"{name}_cells" for name in names)]
    for cell in sorted(leakage):
        lines.append(f"{cell},{leakage[cell] * 1e12:.5g}," + ",".join(str(counts[name][cell]) for name in names))
    path.write_text("\n".join(lines) + "\n")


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
    header = os.environ.get("SIGNOFF_HEADER")
    if not flow_home or not pdk_root or not header:
        print("flow.py: FLOW_HOME, PDK_ROOT and SIGNOFF_HEADER must be set", file=sys.stderr)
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
        window_ns, burst_j = sr_burst_energy(work, results, pdk_root)
        spice = spice_leakage(work, results, pdk_root, Path(header).read_text(), blocks)
    except (FlowError, cell_leakage.CellLeakageError, ctrl_bench.BenchError, OSError) as error:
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
    always_on_w = sum(blocks[name][1] for name in ALWAYS_ON)
    print(f"always_on_leakage_nw = {always_on_w * 1e9:.4f}")

    print("# always-on burst: tt 25 C 1.8 V Liberty, sequencer and top, activity of one self-refresh burst "
          f"(monitor request, {SR_ROWS} rows, re-arm) with osc_clk at a {SR_OSC_HALF_NS:g} ns half period")
    print(f"sr_burst_window_ns = {window_ns:.1f}")
    print(f"sr_burst_energy_pj = {burst_j * 1e12:.4f}")

    print("# leakage on transistors: one instance of every placed cell type from the kit's SPICE in ngspice, "
          "inputs through a binary count; always-on is the sequencer and the whole top, fill and tap cells included")
    for corner, (always_on, controller, settle) in spice.items():
        print(f"always_on_leakage_spice_{corner}_nw = {always_on * 1e9:.4f}")
        print(f"controller_leakage_spice_{corner}_nw = {controller * 1e9:.4f}")
        print(f"# {corner}: worst cell drift over its settled states at {settle:.2g} of the limit")
    print(f"# ngspice tt 27 C over Liberty tt 25 C: always-on {spice['tt'][0] / always_on_w:.3f}, "
          f"controller {spice['tt'][1] / blocks['controller'][1]:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
