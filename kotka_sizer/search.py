import argparse
import csv
import fcntl
import json
import math
import os
import socket
import sys
import warnings
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from kotka_sizer import design as design_module
from kotka_sizer import evaluate, handmodel, inputs, model, ngspice, sweeps
from kotka_sizer import variables as variables_module

SEARCH_OUT = design_module.ROOT / "build" / "search"
STAGES = ("hand", "nominal", "mismatch")

# Each objective and its sense. The margin is the least normalised margin over
# the binding rows, the current is the 16x16 array's by hand and the area is
# the storage cell's by hand.
SENSES = {"margin": "maximize", "current_ma": "minimize", "area_um2": "minimize"}

# A row that no bench can measure, or whose run failed or printed no figure,
# counts as this far past its bound.
UNMEASURED = 1.0

# Simulated over hand lies in this band at the first seed (kotka_sizer.model),
# so the hand model rejects a point only when the band's best end still misses.
HAND_BAND = (0.5, 2.0)

# Time points a run may take before it counts as failed: about ten times the
# most that each bench took at the chosen point over the seven corners on the
# schematic (kotka-sizer measure on commit bead282: write 670, boundary 341,
# droop 4001, inl 26796, readout 6913, pedestal 916, psrr 578; buffer 994 on
# the work tree of its first sizing; psrr_write 8490 at tt, ff_hot and fs_cold
# on the work tree of PHIFN's lag).
STEP_LIMITS = {
    "buffer": 10000,
    "write": 7000,
    "boundary": 3500,
    "droop": 40000,
    "inl": 270000,
    "readout": 70000,
    "pedestal": 10000,
    "psrr": 6000,
    "psrr_write": 85000,
}

# ARRAY
ARRAY_FOLLOWERS = 512  # Q5 and Q6 of every cell of the 16x16 array
BUS_SINKS = 2

# Drawn area over the devices' own area: wells, spacing and wiring.
AREA_FACTOR = 2.0
DIFFUSION_UM = 0.6   # source or drain length beside a gate, and a side's overlap
CAPACITOR_EDGE_UM = 1.2


class SearchError(Exception):
    pass


class HandFailure(Exception):
    """The hand model could not compute a point; count is the decks it ran before it stopped."""

    def __init__(self, message, count):
        super().__init__(message)
        self.count = count


# What the hand model raises at a point that leaves its tables or its equations.
HAND_ERRORS = (handmodel.HandModelError, sweeps.SweepError, KeyError, ValueError, ZeroDivisionError)


# HAND FIGURES

def array_current_ma(design):
    """The 16x16 array's current by hand: every first follower and both bus sinks."""
    bias = design["bias"]
    return (ARRAY_FOLLOWERS * bias["follower_ua"] + BUS_SINKS * bias["sink_ua"]) / 1000.0


def device_area_um2(entry):
    if entry["model"] == "cap_cmim":
        return (entry["w"] + CAPACITOR_EDGE_UM) * (entry["l"] + CAPACITOR_EDGE_UM)
    if entry["w"] == 0:
        return 0.0
    fingers = entry.get("ng", 1)
    return (entry["w"] / fingers + DIFFUSION_UM) * (fingers * (entry["l"] + DIFFUSION_UM) + DIFFUSION_UM)


def cell_area_um2(design):
    """The storage cell's area by hand, from its capacitor and devices."""
    return AREA_FACTOR * sum(device_area_um2(design["device"][name]) for name in design_module.CELL_DEVICES)


# Rows that the hand model may reject, and the hand figure of each.
HAND_FIGURES = {
    "write_error": lambda figures: figures["write_error_mv"],
    "droop": lambda figures: max(abs(figures["droop_low_mv"]), abs(figures["droop_high_mv"])),
    "readout_settling": lambda figures: max(figures["settle_rise_ns"], figures["settle_fall_ns"]),
    "psrr": lambda figures: figures["psrr_db"],
}


def best_case(row, hand):
    """The simulated figure most in the row's favour that the band allows for a hand figure."""
    low, high = HAND_BAND
    if row.unit == "dB":
        # a band on the ripple's share is a band of 20 log10 on the rejection
        shift = 20 * math.log10(1 / low)
        return hand + shift if row.min is not None else hand - shift
    if row.max is not None:
        return hand * low if hand >= 0 else hand * high
    return hand * high if hand >= 0 else hand * low


# ROWS

def margin(row, value):
    """Normalised margin of a figure: positive inside every bound of the row, negative past one."""
    margins = []
    if row.max is not None:
        margins.append((row.max - value) / (abs(row.max) or 1.0))
    if row.min is not None:
        margins.append((value - row.min) / (abs(row.min) or 1.0))
    return min(margins)


