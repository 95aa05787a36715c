# =============================================================================
# test_retention.py    retention to failure from leak currents by level
# =============================================================================
import math

import pytest

import retention as rt

LEVELS = [-0.05, 0.0, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.62]


def levels_log(path, leaks, cap=25e-15, levels=LEVELS):
    """A levels deck's log: leaks is one function of V a node (A out of the node)."""
    lines = ["Circuit: retention levels", "No. of Data Rows : 12"]
    for index, level in enumerate(levels):
        lines.append(f"level_{index} = {level}")
        for node, leak in enumerate(leaks):
            lines.append(f"leak_{node}_{index} = {leak(level):.6e}")
    for index, level in enumerate(levels):
        if level >= 0.4:
            for node in range(len(leaks)):
                lines.append(f"cap_{node}_{index} = {cap:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def flat(current, zero=0.03):
    """current out of the node from 50 mV up, into it below zero."""
    return lambda v: current if v >= 0.05 else current * (v - zero) / (0.05 - zero)


# -----------------------------------------------------------------------------
# Fall time
# -----------------------------------------------------------------------------
def test_fall_time_of_a_constant_leak():
    # 25 fF at 25 fA falls 1 V/s: 0.6 s from 1.5 to 0.9 V
    leak, cap = [(0.0, 25e-15), (1.8, 25e-15)], [(0.0, 25e-15), (1.8, 25e-15)]
    assert rt.fall_time(leak, cap, 1.5, 0.9) == pytest.approx(0.6, rel=1e-9)
    assert rt.fall_time([(0.0, 50e-15), (1.8, 50e-15)], cap, 1.5, 0.9) == pytest.approx(0.3, rel=1e-9)


def test_fall_time_of_a_leak_proportional_to_the_level():
    # I = g V (gmin-like): t = C / g ln(high / low)
    g = 1e-15
    leak = [(v / 10, g * v / 10) for v in range(1, 19)]
    cap = [(0.1, 20e-15), (1.8, 20e-15)]
    assert rt.fall_time(leak, cap, 1.6, 0.8) == pytest.approx(20 * math.log(2), rel=1e-6)


def test_fall_time_refuses_a_leak_into_the_node_or_a_range_outside_the_levels():
    cap = [(0.0, 25e-15), (1.8, 25e-15)]
    with pytest.raises(rt.RetentionError):
        rt.fall_time([(0.0, -1e-15), (1.8, 1e-15)], cap, 1.5, 0.5)
    with pytest.raises(rt.RetentionError):
        rt.fall_time([(0.5, 1e-15), (1.4, 1e-15)], cap, 1.5, 0.9)
    with pytest.raises(rt.RetentionError):
        rt.fall_time([(0.0, 1e-15), (1.8, 1e-15)], cap, 0.9, 1.5)


def test_zero_level_is_where_the_leak_turns_outward():
    assert rt.zero_level([(0.0, -2e-15), (0.1, 2e-15), (0.2, 3e-15)]) == pytest.approx(0.05)
    assert rt.zero_level([(0.0, 1e-15), (0.1, 2e-15)]) == 0.0
    with pytest.raises(rt.RetentionError):
        rt.zero_level([(0.0, -2e-15), (0.1, -1e-15)])


# -----------------------------------------------------------------------------
# Logs and cases
# -----------------------------------------------------------------------------
def test_curves_read_every_node(tmp_path):
    nodes = rt.curves(levels_log(tmp_path / "run.log", [flat(10e-15), flat(20e-15)]))
    assert len(nodes) == 2
    leak, cap = nodes[1]
    assert [v for v, _ in leak] == LEVELS
    assert leak[-1][1] == pytest.approx(20e-15)
    assert cap[0] == (0.4, pytest.approx(25e-15))


@pytest.mark.parametrize("damage", ["drop", "nan", "few", "nocap"])
def test_curves_refuse_a_damaged_log(tmp_path, damage):
    path = levels_log(tmp_path / "run.log", [flat(10e-15)], levels=LEVELS[:7] if damage == "few" else LEVELS)
    text = path.read_text()
    if damage == "drop":
        text = text.replace("leak_0_5 = ", "leak_0_5 : ")
    elif damage == "nan":
        text = text.replace("leak_0_5 = 1.000000e-14", "leak_0_5 = nan")
    elif damage == "nocap":
        text = "\n".join(line for line in text.split("\n") if not line.startswith("cap_"))
    path.write_text(text)
    with pytest.raises(rt.RetentionError):
        rt.curves(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(rt.RetentionError):
        rt.curves(tmp_path / "none.log")


@pytest.mark.parametrize("leaks, worst", [((10e-15, 20e-15), 1), ((20e-15, 10e-15), 0)])
def test_case_takes_the_shortest_retention_in_either_order(tmp_path, leaks, worst):
    levels = levels_log(tmp_path / "run.log", [flat(current) for current in leaks])
    read = tmp_path / "read.log"
    read.write_text("read_level_mv = 820\n")
    write = tmp_path / "write.log"
    write.write_text("deficit_mv = 120\n")
    found = rt.case_figures(levels, read, write)
    # 25 fF from 1.5 to 0.82 V: 0.68 V x 25 fF / 20 fA = 0.85 s, and twice that at 10 fA
    assert found["written_mv"] == pytest.approx(1500.0)
    assert found["retention_node"] == worst
    assert found["retention_s"] == pytest.approx(0.85, rel=1e-6)
    assert found["retention_best_s"] == pytest.approx(1.7, rel=1e-6)
    assert found["zero_level_mv"] == pytest.approx(30.0)


def test_case_refuses_a_readable_level_above_the_written_1(tmp_path):
    levels = levels_log(tmp_path / "run.log", [flat(10e-15)])
    read = tmp_path / "read.log"
    read.write_text("read_level_mv = 1550\n")
    write = tmp_path / "write.log"
    write.write_text("deficit_mv = 120\n")
    with pytest.raises(rt.RetentionError):
        rt.case_figures(levels, read, write)
    read.write_text("read level search: 0.3 V did not read 0 or vdd did not read 1\n")
    with pytest.raises(rt.RetentionError):
        rt.case_figures(levels, read, write)


# -----------------------------------------------------------------------------
# Spread
# -----------------------------------------------------------------------------
def test_spread_tail_lies_below_the_median():
    times = [math.exp(0.1), math.exp(-0.1)] * 50
    found = rt.spread(times, nominal=1.0)
    sigma = math.sqrt(sum(0.01 for _ in times) / (len(times) - 1))
    assert found["log_sigma"] == pytest.approx(sigma)
    assert found["tail_s"] == pytest.approx(math.exp(-4.5 * sigma))
    assert found["tail_factor"] < 1
    assert found["worst_s"] == pytest.approx(math.exp(-0.1))
    with pytest.raises(rt.RetentionError):
        rt.spread([1.0], 1.0)


# -----------------------------------------------------------------------------
# Full hold against the prediction
# -----------------------------------------------------------------------------
def hold_data(path, thold, one, zero):
    """A wrdata file: a hold of thold seconds from 1 us, node 0 given by one(t), node 1 by zero(t)."""
    lines = ["time v(xcol.xcell0_sn) v(xcol.xcell1_sn) v(thold_probe)"]
    for step in range(201):
        time = 1e-6 + thold * step / 200
        lines.append(f"{time:.9e} {one(time - 1e-6):.9e} {zero(time - 1e-6):.9e} {thold:.9e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_hold_check_times_the_1_and_finds_the_highest_0(tmp_path):
    # 25 fF at 25 fA: 1 V/s, so 1.5 V reaches 0.82 V after 0.68 s in the hold and in the prediction
    levels = levels_log(tmp_path / "run.log", [flat(25e-15), flat(25e-15)])
    read = tmp_path / "read.log"
    read.write_text("read_level_mv = 820\n")
    write = tmp_path / "write.log"
    write.write_text("deficit_mv = 120\n")
    data = hold_data(tmp_path / "hold.dat", 1.0, lambda t: 1.5 - t, lambda t: 0.03 * min(t, 0.5) / 0.5)
    rows = rt.hold_check(data, levels, read, write)
    assert rows[0][:2] == ("one", 0)
    assert rows[0][2] == pytest.approx(0.68, rel=1e-3)
    assert rows[0][3] == pytest.approx(0.68, rel=1e-3)
    assert rows[1][:2] == ("zero", 1)
    assert rows[1][2] == pytest.approx(0.03)
    assert rows[1][3] == pytest.approx(0.03)


def test_hold_check_fails_when_the_1_outlasts_the_hold(tmp_path):
    levels = levels_log(tmp_path / "run.log", [flat(25e-15), flat(25e-15)])
    read = tmp_path / "read.log"
    read.write_text("read_level_mv = 820\n")
    write = tmp_path / "write.log"
    write.write_text("deficit_mv = 120\n")
    data = hold_data(tmp_path / "hold.dat", 0.5, lambda t: 1.5 - t, lambda t: 0.0)
    with pytest.raises(rt.RetentionError):
        rt.hold_check(data, levels, read, write)
