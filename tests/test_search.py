import math
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from kotka_sizer import check_search, cli, ngspice, search, spec
from kotka_sizer import design as design_module
from kotka_sizer import variables as variables_module

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_hot", "fs_cold")


@pytest.fixture(scope="module")
def point():
    config = spec.load_config()
    design = design_module.load()
    return config, design, variables_module.load(design=design)


def problem_of(point, names=("write_error",), hand=False, objectives=("area_um2",)):
    config, design, variables = point
    rows = [row for row in config.spec.rows if row.name in names]
    templates = {"write": "write_cell.sp.j2", "psrr": "psrr.sp.j2", "pedestal": "pedestal.sp.j2"}
    return search.Problem(config, design, variables, ("q1_w", "q2_w"), templates, rows=rows, objectives=objectives,
                          hand=hand)


class StandIn:
    """Runs nothing: figures come from figure(bench, corner, sample, values), None for a run without it."""

    def __init__(self, figure, jobs=1, hand=None, fail=None):
        self.figure = figure
        self.jobs = jobs
        self.benches = {"write": None, "psrr": None, "pedestal": None}
        self.hand_figures = hand
        self.fail = fail or (lambda number, key: False)
        self.order = []

    def runs(self, number, values, keys):
        found = {}
        for key in keys:
            self.order.append((number, key))
            if self.fail(number, key):
                found[key] = ngspice.Result(0, failed=True, reason="ngspice reported: Error: singular matrix")
                continue
            figures = self.figure(*key, values)
            found[key] = ngspice.Result(0, figures={} if figures is None else figures)
        return found

    def hand(self, values, corners):
        return {corner.name: self.hand_figures(corner.name, values) for corner in corners}, len(corners)


def write_error(values):
    return {"error_mv": values}


def outcome_of(problem, runner, values=None, history=None):
    values = values or problem.values({"q1_w": 15.7, "q2_w": 5.0})
    return search.evaluate_candidate(problem, runner, 0, values, history or {})


# FEASIBILITY

def test_row_missing_at_one_corner_is_infeasible(point):
    problem = problem_of(point)
    runner = StandIn(lambda bench, corner, sample, values: None if corner == "ss_hot" else {"error_mv": 0.1})
    outcome = outcome_of(problem, runner)
    assert not search.feasible(problem, outcome)
    assert outcome.reasons[("write_error", "ss_hot")] == "no figure error_mv in the run's output"
    assert search.constraints(problem, outcome) == [search.UNMEASURED]


@pytest.mark.parametrize("last, feasible", [(0.4001, False), (0.3999, True), (0.4, True)])
def test_figure_at_the_last_corner_evaluated(point, last, feasible):
    problem = problem_of(point)
    runner = StandIn(lambda bench, corner, sample, values: {"error_mv": last if corner == "fs_cold" else 0.2})
    outcome = outcome_of(problem, runner)
    assert [key[1] for _, key in runner.order] == list(CORNERS)
    assert search.feasible(problem, outcome) is feasible
    assert (search.constraints(problem, outcome)[0] > 0) is not feasible


def test_row_without_a_bench_is_infeasible(point):
    problem = problem_of(point, names=("write_error", "npn_vce"))
    outcome = outcome_of(problem, StandIn(lambda *args: {"error_mv": 0.1}))
    assert outcome.reasons["npn_vce"] == "no bench buffer"
    assert not search.feasible(problem, outcome)
    assert search.constraints(problem, outcome) == pytest.approx([-0.75, search.UNMEASURED])
    assert search.least_margin(problem, outcome) == -search.UNMEASURED


@pytest.mark.parametrize("largest, feasible", [(1.51, False), (1.49, True)])
def test_point_past_the_vce_bound_is_rejected(point, largest, feasible):
    problem = problem_of(point, names=("npn_vce",))
    runner = StandIn(lambda *args: {"vce_max_v": largest})
    runner.benches["buffer"] = None
    outcome = outcome_of(problem, runner)
    assert search.feasible(problem, outcome) is feasible
    assert [key[1] for _, key in runner.order] == (list(CORNERS) if feasible else ["tt"])


def test_failed_run_is_infeasible(point):
    problem = problem_of(point)
    runner = StandIn(lambda *args: {"error_mv": 0.1}, fail=lambda number, key: key[1] == "ff_cold")
    outcome = outcome_of(problem, runner)
    assert not search.feasible(problem, outcome)
    assert outcome.reasons[("write_error", "ff_cold")].startswith("run failed: ngspice reported")
    assert outcome.stopped_at == "nominal"


