import argparse
import shutil
import sys
from pathlib import Path

from kotka_sizer import inputs, measure, ngspice, search
from kotka_sizer import variables as variables_module

CHECK_OUT = search.SEARCH_OUT / "check"
STUDY = "check"
TEMPLATES = {"write": "write_cell.sp.j2"}
FREE = ("q1_w", "q2_w")
ROWS = ("write_error",)
OBJECTIVES = ("area_um2",)

# The short search: its sampler seed and trial count, fixed so that every run
# draws the same candidates.
SEED = 1
BUDGET = 16
STARTUP = 6


def problem_of(config, design, variables):
    """The check's search: the write bench on one storage cell, the switch widths free, the cell area least."""
    rows = [row for row in config.spec.rows if row.name in ROWS]
    if len(rows) != len(ROWS):
        raise search.SearchError(f"the specification has no row {', '.join(ROWS)}")
    return search.Problem(config, design, variables, FREE, dict(TEMPLATES), rows=rows, objectives=OBJECTIVES)


def recheck(problem, runner, point):
    """The point's runs at every corner of the specification, apart from the search; [(row, corner, value, reason)]."""
    values = problem.values(point)
    keys = [(row.bench, corner.name, None) for row in problem.rows for corner in problem.config.spec.corners_of(row)]
    results = runner.runs("recheck", values, list(dict.fromkeys(keys)))
    found = []
    for row in problem.rows:
        for corner in problem.config.spec.corners_of(row):
            result = results[(row.bench, corner.name, None)]
            if result.failed:
                found.append((row, corner, None, f"run failed: {result.reason}"))
            elif row.key not in result.figures:
                found.append((row, corner, None, f"no figure {row.key}"))
            else:
                value = result.figures[row.key]
                found.append((row, corner, value, "" if search.margin(row, value) >= 0 else "past its bound"))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="check-search",
        description="Run a short fixed-seed search on the single-cell write bench with the switch widths free and "
                    "the cell area as its objective, then rerun its best feasible point at every corner.")
    inputs.arguments(parser, CHECK_OUT, "folder of the check's study and runs (emptied first)")
    args = parser.parse_args(argv)

    loaded = inputs.load(args)
    if loaded is None:
        return 2
    config, design, variables = loaded
    out = Path(args.out)
    shutil.rmtree(out, ignore_errors=True)
    try:
        problem = problem_of(config, design, variables)
        runner = search.Runner(problem, out / "runs", args.jobs)
        print("seeds: the design point, and its widths scaled to the hand model's bound", flush=True)
        seeds, notes = search.hand_seeds(problem, runner, report=lambda line: print(f"  {line}", flush=True))
        for note in notes:
            print(f"seed: {note}", flush=True)
        print(f"search: {BUDGET} trials with sampler seed {SEED}", flush=True)
        study = search.Search(problem, STUDY, out=out, seed=SEED, budget=BUDGET, startup=STARTUP, seeds=seeds,
                              runner=runner, jobs=args.jobs)
        study.run(progress=lambda trial: print(f"  {search.trial_line(trial)}", flush=True))
    except (search.SearchError, ngspice.RunnerError, variables_module.VariableError, ValueError) as error:
        print(f"check-search: error: {error}")
        return 2

    trials = study.trials()
    runs = sum(sum(trial.user_attrs.get("runs", {}).values()) for trial in trials)
    feasible = sum(1 for trial in trials if trial.user_attrs.get("feasible"))
    print(f"{len(trials)} trials, {feasible} feasible, {runs} runs")
    chosen = search.best(trials, problem.objectives)
    if chosen is None:
        print("check-search: the search found no feasible point")
        return 1
    point = {name: chosen.params[name] for name in problem.free}
    print(f"best feasible point: trial {chosen.number}, "
          + ", ".join(f"{name} = {value:.4g}" for name, value in point.items())
          + f", {problem.objectives[0]} {chosen.values[0]:.4g}")

    print("rerun of the best point at every corner", flush=True)
    missed = []
    for row, corner, value, reason in recheck(problem, runner, point):
        shown = "no figure" if value is None else f"{value:.4g} {row.unit}"
        print(f"  {row.name} at {corner.name}: {shown}{', ' + reason if reason else ''}")
        if reason:
            missed.append((row, corner, shown, reason))
    for row, corner, shown, reason in missed:
        print(f"check-search: the best point misses {row.name} at {corner.name}: {shown} ({measure.limit(row)}; "
              f"{reason})")
    if missed:
        return 1
    print("check-search: the best point meets every row at every corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
