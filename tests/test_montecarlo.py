import math

import pytest

from kotka_sizer import montecarlo


def write_run(folder, corner, seed, text):
    run = folder / f"{corner}_sample_{seed}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


@pytest.fixture
def bench(tmp_path):
    # 2, 4, 4, 4, 5, 5, 7, 9: mean 5, squares 32 about it, sample sigma sqrt(32 / 7) = 2.138
    for seed, value in enumerate([2, 4, 4, 4, 5, 5, 7, 9], start=1):
        write_run(tmp_path, "tt", seed, f"Circuit: pedestal\npedestal_mv = {value}\ngain = 0.82\n")
    return tmp_path


def test_spread_against_hand_calculation(bench):
    values = montecarlo.collect(bench, "pedestal_mv")
    result = montecarlo.spread("tt", values["tt"], "farthest")

    assert result.count == 8
    assert result.mean == pytest.approx(5.0)
    assert result.sigma == pytest.approx(math.sqrt(32 / 7))
    assert (result.worst_seed, result.worst) == (8, 9)


@pytest.mark.parametrize("samples, worst, seed", [
    ({1: 40.5, 2: 38.0, 3: 44.0}, "least", 2),
    ({1: 38.0, 2: 40.5, 3: 44.0}, "least", 1),
    ({1: 40.5, 2: 38.0, 3: 44.0}, "largest", 3),
    ({1: 44.0, 2: 38.0, 3: 40.5}, "largest", 1),
])
def test_worst_sample_in_both_orders(samples, worst, seed):
    assert montecarlo.spread("tt", samples, worst).worst_seed == seed


def test_corners_are_kept_apart(tmp_path):
    write_run(tmp_path, "ss_cold", 1, "pedestal_mv = 1\n")
    write_run(tmp_path, "ss_cold", 2, "pedestal_mv = 3\n")
    write_run(tmp_path, "ff_hot", 1, "pedestal_mv = 10\n")
    values = montecarlo.collect(tmp_path, "pedestal_mv")

    assert values == {"ss_cold": {1: 1.0, 2: 3.0}, "ff_hot": {1: 10.0}}


def test_a_sample_without_the_figure_fails(bench):
    write_run(bench, "tt", 9, "Error: measure pedestal_mv failed\n")
    with pytest.raises(montecarlo.MonteCarloError, match="no pedestal_mv"):
        montecarlo.collect(bench, "pedestal_mv")


def test_a_garbled_figure_fails(bench):
    write_run(bench, "tt", 9, "pedestal_mv = nan\n")
    with pytest.raises(montecarlo.MonteCarloError, match="not finite"):
        montecarlo.collect(bench, "pedestal_mv")


def test_a_missing_log_or_folder_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(montecarlo.MonteCarloError, match="missing"):
        montecarlo.collect(tmp_path, "pedestal_mv")
    with pytest.raises(montecarlo.MonteCarloError, match="no such run folder"):
        montecarlo.collect(tmp_path / "absent", "pedestal_mv")


def test_a_single_sample_has_no_spread():
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.spread("tt", {1: 2.0}, "largest")


def test_main_fails_below_the_minimum_count(bench, capsys):
    assert montecarlo.main([str(bench), "--figure", "pedestal_mv", "--unit", "mV", "--worst", "farthest",
                            "--title", "pedestal", "--minimum", "9"]) == 1
    assert montecarlo.main([str(bench), "--figure", "pedestal_mv", "--unit", "mV", "--worst", "farthest",
                            "--title", "pedestal", "--minimum", "8"]) == 0
    assert "| tt | 8 | 5.000 | 2.138 | seed 8 | 9.000 |" in capsys.readouterr().out
