# =============================================================================
# test_flow.py    parsers of the controller's flow bench
# =============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# -----------------------------------------------------------------------------
# Route violations
# -----------------------------------------------------------------------------
def test_route_violations_counted():
    assert flow.parse_route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 2


def test_clean_route_is_zero():
    log = case("flow_route.log").replace("= 2.", "= 0.")
    assert flow.parse_route_violations("", log) == 0


def test_route_report_and_log_must_agree():
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations("", case("flow_route.log"))


def test_unfinished_route_fails():
    log = case("flow_route.log").replace("Complete detail routing", "")
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(case("flow_route_drc.rpt"), log)


def test_empty_route_log_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations("", "")


# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------
def test_setup_and_hold_slack_read_apart():
    text = case("flow_sta_slow.log")
    assert flow.parse_worst_slack(text, "max") == pytest.approx(11.2593)
    assert flow.parse_worst_slack(text, "min") == pytest.approx(-0.0412)


@pytest.mark.parametrize("garbled", ["", "worst slack max\n", "worst slack max INF\n",
                                     "worst slack max 1.0\nworst slack max 2.0\n",
                                     "worst slack max nan\n"])
def test_garbled_slack_fails(garbled):
    with pytest.raises(flow.FlowError):
        flow.parse_worst_slack(garbled, "max")


@pytest.mark.parametrize("slacks, expected", [({"slow": 1.5, "fast": -0.2}, (-0.2, "fast")),
                                              ({"slow": -0.2, "fast": 1.5}, (-0.2, "slow"))])
def test_worst_corner_in_both_orders(slacks, expected):
    assert flow.worst(slacks) == expected


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------
def test_total_power():
    assert flow.parse_total_power(case("flow_sta_power.log")) == pytest.approx(2.558815e-4, rel=1e-6)


def test_power_columns_must_add_up():
    text = case("flow_sta_power.log").replace("2.558815e-04 100.0%", "5.117630e-04 100.0%")
    with pytest.raises(flow.FlowError):
        flow.parse_total_power(text)


@pytest.mark.parametrize("garbled", ["", "Total nan\n", "Annotated 0 pin activities.\n"])
def test_garbled_power_fails(garbled):
    with pytest.raises(flow.FlowError):
        flow.parse_total_power(garbled)


# -----------------------------------------------------------------------------
# Leakage by block
# -----------------------------------------------------------------------------
def test_leakage_split_by_block():
    blocks = flow.parse_leakage_by_block(case("flow_sta_leakage.log"), ("controller", "sequencer"))
    assert blocks["controller"][0] == 2 and blocks["controller"][1] == pytest.approx(5e-12)
    assert blocks["sequencer"][0] == 2 and blocks["sequencer"][1] == pytest.approx(3e-12)
    assert blocks["top"][0] == 1 and blocks["top"][1] == pytest.approx(2e-12)


def test_a_garbled_instance_line_fails():
    text = case("flow_sta_leakage.log").replace("2.000000e-12 1.300002e-06", "2.0000e-1x 1.300002e-06")
    with pytest.raises(flow.FlowError):
        flow.parse_leakage_by_block(text, ("controller", "sequencer"))


def test_a_block_without_cells_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_leakage_by_block(case("flow_sta_leakage.log"), ("controller", "monitor"))


@pytest.mark.parametrize("garbled", ["", "Total 1 1 1 3 100.0%\n"])
def test_an_empty_leakage_report_fails(garbled):
    with pytest.raises(flow.FlowError):
        flow.parse_leakage_by_block(garbled, ("controller", "sequencer"))


# -----------------------------------------------------------------------------
# Self-refresh burst
# -----------------------------------------------------------------------------
def test_dynamic_power_split_by_block():
    dynamic = flow.parse_dynamic_by_block(case("flow_sta_sr_power.log"), ("controller", "sequencer"))
    assert dynamic["controller"] == pytest.approx(0.0, abs=1e-15)
    assert dynamic["sequencer"] == pytest.approx(6e-4)
    assert dynamic["top"] == pytest.approx(1.73e-4)


def test_a_dropped_instance_line_fails_the_dynamic_split():
    text = case("flow_sta_sr_power.log").replace(" 1.400000e-04 3.300000e-05", " 1.40000Oe-04 3.300000e-05")
    with pytest.raises(flow.FlowError):
        flow.parse_dynamic_by_block(text, ("controller", "sequencer"))


def test_burst_window():
    assert flow.parse_sr_log(case("flow_sr_power_sim.log")) == pytest.approx(2640.0)


@pytest.mark.parametrize("old, new", [("sr_rows_recorded = 16", "sr_rows_recorded = 15"),
                                      ("sr_arms_recorded = 1", "sr_arms_recorded = 0"),
                                      ("failures = 0", "failures = 1"),
                                      ("sr_osc_half_ns = 10.000", "sr_osc_half_ns = 25.000"),
                                      ("sr_window_ns = 2640.000", "sr_window_ns = 0.000"),
                                      ("sr_window_ns = 2640.000", "sr_window_ns = x"),
                                      ("sr_window_ns = 2640.000\n", "")])
def test_a_window_without_one_whole_burst_fails(old, new):
    with pytest.raises(flow.FlowError):
        flow.parse_sr_log(case("flow_sr_power_sim.log").replace(old, new))


def test_vcd_span():
    assert flow.vcd_span_ns(case("flow_sr_power.vcd")) == pytest.approx(2640.0)


@pytest.mark.parametrize("old, new", [("1ps", "1 ps"), ("1ps", "10ns")])
def test_vcd_timescale(old, new):
    expected = 2640.0 if new == "1 ps" else 2640.0 * 1e4
    assert flow.vcd_span_ns(case("flow_sr_power.vcd").replace(old, new)) == pytest.approx(expected)


@pytest.mark.parametrize("garbled", ["", "$timescale 1ps $end\n#5\n", "#0\n#10\n"])
def test_garbled_vcd_fails(garbled):
    with pytest.raises(flow.FlowError):
        flow.vcd_span_ns(garbled)


def test_no_header_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert flow.main(["--work", str(tmp_path)]) != 0