def test_stages_stop_at_the_first_miss_and_count_their_runs(point):
    problem = problem_of(point, names=("write_error", "psrr_mismatch"))
    figures = {"write": {"error_mv": 0.5}, "psrr": {"psrr_db": 45.0}}
    runner = StandIn(lambda bench, *args: figures[bench], jobs=3)
    outcome = outcome_of(problem, runner)
    assert outcome.runs == {"hand": 0, "nominal": 3, "mismatch": 0}
    assert outcome.stopped_at == "nominal"

    figures["write"] = {"error_mv": 0.1}
    outcome = outcome_of(problem, runner)
    assert outcome.runs == {"hand": 0, "nominal": 7, "mismatch": 40}
    assert search.feasible(problem, outcome)


def test_the_corner_missed_most_often_runs_first(point):
    problem = problem_of(point)
    runner = StandIn(lambda *args: {"error_mv": 0.1})
    outcome_of(problem, runner, history={"write_error@sf_hot": 3, "write_error@ss_cold": 1})
    assert [key[1] for _, key in runner.order][:3] == ["sf_hot", "ss_cold", "tt"]


# MISMATCH STATISTICS

@pytest.mark.parametrize("values", [[41.0, 39.5, 42.0], [42.0, 41.0, 39.5]])
def test_every_sample_row_judges_its_worst_sample(point, values):
    row = next(row for row in point[0].spec.rows if row.name == "psrr_mismatch")
    assert search.statistic(row, values) == 39.5


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_sigma_row_takes_the_sample_deviation(point, values):
    row = next(row for row in point[0].spec.rows if row.name == "pedestal_spread")
    assert search.statistic(row, values) == pytest.approx(math.sqrt(2.0))


def test_sigma_of_one_sample_fails(point):
    row = next(row for row in point[0].spec.rows if row.name == "pedestal_spread")
    with pytest.raises(search.SearchError):
        search.statistic(row, [1.0])


# HAND MODEL

@pytest.mark.parametrize("hand, rejected", [(0.81, True), (0.79, False)])
def test_hand_model_rejects_a_write_only_past_its_band(point, hand, rejected):
    problem = problem_of(point, hand=True)
    runner = StandIn(lambda *args: {"error_mv": 0.1}, hand=lambda corner, values: {"write_error_mv": hand})
    outcome = outcome_of(problem, runner)
    assert (outcome.stopped_at == "hand") is rejected
    assert outcome.runs["nominal"] == (0 if rejected else 7)
    assert search.feasible(problem, outcome) is not rejected


@pytest.mark.parametrize("hand, rejected", [(33.9, True), (34.1, False)])
def test_hand_model_rejects_a_rejection_only_past_its_band(point, hand, rejected):
    problem = problem_of(point, names=("psrr",), hand=True)
    runner = StandIn(lambda *args: {"psrr_db": 45.0}, hand=lambda corner, values: {"psrr_db": hand})
    outcome = outcome_of(problem, runner)
    assert (outcome.stopped_at == "hand") is rejected


def test_hand_model_that_cannot_compute_does_not_reject(point):
    problem = problem_of(point, hand=True)

    def broken(corner, values):
        raise ZeroDivisionError("no current")
    outcome = outcome_of(problem, StandIn(lambda *args: {"error_mv": 0.1}, hand=broken))
    assert outcome.reasons["hand model"].startswith("not computed")
    assert search.feasible(problem, outcome)


def test_hand_seed_scales_the_widths_to_the_hand_bound(point):
    problem = problem_of(point, hand=True)

    # hand error 0.4 mV when both widths are 0.6 of the design point's
    def hand(corner, values):
        return {"write_error_mv": 0.4 * 0.6 * 15.7 / values["q1_w"]}
    seeds, notes = search.hand_seeds(problem, StandIn(None, hand=hand), steps=8)
    assert seeds[0] == {"q1_w": 15.7, "q2_w": 5.0}
    assert seeds[1]["q1_w"] / 15.7 == pytest.approx(0.6, rel=0.03)
    assert seeds[1]["q1_w"] >= 0.6 * 15.7


# HAND FIGURES OF THE OBJECTIVES

def test_array_current_by_hand(point):
    design = dict(point[1], bias={"vlo": 0.25, "follower_ua": 1.0, "sink_ua": 25.0})
    # 512 first followers at 1 uA and two sinks at 25 uA
    assert search.array_current_ma(design) == pytest.approx(0.562)


