import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from kotka_sizer import measure

# signoff sim leaves one folder a run: CORNER_sample_N/run.log
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<seed>\d+)$")


class MonteCarloError(Exception):
    pass


@dataclass
class Spread:
    corner: str
    count: int
    mean: float
    sigma: float
    worst_seed: int
    worst: float


def collect(folder, figure):
    """{corner: {seed: value}} of one figure from every sample folder of a bench run."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MonteCarloError(f"{folder}: no such run folder")
    values = {}
    for run in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.match(run.name)
        if not match or not run.is_dir():
            continue
        log = run / "run.log"
        if not log.is_file():
            raise MonteCarloError(f"{log}: missing")
        try:
            figures = measure.parse_figures(log.read_text(errors="replace"))
        except measure.MeasureError as error:
            raise MonteCarloError(f"{log}: {error}") from None
        if figure not in figures:
            raise MonteCarloError(f"{log}: no {figure}")
        values.setdefault(match["corner"], {})[int(match["seed"])] = figures[figure]
    if not values:
        raise MonteCarloError(f"{folder}: no sample folders")
    return values


def spread(corner, samples, worst):
    """Mean, sigma over the samples and the worst sample; worst is 'largest', 'least' or 'farthest' (from the mean)."""
    if len(samples) < 2:
        raise MonteCarloError(f"{corner}: {len(samples)} sample, a spread needs two or more")
    values = list(samples.values())
    mean = sum(values) / len(values)
    # the sample deviation, as signoff's sigma statistic takes it
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    keys = {"largest": lambda seed: samples[seed], "least": lambda seed: -samples[seed],
            "farthest": lambda seed: abs(samples[seed] - mean)}
    if worst not in keys:
        raise MonteCarloError(f"worst must be one of {', '.join(keys)}, not {worst}")
    seed = max(sorted(samples), key=keys[worst])
    return Spread(corner, len(values), mean, sigma, seed, samples[seed])


def report(title, figure, unit, spreads):
    lines = [f"### {title}", "", f"| Corner | Samples | Mean ({unit}) | Sigma ({unit}) | Worst sample | {figure} ({unit}) |",
             "|---|---|---|---|---|---|"]
    for item in spreads:
        lines.append(f"| {item.corner} | {item.count} | {item.mean:.3f} | {item.sigma:.3f} | seed {item.worst_seed} "
                     f"| {item.worst:.3f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kotka-sizer montecarlo",
                                     description="Spread and worst sample of one figure over a signoff sim run.")
    parser.add_argument("folder", help="signoff's run folder of one bench (build/signoff/NAME.sim.BENCH/spec/BENCH)")
    parser.add_argument("--figure", required=True)
    parser.add_argument("--unit", required=True)
    parser.add_argument("--worst", required=True, choices=["largest", "least", "farthest"])
    parser.add_argument("--title", required=True)
    parser.add_argument("--minimum", type=int, default=2, help="fewest samples a corner may have")
    args = parser.parse_args(argv)
    try:
        values = collect(args.folder, args.figure)
        spreads = []
        for corner, samples in sorted(values.items()):
            if len(samples) < args.minimum:
                raise MonteCarloError(f"{corner}: {len(samples)} samples, fewer than {args.minimum}")
            spreads.append(spread(corner, samples, args.worst))
    except MonteCarloError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(args.title, args.figure, args.unit, spreads))
    return 0


if __name__ == "__main__":
    sys.exit(main())