def statistic(row, values):
    """The figure that a mismatch row judges over its samples."""
    values = list(values)
    if row.statistic is None:
        # every sample must pass, so the worst one is judged
        if row.max is not None and row.min is not None:
            return min(values, key=lambda value: margin(row, value))
        return max(values) if row.max is not None else min(values)
    if len(values) < 2:
        raise SearchError(f"{row.name}: {len(values)} sample, a spread needs two or more")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"sigma": sigma, "mean": mean, "3sigma": 3 * sigma,
            "sigma/mean": sigma / mean if mean else math.inf}[row.statistic]


# PROBLEM

@dataclass
class Problem:
    """What a search sizes: the rows it holds, the variables it moves and the benches it runs."""
    config: object         # spec.Config: corners, rows and SPICE options
    design: dict           # the design point; variables not searched keep its values
    variables: dict        # name -> Variable
    free: tuple            # the searched variables
    templates: dict        # bench name -> template
    rows: list = None      # binding rows; None takes every binding row of the specification
    objectives: tuple = ("margin", "current_ma", "area_um2")
    hand: bool = True      # the hand model rejects before any bench runs
    step_limits: dict = field(default_factory=lambda: dict(STEP_LIMITS))

    def __post_init__(self):
        if self.rows is None:
            self.rows = [row for row in self.config.spec.rows if not row.stretch]
        unknown = [name for name in self.free if name not in self.variables]
        if unknown:
            raise SearchError(f"searched variables that are not in the variables file: {', '.join(unknown)}")
        if not self.free:
            raise SearchError("no variable is searched")
        bad = [name for name in self.objectives if name not in SENSES]
        if bad:
            raise SearchError(f"unknown objectives: {', '.join(bad)}")

    @property
    def corners(self):
        return self.config.spec.corners

    def corners_of(self, row):
        # signoff draws the samples of a row without corners at tt only
        if row.samples and row.corners is None:
            return [self.config.spec.corner("tt")]
        return self.config.spec.corners_of(row)

    def signature(self):
        """What a stored study must have been made for, to be resumed."""
        return {
            "free": {name: [self.variables[name].min, self.variables[name].max] for name in self.free},
            "rows": [row.name for row in self.rows],
            "corners": [corner.name for corner in self.corners],
            "templates": dict(sorted(self.templates.items())),
            "objectives": list(self.objectives),
        }

    def values(self, params):
        """Every variable's value at a trial: the searched ones from params, the rest from the design point."""
        values = variables_module.defaults(self.variables, self.design)
        values.update({name: float(params[name]) for name in self.free})
        variables_module.check(values, self.variables)
        return values

    def point(self, values):
        return variables_module.apply(self.design, values, self.variables)


# EVALUATION

@dataclass
class Outcome:
    runs: dict = field(default_factory=lambda: dict.fromkeys(STAGES, 0))
    figures: dict = field(default_factory=dict)   # (row, corner) -> judged figure
    margins: dict = field(default_factory=dict)   # (row, corner) -> normalised margin
    reasons: dict = field(default_factory=dict)   # row or (row, corner) -> why it is violated or not judged
    failed: list = field(default_factory=list)    # "row@corner" past its bound or unmeasured
    hand: dict = field(default_factory=dict)      # (row, corner) -> hand figure, where one rejected
    stopped_at: str = ""                          # the stage that stopped the evaluation

    def row_margin(self, row):
        found = [value for (name, _), value in self.margins.items() if name == row.name]
        return min(found) if found else None


def feasible(problem, outcome):
    """Every binding row judged at every corner of its own and inside its bounds."""
    for row in problem.rows:
        for corner in problem.corners_of(row):
            value = outcome.margins.get((row.name, corner.name))
            if value is None or value < 0 or (row.name, corner.name) in outcome.hand:
                return False
    return True


def unmeasured(outcome, row):
    """The row has no bench, or a run of it failed or printed no figure."""
    return row.name in outcome.reasons or any(key[0] == row.name for key in outcome.reasons if isinstance(key, tuple))


def constraints(problem, outcome):
    """One value a row, at most zero when the row is met where it was judged."""
    values = []
    for row in problem.rows:
        least = outcome.row_margin(row)
        if unmeasured(outcome, row) and (least is None or least >= 0):
            values.append(UNMEASURED)
        elif least is None:
            values.append(0.0)
        else:
            values.append(-least)
    return values


def least_margin(problem, outcome):
    found = []
    for row in problem.rows:
        least = outcome.row_margin(row)
        if unmeasured(outcome, row):
            least = -UNMEASURED if least is None else min(least, -UNMEASURED)
        if least is not None:
            found.append(least)
    return min(found) if found else -UNMEASURED


