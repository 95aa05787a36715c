# =============================================================================
# test_ctrl_bench.py    reset test figures of the controller bench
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
def test_failures_and_lost_rows_are_read():
    text = "FAIL row 3 refreshed late at 10\nrows lost without refresh = 16\nfailures = 1\n"
    assert bench.parse_bench_log(text) == {"failures": 1, "rows_lost_without_refresh": 16}


@pytest.mark.parametrize("text", ["", "failures = 0\n", "rows lost without refresh = 16\nfailures = x\n",
                                  "FAIL late\nrows lost without refresh = 16\nfailures = 0\n",
                                  "rows lost without refresh = 16\nfailures = 0\nfailures = 0\n"])
def test_a_missing_garbled_or_uncounted_figure_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_bench_log(text)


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
