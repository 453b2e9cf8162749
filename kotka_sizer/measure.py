import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

# "name = value" as meas and print write it. A line of this shape whose value
# is not a finite number is garbled, never a figure of zero.
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

MET, MISSED, NO_FIGURE, RUN_FAILED = "met", "missed", "no figure", "run failed"


class MeasureError(Exception):
    pass


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, token = match.groups()
        try:
            value = float(token)
        except ValueError:
            raise MeasureError(f"figure {name} has no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is not finite: {line.strip()!r}")
        if name in figures and figures[name] != value:
            raise MeasureError(f"figure {name} is printed twice, as {figures[name]:g} and {value:g}")
        figures[name] = value
    return figures


@dataclass
class Entry:
    row: object     # spec.Row
    corner: str
    value: float | None
    status: str
    margin: float | None
    note: str = ""

    @property
    def failed(self):
        return self.status != MET


def margin(row, value):
    """Distance to the nearer bound, positive inside, in the row's unit."""
    distances = []
    if row.max is not None:
        distances.append(row.max - value)
    if row.min is not None:
        distances.append(value - row.min)
    return min(distances)


def judge(row, corner, run):
    """One row at one corner; run is a ngspice.Result or None when the bench did not run."""
    if run is None:
        return Entry(row, corner, None, RUN_FAILED, None, "the bench was not run")
    if run.failed:
        return Entry(row, corner, None, RUN_FAILED, None, run.reason)
    if row.key not in run.figures:
        return Entry(row, corner, None, NO_FIGURE, None, f"the run printed no {row.key}")
    value = run.figures[row.key]
    room = margin(row, value)
    return Entry(row, corner, value, MET if room >= 0 else MISSED, room)


def worst(entries):
    """The entry with the least margin; a corner with no figure is worse than any figure."""
    if not entries:
        raise MeasureError("no corner to pick the worst from")
    unmeasured = [entry for entry in entries if entry.margin is None]
    if unmeasured:
        return unmeasured[0]
    return min(entries, key=lambda entry: entry.margin)


def table(spec, runs, rows):
    """Entries of the given rows at each of their corners; runs maps (bench, corner) to a Result."""
    return {row.name: [judge(row, corner.name, runs.get((row.bench, corner.name))) for corner in spec.corners_of(row)]
            for row in rows}


def limit(row):
    parts = []
    if row.min is not None:
        parts.append(f"at least {row.min:g}")
    if row.max is not None:
        parts.append(f"at most {row.max:g}")
    return " and ".join(parts) + (f" {row.unit}" if row.unit else "")


def _figure(value):
    return "" if value is None else f"{value:.4g}"


def write_csv(entries, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "corner", "value", "unit", "min", "max", "margin", "status", "note"])
        for row_entries in entries.values():
            for entry in row_entries:
                row = entry.row
                writer.writerow([row.name, entry.corner, _figure(entry.value), row.unit,
                                 "" if row.min is None else f"{row.min:g}", "" if row.max is None else f"{row.max:g}",
                                 _figure(entry.margin), entry.status, entry.note])


def markdown(entries, corners):
    head = ["Row", "Limit", *corners, "Worst", "Corner", "Margin", "Status"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row_entries in entries.values():
        row = row_entries[0].row
        by_corner = {entry.corner: entry for entry in row_entries}
        cells = []
        for corner in corners:
            entry = by_corner.get(corner)
            if entry is None:
                cells.append("")
            elif entry.value is None:
                cells.append(entry.status)
            else:
                cells.append(_figure(entry.value))
        bad = worst(row_entries)
        status = "missed" if any(entry.failed for entry in row_entries) else "met"
        if row.stretch:
            status += " (stretch)"
        lines.append("| " + " | ".join([row.name, limit(row), *cells, _figure(bad.value), bad.corner,
                                          _figure(bad.margin), status]) + " |")
    return "\n".join(lines) + "\n"