class Runner:
    """Runs benches and the hand model for the search, each bench run in its own folder."""

    def __init__(self, problem, folder, jobs=None, ngspice_command="ngspice"):
        self.problem = problem
        self.folder = Path(folder)
        self.jobs = jobs or ngspice.workers()
        self.ngspice_command = ngspice_command
        self.cell, self.benches = evaluate.prepare(problem.config, problem.design, problem.variables,
                                                   problem.templates)
        self.defaults = variables_module.defaults(problem.variables, problem.design)

    def runs(self, number, values, keys):
        """{(bench, corner, sample): Result} of one candidate, the runs side by side."""
        jobs = []
        for bench_name, corner_name, sample in keys:
            bench = self.benches[bench_name]
            corner = self.problem.config.spec.corner(corner_name)
            where = self.folder / f"trial{number}" / bench_name / (
                corner_name if sample is None else f"{corner_name}.{sample}")
            batch = ngspice.Batch(where, bench.circuit, self.cell, corner, self.defaults, sample=sample,
                                  options=self.problem.config.options, ngspice=self.ngspice_command,
                                  step_limit=self.problem.step_limits.get(bench_name))
            candidate = ngspice.Candidate(dict(values), evaluate.commands(self.problem.design, self.problem.variables,
                                                                          bench, values))
            jobs.append(((bench_name, corner_name, sample), batch, [candidate]))
        outcome = ngspice.run_batches(jobs, self.jobs)
        found = {key: self.benches[key[0]].checked(results[0]) for key, results in outcome.items()}
        # The deck loads at the design point's values and takes the
        # candidate's after that, so a load failure says nothing of the point.
        for (bench_name, corner_name, sample), result in found.items():
            if result.failed and result.reason.startswith(ngspice.LOAD_FAILURE):
                where = corner_name if sample is None else f"{corner_name}, sample {sample}"
                raise ngspice.RunnerError(f"{bench_name} at {where}: {result.reason}")
        return found

    def hand(self, values, corners):
        """{corner: figures} of the hand model at the point, and the count of decks it ran."""
        before = sweeps.runs_started()
        try:
            results = handmodel.run(self.problem.point(values), corners, folder=self.folder.parent / "sweeps",
                                    jobs=self.jobs)
        except HAND_ERRORS as error:
            raise HandFailure(str(error), sweeps.runs_started() - before) from None
        return {name: result.figures for name, result in results.items()}, sweeps.runs_started() - before


def _pairs(problem, rows, history):
    """(row, corner) pairs of the rows, the ones that failed most often so far first."""
    order = []
    for row_index, row in enumerate(rows):
        for corner_index, corner in enumerate(problem.corners_of(row)):
            order.append((-history.get(f"{row.name}@{corner.name}", 0), row_index, corner_index, row, corner))
    order.sort(key=lambda item: item[:3])
    return [(row, corner) for *_, row, corner in order]


def _judge(outcome, row, corner, value, reason):
    key = (row.name, corner.name)
    if reason:
        outcome.reasons[key] = reason
        outcome.failed.append(f"{row.name}@{corner.name}")
        return False
    outcome.figures[key] = value
    outcome.margins[key] = margin(row, value)
    if outcome.margins[key] < 0:
        outcome.failed.append(f"{row.name}@{corner.name}")
        return False
    return True


def _hand_stage(problem, runner, values, outcome):
    rows = [row for row in problem.rows if row.name in HAND_FIGURES]
    if not problem.hand or not rows:
        return True
    corners = [corner for corner in problem.corners
               if any(corner in problem.corners_of(row) for row in rows)]
    try:
        figures, count = runner.hand(values, corners)
    except (HandFailure, *HAND_ERRORS) as error:
        # The hand model may only reject, so a point it cannot compute goes on to the benches.
        outcome.runs["hand"] += getattr(error, "count", 0)
        outcome.reasons["hand model"] = f"not computed ({error})"
        return True
    outcome.runs["hand"] += count
    passed = True
    for row in rows:
        for corner in problem.corners_of(row):
            try:
                hand = HAND_FIGURES[row.name](figures[corner.name])
            except KeyError:
                continue
            if not math.isfinite(hand):
                continue
            best = best_case(row, hand)
            if margin(row, best) < 0:
                key = (row.name, corner.name)
                outcome.hand[key] = hand
                outcome.figures[key] = best
                outcome.margins[key] = margin(row, best)
                outcome.failed.append(f"{row.name}@{corner.name}")
                passed = False
    return passed


def _run_stage(problem, runner, number, values, outcome, stage, rows, history, samples_of):
    """Run the rows' benches pair by pair, wave by wave; False after the first wave with a miss."""
    pairs = _pairs(problem, rows, history)
    results = {}
    while pairs:
        wave, keys = [], []
        for row, corner in pairs:
            for sample in samples_of(row):
                key = (row.bench, corner.name, sample)
                if key not in results and key not in keys:
                    keys.append(key)
            wave.append((row, corner))
            if len(keys) >= runner.jobs:
                break
        # every row of a bench that ran is judged from the same runs
        ran = runner.runs(number, values, keys) if keys else {}
        outcome.runs[stage] += len(ran)
        results.update(ran)
        done = set()
        passed = True
        for row, corner in pairs:
            runs = [results.get((row.bench, corner.name, sample)) for sample in samples_of(row)]
            if any(result is None for result in runs):
                continue
            done.add((row.name, corner.name))
            failures = [result.reason for result in runs if result.failed]
            missing = [result for result in runs if not result.failed and row.key not in result.figures]
            if failures:
                passed &= _judge(outcome, row, corner, None, f"run failed: {failures[0]}")
            elif missing:
                passed &= _judge(outcome, row, corner, None, f"no figure {row.key} in the run's output")
            else:
                figures = [result.figures[row.key] for result in runs]
                value = figures[0] if row.samples == 0 else statistic(row, figures)
                passed &= _judge(outcome, row, corner, value, "")
        pairs = [(row, corner) for row, corner in pairs if (row.name, corner.name) not in done]
        if not passed:
            outcome.stopped_at = stage
            return False
    return True


