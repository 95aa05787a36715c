#!/usr/bin/env python3
# =============================================================================
# model_bench.py    model droop against the extracted column
# =============================================================================
"""The model bench: characterise, hold the model and the column 8 ms, compare.

Run by signoff as a command bench, in $SIGNOFF_DIR with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST, $SIGNOFF_VDD and $SIGNOFF_VWR. Prints "name = number"
lines and exits 1 when any run fails.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import control_waves as waves  # noqa: E402
import read_figures as figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = [ROOT / "model" / "escram_model.sv", ROOT / "model" / "tb_model_hold.sv"]
RUN_LIMIT_S = 600
SHARE = 0.15                     # the specification's 15%
FLOOR_MV = 10.0                  # or 10 mV, whichever is larger


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def agreement(model_mv, column_mv):
    """|model - column| as a share of the larger of 15% of the column's droop and 10 mV."""
    return abs(model_mv - column_mv) / max(SHARE * abs(column_mv), FLOOR_MV)


def column_droop(columns, schedule, row=0):
    """A storage node's fall (V) from the start of the hold to its end."""
    time = figures.time_axis(columns)
    thold = figures.column(columns, "thold_probe")[0]
    if not 0 < thold < 1:
        raise BenchError(f"thold of {thold} s is not a hold time")
    sn = figures.column(columns, f"xcol.xcell{row}.sn")
    before = figures.value_at(time, sn, schedule.seconds(schedule.hold_at))
    after = figures.value_at(time, sn, schedule.seconds(schedule.hold_at + 1.0, thold))
    return before - after


def model_figures(output):
    """The figures that the model's testbench printed; a missing one raises."""
    values = characterise.echoed(output)
    for name in ("droop_mv", "sn_written_mv", "read_errors"):
        if name not in values:
            raise BenchError(f"the model testbench printed no {name}")
    return values


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_model(workdir, params_path):
    binary = Path(workdir) / "tb_model_hold.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, MODEL_SOURCES)],
                              capture_output=True, text=True, timeout=RUN_LIMIT_S)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(binary), f"+escram_params={params_path}"],
                          capture_output=True, text=True, timeout=RUN_LIMIT_S)
    output = done.stdout + done.stderr
    (Path(workdir) / "tb_model_hold.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?m)^\s*(FATAL|ERROR)\b", output):
        raise BenchError(f"the model testbench failed: see {workdir}/tb_model_hold.log")
    return model_figures(output)


def run_column(workdir, header, netlist, flat):
    text = characterise.placed(waves.model_hold_deck(), header, netlist, flat)
    characterise.run_deck("model_hold", text, workdir)
    return column_droop(figures.load(Path(workdir) / "model_hold.dat"), waves.model_hold_schedule())


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def main():
    start = child_cpu()
    try:
        workdir = Path(environment("SIGNOFF_DIR"))
        header, netlist = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))
        vdd, vwr = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_VWR"))

        cpu = {}
        params = characterise.characterise(header, netlist, workdir / "characterise", vdd, vwr, cpu)
        params_path = workdir / "params.txt"
        characterise.write_params(params, params_path)

        model = run_model(workdir, params_path)
        before = child_cpu()
        column_v = run_column(workdir, header.resolve(), netlist.resolve(), characterise.flat_netlist(netlist))
        cpu["column_hold"] = child_cpu() - before
    except (BenchError, characterise.CharacteriseError, figures.FigureError, subprocess.TimeoutExpired) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    droop_model_mv, droop_column_mv = model["droop_mv"], column_v * 1e3
    lines = [f"c_sn_ff = {params['c_sn'] * 1e15:.3f}",
             f"v_write1_mv = {params['v_write1'] * 1e3:.2f}",
             f"v_write0_mv = {params['v_write0'] * 1e3:.2f}",
             f"v_read1_mv = {params['v_read1'] * 1e3:.2f}",
             f"t_access_ns = {params['t_access'] * 1e9:.4f}",
             f"t_latch_ns = {params['t_latch'] * 1e9:.4f}",
             f"t_wwl_fall_ns = {params['t_wwl_fall'] * 1e9:.4f}",
             f"t_precharge_ns = {params['t_precharge'] * 1e9:.4f}",
             f"t_float_us = {params['t_float'] * 1e6:.3f}",
             f"leak_at_write1_fa = {characterise.leak_current(characterise.leak_points(params), params['v_write1']) * 1e15:.2f}",
             f"leak_high_at_write1_fa = "
             f"{characterise.leak_current(characterise.leak_points(params, 'leak_high'), params['v_write1']) * 1e15:.2f}",
             f"model_read_errors = {int(model['read_errors'])}",
             f"droop_model_mv = {droop_model_mv:.4f}",
             f"droop_column_mv = {droop_column_mv:.4f}",
             f"droop_agreement = {agreement(droop_model_mv, droop_column_mv):.4f}",
             *[f"cpu_{name}_s = {seconds:.2f}" for name, seconds in cpu.items()],
             f"cpu_s = {child_cpu() - start:.2f}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
