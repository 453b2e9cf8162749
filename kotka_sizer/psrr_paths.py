import argparse
import math
import sys
import time
from pathlib import Path

from kotka_sizer import design as design_module
from kotka_sizer import evaluate, netlist, ngspice, spec
from kotka_sizer import variables as variables_module

GROUPS = ("mirror", "bias", "select", "well", "phisn", "phifn_inh")
LEVELS = (0.2, 0.4, 0.6)
ALL = "all"
NAMES = dict(zip(LEVELS, ("low", "middle", "high")))  # each level's name in the decks
TEMPLATE = "psrr_paths.sp.j2"
FOLDER = design_module.ROOT / "build" / "psrr_paths"
TOLERANCE_DB = 1.0  # the sum of the paths against benches/psrr.sp


class PathsError(Exception):
    pass


def parameters(rippling):
    """The deck's ripple parameters for a run in which the given groups ripple."""
    return {f"ripple_{group}": 1.0 if group in rippling else 0.0 for group in GROUPS}


def shares(figures, where):
    """Each level's differential output ripple, referred to the input by the gain, over the rail's ripple."""
    def figure(name, what):
        if name not in figures:
            raise PathsError(f"{where}: no figure {name} ({what})")
        return figures[name]

    gain = figure("gain", "gain of the end-point line")
    rail = complex(figure("rail_real_mv", "rail ripple"), figure("rail_imaginary_mv", "rail ripple"))
    if gain == 0 or rail == 0:
        raise PathsError(f"{where}: a gain of {gain:g} or a rail ripple of {abs(rail):g} mV cannot refer the outputs")
    result = {}
    for level in LEVELS:
        name, what = NAMES[level], f"level {level:g} V"
        output = complex(figure(f"output_{name}_real_mv", what), figure(f"output_{name}_imaginary_mv", what))
        result[level] = output / (gain * rail)
    return result


def rejection_db(share):
    size = abs(share)
    if not (size > 0 and math.isfinite(size)):
        raise ValueError(f"a share of {share} has no rejection")
    return 20 * math.log10(1 / size)


def summed(shares_of_corner):
    """The sum of every group's share at each level."""
    missing = [group for group in GROUPS if group not in shares_of_corner]
    if missing:
        raise PathsError(f"no share of the group {', '.join(missing)}")
    total = {}
    for level in LEVELS:
        lacking = [group for group in GROUPS if level not in shares_of_corner[group]]
        if lacking:
            raise PathsError(f"no share at {level:g} V of the group {', '.join(lacking)}")
        total[level] = sum(shares_of_corner[group][level] for group in GROUPS)
    return total


def run(design, corners, folder, jobs=None, options=None, progress=None):
    """Each group's share, and the share with every group rippling at once, at every corner.

    One ngspice process a corner and group, in its own run folder. Returns
    {corner: {group: {level: share}, "all": {level: share}}}.
    """
    if options is None:
        options = spec.load_config().options
    circuit, commands = netlist.split_deck(netlist.render(design, TEMPLATE))
    cell = "".join(netlist.render(design, template) for template in netlist.CELL_TEMPLATES)
    cases = [(group, (group,)) for group in GROUPS] + [(ALL, GROUPS)]

    batches = []
    for corner in corners:
        for case, rippling in cases:
            batch = ngspice.Batch(Path(folder) / corner.name / case, circuit, cell, corner, parameters(()),
                                  options=options)
            batches.append(((corner.name, case), batch, [ngspice.Candidate(parameters(rippling), commands)]))
    outcome = ngspice.run_batches(batches, jobs, progress)

    result, failures = {}, []
    for corner in corners:
        for case, _ in cases:
            where = f"{corner.name}, {case}"
            done = outcome[(corner.name, case)][0]
            if done.failed:
                failures.append(f"{where}: {done.reason}")
                continue
            try:
                result.setdefault(corner.name, {})[case] = shares(done.figures, where)
            except PathsError as error:
                failures.append(str(error))
    if failures:
        raise PathsError("\n".join(failures))
    return result