def evaluate_candidate(problem, runner, number, values, history):
    """The staged evaluation of one candidate; history counts the failures of earlier trials by row@corner."""
    outcome = Outcome()
    runnable = [row for row in problem.rows if row.bench in runner.benches]
    for row in problem.rows:
        if row not in runnable:
            outcome.reasons[row.name] = f"no bench {row.bench}"
            outcome.failed.append(f"{row.name}@*")

    if not _hand_stage(problem, runner, values, outcome):
        outcome.stopped_at = "hand"
        return outcome

    nominal = [row for row in runnable if row.samples == 0]
    mismatch = [row for row in runnable if row.samples]
    if not _run_stage(problem, runner, number, values, outcome, "nominal", nominal, history, lambda row: (None,)):
        return outcome
    _run_stage(problem, runner, number, values, outcome, "mismatch", mismatch, history,
               lambda row: tuple(range(1, row.samples + 1)))
    return outcome


# STUDY

def sampler(seed, number, startup):
    """The sampler of one trial, seeded by the study's seed and the trial's number.

    A fresh seed a trial makes a resumed study draw what one run through draws.
    """
    import optuna
    return optuna.samplers.TPESampler(seed=seed * 1000003 + number, n_startup_trials=startup, multivariate=True)


def storage_url(out, study_name, storage=None):
    if storage:
        return storage
    return f"sqlite:///{Path(out).resolve() / f'{study_name}.db'}"


@contextmanager
def _lock(url):
    """Serialise trial taking among the workers of one SQLite file; a database server needs none here."""
    if not url.startswith("sqlite:///"):
        yield
        return
    path = Path(url[len("sqlite:///"):]).with_suffix(".lock")
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _worker_tag():
    return f"{socket.gethostname()}:{os.getpid()}"


def _is_ready(study):
    """The study's seeds are queued; a study of an earlier version shows it by a seed trial."""
    if study.user_attrs.get("ready"):
        return True
    return any("seed_point" in trial.user_attrs for trial in study.get_trials(deepcopy=False))


