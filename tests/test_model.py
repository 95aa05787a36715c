# =============================================================================
# test_model.py    the macro model in Icarus and the model bench's figures
# =============================================================================
import re
import subprocess
from pathlib import Path

import pytest

import model_bench as bench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "model" / "escram_model.sv"


# -----------------------------------------------------------------------------
# Agreement and droop
# -----------------------------------------------------------------------------
def test_agreement_against_fifteen_percent_of_a_large_droop():
    # a droop of 100 mV is allowed 15 mV, one of 105 mV 15.75 mV
    assert bench.agreement(105.0, 100.0) == pytest.approx(5 / 15)
    assert bench.agreement(100.0, 105.0) == pytest.approx(5 / 15.75)
    assert bench.agreement(115.0, 100.0) == pytest.approx(1.0)


def test_agreement_against_the_ten_millivolt_floor():
    assert bench.agreement(1.0, 6.0) == pytest.approx(0.5)
    assert bench.agreement(6.0, 1.0) == pytest.approx(0.5)
    assert bench.agreement(25.0, 0.0) == pytest.approx(2.5)


def test_column_droop_between_hold_start_and_end():
    schedule = bench.waves.model_hold_schedule()
    thold = 8e-3
    start = schedule.seconds(schedule.hold_at)
    end = schedule.seconds(schedule.hold_at + 1.0, thold)
    time = [0.0, start, end, end + 1e-6]
    columns = {"time": time, "v(xcol.xcell0_sn)": [0.0, 1.5, 1.44, 1.44], "v(thold_probe)": [thold] * 4}
    assert bench.column_droop(columns, schedule) == pytest.approx(0.06)
    columns["v(thold_probe)"] = [0.0] * 4
    with pytest.raises(bench.BenchError):
        bench.column_droop(columns, schedule)


def test_model_figures_need_every_line():
    assert bench.model_figures("droop_mv = 1.5\nsn_written_mv = 1500\nread_errors = 0\n")["droop_mv"] == 1.5
    with pytest.raises(bench.BenchError):
        bench.model_figures("droop_mv = 1.5\nread_errors = 0\n")


# -----------------------------------------------------------------------------
# The model in Icarus
# -----------------------------------------------------------------------------
def simulate(tmp_path, sources, *plusargs):
    binary = tmp_path / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True)
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def printed(output):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}


def test_model_hold_droop_of_a_constant_leak(tmp_path):
    # 0.1 pA out of 25 fF: 32 mV in 8 ms, 64 mV at twice the leak
    sources = [MODEL, ROOT / "model" / "tb_model_hold.sv"]
    code, output = simulate(tmp_path, sources, f"+escram_params={CASES / 'model_params.txt'}")
    assert code == 0, output
    assert printed(output)["droop_mv"] == pytest.approx(32.0, rel=1e-3)
    assert printed(output)["read_errors"] == 0
    code, output = simulate(tmp_path, sources, f"+escram_params={CASES / 'model_params.txt'}",
                            "+escram_leak_scale=2")
    assert printed(output)["droop_mv"] == pytest.approx(64.0, rel=1e-3)


@pytest.mark.parametrize("first, second, droop_mv", [(1, 1, 32.0), (0, 0, 8.0), (1, 0, 20.0), (0, 1, 20.0)])
def test_model_leaks_on_the_wbl_level_in_force(tmp_path, first, second, droop_mv):
    # 4 ms at each level: 0.1 pA with wbl low (d_b 1) takes 16 mV, 25 fA with wbl high 4 mV
    code, output = simulate(tmp_path, [MODEL, CASES / "model_park_tb.sv"],
                            f"+escram_params={CASES / 'model_params.txt'}", f"+first={first}", f"+second={second}")
    assert code == 0, output
    assert printed(output)["droop_mv"] == pytest.approx(droop_mv, rel=1e-3)


def test_model_read_and_write_rules(tmp_path):
    code, output = simulate(tmp_path, [MODEL, CASES / "model_rules_tb.sv"],
                            f"+escram_params={CASES / 'model_params.txt'}")
    assert code == 0, output
    values = printed(output)
    assert values["fast_row0"] == 0x00ff
    assert values["controller_row1"] == 0x0f0f
    assert values["early_sae_row0"] == 0                  # sae before t_rs reads 0s
    assert values["late_d_b_row2"] == 0x0000              # d_b moved inside the wwl fall: row written 0s
    assert values["unprecharged_row1"] == 0x00ff | 0x0f0f  # row 0's 1s carried into row 1
    assert values["floated_row3"] == 0xffff               # a floated rbl reads 1
    assert values["fresh_row3"] == 0


@pytest.mark.parametrize("text", ["c_sn 2.5e-14 fF\n", "c_sn\n", "v_write1 1.5\n"])
def test_model_stops_on_a_garbled_or_short_parameter_file(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    code, output = simulate(tmp_path, [MODEL, ROOT / "model" / "tb_model_hold.sv"], f"+escram_params={path}")
    assert code != 0 and "FATAL" in output


def test_model_stops_without_a_parameter_file(tmp_path):
    code, output = simulate(tmp_path, [MODEL, ROOT / "model" / "tb_model_hold.sv"])
    assert code != 0 and "FATAL" in output
    code, output = simulate(tmp_path, [MODEL, ROOT / "model" / "tb_model_hold.sv"],
                            f"+escram_params={tmp_path / 'none.txt'}")
    assert code != 0 and "FATAL" in output
