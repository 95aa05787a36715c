# =============================================================================
# test_control_waves.py    timing rules of the generated control waveforms
# =============================================================================
import pytest

import control_waves as waves


def edges(wave):
    return [time for time, _ in wave.changes]


def first_change(wave, after, level):
    return next(time for time, new in wave.changes if time >= after and new == level)


# -----------------------------------------------------------------------------
# Pattern coverage
# -----------------------------------------------------------------------------
def test_pattern_reads_every_bit_of_checkerboard_and_inverse():
    schedule = waves.pattern_schedule()
    assert len(schedule.reads) == 512
    seen = {}
    for read in schedule.reads:
        seen.setdefault((read.row, read.column), []).append(read.expected)
    assert len(seen) == 256
    for (row, column), expected in seen.items():
        assert expected == [(row + column) % 2, (row + column + 1) % 2]


def test_pattern_is_64_operations_of_100_ns():
    schedule = waves.pattern_schedule()
    assert len(schedule.operations) == 64
    assert schedule.end - waves.START_NS == pytest.approx(6400.0)


# -----------------------------------------------------------------------------
# Write timing
# -----------------------------------------------------------------------------
def test_write_sets_data_before_wordline_and_holds_it_after():
    schedule = waves.Schedule(columns=2)
    schedule.write(3, [1, 0])
    start = waves.START_NS
    wwl = schedule.waves["wwl_en3"]
    assert wwl.changes == [(start + 25.0, 1), (start + 50.0, 0)]
    # d_b is the inverse of the data: a 1 pulls d_b low, a 0 leaves it high
    assert schedule.waves["d_b0"].changes == [(start, 0), (start + 75.0, 1)]
    assert schedule.waves["d_b1"].changes == []
    assert schedule.waves["d_b0"].at(start + 49.9) == 0


def test_write_refuses_wrong_bits_and_rows():
    schedule = waves.Schedule(columns=2)
    with pytest.raises(waves.WaveError):
        schedule.write(0, [1])
    with pytest.raises(waves.WaveError):
        schedule.write(0, [1, 2])
    with pytest.raises(waves.WaveError):
        schedule.write(16, [1, 0])


def test_wave_refuses_a_change_back_in_time():
    wave = waves.Wave("sae", 0)
    wave.set(10.0, 1)
    with pytest.raises(waves.WaveError):
        wave.set(5.0, 0)


# -----------------------------------------------------------------------------
# Read phases
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("fast", [False, True])
def test_precharge_and_evaluate_do_not_overlap(fast):
    schedule = waves.Schedule(columns=1)
    (schedule.read_fast if fast else schedule.read)(5, [1])
    pre_b, rwl_b, sae = schedule.waves["pre_b"], schedule.waves["rwl_b5"], schedule.waves["sae"]
    precharge_ends = first_change(pre_b, 0, 1)
    rwl_rises = first_change(rwl_b, 0, 0)
    rwl_falls = first_change(rwl_b, rwl_rises, 1)
    sae_falls = first_change(sae, 0, 0)
    precharge_starts = first_change(pre_b, precharge_ends, 0)
    assert rwl_rises - (precharge_ends + waves.EDGE_NS) >= 1.0
    assert precharge_starts - (max(rwl_falls, sae_falls) + waves.EDGE_NS) >= 1.0


def test_fast_read_senses_3_5_ns_after_rwl_and_late_read_25_ns():
    schedule = waves.Schedule(columns=1)
    schedule.read_fast(0, [1])
    schedule.read_fast(1, [0], sense_ns=waves.LATE_SENSE_NS)
    fast, late = schedule.reads
    assert fast.sae - fast.rwl == pytest.approx(3.5)
    assert late.sae - late.rwl == pytest.approx(25.0)
    assert fast.fast and not late.fast
    assert fast.rwl < fast.sae < fast.time < fast.end <= late.rwl


