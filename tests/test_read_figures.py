# =============================================================================
# test_read_figures.py    known-answer tests of the hold bench figures
# =============================================================================
import pytest

import control_waves as waves
import read_figures as figures

VDD = 1.8
STEP = 0.05e-9


# -----------------------------------------------------------------------------
# Waveform helpers
# -----------------------------------------------------------------------------
def test_crossing_of_a_ramp_rising_and_falling():
    time = [0.0, 1e-9, 2e-9]
    rising = [0.0, 1.8, 1.8]
    falling = [1.8, 0.0, 0.0]
    assert figures.crossing(time, rising, 0.9, 0, 2e-9, rising=True) == pytest.approx(0.5e-9)
    assert figures.crossing(time, falling, 0.45, 0, 2e-9, rising=False) == pytest.approx(0.75e-9)
    # the wrong direction is no crossing
    assert figures.crossing(time, rising, 0.9, 0, 2e-9, rising=False) is None
    assert figures.crossing(time, falling, 0.9, 0, 2e-9, rising=True) is None


def test_window_minimum_takes_the_smaller_of_unequal_values_in_either_order():
    time = [0.0, 1.0, 2.0, 3.0]
    assert figures.window_minimum(time, [5.0, 0.2, 0.3, 5.0], 0.5, 2.5) == pytest.approx(0.2)
    assert figures.window_minimum(time, [5.0, 0.3, 0.2, 5.0], 0.5, 2.5) == pytest.approx(0.2)
    # edges of the window are interpolated, not skipped
    assert figures.window_minimum(time, [0.0, 1.0, 1.0, 1.0], 0.5, 2.5) == pytest.approx(0.5)


def test_value_at_outside_the_run_fails():
    with pytest.raises(figures.FigureError):
        figures.value_at([0.0, 1.0], [0.0, 1.0], 2.0)


# -----------------------------------------------------------------------------
# Synthetic reads
# -----------------------------------------------------------------------------
def ramp(time, start, duration, low, high):
    """A level that moves from low to high between start and start + duration."""
    if time <= start:
        return low
    if time >= start + duration:
        return high
    return low + (high - low) * (time - start) / duration


def synthetic(schedule, access, margins, wrong=()):
    """Waveforms for a schedule of one-column fast reads.

    access[k] is q's 50% point after rwl's 50% point for read k (s); margins[k]
    is how far rbl stands from vref, on the right side, through the sense window.
    """
    end = schedule.seconds(schedule.end)
    time = [index * STEP for index in range(int(end / STEP) + 2)]
    vref = [VDD - 0.2] * len(time)
    columns = {"time": time, "v(vref)": vref}
    rbl, q, sae = [VDD] * len(time), [0.0] * len(time), [0.0] * len(time)
    out_rbl, out_ref = [VDD] * len(time), [VDD] * len(time)
    rwl = {row: [0.0] * len(time) for row in range(waves.ROWS)}
    level = 0.0
    for index, read in enumerate(schedule.reads):
        start, sae_at, done = (read.rwl * 1e-9, read.sae * 1e-9, read.end * 1e-9)
        stored = read.expected if index not in wrong else 1 - read.expected
        target = VDD if stored else 0.0
        for k, t in enumerate(time):
            if start <= t < done:
                rwl[read.row][k] = ramp(t, start, 0.1e-9, 0, VDD)
                side = -1 if read.expected else 1
                rbl[k] = vref[k] + side * margins[index]
                sae[k] = ramp(t, sae_at, 0.1e-9, 0, VDD)
                out_ref[k] = ramp(t, sae_at + 0.1e-9, 0.2e-9, VDD, 0)
                q_half = start + 0.05e-9 + access[index]
                q[k] = ramp(t, q_half - 0.05e-9, 0.1e-9, level, target)
            elif t >= done:
                q[k] = target
        level = target
    columns |= {"v(rbl)": rbl, "v(q)": q, "v(sae)": sae, "v(xcol.xsense.out_rbl)": out_rbl,
                "v(xcol.xsense.out_ref)": out_ref}
    columns |= {f"v(rwl{row})": values for row, values in rwl.items()}
    return columns


def two_reads():
    schedule = waves.Schedule(columns=1)
    schedule.read_fast(0, [1])
    schedule.read_fast(1, [0])
    return schedule


def test_known_access_and_margin_in_both_orders():
    schedule = two_reads()
    for access, margins in (([1.5e-9, 2.5e-9], [0.15, 0.12]), ([2.5e-9, 1.5e-9], [0.12, 0.15])):
        errors, timed, margin, undecided = figures.read_figures(synthetic(schedule, access, margins), schedule, VDD, 0.0)
        assert errors == 0 and undecided == 0
        assert max(timed) == pytest.approx(2.5e-9, abs=0.02e-9)
        assert margin == pytest.approx(0.12, abs=1e-6)


def test_margin_by_value_keeps_reads_of_0_and_1_apart_in_both_orders():
    schedule = two_reads()
    for margins, expected in (([0.15, 0.12], {1: 0.15, 0: 0.12}), ([0.12, 0.15], {1: 0.12, 0: 0.15})):
        _, _, worst, _ = figures.read_figures(synthetic(schedule, [1.5e-9, 1.5e-9], margins), schedule, VDD, 0.0,
                                              by_value=True)
        assert worst.keys() == expected.keys()
        for value in expected:
            assert worst[value] == pytest.approx(expected[value], abs=1e-6)


