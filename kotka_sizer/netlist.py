import argparse
import sys
from pathlib import Path

import jinja2

from kotka_sizer import clocks
from kotka_sizer import design as design_module

TEMPLATES = design_module.ROOT / "templates"

CELL_TEMPLATE = "storage_cell.sp.j2"
REFERENCE_TEMPLATE = "reference_cell.sp.j2"
TILE_TEMPLATE = "tile.sp.j2"
BUFFER_TEMPLATE = "line_buffer.sp.j2"
CELL_TEMPLATES = (CELL_TEMPLATE, REFERENCE_TEMPLATE, TILE_TEMPLATE, BUFFER_TEMPLATE)

# template, output path relative to the root ({cell}, {reference}, {tile} and {buffer} are the cells' names)
RENDERED = [
    (CELL_TEMPLATE, "cells/{cell}.spice"),
    (REFERENCE_TEMPLATE, "cells/{reference}.spice"),
    (TILE_TEMPLATE, "cells/{tile}.spice"),
    (BUFFER_TEMPLATE, "cells/{buffer}.spice"),
    ("write.sp.j2", "benches/write.sp"),
    ("boundary.sp.j2", "benches/boundary.sp"),
    ("droop.sp.j2", "benches/droop.sp"),
    ("inl.sp.j2", "benches/inl.sp"),
    ("readout.sp.j2", "benches/readout.sp"),
    ("pedestal.sp.j2", "benches/pedestal.sp"),
    ("psrr.sp.j2", "benches/psrr.sp"),
    ("psrr_write.sp.j2", "benches/psrr_write.sp"),
    ("buffer.sp.j2", "benches/buffer.sp"),
]


class Expr:
    """A template value that ngspice evaluates, so that alterparam reaches it.

    Arithmetic in a template builds the expression text and its value side by
    side. Comparisons use the value, which fixes the netlist's structure.
    """

    def __init__(self, text, value):
        self.text = text
        self.value = float(value)

    @staticmethod
    def _parts(other):
        if isinstance(other, Expr):
            return other.text, other.value
        return repr(float(other)), float(other)

    def _combine(self, other, symbol, operation, reverse=False):
        text, value = self._parts(other)
        if reverse:
            return Expr(f"({text}{symbol}{self.text})", operation(value, self.value))
        return Expr(f"({self.text}{symbol}{text})", operation(self.value, value))

    def __add__(self, other):
        return self._combine(other, "+", lambda a, b: a + b)

    def __radd__(self, other):
        return self._combine(other, "+", lambda a, b: a + b, reverse=True)

    def __sub__(self, other):
        return self._combine(other, "-", lambda a, b: a - b)

    def __rsub__(self, other):
        return self._combine(other, "-", lambda a, b: a - b, reverse=True)

    def __mul__(self, other):
        return self._combine(other, "*", lambda a, b: a * b)

    def __rmul__(self, other):
        return self._combine(other, "*", lambda a, b: a * b, reverse=True)

    def __truediv__(self, other):
        return self._combine(other, "/", lambda a, b: a / b)

    def __rtruediv__(self, other):
        return self._combine(other, "/", lambda a, b: a / b, reverse=True)

    def __neg__(self):
        return Expr(f"(-{self.text})", -self.value)

    def __lt__(self, other):
        return self.value < self._parts(other)[1]

    def __le__(self, other):
        return self.value <= self._parts(other)[1]

    def __gt__(self, other):
        return self.value > self._parts(other)[1]

    def __ge__(self, other):
        return self.value >= self._parts(other)[1]

    def __str__(self):
        # A bare Expr in a template would print as text that ngspice cannot read.
        raise TypeError(f"format the expression {self.text} with num, um, ua or ns")


def _scaled(value, scale, suffix):
    if isinstance(value, Expr):
        return "{" + (value * scale if scale != 1 else value).text + "}"
    # Ten digits: the default six of :g round an edge at 11754.45 ns to
    # 11754.5 ns, which moves it against the edges it is timed from.
    return f"{value:.10g}{suffix}"


def num(value):
    return _scaled(value, 1, "")


def um(value):
    return _scaled(value, 1e-6, "u")


def ua(value):
    return _scaled(value, 1e-6, "u")


def ns(value):
    return _scaled(value, 1e-9, "n")


def tile_port_groups():
    """The tile's ports in the order of its subcircuit: shared, each row's, each column's, the reference cell's."""
    groups = [["IN", "VLO", "VBP", "VBN", "VCAS", "WMODE", "OUT", "OUTB", "VDD", "VSS"]]
    for row in range(1, clocks.ROWS + 1):
        groups.append([f"PHIF_R{row}", f"PHIFN_R{row}", f"RST_R{row}", f"ROWSELN_R{row}"])
    for column in range(1, clocks.COLUMNS + 1):
        groups.append([f"PHIS1_C{column}", f"PHIS1N_C{column}", f"PHIS2_C{column}", f"PHIS2N_C{column}",
                       f"INH1_C{column}", f"INH2_C{column}", f"COLSELN_C{column}"])
    groups.append(["PHIF_REF", "PHIFN_REF", "PHIS_REF", "PHISN_REF", "INH_REF", "RST_REF"])
    return groups


