# =============================================================================
# test_datasheet_curves.py    known-answer tests of the datasheet curves
# =============================================================================
import pytest

import control_waves as waves
import datasheet_curves as curves
from read_figures import FigureError

VDD = 1.8
STEP = 0.25e-9


# -----------------------------------------------------------------------------
# Read margin against the sense delay
# -----------------------------------------------------------------------------
def late_reads():
    """A hold of no length, then late reads of a 1 and a 0."""
    schedule = waves.Schedule(columns=1)
    schedule.hold()
    schedule.read_fast(0, [1], sense_ns=waves.LATE_SENSE_NS)
    schedule.read_fast(1, [0], sense_ns=waves.LATE_SENSE_NS)
    return schedule


def bitline_ramps(schedule, slopes):
    """rbl leaves vref - 0 at rwl rise and moves by slopes[k] volts a ns, away from vref on the read's side."""
    end = schedule.seconds(schedule.end)
    time = [index * STEP for index in range(int(end / STEP) + 2)]
    vref = [VDD - 0.2] * len(time)
    rbl = [VDD - 0.2] * len(time)
    rwl = {row: [0.0] * len(time) for row in range(waves.ROWS)}
    for read, slope in zip(schedule.reads, slopes):
        start, done = read.rwl * 1e-9, read.end * 1e-9
        side = -1 if read.expected else 1
        for k, t in enumerate(time):
            if start <= t < done:
                rwl[read.row][k] = VDD if t > start else 0.0
                rbl[k] = vref[k] + side * slope * (t - start) * 1e9
    columns = {"time": time, "v(vref)": vref, "v(rbl)": rbl}
    columns |= {f"v(rwl{row})": values for row, values in rwl.items()}
    return columns


def test_margin_grows_with_the_delay_at_the_known_slope():
    schedule = late_reads()
    worst = curves.margin_against_delay(bitline_ramps(schedule, [0.04, 0.01]), schedule, VDD, 0.0,
                                        delays_ns=[0.0, 2.0, 10.0])
    # rwl's 50% point is half a sample after its start, so margins lag by 0.125 ns
    assert worst[1] == pytest.approx([0.04 * 0.125, 0.04 * 2.125, 0.04 * 10.125], abs=1e-6)
    assert worst[0] == pytest.approx([0.01 * 0.125, 0.01 * 2.125, 0.01 * 10.125], abs=1e-6)


def test_a_bitline_on_the_wrong_side_gives_a_negative_margin():
    schedule = late_reads()
    worst = curves.margin_against_delay(bitline_ramps(schedule, [0.04, -0.01]), schedule, VDD, 0.0,
                                        delays_ns=[10.0])
    assert worst[0][0] == pytest.approx(-0.01 * 10.125, abs=1e-6)
    assert worst[1][0] > 0


def test_the_worst_of_two_reads_of_a_1_in_either_order():
    for slopes in ([0.04, 0.02], [0.02, 0.04]):
        schedule = waves.Schedule(columns=1)
        schedule.hold()
        schedule.read_fast(0, [1], sense_ns=waves.LATE_SENSE_NS)
        schedule.read_fast(2, [1], sense_ns=waves.LATE_SENSE_NS)
        schedule.read_fast(1, [0], sense_ns=waves.LATE_SENSE_NS)
        worst = curves.margin_against_delay(bitline_ramps(schedule, slopes + [0.01]), schedule, VDD, 0.0,
                                            delays_ns=[4.0])
        assert worst[1][0] == pytest.approx(0.02 * 4.125, abs=1e-6)


def test_no_late_read_or_no_rwl_fails():
    schedule = waves.Schedule(columns=1)
    schedule.hold()
    schedule.read_fast(0, [1])
    with pytest.raises(FigureError):
        curves.margin_against_delay(bitline_ramps(schedule, [0.04]), schedule, VDD, 0.0, delays_ns=[4.0])
    schedule = late_reads()
    columns = bitline_ramps(schedule, [0.04, 0.01])
    columns["v(rwl0)"] = [0.0] * len(columns["time"])
    with pytest.raises(FigureError):
        curves.margin_against_delay(columns, schedule, VDD, 0.0, delays_ns=[4.0])


# -----------------------------------------------------------------------------
# Written level against the core supply
# -----------------------------------------------------------------------------
def test_write_levels_sorted_by_supply(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "write_level,ss vdd=1.98 vwr=3.0,150.5,mV,schematic\n"
                      "write_level,ss vdd=1.62 vwr=3.0,90.25,mV,schematic\n"
                      "write_level_high_vdd,ss vdd=1.98 vwr=3.0,150.5,mV,schematic\n"
                      "write_level,fs vdd=1.62 vwr=3.0,80,mV,schematic\n")
    levels = curves.write_levels(values)
    assert levels == {("ss", 3.0): [(1.62, 90.25), (1.98, 150.5)], ("fs", 3.0): [(1.62, 80.0)]}


