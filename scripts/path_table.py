#!/usr/bin/env python3
"""The supply-rejection table of doc/hand_model.md: each path's share by hand and simulated.

Each cell is the in-phase share of the rail's ripple at the differential
output, referred to the input, in %, hand / simulated. The last columns give
the rejection of the hand model's sum, of the simulated sum of the groups and
of benches/psrr.sp at the same point, all on the schematic.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kotka_sizer import design as design_module  # noqa: E402
from kotka_sizer import handmodel, psrr_paths, spec  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--chosen", default=str(design_module.CHOSEN))
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--folder", default=str(design_module.ROOT / "build" / "model"))
    args = parser.parse_args(argv)

    config = spec.load_config()
    design = design_module.load(args.chosen)
    corners = config.spec.corners
    folder = Path(args.folder)

    hand = handmodel.run(design, corners, folder=folder / "sweeps", jobs=args.jobs)
    simulated = psrr_paths.run(design, corners, folder / "table" / "paths", jobs=args.jobs)
    bench = psrr_paths.bench_rejection(config, design, corners, folder / "table" / "bench", args.jobs)

    lines = ["| Corner | Level | " + " | ".join(handmodel.GROUPS) + " | Hand sum | Simulated sum | psrr bench |",
             "|---|---|" + "---|" * (len(handmodel.GROUPS) + 3)]
    for corner in corners:
        for level in handmodel.LEVELS:
            cells = []
            for group in handmodel.GROUPS:
                by_hand = hand[corner.name].paths[group][level]
                cells.append(f"{100 * by_hand.real:+.2f} / {100 * simulated[corner.name][group][level].real:+.2f}")
            total = sum(hand[corner.name].paths[group][level] for group in handmodel.GROUPS)
            summed = psrr_paths.summed(simulated[corner.name])[level]
            lines.append(f"| {corner.name} | {level:g} V | " + " | ".join(cells)
                         + f" | {handmodel.rejection_db(total):.1f} dB | {psrr_paths.rejection_db(summed):.1f} dB "
                         f"| {bench[corner.name][level]:.1f} dB |")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
