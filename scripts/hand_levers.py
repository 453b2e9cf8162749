#!/usr/bin/env python3
"""What each lever of the readout buys in supply rejection, by the hand model.

Prints a markdown table for doc/hand_model.md: every lever moves one thing
from the chosen point, and the table gives the hand model's worst rejection
over the corners and levels, the in-phase share of each path at ss_cold and
0.6 V, and the write error it trades against.
"""
import argparse
import copy
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kotka_sizer import design as design_module  # noqa: E402
from kotka_sizer import handmodel, spec  # noqa: E402


def scaled(design, names, **changes):
    varied = copy.deepcopy(design)
    for name in names:
        for key, factor in changes.items():
            varied["device"][name][key] = design["device"][name][key] * factor
    return varied


def current(design, factor):
    varied = copy.deepcopy(design)
    varied["bias"]["follower_ua"] = design["bias"]["follower_ua"] * factor
    return varied


def levers(design):
    return [
        ("chosen point", design, handmodel.BASELINE),
        ("Q7, Q8 twice as long and wide (20/2 um)", scaled(design, ("Q7", "Q8"), w=2, l=2), handmodel.BASELINE),
        ("Q5, Q6 twice as wide (8/0.25 um)", scaled(design, ("Q5", "Q6"), w=2), handmodel.BASELINE),
        ("follower current twice (5 uA)", current(design, 2), handmodel.BASELINE),
        ("follower current half (1.25 uA)", current(design, 0.5), handmodel.BASELINE),
        ("Q9, Q10 twice as long and wide (32/0.5 um)", scaled(design, ("Q9", "Q10"), w=2, l=2), handmodel.BASELINE),
        ("Q2D twice as wide (2/0.45 um)", scaled(design, ("Q2D",), w=2), handmodel.BASELINE),
        ("Q2D four times as wide (4/0.45 um)", scaled(design, ("Q2D",), w=4), handmodel.BASELINE),
        ("reference written at 0.4 V", design, 0.4),
    ]


def worst(results):
    corner, level, value = None, None, float("inf")
    for name, result in results.items():
        for level_value in handmodel.LEVELS:
            figure = result.figures[f"psrr_{int(round(level_value * 1000))}mv_db"]
            if figure < value:
                corner, level, value = name, level_value, figure
    return corner, level, value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--chosen", default=str(design_module.CHOSEN))
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--folder", default=str(design_module.ROOT / "build" / "model" / "sweeps"))
    args = parser.parse_args(argv)

    design = design_module.load(args.chosen)
    corners = spec.load_config().spec.corners
    lines = ["| Lever | Worst rejection | At | ss_cold, 0.6 V | Q7's drain-source voltage | Mirror paths | Select path "
             "| Q2D path | Write error, worst |",
             "|---|---|---|---|---|---|---|---|---|"]
    for label, varied, reference_level in levers(design):
        results = handmodel.run(varied, corners, folder=args.folder, jobs=args.jobs, reference_level=reference_level)
        corner, level, value = worst(results)
        cold = results["ss_cold"]
        paths = {group: cold.paths[group][handmodel.TOP] for group in handmodel.GROUPS}
        mirror = paths["mirror"] + paths["bias"] + paths["well"]
        write_corner = max(results, key=lambda name: results[name].figures["write_error_mv"])
        lines.append(
            f"| {label} | {value:.1f} dB | {corner}, {level:g} V | {cold.figures['psrr_600mv_db']:.1f} dB "
            f"| {cold.figures['q7_vds_top_v']:.3f} V | {100 * mirror.real:+.2f} % | {100 * paths['select'].real:+.2f} % "
            f"| {100 * paths['phisn'].real:+.2f} % "
            f"| {results[write_corner].figures['write_error_mv']:.3f} mV ({write_corner}) |")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