class Search:
    """A study of one problem: its seeds, its budget by count, its workers and its front."""

    def __init__(self, problem, study_name, out=SEARCH_OUT, storage=None, seed=1, budget=40, startup=8,
                 seeds=(), runner=None, jobs=None):
        import optuna
        optuna.logging.set_verbosity(optuna.logging.WARNING)
        warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)
        self.problem = problem
        self.study_name = study_name
        self.out = Path(out)
        self.out.mkdir(parents=True, exist_ok=True)
        self.url = storage_url(self.out, study_name, storage)
        self.seed = seed
        self.budget = budget
        self.startup = startup
        self.seeds = [dict(point) for point in seeds]
        self.runner = runner
        self.jobs = jobs
        # the first worker makes the database's tables, so the others wait for it
        with _lock(self.url):
            self.storage = optuna.storages.RDBStorage(self.url, engine_kwargs=self._engine_options())

    def _engine_options(self):
        if self.url.startswith("sqlite"):
            return {"connect_args": {"timeout": 60}}
        return {}

    def _study(self, number=0):
        import optuna
        return optuna.load_study(study_name=self.study_name, storage=self.storage,
                                 sampler=sampler(self.seed, number, self.startup))

    def open(self, setup=None):
        """Load the study, or make it with its seeds; sets self.created.

        setup() runs before the study exists and returns the seed points in
        place of the ones given to the search. A study is stored only once
        its seeds are queued, so a setup that fails, is interrupted or is
        killed leaves no study behind, and the next run starts from setup
        again.
        """
        import optuna
        directions = [SENSES[name] for name in self.problem.objectives]
        signature = self.problem.signature()
        self.created = False
        self.removed = ""
        with _lock(self.url):
            study = self._stored()
            if study is not None and not _is_ready(study):
                # an earlier first run ended between making the study and queueing its seeds
                self.removed = f"study {self.study_name} held no queued seeds and was made anew"
                optuna.delete_study(study_name=self.study_name, storage=self.storage)
                study = None
            if study is not None:
                if study.user_attrs.get("problem") != json.loads(json.dumps(signature)):
                    raise SearchError(f"study {self.study_name} in {self.url} was made for another problem")
                if study.user_attrs.get("seed") != self.seed:
                    raise SearchError(f"study {self.study_name} was made with sampler seed "
                                      f"{study.user_attrs.get('seed')}, not {self.seed}")
                return study

            seeds = self.seeds if setup is None else setup()
            for point in seeds:
                unknown = sorted(set(point) - set(self.problem.free))
                if unknown:
                    raise SearchError(f"a seed point sets variables that are not searched: {', '.join(unknown)}")
            study = optuna.create_study(study_name=self.study_name, storage=self.storage, directions=directions,
                                        sampler=sampler(self.seed, 0, self.startup))
            study.set_user_attr("problem", signature)
            study.set_user_attr("seed", self.seed)
            for index, point in enumerate(seeds):
                study.enqueue_trial(point, user_attrs={"seed_point": index})
            study.set_user_attr("ready", True)
            self.created = True
            return study

    def _stored(self):
        """The stored study of this name, or None."""
        import optuna
        names = optuna.study.get_all_study_names(self.storage)
        return self._study() if self.study_name in names else None

    def spent(self, study):
        """The trials of the budget already taken."""
        from optuna.trial import TrialState
        return sum(1 for trial in study.get_trials(deepcopy=False)
                   if trial.state in (TrialState.COMPLETE, TrialState.RUNNING))

    def _recover(self, study):
        """Trials left running by a worker of this host that is gone go back into the queue."""
        from optuna.trial import TrialState
        host = socket.gethostname()
        for trial in study.get_trials(deepcopy=False, states=(TrialState.RUNNING,)):
            tag = trial.user_attrs.get("worker", "")
            name, _, pid = tag.rpartition(":")
            if name != host or not pid.isdigit() or _alive(int(pid)):
                continue
            # a seed's point is fixed before its first suggestion, so both are carried over
            params = dict(trial.system_attrs.get("fixed_params", {}), **trial.params)
            self._requeue(study, trial._trial_id, trial.number, params, trial.user_attrs,
                          f"its worker {tag} ended during the trial")

    def _requeue(self, study, trial_id, number, params, user_attrs, reason):
        """Fail a trial that a worker could not finish, and queue its point again under a new number."""
        from optuna.trial import TrialState
        attrs = {key: value for key, value in user_attrs.items() if key == "seed_point"}
        attrs["retry_of"] = number
        study.enqueue_trial(params, user_attrs=attrs)
        self.storage.set_trial_user_attr(trial_id, "stale", True)
        self.storage.set_trial_user_attr(trial_id, "error", reason)
        self.storage.set_trial_state_values(trial_id, state=TrialState.FAIL)

    def take(self, study):
        """A trial id for this worker, or None when the budget is spent."""
        from optuna.trial import TrialState
        with _lock(self.url):
            self._recover(study)
            trials = study.get_trials(deepcopy=False)
            taken = sum(1 for trial in trials if trial.state in (TrialState.COMPLETE, TrialState.RUNNING))
            if taken >= self.budget:
                return None
            for trial in sorted(trials, key=lambda item: item.number):
                if trial.state != TrialState.WAITING:
                    continue
                if self.storage.set_trial_state_values(trial._trial_id, state=TrialState.RUNNING):
                    return trial._trial_id
            return self.storage.create_new_trial(study._study_id)

    def history(self, study):
        """How often each row@corner was missed by the trials so far."""
        from optuna.trial import TrialState
        counts = {}
        for trial in study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,)):
            for key in trial.user_attrs.get("failed", []):
                counts[key] = counts.get(key, 0) + 1
        return counts

    def suggest(self, trial):
        params = {}
        for name in self.problem.free:
            variable = self.problem.variables[name]
            if variable.whole:
                params[name] = trial.suggest_int(name, int(variable.min), int(variable.max))
            else:
                log = variable.min > 0 and variable.max / variable.min >= 10
                params[name] = trial.suggest_float(name, variable.min, variable.max, log=log)
        return params

    def objectives(self, values, outcome):
        point = self.problem.point(values)
        found = {"margin": least_margin(self.problem, outcome), "current_ma": array_current_ma(point),
                 "area_um2": cell_area_um2(point)}
        return [found[name] for name in self.problem.objectives]

    def run_trial(self, trial_id):
        """Evaluate one taken trial and tell the study; returns the frozen trial."""
        import optuna
        from optuna.trial import TrialState
        number = self.storage.get_trial_number_from_id(trial_id)
        study = self._study(number)
        study.get_trials(deepcopy=False)  # the study's cache learns the trial taken through the storage
        trial = optuna.Trial(study, trial_id)
        trial.set_user_attr("worker", _worker_tag())
        params = self.suggest(trial)
        values = self.problem.values(params)
        runner = self.runner or Runner(self.problem, self.out / "runs" / self.study_name, self.jobs)
        # A run that cannot be made (no simulator, a hung one, an interrupt) says
        # nothing of the point, so the point goes back into the queue.
        try:
            outcome = evaluate_candidate(self.problem, runner, number, values, self.history(study))
        except ngspice.RunnerError as error:
            with _lock(self.url):
                self._requeue(study, trial_id, number, params, trial.user_attrs, str(error))
            raise SearchError(f"trial {number}: {error}") from None
        except KeyboardInterrupt:
            with _lock(self.url):
                self._requeue(study, trial_id, number, params, trial.user_attrs, "interrupted")
            raise
        is_feasible = feasible(self.problem, outcome)
        trial.set_user_attr("feasible", is_feasible)
        for row, value in zip(self.problem.rows, constraints(self.problem, outcome)):
            trial.set_constraint(row.name, value)
        trial.set_user_attr("runs", outcome.runs)
        trial.set_user_attr("failed", sorted(set(outcome.failed)))
        trial.set_user_attr("stopped_at", outcome.stopped_at)
        trial.set_user_attr("figures", {f"{row}@{corner}": value for (row, corner), value in outcome.figures.items()})
        trial.set_user_attr("reasons", {(key if isinstance(key, str) else "@".join(key)): reason
                                        for key, reason in outcome.reasons.items()})
        return study.tell(trial, self.objectives(values, outcome))

    def run(self, setup=None, progress=None):
        """Open the study and work on it until its budget is spent; returns the trials this worker ran."""
        return self.work(self.open(setup), progress)

    def work(self, study, progress=None):
        ran = []
        while True:
            trial_id = self.take(study)
            if trial_id is None:
                break
            frozen = self.run_trial(trial_id)
            ran.append(frozen)
            if progress:
                progress(frozen)
        return ran

    def every_trial(self):
        """Every trial of the study in any state, in order of number."""
        return sorted(self._study().get_trials(deepcopy=False), key=lambda item: item.number)

    def trials(self):
        """Every evaluated trial of the study, in order of number."""
        from optuna.trial import TrialState
        study = self._study()
        return sorted(study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,)), key=lambda item: item.number)