def tile_ports():
    return [port for group in tile_port_groups() for port in group]


def tile_controls(pulses):
    """Each control pin of the tile with its idle level ("low", "high" or "reset") and its pulses.

    pulses maps a clock pin (PHIF_R2, PHIS1_C4, PHIS_REF) or an inhibit pin
    (INH2_C4, INH_REF) to its pulses. An inverse pin (PHIFN_R2, PHIS1N_C4)
    takes the pulses of its clock, a row clock's inverse with its lag, and an
    inhibit pulses low.
    """
    shared = set(tile_port_groups()[0])
    controls, pulsed = [], set()
    for pin in tile_ports():
        if pin in shared:
            continue
        stem, place = pin.split("_")
        if stem.startswith("RST"):
            controls.append((pin, "reset", []))
        elif stem.startswith("PHIF") and stem.endswith("N"):
            controls.append((pin, "high", clocks.inverse(pulses.get(f"{stem[:-1]}_{place}", []))))
        elif stem.startswith("PHI") and stem.endswith("N"):
            controls.append((pin, "high", pulses.get(f"{stem[:-1]}_{place}", [])))
        elif stem.startswith("PHI"):
            controls.append((pin, "low", pulses.get(pin, [])))
            pulsed.add(pin)
        elif stem.startswith("INH"):
            controls.append((pin, "high", pulses.get(pin, [])))
            pulsed.add(pin)
        else:
            controls.append((pin, "high", []))
    unknown = sorted(set(pulses) - pulsed)
    if unknown:
        raise ValueError(f"pulses for {', '.join(unknown)}: only the tile's clock and inhibit pins take pulses")
    return controls


def fail(message):
    raise ValueError(message)


def environment(template_dir=TEMPLATES):
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(template_dir)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=False,
        extensions=["jinja2.ext.do"],
    )
    env.globals.update(fail=fail, num=num, um=um, ua=ua, ns=ns, edges=clocks.edges, inverse=clocks.inverse,
                       write_sequences=clocks.write_sequences, write_sequence=clocks.WriteSequence,
                       ripple_points=clocks.ripple_points, read_mode=clocks.read_mode,
                       pulse=clocks.Pulse, rippled=clocks.rippled, trim_gates=clocks.TrimGates,
                       tile_port_groups=tile_port_groups, tile_controls=tile_controls,
                       rows=clocks.ROWS, columns=clocks.COLUMNS, half_rows=clocks.HALF_ROWS)
    return env


def render(design, template_name, template_dir=TEMPLATES):
    template = environment(template_dir).get_template(template_name)
    return template.render(**design)


def split_deck(text):
    """The circuit of a deck and the command lines of its .control section."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError("a bench deck needs exactly one .control ... .endc section")
    circuit = lines[:starts[0]] + lines[ends[0] + 1:]
    if not circuit or circuit[-1].strip().lower() != ".end":
        raise ValueError("a bench deck must end with .end")
    commands = [line for line in lines[starts[0] + 1:ends[0]] if line.strip() and not line.lstrip().startswith("*")]
    return "\n".join(circuit[:-1]) + "\n", commands


def bench_templates():
    """The template of every bench deck that the project renders."""
    return [template_name for template_name, _ in RENDERED if template_name not in CELL_TEMPLATES]


def bench_template(deck):
    """The template that renders a bench deck, or None for a deck that is not rendered."""
    for template_name, output in RENDERED:
        if output == deck and template_name not in CELL_TEMPLATES:
            return template_name
    return None


def render_all(chosen=design_module.CHOSEN, root=design_module.ROOT, template_dir=TEMPLATES):
    design = design_module.load(chosen)
    written = []
    for template_name, output in RENDERED:
        path = Path(root) / output.format(cell=design["cell"], reference=design["reference"]["cell"],
                                          tile=design["tile"]["cell"], buffer=design["buffer"]["cell"])
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(render(design, template_name, template_dir))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="kotka-sizer render", description="Render the cell and bench netlists from the chosen design point.")
    parser.add_argument("--chosen", default=str(design_module.CHOSEN), help="design point (TOML)")
    parser.add_argument("--root", default=str(design_module.ROOT), help="where cells/ and benches/ are written")
    args = parser.parse_args(argv)
    try:
        for path in render_all(args.chosen, args.root):
            print(f"wrote {path}")
    except design_module.DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