def test_a_wrong_bit_counts_as_an_error():
    schedule = two_reads()
    errors, timed, _, _ = figures.read_figures(synthetic(schedule, [1.5e-9, 1.5e-9], [0.15, 0.15], wrong=[1]),
                                               schedule, VDD, 0.0)
    assert errors == 1
    # q never leaves 1 for the wrong 0, so that read has no access time
    assert timed[1] is None


def test_a_bitline_on_the_wrong_side_gives_a_negative_margin():
    schedule = two_reads()
    _, _, margin, _ = figures.read_figures(synthetic(schedule, [1.5e-9, 1.5e-9], [0.15, -0.05]), schedule, VDD, 0.0)
    assert margin == pytest.approx(-0.05, abs=1e-6)


def test_a_missing_node_fails():
    schedule = two_reads()
    columns = synthetic(schedule, [1.5e-9, 1.5e-9], [0.15, 0.15])
    del columns["v(rbl)"]
    with pytest.raises(figures.FigureError):
        figures.read_figures(columns, schedule, VDD, 0.0)


# -----------------------------------------------------------------------------
# Stored 0 through the hold
# -----------------------------------------------------------------------------
def held_pair():
    """Row 0 stores 1 and row 1 stores 0, both held, then both read."""
    schedule = waves.Schedule(columns=1)
    schedule.write(0, [1])
    schedule.write(1, [0])
    schedule.hold()
    schedule.idle(20.0)
    schedule.read_fast(0, [1])
    schedule.read_fast(1, [0])
    return schedule


def test_held_zero_takes_the_end_of_its_write_and_both_ends_of_the_hold():
    schedule, thold = held_pair(), 8e-3
    wwl_falls = (waves.START_NS + 150.0) * 1e-9
    hold_at = schedule.hold_at * 1e-9
    end = schedule.seconds(schedule.end, thold)
    # flat at each mark, so a mark taken at the wrong time gives another value
    points = [(0.0, 0.0), (wwl_falls, 0.0), (wwl_falls + 1e-9, -0.27), (hold_at - 0.5e-9, -0.27),
              (hold_at, -0.25), (hold_at + 1e-9 + thold, -0.02), (end, -0.02)]
    columns = {"time": [when for when, _ in points], "v(xcol.xcell1.sn)": [level for _, level in points]}
    written, held_from, held_to = figures.held_zero(columns, schedule, thold, 1)
    assert written == pytest.approx(-0.27)
    assert held_from == pytest.approx(-0.25)
    assert held_to == pytest.approx(-0.02)


def test_held_errors_count_zeros_and_ones_apart_in_either_order():
    schedule = held_pair()
    for wrong, expected in (([1], (1, 0)), ([0], (0, 1)), ([], (0, 0)), ([0, 1], (1, 1))):
        columns = synthetic(schedule, [1.5e-9, 1.5e-9], [0.15, 0.15], wrong=wrong)
        assert figures.held_errors(columns, schedule, VDD, 0.0) == expected


def test_held_zero_needs_its_node_one_write_and_a_hold():
    schedule = held_pair()
    with pytest.raises(figures.FigureError):
        figures.held_zero({"time": [0.0, 1e-6]}, schedule, 0.0, 1)
    columns = {"time": [0.0, 1e-6], "v(xcol.xcell2.sn)": [0.0, 0.0]}
    with pytest.raises(figures.FigureError):
        figures.held_zero(columns, schedule, 0.0, 2)
    unheld = waves.Schedule(columns=1)
    unheld.write(1, [0])
    columns = {"time": [0.0, 1e-6], "v(xcol.xcell1.sn)": [0.0, 0.0]}
    with pytest.raises(figures.FigureError):
        figures.held_zero(columns, unheld, 0.0, 1)
    with pytest.raises(figures.FigureError):
        figures.held_errors(synthetic(two_reads(), [1.5e-9] * 2, [0.15] * 2), two_reads(), VDD, 0.0)


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------
def test_load_reads_a_wrdata_file(tmp_path):
    path = tmp_path / "hold.dat"
    path.write_text(" time v(rbl)\n 0.0 1.8\n 1e-9 1.7\n")
    assert figures.load(path) == {"time": [0.0, 1e-9], "v(rbl)": [1.8, 1.7]}


@pytest.mark.parametrize("text", ["", " time v(rbl)\n 0.0 1.8\n", " time v(rbl)\n 0 1.8\n 1e-9 x\n 2e-9 1\n",
                                  " time v(rbl)\n 0 1.8\n 1e-9\n 2e-9 1\n", " time v(rbl)\n 1e-9 1.8\n 0 1.7\n 2e-9 1\n"])
def test_load_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "hold.dat"
    path.write_text(text)
    with pytest.raises(figures.FigureError):
        figures.load(path)


def test_a_missing_file_exits_non_zero(tmp_path, capsys):
    assert figures.main(["hold", str(tmp_path / "absent.dat")]) == 1


def test_a_node_is_found_by_its_schematic_or_its_extracted_name():
    schematic = {"v(xcol.xsense.out_rbl)": [1.0]}
    extracted = {"v(xcol.xsense_out_rbl)": [2.0]}
    assert figures.column(schematic, "xcol.xsense.out_rbl") == [1.0]
    assert figures.column(extracted, "xcol.xsense.out_rbl") == [2.0]
    # a top-level node has no extracted form, and another node is no match
    assert figures.column({"v(rbl)": [3.0]}, "rbl") == [3.0]
    with pytest.raises(figures.FigureError):
        figures.column({"v(xcol.xsense_out_ref)": [2.0]}, "xcol.xsense.out_rbl")