def test_cell_area_by_hand_against_the_drawn_cell(point):
    import klayout.db as kdb
    gds = ROOT / "build" / "gds" / "ms_cell.gds"
    assert gds.is_file(), "make layout draws the cell first"
    layout = kdb.Layout()
    layout.read(str(gds))
    drawn = layout.top_cell().dbbox().area()
    ratio = search.cell_area_um2(point[1]) / drawn
    assert 0.5 <= ratio <= 2.0, f"hand {search.cell_area_um2(point[1]):.0f} um2 against drawn {drawn:.0f} um2"


def test_area_of_a_capacitor_and_a_device_by_hand():
    assert search.device_area_um2({"model": "cap_cmim", "w": 10.0, "l": 10.0}) == pytest.approx(11.2 * 11.2)
    # two fingers of 2 um at 0.5 um: 2.6 um wide, three diffusions and two gates long
    assert search.device_area_um2({"model": "sg13_lv_nmos", "w": 4.0, "l": 0.5, "ng": 2}) == pytest.approx(
        2.6 * 2.8)


# FRONT

def trial(number, values, feasible=True):
    return SimpleNamespace(number=number, values=values, user_attrs={"feasible": feasible}, params={})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_front_keeps_the_point_that_dominates(order):
    better, worse = trial(0, [0.2, 1.0, 800.0]), trial(1, [0.1, 1.2, 800.0])
    trials = [[better, worse][index] for index in order]
    assert search.front(trials, ("margin", "current_ma", "area_um2")) == [better]


def test_front_keeps_points_that_trade():
    first, second = trial(0, [0.2, 1.0, 900.0]), trial(1, [0.1, 0.8, 800.0])
    assert search.front([first, second], ("margin", "current_ma", "area_um2")) == [first, second]


def test_front_leaves_out_infeasible_points():
    feasible, infeasible = trial(0, [0.1, 1.0, 900.0]), trial(1, [0.5, 0.5, 500.0], feasible=False)
    assert search.front([infeasible, feasible], ("margin", "current_ma", "area_um2")) == [feasible]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_point_has_the_least_area(order):
    small, large = trial(3, [700.0]), trial(2, [800.0])
    assert search.best([[small, large][index] for index in order], ("area_um2",)) is small


# STUDY

def run_study(point, out, budget, runner, seed=5):
    worker = search.Search(problem_of(point), "study", out=out, seed=seed, budget=budget, startup=3,
                           seeds=[{"q1_w": 15.7, "q2_w": 5.0}], runner=runner)
    worker.run()
    return worker.trials()


def falling_error(bench, corner, sample, values):
    return {"error_mv": 0.3 * (15.7 / values["q1_w"]) ** 0.3 * (5.0 / values["q2_w"]) ** 0.3}


def test_stopped_and_resumed_study_draws_the_same_trials(point, tmp_path):
    whole = run_study(point, tmp_path / "whole", 8, StandIn(falling_error, jobs=7))
    run_study(point, tmp_path / "parts", 3, StandIn(falling_error, jobs=7))
    parts = run_study(point, tmp_path / "parts", 8, StandIn(falling_error, jobs=7))
    assert [trial.params for trial in parts] == [trial.params for trial in whole]
    assert [trial.values for trial in parts] == [trial.values for trial in whole]
    assert whole[0].params == {"q1_w": 15.7, "q2_w": 5.0}


def test_failed_run_leaves_the_trial_infeasible_and_the_search_goes_on(point, tmp_path):
    runner = StandIn(falling_error, jobs=7, fail=lambda number, key: number == 1)
    trials = run_study(point, tmp_path, 4, runner)
    assert [trial.number for trial in trials] == [0, 1, 2, 3]
    assert trials[1].user_attrs["feasible"] is False
    assert trials[1].user_attrs["reasons"]["write_error@tt"].startswith("run failed")
    assert trials[1].user_attrs["runs"]["nominal"] == 7


def test_study_of_another_problem_is_not_resumed(point, tmp_path):
    run_study(point, tmp_path, 1, StandIn(falling_error, jobs=7))
    config, design, variables = point
    other = search.Problem(config, design, variables, ("q1_w",), {"write": "write_cell.sp.j2"},
                           rows=[row for row in config.spec.rows if row.name == "write_error"],
                           objectives=("area_um2",), hand=False)
    with pytest.raises(search.SearchError, match="another problem"):
        search.Search(other, "study", out=tmp_path, seed=5, budget=2, runner=StandIn(falling_error)).run()


