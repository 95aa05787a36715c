# =============================================================================
# test_characterise.py    known-answer tests of the model's characterisation
# =============================================================================
import math

import pytest

import characterise as ch
import read_figures as figures

NS = 1e-9


def ramp(start, end, low, high, points=201, span=(0.0, 100e-9)):
    """Time axis over span and a waveform from low to high between start and end."""
    time = [span[0] + k * (span[1] - span[0]) / (points - 1) for k in range(points)]
    values = [low if t <= start else high if t >= end else low + (high - low) * (t - start) / (end - start)
              for t in time]
    return time, values


# -----------------------------------------------------------------------------
# Storage capacitance
# -----------------------------------------------------------------------------
def test_delivered_charge_of_a_constant_current():
    time = [0.0, 10 * NS, 20 * NS]
    current = [-2e-6, -2e-6, -2e-6]            # 2 uA out of the supply
    assert ch.delivered_charge(time, current, 5 * NS, 15 * NS) == pytest.approx(20e-15)


def test_storage_capacitance_is_the_charge_difference_over_the_swing_difference():
    # 25 fF charged 1.5 V in the first window; both windows carry 10 fC of other charge
    capacitance, other = 25e-15, 10e-15
    time = [k * NS for k in range(0, 201)]
    current, sn = [], []
    for t in time:
        first = 20 * NS <= t < 40 * NS
        second = 120 * NS <= t < 140 * NS
        share = (capacitance * 1.5 if first else 0.0) + other
        current.append(-share / (20 * NS) if first or second else 0.0)
    for t in time:
        sn.append(0.0 if t < 20 * NS else min(1.5, 1.5 * (t - 20 * NS) / (20 * NS)))
    windows = [(20 * NS, 40 * NS), (120 * NS, 140 * NS)]
    assert ch.storage_capacitance(time, current, sn, windows) == pytest.approx(capacitance, rel=0.02)
    # the windows swapped give a negative swing, which must fail
    with pytest.raises(ch.CharacteriseError):
        ch.storage_capacitance(time, current, sn, windows[::-1])


def test_charge_window_outside_the_run_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.delivered_charge([0.0, 1e-9], [0.0, 0.0], 0.5e-9, 2e-9)


# -----------------------------------------------------------------------------
# Delays
# -----------------------------------------------------------------------------
def test_delay_from_a_falling_cause_to_a_falling_effect():
    time, cause = ramp(10 * NS, 11 * NS, 1.8, 0.0)
    _, effect = ramp(12 * NS, 16 * NS, 3.3, 0.0)
    # cause through 0.9 V at 10.5 ns, effect through 0.33 V at 15.6 ns
    assert ch.delay(time, cause, effect, 0.9, 0.33, False, False, 0, 100 * NS) == pytest.approx(5.1 * NS, abs=0.01 * NS)
    # the effect's edge in the wrong direction is no delay
    with pytest.raises(ch.CharacteriseError):
        ch.delay(time, cause, effect, 0.9, 0.33, False, True, 0, 100 * NS)


# -----------------------------------------------------------------------------
# Leakage
# -----------------------------------------------------------------------------
def test_leak_rate_of_a_linear_droop():
    # 7.5 mV/ms from 1.5 V: the 8 ms window moves 60 mV, so the 1 ms one is taken
    time = [k * 1e-6 for k in range(0, 8001)]
    sn = [1.5 - 7.5 * t for t in time]
    voltage, rate = ch.leak_rate(time, sn)
    assert rate == pytest.approx(-7.5, rel=1e-6)
    assert voltage == pytest.approx(1.5 - 7.5e-3 / 2, abs=1e-6)


def test_leak_rate_takes_a_short_window_for_a_fast_node():
    # a node rising 100 V/s: windows up to 100 us (10 mV) stay under 20 mV
    time = [k * 1e-6 for k in range(0, 8001)]
    sn = [min(-0.3 + 100 * t, 0.0) for t in time]
    voltage, rate = ch.leak_rate(time, sn)
    assert rate == pytest.approx(100, rel=1e-6)
    assert voltage == pytest.approx(-0.3 + 5e-3, abs=1e-6)


def test_leak_curve_sorts_points_and_signs_current_out_of_the_node():
    time = [k * 1e-6 for k in range(0, 8001)]
    columns = {"time": time,
               "v(xcol.xcell0_sn)": [1.0 - 1.0 * t for t in time],     # falling: current out
               "v(xcol.xcell1_sn)": [-0.2 + 2.0 * t for t in time]}    # rising: current in
    curve = ch.leak_curve(columns, 2, 20e-15)
    assert [round(v, 2) for v, _ in curve] == [-0.19, 1.0]
    assert curve[0][1] == pytest.approx(-40e-15)
    assert curve[1][1] == pytest.approx(20e-15)


def test_leak_levels_span_the_written_zero_to_vdd():
    levels = ch.leak_levels(1.62)
    assert len(levels) == 16
    assert levels[0] == pytest.approx(-0.3) and levels[-1] == pytest.approx(1.62)


# -----------------------------------------------------------------------------
# Floating bitline
# -----------------------------------------------------------------------------
def test_float_time_from_release_to_vref():
    vdd = 1.62
    time = [k * 1e-6 for k in range(0, 1001)]
    pre_b = [0.0 if t < 10e-6 else vdd for t in time]
    rbl = [vdd if t < 10e-6 else vdd - 0.4 * (t - 10e-6) / 100e-6 for t in time]   # 0.2 V down at 60 us
    seconds, found = ch.float_time({"time": time, "v(rbl)": rbl, "v(pre_b)": pre_b}, vdd)
    assert found and seconds == pytest.approx(50e-6, rel=0.03)


