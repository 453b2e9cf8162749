"""A bench's deck against the same bench at an earlier commit, on the same
extracted cells, corners and mismatch seeds. signoff sim runs the current deck,
and each of its runs is repeated with the earlier deck's circuit and commands
under signoff's own header."""

import argparse
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kotka_sizer import measure, montecarlo, ngspice  # noqa: E402

CONFIG = "signoff/microstore.toml"
INCLUDE = ".include cells.spice"


class CompareError(Exception):
    pass


def earlier_deck(revision, bench):
    """The bench's rendered deck at a commit, without its title line."""
    found = subprocess.run(["git", "show", f"{revision}:benches/{bench}.sp"], cwd=ROOT, capture_output=True, text=True)
    if found.returncode != 0:
        raise CompareError(f"no benches/{bench}.sp at {revision}: {found.stderr.strip()}")
    return found.stdout.split("\n", 1)[1]


def with_body(run_deck, body):
    """signoff's header of a run, up to its cell include, followed by another deck's body."""
    lines = run_deck.splitlines()
    if INCLUDE not in lines:
        raise CompareError(f"signoff's deck has no '{INCLUDE}' line")
    return "\n".join(lines[:lines.index(INCLUDE) + 1]) + "\n" + body


def run(folder):
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    # A singular matrix in the first attempt at the operating point is mended
    # by gmin stepping, and the run goes on.
    errors = [line for line in ngspice.error_lines(output.splitlines()) if not line.startswith("Warning: singular matrix")]
    if errors or result.returncode != 0:
        raise CompareError(f"{folder}: ngspice failed: {errors[:1] or result.returncode}")


def differences(new, old):
    """Per-seed change of a figure: (mean, seed of the largest change, that change). Both runs hold the same seeds."""
    if not new or set(new) != set(old):
        raise CompareError(f"the runs hold different seeds: {sorted(set(new) ^ set(old))}")
    seeds = sorted(new)
    changes = {seed: new[seed] - old[seed] for seed in seeds}
    largest = max(seeds, key=lambda seed: abs(changes[seed]))
    return sum(changes.values()) / len(changes), largest, changes[largest]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--against", required=True, help="the earlier commit")
    parser.add_argument("--corner", action="append", help="corner, repeatable (default tt)")
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--figure", required=True)
    parser.add_argument("--worst", default="farthest", choices=["largest", "least", "farthest"])
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    try:
        body = earlier_deck(args.against, args.bench)
        top = ROOT / "build" / "compare" / args.bench
        shutil.rmtree(top, ignore_errors=True)
        for corner in args.corner or ["tt"]:
            started = time.monotonic()
            # signoff sim exits non-zero when a row is missed; its run folders are checked below
            subprocess.run(["signoff", "sim", CONFIG, args.bench, "--corner", corner, "--samples", str(args.samples)],
                           cwd=ROOT, capture_output=True, text=True)
            source = ROOT / "build" / "signoff" / f"microstore.sim.{args.bench}" / "spec" / args.bench
            runs = sorted(path for path in source.iterdir() if (path / "run.sp").is_file()
                          and (path.name == corner or path.name.startswith(corner + "_sample_"))) if source.is_dir() else []
            if not runs:
                raise CompareError(f"signoff sim left no runs of {args.bench} at {corner} in {source}")
            folders = []
            for path in runs:
                for side in ("new", "old"):
                    folder = top / side / path.name
                    folder.mkdir(parents=True)
                    shutil.copy(path / "cells.spice", folder / "cells.spice")
                    (folder / ".spiceinit").write_text(ngspice.spiceinit())
                for name in ("run.sp", "run.log"):
                    shutil.copy(path / name, top / "new" / path.name / name)
                (top / "old" / path.name / "run.sp").write_text(with_body((path / "run.sp").read_text(), body))
                folders.append(top / "old" / path.name)
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                list(pool.map(run, folders))
            print(f"{args.bench} at {corner}: {len(runs)} runs of each deck in {time.monotonic() - started:.0f} s")

        print(f"\n{args.bench}, {args.figure}, this deck against {args.against}, run {time.strftime('%Y-%m-%d %H:%M')}")
        nominal = [folder for folder in sorted((top / "new").iterdir()) if not montecarlo.SAMPLE_FOLDER.match(folder.name)]
        if nominal:
            print("| corner | this deck | earlier deck |\n|---|---|---|")
        for folder in nominal:
            new = measure.parse_figures((folder / "run.log").read_text())
            old = measure.parse_figures((top / "old" / folder.name / "run.log").read_text())
            if args.figure not in new or args.figure not in old:
                raise CompareError(f"{folder.name}: no {args.figure}")
            print(f"| {folder.name} | {new[args.figure]:.6g} | {old[args.figure]:.6g} |")
        if args.samples == 0:
            return 0

        new_values = montecarlo.collect(top / "new", args.figure)
        old_values = montecarlo.collect(top / "old", args.figure)
        print("| corner | samples | sigma, this deck | sigma, earlier | worst, this deck | worst, earlier "
              "| mean change | largest change |\n|---|---|---|---|---|---|---|---|")
        for corner in sorted(new_values):
            new = montecarlo.spread(corner, new_values[corner], args.worst)
            old = montecarlo.spread(corner, old_values.get(corner, {}), args.worst)
            mean, seed, change = differences(new_values[corner], old_values[corner])
            print(f"| {corner} | {new.count} | {new.sigma:.4g} | {old.sigma:.4g} | {new.worst:.5g} (seed {new.worst_seed}) "
                  f"| {old.worst:.5g} (seed {old.worst_seed}) | {mean:+.4g} | {change:+.4g} (seed {seed}) |")
    except (CompareError, montecarlo.MonteCarloError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
