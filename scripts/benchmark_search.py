#!/usr/bin/env python3
"""Simulations until the first corner-complete feasible point: the corner-complete search against a typical-first one.

Both run the own check's problem (the single-cell write bench, the switch
widths free, the cell area least) with the same seed points, sampler seed and
trial budget. The typical-first search judges tt only, then checks its
feasible points at the other corners in order of area, each up to its first
miss.
"""
import argparse
import dataclasses
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kotka_sizer import check_search, inputs, search  # noqa: E402


def bench_runs(trial):
    runs = trial.user_attrs.get("runs", {})
    return runs.get("nominal", 0) + runs.get("mismatch", 0)


def is_seed(trial):
    return "seed_point" in trial.user_attrs


def first_feasible(trials, past_seeds):
    """Bench runs up to the first feasible trial, and its number."""
    count = 0
    for trial in trials:
        count += bench_runs(trial)
        if trial.user_attrs.get("feasible") and not (past_seeds and is_seed(trial)):
            return count, trial.number
    return count, None


def corner_complete(problem, runner, seeds, seed, args, out):
    study = search.Search(problem, "complete", out=out, seed=seed, budget=args.budget,
                          startup=check_search.STARTUP, seeds=seeds, runner=runner)
    study.run()
    return study.trials()


def typical_search(problem, seeds, seed, args, out):
    spec = problem.config.spec
    typical = dataclasses.replace(problem.config, spec=dataclasses.replace(spec, corners=[spec.corner("tt")]))
    tt_problem = search.Problem(typical, problem.design, problem.variables, problem.free, problem.templates,
                                rows=problem.rows, objectives=problem.objectives, hand=problem.hand)
    study = search.Search(tt_problem, "typical", out=out, seed=seed, budget=args.budget,
                          startup=check_search.STARTUP, seeds=seeds, runner=search.Runner(tt_problem, out / "runs",
                                                                                         args.jobs))
    study.run()
    return study.trials()


def corners_checked(problem, runner, trials, past_seeds, checked):
    """The tt search's runs and then its feasible points at the other corners in order of area, each to its first miss."""
    count = sum(bench_runs(trial) for trial in trials)
    candidates = sorted((trial for trial in trials
                         if trial.user_attrs.get("feasible") and not (past_seeds and is_seed(trial))),
                        key=lambda trial: (trial.values[0], trial.number))
    others = [corner for corner in problem.config.spec.corners if corner.name != "tt"]
    for trial in candidates:
        values = problem.values(trial.params)
        met = True
        for corner in others:
            key = (trial.number, corner.name)
            if key not in checked:
                found = runner.runs(f"typical{trial.number}", values,
                                    [(row.bench, corner.name, None) for row in problem.rows])
                checked[key] = all(
                    not result.failed and row.key in result.figures
                    and search.margin(row, result.figures[row.key]) >= 0
                    for row in problem.rows for result in [found[(row.bench, corner.name, None)]])
            count += 1
            if not checked[key]:
                met = False
                break
        if met:
            return count, trial.number
    return count, None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    inputs.arguments(parser, search.SEARCH_OUT / "benchmark", "folder of the studies (emptied first)")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3, 4, 5], help="sampler seeds")
    parser.add_argument("--budget", type=int, default=check_search.BUDGET)
    args = parser.parse_args(argv)
    loaded = inputs.load(args)
    if loaded is None:
        return 2
    config, design, variables = loaded
    out = Path(args.out)
    shutil.rmtree(out, ignore_errors=True)

    problem = check_search.problem_of(config, design, variables)
    runner = search.Runner(problem, out / "runs", args.jobs)
    seeds, _ = search.hand_seeds(problem, runner)
    print(f"budget {args.budget} trials, {len(seeds)} seed points; bench runs until the first corner-complete "
          "feasible point (trial)")
    print("| Sampler seed | Counted from | Corner-complete | Typical-first | Ratio |")
    print("|---|---|---|---|---|")
    totals = {False: [0, 0], True: [0, 0]}
    for seed in args.seeds:
        complete_trials = corner_complete(problem, runner, seeds, seed, args, out / f"seed{seed}" / "complete")
        typical_trials = typical_search(problem, seeds, seed, args, out / f"seed{seed}" / "typical")
        checked = {}
        for past_seeds in (False, True):
            complete = first_feasible(complete_trials, past_seeds)
            typical = corners_checked(problem, runner, typical_trials, past_seeds, checked)
            found = complete[1] is not None and typical[1] is not None
            ratio = f"{typical[0] / complete[0]:.2f}" if found and complete[0] else "none"
            if found:
                totals[past_seeds][0] += complete[0]
                totals[past_seeds][1] += typical[0]
            label = "the seed points' own trials left out" if past_seeds else "every trial"
            print(f"| {seed} | {label} | {complete[0]} (trial {complete[1]}) | {typical[0]} (trial {typical[1]}) "
                  f"| {ratio} |", flush=True)
    for past_seeds, (complete, typical) in totals.items():
        label = "the seed points' own trials left out" if past_seeds else "every trial"
        if complete:
            print(f"sum over the seeds where both found a point, {label}: {complete} against {typical}, "
                  f"ratio {typical / complete:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