def test_float_time_that_never_falls_is_the_run_and_not_found():
    vdd = 1.62
    time = [k * 1e-6 for k in range(0, 101)]
    pre_b = [0.0 if t < 10e-6 else vdd for t in time]
    seconds, found = ch.float_time({"time": time, "v(rbl)": [vdd] * len(time), "v(pre_b)": pre_b}, vdd)
    assert not found and seconds == pytest.approx(90e-6, rel=0.03)


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------
PARAMS = {"c_sn": 25e-15, "v_write1": 1.5, "v_write0": -0.25, "v_read1": 0.62, "leak_points": 2,
          "leak_v_0": -0.3, "leak_i_0": 1e-13, "leak_v_1": 1.8, "leak_i_1": 1e-13,
          "leak_high_points": 2, "leak_high_v_0": -0.3, "leak_high_i_0": 2.5e-14,
          "leak_high_v_1": 1.8, "leak_high_i_1": 2.5e-14}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    ch.write_params(PARAMS, path)
    assert ch.read_params(path) == pytest.approx(PARAMS)
    assert path.read_text().split("\n")[0] == "c_sn 2.5e-14"


@pytest.mark.parametrize("text", ["c_sn\n", "c_sn 1e-14 fF\n", "c_sn one\n", "c_sn 1\nc_sn 2\n", "C_SN 1\n",
                                  "c_sn nan\n"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(ch.CharacteriseError):
        ch.read_params(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError):
        ch.read_params(tmp_path / "none.txt")


# -----------------------------------------------------------------------------
# Hold and leak scale
# -----------------------------------------------------------------------------
def test_held_level_of_a_constant_leak():
    # 0.1 pA out of 25 fF is 4 V/s: 32 mV in 8 ms
    assert 1.5 - ch.held_level(PARAMS, 1.5, 8e-3) == pytest.approx(0.032, rel=1e-6)
    assert 1.5 - ch.held_level(PARAMS, 1.5, 8e-3, scale=2) == pytest.approx(0.064, rel=1e-6)


def test_leak_scale_of_a_constant_leak():
    # a fall of 0.88 V at 4 V/s takes 0.22 s, so 8 ms needs 27.5 times the leak
    assert ch.leak_scale_for(PARAMS, 8e-3) == pytest.approx(27.5, rel=1e-6)
    scale = ch.leak_scale_for(PARAMS, 8e-3)
    assert ch.held_level(PARAMS, 1.5, 8e-3, scale=scale) == pytest.approx(0.62, abs=1e-3)


def test_each_wbl_level_has_its_own_curve():
    # 25 fA with wbl high is a quarter of the wbl-low leak: 8 mV in 8 ms, and 4 times the scale
    assert 1.5 - ch.held_level(PARAMS, 1.5, 8e-3, curve="leak_high") == pytest.approx(0.008, rel=1e-6)
    assert ch.leak_scale_for(PARAMS, 8e-3, curve="leak_high") == pytest.approx(27.5 * 4, rel=1e-6)
    with pytest.raises(ch.CharacteriseError):
        ch.leak_points({key: value for key, value in PARAMS.items() if not key.startswith("leak_high")},
                       "leak_high")


def test_leak_deck_holds_wbl_at_its_curve_level(tmp_path):
    netlist = tmp_path / "column.spice"
    netlist.write_text("* column\n")
    low = ch.leak_deck(tmp_path / "header.spice", netlist, False, [0.0, 1.0], "leak")
    high = ch.leak_deck(tmp_path / "header.spice", netlist, False, [0.0, 1.0], "leak_high")
    assert "vd_b0 src_d_b0 0 pwl(0 {vdd})" in low and "wrdata leak.dat" in low
    assert "vd_b0 src_d_b0 0 pwl(0 0)" in high and "wrdata leak_high.dat" in high


def test_leak_scale_follows_a_sloped_curve():
    # I = 0.1 pA x V/V0: the fall from 1.5 to 0.62 V takes C V0 / I0 ln(1.5 / 0.62)
    params = dict(PARAMS, leak_points=2, leak_v_0=0.0, leak_i_0=0.0, leak_v_1=1.0, leak_i_1=1e-13)
    params["leak_points"] = 3
    params["leak_v_2"], params["leak_i_2"] = 2.0, 2e-13
    expected = 25e-15 * 1.0 / 1e-13 * math.log(1.5 / 0.62) / 8e-3
    assert ch.leak_scale_for(params, 8e-3) == pytest.approx(expected, rel=1e-4)


def test_leak_scale_without_leakage_fails():
    params = dict(PARAMS, leak_i_0=0.0, leak_i_1=0.0)
    with pytest.raises(ch.CharacteriseError):
        ch.leak_scale_for(params, 8e-3)
    with pytest.raises(ch.CharacteriseError):
        ch.leak_scale_for(dict(PARAMS, v_read1=1.6), 8e-3)


def test_read_level_missing_from_the_search_log_fails():
    assert ch.read_level("read_level_mv = 619.043\n") == pytest.approx(0.619043)
    with pytest.raises(ch.CharacteriseError):
        ch.read_level("read level search: 0.3 V did not read 0 or vdd did not read 1\n")


def test_placed_deck_needs_its_column_include():
    with pytest.raises(ch.CharacteriseError):
        ch.placed("* deck\n.end\n", "h.spice", "n.spice", True)
    text = ch.placed("* deck\n.include ../cells/escram_column.spice\n.ic v(xcol.xcell3.sn)=1\n", "h", "n", True)
    assert ".include h\n.include n" in text and "xcol.xcell3_sn" in text
