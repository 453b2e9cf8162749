import argparse
import cmath
import csv
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kotka_sizer import design as design_module
from kotka_sizer import handmodel, inputs, netlist, ngspice, psrr_paths, sweeps
from kotka_sizer.evaluate import evaluate

MODEL_OUT = design_module.ROOT / "build" / "model"

# Simulated over hand must lie in this band.
BAND = (0.5, 2.0)

# Each compared quantity: unit, floor and where its simulated figure comes
# from. Both figures under the floor are too small to matter to their row
# and are not compared; the floor is a tenth of the row's limit where there
# is a row, and the rest have none. A quantity without a floor is a
# difference of two judged quantities, shown beside them and not judged,
# because a ratio of two small differences says nothing.
QUANTITIES = {
    "write_tau_ns": ("ns", 0.0, "write bench, error 2 and 3 ns into the gate"),
    "write_error_mv": ("mV", 0.04, "write bench, error_mv"),
    "ktc_uv": ("uV rms", 0.0, ".noise of the cell with Q1 and Q2 on"),
    "droop_low_mv": ("mV", 0.5, "droop bench, S of the 0.2 V cell over 10 us"),
    "droop_high_mv": ("mV", 0.5, "droop bench, S of the 0.6 V cell over 10 us"),
    "pedestal_per_v_mv": ("mV/V", 0.5, "pedestal bench, S less the line at 0.6 V against 0.2 V"),
    "q5_vsg_top_v": ("V", 0.0, "operating point, switches on at 0.6 V"),
    "q7_vds_top_v": ("V", 0.0, "operating point, switches on at 0.6 V"),
    "out_low_v": ("V", 0.0, "operating point, switches on at 0.2 V"),
    "out_high_v": ("V", 0.0, "operating point, switches on at 0.6 V"),
    "sink_vdsat_v": ("V", 0.0, "operating point, 2 I/gm of the sink at 0.2 V"),
    "sink_margin_v": ("V", None, "out_low_v less sink_vdsat_v, judged through those two"),
    "gm5_us": ("uS", 0.0, "operating point, Q5 at 0.6 V"),
    "gm9_us": ("uS", 0.0, "operating point, Q9 at 0.6 V"),
    "gm9_low_us": ("uS", 0.0, "operating point, Q9 at 0.2 V"),
    "settle_rise_ns": ("ns", 0.0, "readout bench, rising read"),
    "settle_fall_ns": ("ns", 0.0, "readout bench, falling read"),
}
PATH_FLOOR = 0.1  # % of the ripple, a tenth of the 40 dB row
for _group in handmodel.GROUPS:
    for _level in handmodel.LEVELS:
        QUANTITIES[f"path_{_group}_{int(round(_level * 1000))}mv"] = (
            "%", PATH_FLOOR, "path deck, the output referred to the input, by size and phase")
for _level in handmodel.LEVELS:
    QUANTITIES[f"psrr_sum_{int(round(_level * 1000))}mv"] = ("%", PATH_FLOOR, "path deck, every group at once")

BENCHES = ("write", "droop", "pedestal", "readout")


class ModelError(Exception):
    pass


# Two shares whose phases at the ripple differ by more than this have
# different senses, whatever their sizes.
PHASE_DEGREES = 60.0


@dataclass
class Comparison:
    quantity: str
    corner: str
    hand: object       # float or None
    simulated: object  # float or None
    hand_phase: object = None       # degrees against the ripple, for a share
    simulated_phase: object = None

    @property
    def unit(self):
        return QUANTITIES[self.quantity][0]

    @property
    def floor(self):
        return QUANTITIES[self.quantity][1]

    @property
    def ratio(self):
        if not _finite(self.hand) or not _finite(self.simulated) or self.hand == 0:
            return None
        return self.simulated / self.hand

    @property
    def verdict(self):
        if not _finite(self.hand) or not _finite(self.simulated):
            return "missing"
        if self.floor is None:
            return "shown"
        if abs(self.hand) < self.floor and abs(self.simulated) < self.floor:
            return "below floor"
        ratio = self.ratio
        if ratio is None or not BAND[0] <= ratio <= BAND[1]:
            return "disagrees"
        if self.hand_phase is not None or self.simulated_phase is not None:
            if not _finite(self.hand_phase) or not _finite(self.simulated_phase):
                return "missing"
            apart = abs((self.simulated_phase - self.hand_phase + 180.0) % 360.0 - 180.0)
            if apart > PHASE_DEGREES:
                return "disagrees"
        return "agrees"


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _level_key(level):
    return f"{int(round(level * 1000))}mv"


