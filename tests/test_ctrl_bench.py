# =============================================================================
# test_ctrl_bench.py    figures of the controller and self-refresh bench
# =============================================================================
import pytest

import ctrl_bench as bench

CLEAN = "reset_unknown_bits = 0000\nreset_order_failures = 0\nreset_unknowns = 0\n"


def test_known_counts_are_read():
    assert bench.parse_reset_log(CLEAN) == {"reset_unknowns": 0, "reset_order_failures": 0}
    text = ("FAIL reset at half cycle 3 of a refresh slot: d_b moved at 10\n"
            "reset_order_failures = 1\nreset_unknowns = 16\n")
    assert bench.parse_reset_log(text) == {"reset_unknowns": 16, "reset_order_failures": 1}


@pytest.mark.parametrize("text", ["", "reset_unknowns = 0\n", CLEAN + "reset_unknowns = 2\n",
                                  "reset_order_failures = 0\nreset_unknowns = x\n",
                                  "FAIL burst after the power-up reset\n" + CLEAN])
def test_a_missing_repeated_garbled_or_hidden_figure_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_reset_log(text)


def test_the_reset_test_of_the_rtl_runs_clean(tmp_path):
    assert bench.run_reset_test(tmp_path) == {"reset_unknowns": 0, "reset_order_failures": 0}


# -----------------------------------------------------------------------------
# Testbench figures
# -----------------------------------------------------------------------------
BENCH_END = "rows lost without refresh = 16\nowner_changes = 70\nself_refresh_bursts = 10\n"


def test_failures_lost_rows_and_bursts_are_read():
    text = "FAIL row 3 refreshed late at 10\n" + BENCH_END + "failures = 1\n"
    assert bench.parse_bench_log(text) == {"failures": 1, "rows_lost_without_refresh": 16, "self_refresh_bursts": 10}


@pytest.mark.parametrize("text", ["", "failures = 0\n", BENCH_END + "failures = x\n",
                                  "FAIL late\n" + BENCH_END + "failures = 0\n",
                                  BENCH_END + "failures = 0\nfailures = 0\n",
                                  "rows lost without refresh = 16\nfailures = 0\n",
                                  BENCH_END + "self_refresh_bursts = 3\nfailures = 0\n"])
def test_a_missing_garbled_or_uncounted_figure_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_bench_log(text)


def test_the_two_oscillator_runs_are_summed_and_their_evidence_kept():
    runs = {6.0: {"failures": 2, "rows_lost_without_refresh": 16, "self_refresh_bursts": 10},
            25.0: {"failures": 1, "rows_lost_without_refresh": 12, "self_refresh_bursts": 9}}
    figures = bench.combined(runs)
    assert figures["failures"] == 3
    assert figures["rows_lost_without_refresh"] == 12 and figures["self_refresh_bursts"] == 9
    assert figures["failures_osc_6ns"] == 2 and figures["self_refresh_bursts_osc_25ns"] == 9


def test_the_bench_runs_at_both_ends_of_the_oscillator_range():
    assert bench.OSC_HALF_NS == (6.0, 25.0)


def test_the_bench_sources_build(tmp_path):
    build = bench.subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tb.vvp"), *map(str, bench.BENCH_SOURCES)],
                                 capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr


# -----------------------------------------------------------------------------
# Corner header
# -----------------------------------------------------------------------------
TT_HEADER = """* tt
.param MC_MM_SWITCH=0
.include /kit/continuous/parameters_fet_tt.spice
.include /kit/continuous/parameters_res_nom.spice
.include /kit/corners/tt.spice
.include /kit/corners/tt/specialized_cells.spice
.include /kit/rescap/res_typical__cap_typical.spice
.option seed=1
.temp 27
.param vdd=1.8
.param vwr=3.3
"""


def test_the_header_moves_to_the_corner():
    text = bench.corner_header(TT_HEADER, "sf", 1.62, 70, 3.0)
    assert "parameters_fet_sf.spice" in text and "corners/sf.spice" in text
    assert "corners/sf/specialized_cells.spice" in text and "res_typical__cap_typical" in text
    assert ".temp 70\n" in text and ".param vdd=1.62\n" in text and ".param vwr=3\n" in text
    assert "_tt" not in text and "/tt" not in text


def test_a_header_of_another_shape_fails():
    with pytest.raises(bench.BenchError):
        bench.corner_header(TT_HEADER.replace(".temp 27\n", ""), "sf", 1.62, 70, 3.0)
    with pytest.raises(bench.BenchError):
        bench.corner_header(TT_HEADER + ".param vdd=1.8\n", "sf", 1.62, 70, 3.0)


def test_the_leakiest_corner_comes_from_the_limits(tmp_path):
    assert bench.corner_values("sf") == ("sf", 1.62, 70.0, 3.0)
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "sf"\nprocess = "sf"\nvdd = 1.62\n')
    with pytest.raises(bench.BenchError):
        bench.corner_values("sf", limits)
    with pytest.raises(bench.BenchError):
        bench.corner_values("nokit", limits)


# -----------------------------------------------------------------------------
# Monitor period
# -----------------------------------------------------------------------------
def test_the_period_scales_with_the_cell_retention():
    # 300 ms against a 1200 ms cell: a quarter of the 8 ms hold
    assert bench.scaled_period_ns(300.0, 1200.0) == pytest.approx(2e6)
    assert bench.scaled_period_ns(600.0, 1200.0) == pytest.approx(4e6)


@pytest.mark.parametrize("period_ms, retention_ms", [(1200.0, 300.0), (0.0, 300.0), (-1.0, 300.0), (300.0, 300.0)])
def test_a_period_that_does_not_fit_under_the_retention_fails(period_ms, retention_ms):
    with pytest.raises(bench.BenchError):
        bench.scaled_period_ns(period_ms, retention_ms)


def test_the_monitor_deck_takes_the_monitor_from_the_netlist():
    text = bench.monitor_deck(bench.MONITOR_DECK.read_text(), "/h/header.spice", "/n/netlist.spice", True)
    assert "escram_retention_monitor.spice" not in text
    assert ".include /h/header.spice\n.include /n/netlist.spice" in text
    assert "xmon" in text


@pytest.mark.parametrize("text", ["* no monitor\n.include ../cells/escram_column.spice\n",
                                  bench.MONITOR_INCLUDE + "\n" + bench.MONITOR_INCLUDE + "\n"])
def test_a_monitor_deck_of_another_shape_fails(text):
    with pytest.raises(bench.BenchError):
        bench.monitor_deck(text, "/h/header.spice", "/n/netlist.spice", True)