# FRONT

def dominates(first, second, senses):
    """first is no worse in every objective and better in one."""
    better = False
    for a, b, sense in zip(first, second, senses):
        if sense == "maximize":
            a, b = -a, -b
        if a > b:
            return False
        if a < b:
            better = True
    return better


def front(trials, objectives):
    """The feasible trials that no other feasible trial dominates, in order of number."""
    senses = [SENSES[name] for name in objectives]
    points = [trial for trial in trials if trial.user_attrs.get("feasible") is True]
    return [trial for trial in points
            if not any(dominates(other.values, trial.values, senses) for other in points if other is not trial)]


def best(trials, objectives):
    """The front's point that is best in the first objective, ties to the lower trial number."""
    points = front(trials, objectives)
    if not points:
        return None
    sense = SENSES[objectives[0]]
    return min(points, key=lambda trial: (-trial.values[0] if sense == "maximize" else trial.values[0], trial.number))


def _state(trial):
    state = getattr(trial, "state", None)
    return "complete" if state is None else {"WAITING": "queued"}.get(state.name, state.name.lower())


def _note(trial, trials):
    """Why a trial has no figures, and the trial that ran its point again."""
    note = trial.user_attrs.get("error", "")
    again = [other.number for other in trials if other.user_attrs.get("retry_of") == trial.number]
    if again:
        note += f"; run again as trial {again[0]}"
    return note