def hand_figures(result):
    """The compared figures of one corner's hand model."""
    figures = {name: result.figures.get(name) for name in QUANTITIES if not name.startswith(("path_", "psrr_sum_"))}
    for group in handmodel.GROUPS:
        for level in handmodel.LEVELS:
            figures[f"path_{group}_{_level_key(level)}"] = result.paths.get(group, {}).get(level)
    for level in handmodel.LEVELS:
        shares = [result.paths.get(group, {}).get(level) for group in handmodel.GROUPS]
        figures[f"psrr_sum_{_level_key(level)}"] = None if any(share is None for share in shares) else sum(shares)
    return figures


def _bench_figure(bench_results, bench, corner, name):
    result = bench_results.get((bench, corner))
    if result is None or result.failed:
        return None
    return result.figures.get(name)


def simulated_figures(corner, bench_results, readout, noise, paths):
    """The simulated figure of every compared quantity at one corner; None where a run gave none."""
    figures = {}

    def bench(name, figure):
        return _bench_figure(bench_results, name, corner.name, figure)

    figures["write_tau_ns"] = bench("write", "write_tau_ns")
    figures["write_error_mv"] = bench("write", "error_mv")
    figures["ktc_uv"] = noise.get("ktc_uv") if noise else None

    hold = bench("droop", "hold_us")
    for label in ("low", "high"):
        change = bench("droop", f"droop_node_{label}_mv")
        figures[f"droop_{label}_mv"] = (change * handmodel.HOLD_S * 1e6 / hold
                                        if _finite(change) and _finite(hold) and hold > 0 else None)

    low, high = bench("pedestal", "pedestal_low_mv"), bench("pedestal", "pedestal_high_mv")
    figures["pedestal_per_v_mv"] = ((high - low) / (handmodel.TOP - handmodel.BASELINE)
                                    if _finite(low) and _finite(high) else None)

    op = readout or {}
    vdd = op.get("vdd_v")
    top = op.get("follower_high_v")
    figures["q5_vsg_top_v"] = top - handmodel.TOP if _finite(top) else None
    figures["q7_vds_top_v"] = vdd - top if _finite(top) and _finite(vdd) else None
    figures["out_low_v"] = op.get("out_low_v")
    figures["out_high_v"] = op.get("out_high_v")
    sink_gm, sink_current = op.get("sink_low_us"), op.get("sink_low_ua")
    figures["sink_vdsat_v"] = (2 * sink_current / sink_gm if _finite(sink_gm) and _finite(sink_current)
                               and sink_gm > 0 else None)
    figures["sink_margin_v"] = (op["out_low_v"] - figures["sink_vdsat_v"]
                                if _finite(op.get("out_low_v")) and _finite(figures["sink_vdsat_v"]) else None)
    figures["gm5_us"] = op.get("gm5_high_us")
    figures["gm9_us"] = op.get("gm9_high_us")
    figures["gm9_low_us"] = op.get("gm9_low_us")

    figures["settle_rise_ns"] = bench("readout", "settle_rise_ns")
    figures["settle_fall_ns"] = bench("readout", "settle_fall_ns")

    corner_paths = (paths or {}).get(corner.name, {})
    for group in handmodel.GROUPS:
        for level in handmodel.LEVELS:
            figures[f"path_{group}_{_level_key(level)}"] = corner_paths.get(group, {}).get(level)
    for level in handmodel.LEVELS:
        figures[f"psrr_sum_{_level_key(level)}"] = corner_paths.get("all", {}).get(level)
    return figures


def compare(hand, simulated, corners):
    """Comparisons of every quantity at every corner; hand and simulated map corner name -> figures."""
    comparisons = []
    for corner in corners:
        hand_corner = hand.get(corner, {})
        simulated_corner = simulated.get(corner, {})
        for quantity in QUANTITIES:
            comparisons.append(comparison(quantity, corner, hand_corner.get(quantity),
                                          simulated_corner.get(quantity)))
    return comparisons


