#!/usr/bin/env python3
# Candidates per minute at one corner: the batch runner (one ngspice process,
# models read once) against one fresh ngspice process per candidate. Both run
# one after the other on one thread. Time is the children's CPU time, which
# varies less here than the wall clock; the wall clock is printed beside it.
import argparse
import resource
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kotka_sizer import design, evaluate, netlist, ngspice, spec, variables  # noqa: E402

OP_DECK = ROOT / "tests" / "cases" / "follower_op.sp"


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(work):
    cpu, wall = children_cpu(), time.monotonic()
    results = work()
    return results, children_cpu() - cpu, time.monotonic() - wall


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", choices=["write", "op"], default="write",
                        help="the write bench, or the follower operating point of the runner's tests")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--candidates", type=int, default=8)
    args = parser.parse_args()

    config = spec.load_config()
    chosen = design.load()
    bounded = variables.load(design=chosen)
    cell, benches = evaluate.prepare(config, chosen, bounded)
    corner = config.spec.corner(args.corner)
    defaults = variables.defaults(bounded, chosen)

    # Q2 from 2.0 to 3.4 um, so every candidate is a different circuit
    points = [{"q2_w": round(2.0 + 1.4 * index / max(1, args.candidates - 1), 2)} for index in range(args.candidates)]

    # The plain runs take the same deck with each candidate's values as .param
    # lines, so both ways must print the same figures.
    if args.bench == "op":
        circuit, commands = netlist.split_deck(OP_DECK.read_text())
        candidates = [ngspice.Candidate(dict(defaults, **values), commands) for values in points]
    else:
        bench = benches[args.bench]
        circuit = bench.circuit
        candidates = [ngspice.Candidate(dict(defaults, **values), evaluate.commands(chosen, bounded, bench, values))
                      for values in points]

    with tempfile.TemporaryDirectory() as folder:
        batch = ngspice.Batch(Path(folder) / "batch", circuit, cell, corner, defaults, options=config.options)
        batched, batch_cpu, batch_wall = timed(lambda: batch.run(candidates))
        plain, plain_cpu, plain_wall = timed(lambda: [
            ngspice.run_plain(Path(folder) / f"plain{number}", circuit, cell, corner, candidate.commands,
                              params=candidate.params, options=config.options)
            for number, candidate in enumerate(candidates)])

    failed = [result for result in batched + plain if result.failed]
    if failed:
        print(f"error: {failed[0].reason}", file=sys.stderr)
        return 1
    differ = sum(one.figures != other.figures for one, other in zip(batched, plain))

    count = args.candidates
    print(f"{args.bench} at {corner.name}, {count} candidates, q2_w from {points[0]['q2_w']:g} to {points[-1]['q2_w']:g} um")
    print(f"batch runner:          {batch_cpu:6.1f} s CPU ({batch_wall:6.1f} s wall)  {60 * count / batch_cpu:6.1f} a minute")
    print(f"a process a candidate: {plain_cpu:6.1f} s CPU ({plain_wall:6.1f} s wall)  {60 * count / plain_cpu:6.1f} a minute")
    print(f"ratio {plain_cpu / batch_cpu:.2f}; figures equal in both for {count - differ} of {count} candidates")
    return 0 if not differ else 1


if __name__ == "__main__":
    sys.exit(main())
