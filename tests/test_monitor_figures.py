# =============================================================================
# test_monitor_figures.py    monitor period, guard and power from bench files
# =============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import monitor_figures as monitor  # noqa: E402

VDD, VWR = 1.8, 3.3
TRIP, REARM = 1.3, 1.6
CELL_CAP, REP_CAP = 20e-15, 200e-15
CELL_LEAK, REP_LEAK = 1e-15, 1e-14
DRAW = 1e-12                   # from each monitor supply, A
FREE_ENERGY, FREE_S = 1e-12, 0.01


def write_folder(folder, leaky_row=3, log_lines=None, rep_sign=1.0):
    """A bench folder with constant leaks and capacitances, whose figures are known."""
    rows = range(monitor.ROWS)
    names = [f"i(vforce{row})" for row in rows] + ["i(vrep_sense)", "i(vmon_vdd)", "i(vmon_vwr)", "v(lvl)", "v(req)"]
    lines = ["v-sweep " + " ".join(names)]
    for step in range(101):
        level = VDD - 0.01 * step
        cells = [-(2 * CELL_LEAK if row == leaky_row else CELL_LEAK) for row in rows]
        req = 0.0 if level > TRIP else VDD
        values = [level] + cells + [-rep_sign * REP_LEAK, -DRAW, -DRAW, level, req]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    (folder / "monitor_levels.dat").write_text("\n".join(lines) + "\n")

    names = [f"i(vforce{row})" for row in rows] + ["i(vrep_sense)", "v(lvl)"]
    lines = ["time " + " ".join(names)]
    slope = (VDD - 0.3) / 2e-6
    for step in range(212):
        time = step * 10e-9
        level = 0.3 + slope * min(max(time - 100e-9, 0.0), 2e-6)
        moving = 100e-9 < time < 2100e-9
        cells = [-(CELL_CAP * slope * moving + (2 * CELL_LEAK if row == leaky_row else CELL_LEAK)) for row in rows]
        values = [time] + cells + [-(REP_CAP * slope * moving + REP_LEAK), level]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    (folder / "monitor_ramp.dat").write_text("\n".join(lines) + "\n")

    if log_lines is None:
        log_lines = [f"vdd_v = {VDD}", f"vwr_v = {VWR}", f"trip_dc_v = {TRIP + 0.005}", f"trip_v = {TRIP}",
                     "trip_s = 0.01", f"req_start_v = {VDD}", f"rearm_v = {REARM}", "req_end_v = 1e-9", f"free_s = {FREE_S}",
                     f"free_energy_j = {FREE_ENERGY}"]
    (folder / "run.log").write_text("\n".join(log_lines) + "\n")
    return folder


def test_known_answer(tmp_path):
    found = monitor.figures(write_folder(tmp_path))
    period = REP_CAP * (REARM - TRIP) / REP_LEAK
    cell = CELL_CAP * (REARM - monitor.READ_LEVEL_V) / (2 * CELL_LEAK)
    assert found["period_ms"] == pytest.approx(period * 1e3, rel=1e-3)
    assert found["retention_cell_ms"] == pytest.approx(cell * 1e3, rel=1e-3)
    assert found["retention_row"] == 3
    assert found["guard"] == pytest.approx(monitor.TAIL_FACTOR * cell / period, rel=1e-3)
    power = ((VDD + VWR) * DRAW * period + FREE_ENERGY) / (period + FREE_S)
    assert found["power_nw"] == pytest.approx(power * 1e9, rel=1e-3)
    assert found["rep_cap_ff"] == pytest.approx(REP_CAP * 1e15, rel=1e-3)


@pytest.mark.parametrize("row", [0, 15])
def test_worst_row_in_either_place(tmp_path, row):
    found = monitor.figures(write_folder(tmp_path, leaky_row=row))
    assert found["retention_row"] == row
    assert found["retention_cell_ms"] == pytest.approx(CELL_CAP * (REARM - monitor.READ_LEVEL_V)
                                                       / (2 * CELL_LEAK) * 1e3, rel=1e-3)


def test_missing_ramp_fails(tmp_path):
    folder = write_folder(tmp_path)
    (folder / "monitor_ramp.dat").unlink()
    assert monitor.main([str(folder)]) == 1


def test_garbled_sweep_fails(tmp_path):
    folder = write_folder(tmp_path)
    path = folder / "monitor_levels.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert monitor.main([str(folder)]) == 1


def test_not_rearmed_fails(tmp_path):
    lines = [f"vdd_v = {VDD}", f"vwr_v = {VWR}", f"trip_dc_v = {TRIP}", f"trip_v = {TRIP}", "trip_s = 0.01",
             f"req_start_v = {VDD}", f"rearm_v = {REARM}", f"req_end_v = {VDD}", f"free_s = {FREE_S}",
             f"free_energy_j = {FREE_ENERGY}"]
    assert monitor.main([str(write_folder(tmp_path, log_lines=lines))]) == 1


def test_rearm_run_that_starts_untripped_fails(tmp_path):
    lines = [f"vdd_v = {VDD}", f"vwr_v = {VWR}", f"trip_dc_v = {TRIP}", f"trip_v = {TRIP}", "trip_s = 0.01",
             "req_start_v = 0", f"rearm_v = {REARM}", "req_end_v = 0", f"free_s = {FREE_S}",
             f"free_energy_j = {FREE_ENERGY}"]
    assert monitor.main([str(write_folder(tmp_path, log_lines=lines))]) == 1


def test_missing_trip_fails(tmp_path):
    lines = [f"vdd_v = {VDD}", f"vwr_v = {VWR}", f"trip_dc_v = {TRIP}", f"trip_v = {TRIP}",
             f"req_start_v = {VDD}", f"rearm_v = {REARM}", "req_end_v = 0", f"free_s = {FREE_S}",
             f"free_energy_j = {FREE_ENERGY}"]
    assert monitor.main([str(write_folder(tmp_path, log_lines=lines))]) == 1


def test_failed_operating_point_fails(tmp_path):
    folder = write_folder(tmp_path)
    with (folder / "run.log").open("a") as log:
        log.write("Error: Transient op failed, timestep too small\n"
                  "Error: The operating point could not be simulated successfully.\n")
    assert monitor.main([str(folder)]) == 1


def test_replica_charged_by_its_leak_fails(tmp_path):
    assert monitor.main([str(write_folder(tmp_path, rep_sign=-1.0))]) == 1


def test_table_of_runs(tmp_path):
    for name, guard in (("sf_temp_0.0", 3.5), ("tt_temp_27.0", 5.25)):
        run = tmp_path / name
        run.mkdir()
        (run / "post.log").write_text("".join(f"{figure} = 1\n" for figure in monitor.TABLE_FIGURES
                                              if figure != "guard") + f"guard = {guard}\n")
    lines, failed = monitor.table_lines(tmp_path)
    assert failed == 0 and len(lines) == 3
    assert lines[1].startswith("sf_temp_0.0") and "3.5" in lines[1]
    assert lines[2].startswith("tt_temp_27.0") and "5.25" in lines[2]


def test_table_with_a_run_missing_its_figures_fails(tmp_path, capsys):
    (tmp_path / "sf_temp_0.0").mkdir()
    (tmp_path / "sf_temp_0.0" / "post.log").write_text("guard = 3\n")
    assert monitor.main(["table", str(tmp_path)]) == 1
    assert "sf_temp_0.0" in capsys.readouterr().out