def comparison(quantity, corner, hand, simulated):
    """A comparison; a share of the ripple (complex) is compared by its size in % and its phase."""
    if isinstance(hand, complex) or isinstance(simulated, complex):
        hand_size, hand_phase = _size(hand)
        simulated_size, simulated_phase = _size(simulated)
        return Comparison(quantity, corner, hand_size, simulated_size, hand_phase, simulated_phase)
    return Comparison(quantity, corner, hand, simulated)


def _size(share):
    if not isinstance(share, (int, float, complex)) or isinstance(share, bool):
        return None, None
    share = complex(share)
    return 100 * abs(share), math.degrees(cmath.phase(share))


def failures(comparisons):
    return [entry for entry in comparisons if entry.verdict in ("missing", "disagrees")]


def _format(value):
    if not _finite(value):
        return "none"
    return f"{value:.4g}"


def _angle(value):
    return f"{value:.0f}" if _finite(value) else "none"


def markdown(comparisons, corners):
    lines = []
    for corner in corners:
        lines += [f"### {corner}", "",
                  "| Quantity | Unit | Hand | Simulated | Simulated / hand | Phases (deg) | Verdict |",
                  "|---|---|---|---|---|---|---|"]
        for entry in comparisons:
            if entry.corner != corner:
                continue
            ratio = entry.ratio
            phases = (f"{_angle(entry.hand_phase)} / {_angle(entry.simulated_phase)}"
                      if entry.hand_phase is not None or entry.simulated_phase is not None else "")
            lines.append(f"| {entry.quantity} | {entry.unit} | {_format(entry.hand)} | {_format(entry.simulated)} "
                         f"| {_format(ratio) if ratio is not None else ''} | {phases} | {entry.verdict} |")
        lines.append("")
    return "\n".join(lines)


def summary(comparisons, corners):
    """One table with a row a quantity and a column a corner, each cell hand / simulated."""
    marks = {"agrees": "", "shown": "", "below floor": " (under floor)", "disagrees": " (DISAGREES)",
             "missing": " (MISSING)"}
    found = {(entry.quantity, entry.corner): entry for entry in comparisons}
    lines = ["| Quantity | Unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for quantity in QUANTITIES:
        cells = []
        for corner in corners:
            entry = found.get((quantity, corner))
            if entry is None:
                cells.append("none (MISSING)")
                continue
            cells.append(f"{_format(entry.hand)} / {_format(entry.simulated)}{marks[entry.verdict]}")
        lines.append(f"| {quantity} | {QUANTITIES[quantity][0]} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def hand_table(results, corners):
    """Every figure of the hand model, a row a figure and a column a corner."""
    names = list(dict.fromkeys(name for corner in corners for name in results[corner].figures))
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(_format(results[corner].figures.get(name)) for corner in corners)
                     + " |")
    return "\n".join(lines) + "\n"


def write_csv(comparisons, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "quantity", "unit", "hand", "simulated", "ratio", "hand_phase_deg",
                         "simulated_phase_deg", "verdict"])
        for entry in comparisons:
            writer.writerow([entry.corner, entry.quantity, entry.unit, entry.hand, entry.simulated, entry.ratio,
                             entry.hand_phase, entry.simulated_phase, entry.verdict])


def run_deck(design, template, corner, folder):
    """One of the model's own decks at one corner, on the schematic cell."""
    cell = netlist.render(design, netlist.CELL_TEMPLATE)
    circuit, commands = netlist.split_deck(netlist.render(design, template))
    result = ngspice.run_plain(folder, circuit, cell, corner, commands)
    if result.failed:
        raise ModelError(f"{template} at {corner.name}: {result.reason}")
    return result.figures


