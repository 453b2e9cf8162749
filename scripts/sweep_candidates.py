"""Evaluate candidate points of design/variables.toml on the rendered schematics
and print each bench's figures, nominal or over fixed-seed mismatch samples."""

import argparse
import json
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kotka_sizer import design, spec, variables  # noqa: E402
from kotka_sizer.evaluate import evaluate  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("candidates", help='JSON list of candidates, e.g. \'[{}, {"driver_w": 8}]\'')
    parser.add_argument("--benches", required=True, help="comma separated")
    parser.add_argument("--corners", default="", help="comma separated (default: every corner)")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples, seeds 1 to N (default: nominal)")
    parser.add_argument("--chosen", default=str(ROOT / "design" / "chosen.toml"))
    parser.add_argument("--variables", default=str(ROOT / "design" / "variables.toml"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "sweep"))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    config = spec.load_config(str(ROOT / "signoff" / "microstore.toml"))
    chosen = design.load(args.chosen)
    bounded = variables.load(args.variables, chosen)
    candidates = json.loads(args.candidates)
    corners = [config.spec.corner(name) for name in args.corners.split(",") if name] or None
    samples = tuple(range(1, args.samples + 1)) or (None,)
    runs = evaluate(config, chosen, bounded, candidates, args.folder, bench_names=args.benches.split(","),
                    corners=corners, samples=samples, jobs_at_once=args.jobs)

    spreads = {}
    for (bench, corner, sample), results in sorted(runs.items(), key=lambda item: str(item[0])):
        for number, result in enumerate(results):
            where = corner if sample is None else f"{corner} seed {sample}"
            if result.failed:
                print(f"{bench} {where} candidate {number}: failed, {result.reason}")
                continue
            figures = " ".join(f"{name}={value:.4g}" for name, value in sorted(result.figures.items()))
            print(f"{bench} {where} candidate {number}: {figures}")
            if sample is not None:
                for name, value in result.figures.items():
                    spreads.setdefault((bench, corner, number, name), []).append(value)
    for (bench, corner, number, name), values in sorted(spreads.items()):
        if len(values) > 1:
            print(f"{bench} {corner} candidate {number}: {name} sigma {statistics.pstdev(values):.4g} "
                  f"over {len(values)} samples")
    for number, candidate in enumerate(candidates):
        print(f"candidate {number}: {json.dumps(candidate)}")


if __name__ == "__main__":
    main()