@pytest.mark.parametrize("text", ["", "row,where\nwrite_level,ss vdd=1.62 vwr=3.0\n",
                                  "row,where,value\nwrite_level,ss,90\n",
                                  "row,where,value\nwrite_level,ss vdd=1.62 vwr=3.0,ninety\n",
                                  "row,where,value\nread_margin,ss vdd=1.62 vwr=3.0,90\n"])
def test_a_garbled_values_file_fails(tmp_path, text):
    values = tmp_path / "values.csv"
    values.write_text(text)
    with pytest.raises(FigureError):
        curves.write_levels(values)


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(FigureError):
        curves.write_levels(tmp_path / "none.csv")


# -----------------------------------------------------------------------------
# Storage-node droop
# -----------------------------------------------------------------------------
def constant_leak(current):
    """Parameters whose leak is the same current at every level."""
    return {"c_sn": 20e-15, "v_write1": 1.6, "v_read1": 0.8, "leak_points": 2,
            "leak_v_0": -0.5, "leak_i_0": current, "leak_v_1": 2.0, "leak_i_1": current}


def linear_hold(rate, thold=8e-3):
    """A hold schedule's waveforms with the storage node falling at rate V/s from the hold on."""
    schedule = waves.Schedule(columns=1)
    schedule.write(0, [1])
    schedule.hold()
    schedule.idle(10.0)
    start = schedule.seconds(schedule.hold_at)
    time = [0.0, start] + [start + thold * k / 8 for k in range(1, 9)] + [schedule.seconds(schedule.end, thold)]
    sn = [1.6 if t <= start else 1.6 - rate * min(t - start, thold) for t in time]
    return schedule, {"time": time, "v(xcol.xcell0.sn)": sn, "v(thold_probe)": [thold] * len(time)}


def test_droop_of_column_and_model_at_known_rates():
    schedule, columns = linear_hold(5.0)                 # 40 mV in 8 ms
    marks, column, model = curves.droop_curves(columns, schedule, constant_leak(10e-15), points=5)
    assert marks == pytest.approx([0, 2e-3, 4e-3, 6e-3, 8e-3])
    assert column == pytest.approx([0, 0.01, 0.02, 0.03, 0.04], abs=1e-9)
    # 10 fA on 20 fF is 0.5 V/s: 4 mV in 8 ms
    assert model == pytest.approx([0, 1e-3, 2e-3, 3e-3, 4e-3], abs=1e-6)


def test_a_hold_without_thold_fails():
    schedule, columns = linear_hold(5.0)
    columns["v(thold_probe)"] = [0.0] * len(columns["time"])
    with pytest.raises(FigureError):
        curves.droop_curves(columns, schedule, constant_leak(10e-15))


# -----------------------------------------------------------------------------
# Monitor period against temperature
# -----------------------------------------------------------------------------
def monitor_run(folder, name, period_ms):
    import monitor_figures

    run = folder / name
    run.mkdir()
    (run / "post.log").write_text("".join(f"{figure} = 1\n" for figure in monitor_figures.TABLE_FIGURES
                                          if figure != "period_ms") + f"period_ms = {period_ms}\n")


def test_monitor_periods_by_temperature_and_gmin(tmp_path):
    monitor_run(tmp_path, "tt_gmin_low_0.0_temp_70.0", 236.0)
    monitor_run(tmp_path, "tt_gmin_low_0.0_temp_0.0", 3466.0)
    monitor_run(tmp_path, "tt_temp_0.0_gmin_low_1.0", 9000.0)
    monitor_run(tmp_path, "sf_temp_27.0", 4600.0)
    periods = curves.monitor_periods(tmp_path)
    assert periods[("tt", 0)] == [(0.0, 3466.0), (70.0, 236.0)]
    assert periods[("tt", 1)] == [(0.0, 9000.0)]
    assert periods[("sf", 0)] == [(27.0, 4600.0)]


@pytest.mark.parametrize("name", ["tt_gmin_low_0.0", "tt_temp_27.0_gmin_low_2.0", "tt_temp_x", "tt_temp_."])
def test_a_monitor_run_without_its_temperature_or_gmin_fails(tmp_path, name):
    monitor_run(tmp_path, name, 236.0)
    with pytest.raises(FigureError):
        curves.monitor_periods(tmp_path)


def test_a_monitor_run_of_another_name_fails(tmp_path):
    monitor_run(tmp_path, "tt_vdd_1.8", 236.0)
    with pytest.raises(FigureError):
        curves.monitor_periods(tmp_path)