def bench_rejection(config, design, corners, folder, jobs=None):
    """Each level's rejection in dB from benches/psrr.sp on the schematic, as evaluate runs it."""
    variables = variables_module.load(variables_module.VARIABLES, design)
    outcome = evaluate.evaluate(config, design, variables, [{}], folder, bench_names=["psrr"], corners=corners,
                                jobs_at_once=jobs)
    result = {}
    for corner in corners:
        done = outcome[("psrr", corner.name, None)][0]
        if done.failed:
            raise PathsError(f"{corner.name}, psrr bench: {done.reason}")
        result[corner.name] = {}
        for level in LEVELS:
            name = f"psrr_{NAMES[level]}_db"
            if name not in done.figures:
                raise PathsError(f"{corner.name}, psrr bench: no figure {name} (level {level:g} V)")
            result[corner.name][level] = done.figures[name]
    return result


def largest_difference(paths, bench):
    """(difference in dB, corner, level) where the sum of the paths departs most from the bench."""
    differences = []
    for corner, shares_of_corner in paths.items():
        total = summed(shares_of_corner)
        differences += [(abs(rejection_db(total[level]) - bench[corner][level]), corner, level) for level in LEVELS]
    return max(differences)


def check_agreement(paths, bench, tolerance=TOLERANCE_DB):
    """The largest difference of the sum from the bench, which must not pass the tolerance."""
    worst, corner, level = largest_difference(paths, bench)
    if worst > tolerance:
        raise PathsError(f"the sum of the paths departs from the bench by {worst:.2f} dB at {corner}, {level:g} V,"
                         f" more than {tolerance:g} dB")
    return worst, corner, level


def entry(share):
    return f"{rejection_db(share):.1f} dB {100 * share.real:+.3f} %"


def table(corner, shares_of_corner, bench):
    """The corner's rows: each group's share, their sum, the run with every group and the bench."""
    total = summed(shares_of_corner)
    heads = ["corner", "level", *GROUPS, "sum", ALL, "psrr bench", "sum - bench"]
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for level in LEVELS:
        row = [corner, f"{level:g} V", *(entry(shares_of_corner[group][level]) for group in GROUPS),
               entry(total[level]), entry(shares_of_corner[ALL][level]), f"{bench[level]:.1f} dB",
               f"{rejection_db(total[level]) - bench[level]:+.2f} dB"]
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m kotka_sizer.psrr_paths",
        description="Share of each group of rail terminals in the supply rejection, against benches/psrr.sp.")
    parser.add_argument("--corner", action="append", help="corner of the specification (all when not given)")
    parser.add_argument("--chosen", default=str(design_module.CHOSEN), help="design point (TOML)")
    parser.add_argument("--folder", default=str(FOLDER), help="run folders")
    parser.add_argument("--jobs", type=int, help="runs at once (the usable cores when not given)")
    args = parser.parse_args(argv)

    try:
        config = spec.load_config()
        design = design_module.load(args.chosen)
        known = {corner.name: corner for corner in config.spec.corners}
        unknown = [name for name in args.corner or [] if name not in known]
        if unknown:
            raise PathsError(f"corners not in the specification: {', '.join(unknown)}")
        corners = [known[name] for name in args.corner] if args.corner else config.spec.corners
        start = time.monotonic()
        paths = run(design, corners, Path(args.folder) / "paths", args.jobs, config.options)
        middle = time.monotonic()
        bench = bench_rejection(config, design, corners, Path(args.folder) / "bench", args.jobs)
        end = time.monotonic()
    except (PathsError, ngspice.RunnerError, spec.SpecError, design_module.DesignError,
            variables_module.VariableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print("Share of each path at the differential output referred to the input, as rejection and signed"
          " in-phase part of the rail ripple.\n")
    for corner in corners:
        print(table(corner.name, paths[corner.name], bench[corner.name]) + "\n")
    print(f"runs of the paths: {len(corners) * (len(GROUPS) + 1)} in {middle - start:.1f} s, runs of the psrr bench: "
          f"{len(corners)} in {end - middle:.1f} s, {args.jobs or ngspice.workers()} at once")
    try:
        worst, corner_name, level = check_agreement(paths, bench)
    except PathsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"largest difference of the sum from the bench: {worst:.2f} dB ({corner_name}, {level:g} V)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