def simulate(config, design, variables, corners, folder, jobs=None, report=None):
    """Bench runs, the model's own decks and the path deck at every corner."""
    folder = Path(folder)
    report = report or (lambda line: None)
    started = time.monotonic()

    def progress(done, total, key, results):
        state = "failed: " + results[0].reason if results[0].failed else "done"
        report(f"[{done}/{total}] {' at '.join(str(part) for part in key[:2])}: {state} "
               f"({time.monotonic() - started:.0f} s)")

    report(f"simulated: benches {', '.join(BENCHES)} at {len(corners)} corners")
    runs = evaluate(config, design, variables, [{}], folder / "benches", bench_names=list(BENCHES),
                    corners=corners, jobs_at_once=jobs, progress=progress)
    bench_results = {(bench, corner): outcome[0] for (bench, corner, _), outcome in runs.items()}

    report("simulated: the model's readout and noise decks")
    decks = {}
    with ThreadPoolExecutor(max_workers=jobs or ngspice.workers()) as pool:
        futures = {}
        for corner in corners:
            for template in ("model_readout.sp.j2", "model_noise.sp.j2"):
                where = folder / template.split(".")[0] / corner.name
                futures[(template, corner.name)] = pool.submit(run_deck, design, template, corner, where)
        for key, future in futures.items():
            try:
                decks[key] = future.result()
            except ModelError as error:
                print(f"error: {error}", file=sys.stderr)
                decks[key] = None

    report("simulated: the supply-rejection path decks")
    started = time.monotonic()
    paths = psrr_paths.run(design, corners, folder / "paths", jobs=jobs, progress=progress)
    return bench_results, decks, paths


def agreement(config, design, variables, corners, out, jobs=None, report=None):
    """Hand and simulated figures of a design point side by side, written to out; returns the comparisons.

    report(line) is told each stage and run as it ends.
    """
    out = Path(out)
    report = report or (lambda line: None)
    report(f"hand model: single-device sweeps at {len(corners)} corners")
    hand_results = handmodel.run(design, corners, folder=out / "sweeps", jobs=jobs)
    bench_results, decks, paths = simulate(config, design, variables, corners, out / "runs", jobs, report)
    names = [corner.name for corner in corners]
    hand = {name: hand_figures(hand_results[name]) for name in names}
    simulated = {corner.name: simulated_figures(corner, bench_results, decks.get(("model_readout.sp.j2", corner.name)),
                                                decks.get(("model_noise.sp.j2", corner.name)), paths)
                 for corner in corners}
    comparisons = compare(hand, simulated, names)
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").write_text(markdown(comparisons, names))
    (out / "summary.md").write_text(summary(comparisons, names))
    (out / "hand.md").write_text(hand_table(hand_results, names))
    write_csv(comparisons, out / "table.csv")
    return comparisons


# What the agreement stop raises when it cannot compare.
AGREEMENT_ERRORS = (handmodel.HandModelError, sweeps.SweepError, psrr_paths.PathsError, ngspice.RunnerError,
                    ModelError, ValueError)


def stop_lines(comparisons):
    """One line for every quantity that stops a run, with both figures."""
    return [f"{entry.verdict}: {entry.quantity} at {entry.corner}: hand {_format(entry.hand)}, "
            f"simulated {_format(entry.simulated)} {entry.unit}" for entry in failures(comparisons)]


def model_command(argv=None):
    parser = argparse.ArgumentParser(
        prog="kotka-sizer model",
        description="Run the hand model of a design point at every corner, simulate the same quantities on the "
                    "schematic, and stop when any simulated figure lies outside 0.5 to 2 times the hand figure.")
    parsed = inputs.parse_at_corners(parser, argv, MODEL_OUT, "folder of the sweeps, the runs and the table")
    if parsed is None:
        return 2
    args, config, design, variables, corners = parsed
    out = Path(args.out)

    try:
        comparisons = agreement(config, design, variables, corners, out, args.jobs, report=_print)
    except AGREEMENT_ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print((out / "table.md").read_text(), end="")
    print(f"wrote {out / 'table.md'}, {out / 'summary.md'}, {out / 'hand.md'} and {out / 'table.csv'}")

    stopped = stop_lines(comparisons)
    for line in stopped:
        print(line, file=sys.stderr)
    print(verdict_line(comparisons))
    return 1 if stopped else 0


def _print(line):
    print(line, flush=True)


def verdict_line(comparisons):
    """The closing line: every quantity agrees, or how many stop the run."""
    judged = [entry for entry in comparisons if entry.floor is not None]
    stopped = failures(comparisons)
    band = f"{BAND[0]:g} to {BAND[1]:g}"
    if stopped:
        return f"model: {len(stopped)} of {len(judged)} comparisons are missing or lie outside {band}"
    return f"model: every quantity agrees, {len(judged)} comparisons within {band} or under their floors"