def test_controller_read_samples_q_before_the_next_operation():
    schedule = waves.Schedule(columns=1)
    schedule.read(2, [0])
    read = schedule.reads[0]
    assert read.rwl == waves.START_NS + 25.0
    assert read.sae == waves.START_NS + 50.0
    assert read.sae < read.time < read.end == schedule.end


# -----------------------------------------------------------------------------
# Hold
# -----------------------------------------------------------------------------
def test_hold_times_become_thold_expressions_and_seconds():
    schedule = waves.Schedule(columns=1)
    schedule.write(0, [1])
    schedule.hold()
    schedule.idle(20.0)
    schedule.read_fast(0, [1])
    before, after = schedule.hold_at - 10.0, schedule.reads[0].rwl
    assert schedule.stamp(before) == f"{before:g}n"
    assert schedule.stamp(after) == f"{{thold+{after * 1e-9:.6e}}}"
    assert schedule.seconds(after, 8e-3) == pytest.approx(8e-3 + after * 1e-9)
    assert schedule.seconds(before, 8e-3) == pytest.approx(before * 1e-9)


def test_hold_leaves_every_control_at_standby_and_d_b_at_the_deck_level():
    schedule = waves.hold_schedule()
    for name, wave in schedule.waves.items():
        base = name.rstrip("0123456789")
        expected = waves.HELD if base == "d_b" else waves.STANDBY[base]
        assert wave.at(schedule.hold_at) == expected
    assert schedule.held_volts == waves.HOLD_D_B
    # the d_b edge is over when the hold starts, not stretched across thold
    points = schedule.waves["d_b0"].pwl(schedule.stamp, "{vdd}", schedule.held_volts)
    assert points[-2:] == [f"{schedule.hold_at - waves.EDGE_NS:g}n {{vdd}}",
                           f"{schedule.hold_at:g}n {waves.HOLD_D_B}"]


def test_a_held_level_needs_its_volts():
    wave = waves.Wave("d_b0", 1)
    wave.set(10.0, waves.HELD)
    with pytest.raises(waves.WaveError):
        wave.pwl(lambda time: f"{time:g}n")


def test_parked_schedule_returns_d_b_low_after_a_write_and_unparked_high():
    for park in (waves.PARKED, 1):
        schedule = waves.Schedule(columns=2, park=park)
        assert schedule.waves["d_b0"].at(0.0) == park
        schedule.write(0, [1, 0])
        start = waves.START_NS
        assert schedule.waves["d_b0"].at(start + 1.0) == 0      # writing a 1
        assert schedule.waves["d_b1"].at(start + 1.0) == 1      # writing a 0
        after = start + waves.PERIOD_NS + waves.HALF_NS + 1.0
        assert schedule.waves["d_b0"].at(after) == park
        assert schedule.waves["d_b1"].at(after) == park


def test_pattern_parks_wbl_high_between_operations():
    schedule = waves.pattern_schedule()
    assert all(schedule.waves[f"d_b{c}"].at(schedule.end) == waves.PARKED for c in range(waves.COLUMNS))


def test_hold_schedule_reads_alternate_data_so_q_moves_each_read():
    schedule = waves.hold_schedule()
    assert len(schedule.reads) == 49
    # the first read has no read before it to set q, so it is not timed
    assert not schedule.reads[0].fast
    for first, second in zip(schedule.reads, schedule.reads[1:]):
        if second.fast:
            assert first.expected != second.expected


def test_retention_cell_writes_once_then_holds_every_control_at_standby():
    schedule = waves.retention_schedule()
    assert [kind for kind, _, _ in schedule.operations] == ["write"]
    assert schedule.waves["wwl_en0"].changes[-1][0] < schedule.hold_at
    for name, wave in schedule.waves.items():
        assert wave.at(schedule.hold_at) == waves.STANDBY[name.rstrip("0123456789")]
        assert all(time <= schedule.hold_at for time, _ in wave.changes)


def test_read_level_reads_a_0_before_the_cell_under_test():
    schedule = waves.read_level_schedule()
    first, second = schedule.reads
    assert (first.row, first.expected) == (1, 0)
    assert (second.row, second.expected) == (0, 1)
    assert second.sae - second.rwl == pytest.approx(waves.FAST_SENSE_NS)


