import argparse
import sys
import time
from pathlib import Path

from kotka_sizer import design as design_module
from kotka_sizer import inputs, measure, model, netlist, ngspice, search, spec
from kotka_sizer import variables as variables_module
from kotka_sizer.evaluate import evaluate

MEASURE_OUT = design_module.ROOT / "build" / "measure"


def measure_command(argv):
    parser = argparse.ArgumentParser(
        prog="kotka-sizer measure",
        description="Run every bench that has a template for the chosen design point at every corner of the "
                    "specification, on the schematic, and write the measure table.")
    inputs.arguments(parser, MEASURE_OUT, "folder of the table and the run folders")
    parser.add_argument("--bench", action="append", default=None,
                        help="run only this bench (repeat for more; default: every bench that has a template)")
    args = parser.parse_args(argv)

    loaded = inputs.load(args)
    if loaded is None:
        return 2
    config, chosen, variables = loaded
    try:
        pending = spec.load_pending(config.pending_path)
    except spec.SpecError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)
    benches = [name for name, deck in config.benches.items() if netlist.bench_template(deck)]
    unknown = sorted(set(args.bench or []) - set(benches))
    if unknown:
        print(f"error: no bench with a template named {', '.join(unknown)}", file=sys.stderr)
        return 2
    if args.bench:
        benches = [name for name in benches if name in args.bench]
    measured = [row for row in config.spec.rows if row.bench in benches and not row.samples]
    unmeasured = [row for row in config.spec.rows if row not in measured]
    started = time.monotonic()

    def progress(done, total, key, results):
        bench, corner, _ = key
        state = "failed: " + results[0].reason if results[0].failed else "done"
        print(f"[{done}/{total}] {bench} at {corner}: {state} ({time.monotonic() - started:.1f} s)", flush=True)

    try:
        runs = evaluate(config, chosen, variables, [{}], out / "runs", bench_names=benches,
                        jobs_at_once=args.jobs, progress=progress)
    except (ngspice.RunnerError, variables_module.VariableError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    results = {(bench, corner): outcome[0] for (bench, corner, _), outcome in runs.items()}
    entries = measure.table(config.spec, results, measured)
    names = [corner.name for corner in config.spec.corners]
    table = measure.markdown(entries, names)
    measure.write_csv(entries, out / "table.csv")
    (out / "table.md").write_text(table)

    print()
    print(table, end="")
    missed = [name for name, row_entries in entries.items()
              if not row_entries[0].row.stretch and any(entry.failed for entry in row_entries)]
    for row in unmeasured:
        if row.bench in benches:
            reason = "mismatch rows are judged by signoff run"
        elif row.bench in config.benches:
            reason = f"bench {row.bench} not run"
        else:
            reason = f"no bench {row.bench}"
            if not row.stretch:
                missed.append(row.name)
        print(f"not measured: {row.name} ({reason})")
    print(f"wrote {out / 'table.md'} and {out / 'table.csv'}")
    return verdict(config, pending, missed)


def verdict(config, pending, missed):
    """0 when every missed binding row stands on the pending list (OPEN), 1 otherwise."""
    listed = {name: spec.pending_key(pending, config.name, name) for name in missed}
    for name, key in listed.items():
        if key is not None:
            print(f"open: {name} (pending as {key})")
    unlisted = [name for name, key in listed.items() if key is None]
    if unlisted:
        print(f"missed: {', '.join(unlisted)}", file=sys.stderr)
        return 1
    print("measure: OPEN, every missed row is on the pending list" if missed else "measure: every row met")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kotka-sizer")
    commands = parser.add_subparsers(dest="command", required=True)

    # These parsers keep no options of their own, so --help and every option
    # after the command reach the command's own parser unchanged.
    commands.add_parser("render", add_help=False, help="write the cell and bench netlists from the design point")
    commands.add_parser("measure", add_help=False, help="measure every bench at every corner on the schematic")
    commands.add_parser("model", add_help=False,
                        help="hand model beside the simulated figures at every corner, with the agreement stop")
    commands.add_parser("search", add_help=False,
                        help="corner-complete search seeded by the hand model, and its front")

    args, rest = parser.parse_known_args(argv)
    if args.command == "render":
        return netlist.main(rest)
    if args.command == "measure":
        return measure_command(rest)
    if args.command == "model":
        return model.model_command(rest)
    if args.command == "search":
        return search.search_command(rest)


if __name__ == "__main__":
    sys.exit(main())