def test_two_workers_share_one_study(tmp_path):
    budget = 12
    command = [sys.executable, str(CASES / "search_worker.py"), str(tmp_path), str(budget)]
    workers = [subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) for _ in range(2)]
    outputs = [worker.communicate(timeout=300) for worker in workers]
    assert all(worker.returncode == 0 for worker in workers), [error for _, error in outputs]
    ran = [[int(number) for number in out.split()] for out, _ in outputs]
    assert all(ran), f"each worker ran trials: {ran}"
    assert sorted(ran[0] + ran[1]) == list(range(budget))

    import optuna
    study = optuna.load_study(study_name="shared", storage=f"sqlite:///{tmp_path / 'shared.db'}")
    states = [trial.state.name for trial in study.get_trials()]
    assert states == ["COMPLETE"] * budget
    seeded = [trial for trial in study.get_trials() if "seed_point" in trial.user_attrs]
    assert len(seeded) == 1


def test_garbled_variables_file_fails_before_any_run(tmp_path, capsys):
    code = cli.main(["search", "--variables", str(CASES / "variables_garbled.toml"), "--out", str(tmp_path)])
    assert code == 2
    assert "error:" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


# OWN CHECK

def test_check_reports_the_corner_that_the_point_misses(point):
    config, design, variables = point
    problem = check_search.problem_of(config, design, variables)
    runner = StandIn(lambda bench, corner, sample, values: {"error_mv": 0.41 if corner == "ss_cold" else 0.2})
    found = check_search.recheck(problem, runner, {"q1_w": 2.0, "q2_w": 2.0})
    assert [(corner.name, reason) for _, corner, _, reason in found if reason] == [("ss_cold", "past its bound")]
    assert [corner.name for _, corner, _, _ in found] == list(CORNERS)


def test_check_counts_a_run_without_its_figure_as_a_miss(point):
    problem = check_search.problem_of(*point)
    runner = StandIn(lambda bench, corner, sample, values: None if corner == "tt" else {"error_mv": 0.1})
    found = check_search.recheck(problem, runner, {"q1_w": 2.0, "q2_w": 2.0})
    assert [(corner.name, reason) for _, corner, _, reason in found if reason] == [("tt", "no figure error_mv")]


def test_trial_of_a_worker_that_died_runs_again(point, tmp_path):
    worker = search.Search(problem_of(point), "study", out=tmp_path, seed=5, budget=3, startup=3,
                           seeds=[{"q1_w": 15.7, "q2_w": 5.0}], runner=StandIn(falling_error, jobs=7))
    study = worker.open()
    trial_id = worker.take(study)
    dead = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True, text=True)
    worker.storage.set_trial_user_attr(trial_id, "worker", f"{search.socket.gethostname()}:{dead.stdout.strip()}")

    worker.run()
    trials = worker._study().get_trials()
    assert [trial.state.name for trial in trials] == ["FAIL", "COMPLETE", "COMPLETE", "COMPLETE"]
    assert trials[0].user_attrs["stale"] is True
    retried = [trial for trial in trials if trial.user_attrs.get("retry_of") == 0]
    assert len(retried) == 1 and retried[0].params == {"q1_w": 15.7, "q2_w": 5.0}


def test_hand_seed_takes_a_point_the_hand_model_cannot_compute_as_a_miss(point):
    problem = problem_of(point, hand=True)

    def hand(corner, values):
        if values["q1_w"] < 0.3 * 15.7:
            raise ZeroDivisionError("no current")
        return {"write_error_mv": 0.4 * 0.6 * 15.7 / values["q1_w"]}
    seeds, _ = search.hand_seeds(problem, StandIn(None, hand=hand), steps=8)
    assert seeds[1]["q1_w"] / 15.7 == pytest.approx(0.6, rel=0.03)


@pytest.mark.parametrize("failure", [search.SearchError("disagrees: write_error_mv at tt"), KeyboardInterrupt(),
                                     ngspice.RunnerError("ngspice exited with exit code 1")],
                         ids=["disagreement", "interrupt", "simulator"])
def test_setup_that_fails_leaves_no_study_and_runs_again(point, tmp_path, failure):
    def fails():
        raise failure

    worker = search.Search(problem_of(point), "study", out=tmp_path, seed=5, budget=1, startup=3,
                           runner=StandIn(falling_error, jobs=7))
    with pytest.raises(type(failure)):
        worker.run(setup=fails)
    assert worker._stored() is None

    calls = []

    def gives_the_design_point():
        calls.append(1)
        return [{"q1_w": 15.7, "q2_w": 5.0}]
    worker.run(setup=gives_the_design_point)
    assert calls == [1]
    assert worker.created and worker.trials()[0].params == {"q1_w": 15.7, "q2_w": 5.0}


