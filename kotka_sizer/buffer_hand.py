import argparse
import math
import sys
from pathlib import Path

from kotka_sizer import design as design_module
from kotka_sizer import evaluate, inputs, netlist, ngspice

HAND_OUT = design_module.ROOT / "build" / "buffer"
LINE_TEMPLATE = "buffer_line.sp.j2"
BAND = (0.5, 2.0)

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# The kit's rppd: sheet resistance and the resistance of each head, per um of
# width (the PCell's rspec and rzspec).
RPPD_SHEET_OHM = 250.0
RPPD_HEAD_OHM_UM = 35.0

# The npn13G2's typical emitter resistance for four emitters, from the kit's
# model card (re = 7.13 Ohm * 4 / Nx).
NPN_EMITTER_OHM_X4 = 7.13


class BufferHandError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def base_resistance_ohm(w_um, l_um):
    """The rppd base resistor from its squares and its two heads."""
    return RPPD_SHEET_OHM * l_um / w_um + 2 * RPPD_HEAD_OHM_UM / w_um


def emitter_resistance_ohm(nx):
    return NPN_EMITTER_OHM_X4 * 4 / nx


def output_resistance_ohm(collector_a, beta, base_ohm, emitter_ohm, temp_c):
    """An emitter follower's output resistance: Vt / Ic, the emitter resistance, and the base resistor
    divided by beta + 1."""
    if collector_a <= 0 or beta <= 0:
        raise BufferHandError(f"no follower to model: Ic {collector_a:g} A, beta {beta:g}")
    return thermal_voltage(temp_c) / collector_a + emitter_ohm + base_ohm / (beta + 1)


def bandwidth_mhz(resistance_ohm, capacitance_ff):
    return 1e-6 / (2 * math.pi * resistance_ohm * capacitance_ff * 1e-15)


def hand_figures(design, corner, bench, line):
    """Hand output resistance, time constant and bandwidth from the bench's Ic and beta and the line's C."""
    collector_a = bench["current_ua"] * 1e-6
    beta = bench["current_ua"] / bench["base_ua"]
    resistor = design["device"]["RB"]
    base_ohm = base_resistance_ohm(resistor["w"], resistor["l"])
    emitter_ohm = emitter_resistance_ohm(design["device"]["QB"]["nx"])
    resistance = output_resistance_ohm(collector_a, beta, base_ohm, emitter_ohm, corner.temp)
    return {
        "base_ohm": base_ohm,
        "beta": beta,
        "rout_ohm": resistance,
        "c_line_ff": line["c_line_ff"],
        "tau_ns": resistance * line["c_line_ff"] * 1e-6,
        "bandwidth_mhz": bandwidth_mhz(resistance, line["c_line_ff"]),
    }


def compare(config, design, variables, corners, folder, jobs=None):
    """[(corner, quantity, hand, simulated, ratio)] of the output resistance and the bandwidth."""
    folder = Path(folder)
    runs = evaluate.evaluate(config, design, variables, [{}], folder / "bench", bench_names=["buffer"],
                             corners=corners, jobs_at_once=jobs)
    cells = "".join(netlist.render(design, template) for template in netlist.CELL_TEMPLATES)
    circuit, commands = netlist.split_deck(netlist.render(design, LINE_TEMPLATE))
    rows = []
    for corner in corners:
        bench = runs[("buffer", corner.name, None)][0]
        if bench.failed:
            raise BufferHandError(f"buffer bench at {corner.name}: {bench.reason}")
        line = ngspice.run_plain(folder / "line" / corner.name, circuit, cells, corner, commands,
                                 options=config.options)
        if line.failed or "c_line_ff" not in line.figures:
            raise BufferHandError(f"line deck at {corner.name}: {line.reason or 'no c_line_ff'}")
        hand = hand_figures(design, corner, bench.figures, line.figures)
        for quantity in ("rout_ohm", "bandwidth_mhz"):
            simulated = bench.figures[quantity]
            rows.append((corner.name, quantity, hand[quantity], simulated, simulated / hand[quantity]))
        rows.append((corner.name, "c_line_ff", line.figures["c_line_ff"], None, None))
        rows.append((corner.name, "beta", hand["beta"], None, None))
        rows.append((corner.name, "tau_ns", hand["tau_ns"], None, None))
    return rows


def table(rows):
    lines = ["| Corner | Quantity | Hand | Bench | Bench / hand |", "|---|---|---|---|---|"]
    for corner, quantity, hand, simulated, ratio in rows:
        shown = "" if simulated is None else f"{simulated:.4g}"
        lines.append(f"| {corner} | {quantity} | {hand:.4g} | {shown} | {'' if ratio is None else f'{ratio:.3f}'} |")
    return "\n".join(lines) + "\n"


def outside(rows):
    return [row for row in rows if row[4] is not None and not BAND[0] <= row[4] <= BAND[1]]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m kotka_sizer.buffer_hand",
        description="The write-line buffer's output resistance and bandwidth by hand beside the buffer bench, "
                    "on the schematic.")
    parsed = inputs.parse_at_corners(parser, argv, HAND_OUT, "folder of the runs")
    if parsed is None:
        return 2
    args, config, design, variables, corners = parsed
    try:
        rows = compare(config, design, variables, corners, args.out, args.jobs)
    except (BufferHandError, ngspice.RunnerError, KeyError, ZeroDivisionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(table(rows), end="")
    for corner, quantity, hand, simulated, ratio in outside(rows):
        print(f"disagrees: {quantity} at {corner}: hand {hand:.4g}, bench {simulated:.4g}", file=sys.stderr)
    return 1 if outside(rows) else 0


if __name__ == "__main__":
    sys.exit(main())
