# =============================================================================
# test_retention_spread.py    known-answer tests of the retention statistics
# =============================================================================
import math

import pytest

import retention_spread as spread


def run_log(folder, droop, written=1500.0, text=None):
    folder.mkdir(parents=True)
    held = written - droop
    (folder / "run.log").write_text(text if text is not None else
                                    f"sn_written = {written / 1000}\n"
                                    f"sn_written_mv = {written}\nsn_held_mv = {held}\n"
                                    f"droop_mv = {droop}\nTotal analysis time (seconds) = 0.8\n")


def bench(tmp_path, droops, written=None):
    folder = tmp_path / "retention_cell"
    for k, droop in enumerate(droops, 1):
        run_log(folder / f"sf_sample_{k}", droop, written[k - 1] if written else 1500.0)
    return folder


# -----------------------------------------------------------------------------
# Statistics
# -----------------------------------------------------------------------------
def test_known_mean_sigma_and_tail(tmp_path):
    runs = spread.samples(bench(tmp_path, [60.0, 70.0, 80.0, 90.0, 100.0]), 5)
    figures = spread.spread(runs, 841.0)
    sigma = math.sqrt(250.0)                      # sample deviation of 60..100 in steps of 10
    assert figures["droop_mean_mv"] == pytest.approx(80.0)
    assert figures["droop_sigma_mv"] == pytest.approx(sigma)
    assert figures["droop_4p5sigma_mv"] == pytest.approx(80.0 + 4.5 * sigma)
    assert figures["held_mean_mv"] == pytest.approx(1420.0)
    assert figures["held_4p5sigma_mv"] == pytest.approx(1420.0 - 4.5 * sigma)
    assert figures["margin_4p5sigma_mv"] == pytest.approx(1420.0 - 4.5 * sigma - 841.0)
    assert figures["droop_allowed_mv"] == pytest.approx(1500.0 - 841.0)


def test_lognormal_tail_and_its_absence_for_a_rise(tmp_path):
    droops = [math.exp(1.0), math.exp(2.0), math.exp(3.0)]
    figures = spread.spread(spread.samples(bench(tmp_path / "a", droops), 3), 800.0)
    # logs 1, 2, 3: mean 2, sample deviation 1
    assert figures["droop_4p5sigma_lognormal_mv"] == pytest.approx(math.exp(6.5))
    assert figures["margin_4p5sigma_lognormal_mv"] == pytest.approx(1500.0 - 800.0 - math.exp(6.5))
    figures = spread.spread(spread.samples(bench(tmp_path / "b", [-1.0, 2.0, 3.0]), 3), 800.0)
    assert "droop_4p5sigma_lognormal_mv" not in figures


@pytest.mark.parametrize("droops", [[50.0, 90.0, 70.0], [90.0, 70.0, 50.0], [70.0, 50.0, 90.0]])
def test_worst_is_the_largest_droop_in_any_order(tmp_path, droops):
    figures = spread.spread(spread.samples(bench(tmp_path, droops), 3), 800.0)
    assert figures["droop_worst_mv"] == 90.0
    assert figures["droop_worst_sample"] == droops.index(90.0) + 1


@pytest.mark.parametrize("written", [[1490.0, 1510.0], [1510.0, 1490.0]])
def test_worst_held_level_is_the_lowest_in_either_order(tmp_path, written):
    # equal droops: only the written level tells the samples apart
    figures = spread.spread(spread.samples(bench(tmp_path, [60.0, 60.0], written), 2), 800.0)
    assert figures["held_worst_mv"] == 1430.0
    assert figures["margin_worst_mv"] == 630.0
    assert figures["held_worst_sample"] == written.index(1490.0) + 1


# -----------------------------------------------------------------------------
# Missing or garbled input
# -----------------------------------------------------------------------------
def test_a_missing_sample_fails(tmp_path):
    folder = bench(tmp_path, [60.0, 70.0, 80.0])
    with pytest.raises(spread.SpreadError):
        spread.samples(folder, 4)
    (folder / "sf_sample_2" / "run.log").unlink()
    with pytest.raises(spread.SpreadError):
        spread.samples(folder, 3)


@pytest.mark.parametrize("text", ["", "droop_mv = 60\nsn_held_mv = 1440\n",
                                  "droop_mv = x\nsn_written_mv = 1500\nsn_held_mv = 1440\n",
                                  "droop_mv = nan\nsn_written_mv = 1500\nsn_held_mv = 1440\n"])
def test_a_garbled_log_fails(tmp_path, text):
    folder = bench(tmp_path, [60.0])
    run_log(folder / "sf_sample_2", 0.0, text=text)
    with pytest.raises(spread.SpreadError):
        spread.samples(folder, 2)


def test_one_sample_gives_no_sigma(tmp_path):
    with pytest.raises(spread.SpreadError):
        spread.spread(spread.samples(bench(tmp_path, [60.0]), 1), 800.0)


def test_main_exits_non_zero_without_a_read_level(tmp_path, capsys):
    folder = bench(tmp_path, [60.0, 70.0])
    assert spread.main(["--samples", "2", "--read-level", str(tmp_path / "absent.log"), f"sf={folder}"]) == 1
    level = tmp_path / "level.log"
    level.write_text("read_level_mv = 841.08\n")
    assert spread.main(["--samples", "2", "--read-level", str(level), f"sf={folder}"]) == 0
    assert "sf.droop_mean_mv = 65.000" in capsys.readouterr().out
    assert spread.main(["--samples", "2", "--read-level", str(level), str(folder)]) == 1