def test_study_stored_without_its_seeds_is_made_anew(point, tmp_path):
    import optuna
    worker = search.Search(problem_of(point), "study", out=tmp_path, seed=5, budget=1, startup=3,
                           runner=StandIn(falling_error, jobs=7))
    # what a first run of an earlier version left when it was killed during its agreement stop
    spoiled = optuna.create_study(study_name="study", storage=worker.storage, directions=["minimize"])
    spoiled.set_user_attr("problem", worker.problem.signature())
    spoiled.set_user_attr("seed", 5)

    worker.run(setup=lambda: [{"q1_w": 15.7, "q2_w": 5.0}])
    assert worker.removed == "study study held no queued seeds and was made anew"
    assert worker.trials()[0].params == {"q1_w": 15.7, "q2_w": 5.0}


def test_setup_runs_only_for_a_new_study(point, tmp_path):
    worker = search.Search(problem_of(point), "study", out=tmp_path, seed=5, budget=2, startup=3,
                           runner=StandIn(falling_error, jobs=7))
    worker.run(setup=lambda: [{"q1_w": 9.0, "q2_w": 4.0}])
    assert worker.created

    def must_not_run():
        raise AssertionError("setup of a stored study")
    worker.run(setup=must_not_run)
    assert not worker.created
    assert worker.trials()[0].params == {"q1_w": 9.0, "q2_w": 4.0}


def test_trial_whose_runs_cannot_be_made_goes_back_into_the_queue(point, tmp_path):
    class Broken(StandIn):
        def runs(self, number, values, keys):
            raise ngspice.RunnerError("ngspice made no progress for 1 s (no CPU time used) and was ended")

    worker = search.Search(problem_of(point), "study", out=tmp_path, seed=5, budget=2, startup=3,
                           seeds=[{"q1_w": 15.7, "q2_w": 5.0}], runner=Broken(falling_error, jobs=7))
    with pytest.raises(search.SearchError, match="trial 0: ngspice made no progress"):
        worker.run()

    worker.runner = StandIn(falling_error, jobs=7)
    worker.run()
    every = worker.every_trial()
    assert [trial.state.name for trial in every] == ["FAIL", "COMPLETE", "COMPLETE"]
    assert every[1].params == {"q1_w": 15.7, "q2_w": 5.0} and every[1].user_attrs["retry_of"] == 0

    search.write_front(worker.trials(), worker.problem, tmp_path, every=every)
    with open(tmp_path / "trials.csv") as stream:
        lines = list(search.csv.DictReader(stream))
    assert [line["trial"] for line in lines] == ["0", "1", "2"]
    assert lines[0]["state"] == "fail"
    assert lines[0]["note"] == ("ngspice made no progress for 1 s (no CPU time used) and was ended; "
                                "run again as trial 1")


def test_resumed_study_with_its_budget_spent_says_so(point, tmp_path, capsys):
    config, design, variables = point
    problem = search.Problem(config, design, variables, tuple(variables), search.evaluate.templates_of(config),
                             hand=False)
    search.Search(problem, "microstore", out=tmp_path, seed=1, budget=1, seeds=[{}],
                  runner=StandIn(lambda *args: {})).run()

    assert search.search_command(["--out", str(tmp_path), "--budget", "1"]) == 0
    printed = capsys.readouterr().out
    assert f"resuming study microstore in sqlite:///{tmp_path / 'microstore.db'}: 1 of its budget of 1" in printed
    assert "the budget of 1 trials is spent, so no trial runs (a larger --budget goes on)" in printed
    assert "no feasible point in 1 trials" in printed


def test_free_names_the_searched_variables(tmp_path, monkeypatch):
    seen = {}

    class Captured(Exception):
        pass

    def problem(config, design, variables, free, templates, **options):
        seen["free"], seen["all"] = free, tuple(variables)
        raise Captured

    monkeypatch.setattr(search, "Problem", problem)
    with pytest.raises(Captured):
        search.search_command(["--out", str(tmp_path), "--free", "cascode_w", "--free", "read_ratio"])
    assert seen["free"] == ("cascode_w", "read_ratio")
    with pytest.raises(Captured):
        search.search_command(["--out", str(tmp_path)])
    assert seen["free"] == seen["all"]


def test_free_variable_that_is_not_in_the_file_fails(tmp_path, capsys):
    assert search.search_command(["--out", str(tmp_path), "--free", "nokit_w"]) == 2
    assert "searched variables that are not in the variables file: nokit_w" in capsys.readouterr().err
    assert not (tmp_path / "microstore.db").exists()