def write_front(trials, problem, folder, every=None):
    """front.csv, trials.csv and front.png of the study's trials; returns the front.

    every holds all the study's trials, failed and queued ones too, for trials.csv.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    points = front(trials, problem.objectives)
    names = list(problem.objectives)
    with open(folder / "front.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["trial", *names, *problem.free, "runs_hand", "runs_nominal", "runs_mismatch"])
        for trial in points:
            runs = trial.user_attrs.get("runs", {})
            writer.writerow([trial.number, *(f"{value:.6g}" for value in trial.values),
                             *(f"{trial.params[name]:.6g}" for name in problem.free),
                             *(runs.get(stage, 0) for stage in STAGES)])
    with open(folder / "trials.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["trial", "state", "feasible", *names, *problem.free, "runs_hand", "runs_nominal",
                         "runs_mismatch", "stopped_at", "failed", "note"])
        for trial in every if every is not None else trials:
            runs = trial.user_attrs.get("runs", {})
            values = trial.values if trial.values is not None else [None] * len(names)
            writer.writerow([trial.number, _state(trial), trial.user_attrs.get("feasible", ""),
                             *("" if value is None else f"{value:.6g}" for value in values),
                             *("" if name not in trial.params else f"{trial.params[name]:.6g}"
                               for name in problem.free),
                             *(runs.get(stage, 0) for stage in STAGES), trial.user_attrs.get("stopped_at", ""),
                             " ".join(trial.user_attrs.get("failed", [])), _note(trial, every or trials)])
    plot_front(trials, points, problem, folder / "front.png")
    return points


def plot_front(trials, points, problem, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = list(problem.objectives)
    if len(names) == 1:
        pairs = [(None, 0)]
    else:
        pairs = [(first, second) for first in range(len(names)) for second in range(first + 1, len(names))]
    figure, axes = plt.subplots(1, len(pairs), figsize=(4.5 * len(pairs), 4), squeeze=False)
    on_front = {trial.number for trial in points}
    for axis, (first, second) in zip(axes[0], pairs):
        for group, style in (("infeasible", dict(marker="x", color="0.6")),
                             ("feasible", dict(marker="o", color="tab:blue")),
                             ("front", dict(marker="*", color="tab:red", s=90))):
            chosen = [trial for trial in trials if
                      (group == "front" and trial.number in on_front) or
                      (group == "feasible" and trial.user_attrs.get("feasible") and trial.number not in on_front) or
                      (group == "infeasible" and not trial.user_attrs.get("feasible"))]
            if not chosen:
                continue
            x = [trial.number if first is None else trial.values[first] for trial in chosen]
            y = [trial.values[second] for trial in chosen]
            axis.scatter(x, y, label=group, **style)
        axis.set_xlabel("trial" if first is None else names[first])
        axis.set_ylabel(names[second])
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# SEEDS

def hand_margin(problem, figures):
    """The least normalised margin of the hand figures over the rows and corners the hand model covers."""
    found = []
    for row in problem.rows:
        if row.name not in HAND_FIGURES:
            continue
        for corner in problem.corners_of(row):
            try:
                value = HAND_FIGURES[row.name](figures[corner.name])
            except KeyError:
                continue
            if math.isfinite(value):
                found.append(margin(row, value))
    return min(found) if found else None


def _scaled(problem, factor):
    """The design point's searched widths times factor, each held inside its bounds."""
    values = variables_module.defaults(problem.variables, problem.design)
    point = {}
    for name in problem.free:
        variable = problem.variables[name]
        if name.endswith("_w"):
            point[name] = min(variable.max, max(variable.min, values[name] * factor))
        else:
            point[name] = values[name]
    return point


def hand_seeds(problem, runner, steps=5, report=None):
    """The design point, and its searched widths scaled together to the hand model's bound.

    The scale is found by bisection on the hand model's least margin, between
    the widths' lower bounds and the design point. Returns the seeds and a
    line on each for the log.
    """
    start = {name: variables_module.defaults(problem.variables, problem.design)[name] for name in problem.free}
    seeds, notes = [start], ["design point"]
    widths = [name for name in problem.free if name.endswith("_w")]
    if not problem.hand or not widths:
        return seeds, notes
    corners = [corner for corner in problem.corners
               if any(corner in problem.corners_of(row) for row in problem.rows if row.name in HAND_FIGURES)]
    if not corners:
        return seeds, notes

    def margin_at(factor):
        """None where the hand model cannot compute the point, which counts as a miss."""
        try:
            figures, _ = runner.hand(problem.values(_scaled(problem, factor)), corners)
        except (HandFailure, *HAND_ERRORS):
            found = None
        else:
            found = hand_margin(problem, figures)
        if report:
            report(f"widths times {factor:.3f}: hand margin "
                   + ("not computed" if found is None else f"{found:.3f}"))
        return found

    at_start = margin_at(1.0)
    if at_start is None or at_start < 0:
        shown = "not computed" if at_start is None else f"{at_start:.3f}"
        notes.append(f"no hand-sized seed: the hand model's least margin is {shown} at the design point")
        return seeds, notes
    values = variables_module.defaults(problem.variables, problem.design)
    low = max(problem.variables[name].min / values[name] for name in widths)
    high = 1.0
    at_low = margin_at(low)
    if at_low is not None and at_low >= 0:
        high = low
    else:
        for _ in range(steps):
            middle = math.sqrt(low * high)
            found = margin_at(middle)
            if found is not None and found >= 0:
                high = middle
            else:
                low = middle
    seeds.append(_scaled(problem, high))
    notes.append(f"searched widths times {high:.3f}, the least that the hand model passes after {steps} halvings")
    return seeds, notes


# COMMAND

def _progress_bar(search):
    from tqdm import tqdm
    done = len(search.trials())
    bar = tqdm(total=search.budget, initial=min(done, search.budget), unit="trial", dynamic_ncols=True)

    def progress(trial):
        runs = trial.user_attrs.get("runs", {})
        state = "feasible" if trial.user_attrs.get("feasible") else f"stopped at {trial.user_attrs.get('stopped_at')}"
        bar.set_postfix_str(f"trial {trial.number} {state}, runs {sum(runs.values())}")
        bar.write(trial_line(trial))
        bar.update(1)
    return bar, progress