def test_committed_decks_are_current():
    assert waves.main(["--check"]) == 0


# -----------------------------------------------------------------------------
# Self-refresh slot
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("half_ns", waves.SR_HALF_LIMITS_NS)
def test_slot_write_is_at_least_as_long_as_at_20_mhz(half_ns):
    schedule = waves.Schedule(columns=1)
    schedule.slot(2, write=[1], half_ns=half_ns)
    start = waves.START_NS
    wwl_rises, wwl_falls = edges(schedule.waves["wwl_en2"])
    data_set, data_parked = edges(schedule.waves["d_b0"])
    assert data_set == start + 4 * half_ns
    assert (wwl_rises, wwl_falls) == (start + 5 * half_ns, start + 10 * half_ns)
    assert wwl_falls - wwl_rises >= waves.HALF_NS
    assert data_parked - wwl_falls == 2 * half_ns
    assert schedule.end == start + 14 * half_ns


@pytest.mark.parametrize("half_ns", waves.SR_HALF_LIMITS_NS)
def test_slot_read_keeps_the_phases_apart_and_senses_after_t_rs(half_ns):
    schedule = waves.Schedule(columns=1)
    schedule.slot(4, read=[1], half_ns=half_ns)
    pre_b, rwl_b, sae = schedule.waves["pre_b"], schedule.waves["rwl_b4"], schedule.waves["sae"]
    read = schedule.reads[0]
    assert edges(pre_b)[0] == waves.START_NS
    assert rwl_b.changes == [(read.rwl, 0), (read.rwl + 2 * half_ns, 1)]
    assert sae.changes == [(read.sae, 1), (read.sae + half_ns, 0)]
    assert read.rwl - (edges(pre_b)[0] + waves.EDGE_NS) >= 1.0
    assert edges(pre_b)[1] - (edges(sae)[1] + waves.EDGE_NS) >= 1.0
    assert read.sae - read.rwl >= waves.FAST_SENSE_NS
    assert edges(sae)[1] < read.time < read.end == waves.START_NS + 4 * half_ns


def test_slot_refuses_half_periods_outside_its_range_and_an_empty_slot():
    schedule = waves.Schedule(columns=1)
    for half_ns in (5.9, 25.1):
        with pytest.raises(waves.WaveError):
            schedule.slot(0, write=[1], half_ns=half_ns)
    with pytest.raises(waves.WaveError):
        schedule.slot(0)
    with pytest.raises(waves.WaveError):
        schedule.slot(0, write=[2])


def test_write_sr_reads_each_node_after_d_b_is_back_and_before_the_next_slot():
    deck = waves.write_deck(waves.write_sr_schedule(), waves.WRITE_SR_TITLE)
    slot_ns = 14 * waves.SR_HALF_NS
    for row in range(waves.ROWS):
        at = waves.START_NS + (row + 1) * slot_ns - 1.0
        assert f"meas tran sn{row} find v(xcol.xcell{row}.sn) at={at:g}n" in deck
    assert deck.startswith("* Escram write at the self-refresh slot")


def test_read_level_sr_runs_the_fast_reads_first_then_the_slot_reads():
    schedule = waves.read_level_sr_schedule()
    fast = waves.read_level_schedule()
    assert schedule.reads[:2] == fast.reads
    slot_zero, slot_one = schedule.reads[2:]
    assert (slot_zero.row, slot_zero.expected, slot_one.row, slot_one.expected) == (1, 0, 0, 1)
    assert slot_one.sae - slot_one.rwl == waves.SR_HALF_NS
    deck = waves.read_level_sr_deck()
    assert f"tran 0.1n {fast.end + 1:g}n 0" in deck
    assert f"meas tran q_read find v(q) at={slot_one.time:g}n" in deck
    for figure in ("read_level_mv", "read_level_sr_mv", "sr_excess_mv"):
        assert f'echo "{figure} = $&{figure}"' in deck
