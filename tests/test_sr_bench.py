# =============================================================================
# test_sr_bench.py    figures of the self-refresh bench
# =============================================================================
import pytest

import sr_bench as bench


def leak_log(late, early=None):
    early = early or late
    return "".join(f"leak_early_{source}_nw = {early[source]}\nleak_late_{source}_nw = {late[source]}\n"
                   for source in late)


LEAK = {"vcol": 7.0, "vwwl_vdd": 0.2, "vwwl_vwr": 9.0, "vrwl": 0.02, "vosc": 0.01, "vref_supply": 0.0}


# -----------------------------------------------------------------------------
# Parked leakage
# -----------------------------------------------------------------------------
def test_the_late_window_is_taken():
    early = dict(LEAK, vcol=7.1)
    assert bench.parked_leakage(leak_log(LEAK, early))["vcol"] == 7.0


def test_a_change_under_a_picowatt_counts_as_settled():
    cold = dict(LEAK, vcol=0.0052)
    assert bench.parked_leakage(leak_log(cold, dict(cold, vcol=0.0047)))["vcol"] == 0.0052
    with pytest.raises(bench.BenchError, match="settled"):
        bench.parked_leakage(leak_log(cold, dict(cold, vcol=0.0030)))


def test_a_window_still_falling_fails():
    with pytest.raises(bench.BenchError, match="settled"):
        bench.parked_leakage(leak_log(LEAK, dict(LEAK, vwwl_vwr=9.5)))


@pytest.mark.parametrize("log", ["", leak_log(LEAK).replace("leak_late_vrwl_nw = 0.02\n", ""),
                                 leak_log(LEAK).replace("= 9.0", "= nan9"),
                                 leak_log(LEAK) + "leak_late_vcol_nw = 7.0\n",
                                 leak_log(dict(LEAK, vosc=-0.1))])
def test_a_missing_garbled_repeated_or_negative_leakage_fails(log):
    with pytest.raises(bench.BenchError):
        bench.parked_leakage(log)


# -----------------------------------------------------------------------------
# Burst energy and lines
# -----------------------------------------------------------------------------
def burst_log(gross, seconds):
    return f"burst_s = {seconds}\n" + "".join(f"burst_{source}_pj = {value}\n" for source, value in gross.items())


def test_the_leakage_over_the_burst_is_taken_off():
    # 10 nW over 4 us is 0.04 pJ
    gross = {source: 1.0 for source in LEAK}
    energy = bench.burst_energy(burst_log(gross, 4e-6), dict(LEAK, vcol=10.0))
    assert energy["vcol"] == pytest.approx(0.96)
    assert energy["vref_supply"] == pytest.approx(1.0)


def test_a_burst_of_no_length_fails():
    with pytest.raises(bench.BenchError):
        bench.burst_energy(burst_log({source: 1.0 for source in LEAK}, 0), LEAK)


def test_each_burst_is_spread_over_the_period():
    # 100 pJ of macro burst every 0.5 s is 0.2 nW
    energy = {"vcol": 60.0, "vwwl_vdd": 10.0, "vwwl_vwr": 30.0, "vrwl": 0.0, "vosc": 5.0, "vref_supply": 50.0}
    result = bench.lines(LEAK, energy, 0.5, 0.3)
    assert result["macro_leak_nw"] == pytest.approx(16.22)
    assert result["refresh_nw"] == pytest.approx(0.2)
    assert result["osc_nw"] == pytest.approx(0.01 + 0.01)
    assert result["vref_nw"] == pytest.approx(0.1)
    assert result["monitor_nw"] == 0.3
    assert result["analog_nw"] == pytest.approx(16.22 + 0.2 + 0.02 + 0.1 + 0.3)


def test_a_longer_period_gives_less_refresh():
    energy = {source: 10.0 for source in LEAK}
    assert bench.lines(LEAK, energy, 2.0, 0.3)["refresh_nw"] < bench.lines(LEAK, energy, 1.0, 0.3)["refresh_nw"]


def test_a_period_of_no_length_fails():
    with pytest.raises(bench.BenchError):
        bench.lines(LEAK, {source: 1.0 for source in LEAK}, 0.0, 0.3)
