#!/usr/bin/env python3
# One worker of a shared study in the search's tests. It runs the write row of
# the specification on a stand-in runner, whose write error falls with the
# switch widths, and prints the number of every trial it ran.
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from kotka_sizer import design as design_module  # noqa: E402
from kotka_sizer import ngspice, search, spec  # noqa: E402
from kotka_sizer import variables as variables_module  # noqa: E402


class StandIn:
    jobs = 2
    benches = {"write": None}

    def runs(self, number, values, keys):
        time.sleep(0.05)
        error = 0.3 * (15.7 / values["q1_w"]) ** 0.3 * (5.0 / values["q2_w"]) ** 0.3
        return {key: ngspice.Result(0, figures={"error_mv": error}) for key in keys}

    def hand(self, values, corners):
        raise AssertionError("the hand model is off in this problem")


def problem():
    config = spec.load_config()
    design = design_module.load()
    variables = variables_module.load(design=design)
    rows = [row for row in config.spec.rows if row.name == "write_error"]
    return search.Problem(config, design, variables, ("q1_w", "q2_w"), {"write": "write_cell.sp.j2"}, rows=rows,
                          objectives=("area_um2",), hand=False)


def main():
    out, budget = sys.argv[1], int(sys.argv[2])
    worker = search.Search(problem(), "shared", out=out, seed=5, budget=budget, startup=4,
                           seeds=[{"q1_w": 15.7, "q2_w": 5.0}], runner=StandIn())
    ran = worker.run()
    print(" ".join(str(trial.number) for trial in ran))
    return 0


if __name__ == "__main__":
    sys.exit(main())