def trial_line(trial):
    """One line on a finished trial for a log."""
    runs = trial.user_attrs.get("runs", {})
    if trial.user_attrs.get("feasible"):
        state = "feasible"
    else:
        missed = trial.user_attrs.get("failed", [])
        state = f"stopped at {trial.user_attrs.get('stopped_at') or 'the end'}"
        if missed:
            state += f", missed {', '.join(missed[:3])}" + (f" and {len(missed) - 3} more" if len(missed) > 3 else "")
    return f"trial {trial.number}: {state}, {sum(runs.values())} runs"


def front_table(points, problem):
    names = list(problem.objectives)
    lines = ["| Trial | " + " | ".join(names) + " | " + " | ".join(problem.free) + " |",
             "|---" * (1 + len(names) + len(problem.free)) + "|"]
    for trial in points:
        lines.append(f"| {trial.number} | " + " | ".join(f"{value:.4g}" for value in trial.values) + " | "
                     + " | ".join(f"{trial.params[name]:.4g}" for name in problem.free) + " |")
    return "\n".join(lines) + "\n"


def search_command(argv=None):
    parser = argparse.ArgumentParser(
        prog="kotka-sizer search",
        description="Search the bounded variables for points that meet every binding row at every corner on the "
                    "schematic, seeded by the hand model, and write the front of the feasible points.")
    inputs.arguments(parser, SEARCH_OUT, "folder of the study, its runs and the front")
    parser.add_argument("--study", default="microstore", help="study name (default: microstore)")
    parser.add_argument("--storage", default=None,
                        help="database URL of the study (default: sqlite:///OUT/STUDY.db); workers on several "
                             "machines share one study through one database")
    parser.add_argument("--budget", type=int, default=40, help="trials of the study in all (default: 40)")
    parser.add_argument("--seed", type=int, default=1, help="sampler seed (default: 1)")
    parser.add_argument("--startup", type=int, default=8, help="trials drawn at random before the model-based ones")
    parser.add_argument("--free", action="append", metavar="VARIABLE",
                        help="search only this variable, the others at the design point (repeat for more; "
                             "default: every variable)")
    args = parser.parse_args(argv)
    if args.budget < 1:
        parser.error("--budget must be at least 1")

    loaded = inputs.load(args)
    if loaded is None:
        return 2
    config, design, variables = loaded
    out = Path(args.out)
    try:
        free = tuple(args.free) if args.free else tuple(variables)
        problem = Problem(config, design, variables, free, evaluate.templates_of(config))
        runner = Runner(problem, out / "runs" / args.study, args.jobs)
    except (SearchError, variables_module.VariableError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    notes = []

    def setup():
        print("agreement stop: the hand model against the simulation at the design point, every corner",
              flush=True)
        comparisons = model.agreement(config, design, variables, config.spec.corners, out / "agreement", args.jobs,
                                      report=lambda line: print(f"  {line}", flush=True))
        stopped = model.stop_lines(comparisons)
        if stopped:
            raise SearchError("the hand model disagrees with the simulation at the design point:\n"
                              + "\n".join(stopped))
        print(model.verdict_line(comparisons), flush=True)
        print("seeds: the design point, and its widths scaled to the hand model's bound", flush=True)
        seeds, found = hand_seeds(problem, runner, report=lambda line: print(f"  {line}", flush=True))
        for note in found:
            print(f"seed: {note}", flush=True)
        notes.extend(found)
        return seeds

    study = None
    try:
        search = Search(problem, args.study, out=out, storage=args.storage, seed=args.seed, budget=args.budget,
                        startup=args.startup, runner=runner, jobs=args.jobs)
        study = search.open(setup)
        if search.removed:
            print(search.removed)
        if search.created:
            study.set_user_attr("seeds", notes)
        spent = search.spent(study)
        if not search.created:
            print(f"resuming study {args.study} in {search.url}: {spent} of its budget of {args.budget} trials taken")
        if spent >= args.budget:
            print(f"the budget of {args.budget} trials is spent, so no trial runs (a larger --budget goes on)")
        else:
            bar, progress = _progress_bar(search)
            with bar:
                search.work(study, progress)
    except (SearchError, *model.AGREEMENT_ERRORS) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        if study is None:
            print("interrupted before the study was stored, so the next run starts again from the agreement stop",
                  file=sys.stderr)
        else:
            print("interrupted: the study keeps its finished trials, and the next run resumes it", file=sys.stderr)
        return 130

    trials = search.trials()
    points = write_front(trials, problem, out, every=search.every_trial())
    print(front_table(points, problem), end="")
    print(f"wrote {out / 'front.csv'}, {out / 'front.png'} and {out / 'trials.csv'}")
    if not points:
        counts = search.history(search._study())
        limiting = sorted(counts.items(), key=lambda item: (-item[1], item[0]))[:5]
        print(f"no feasible point in {len(trials)} trials; missed most often: "
              + ", ".join(f"{key} ({count})" for key, count in limiting))
    return 0
