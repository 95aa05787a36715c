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
