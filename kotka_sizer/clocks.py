import math
from dataclasses import dataclass

# Tile shape. Each column clock is split in two halves of two rows each.
ROWS = 4
COLUMNS = 4
HALF_ROWS = 2

# Time of the write line's step before a slot, in ns.
LINE_EDGE_NS = 0.1

# Edge time of WMODE, in ns.
MODE_EDGE_NS = 0.2

# The trim window at the end of each trim gate (TrimGates): its length, how
# long before PHIF starts to fall it closes, and its edges, in ns.
TRIM_WINDOW_NS = 2.0
TRIM_CLOSE_NS = 0.05
TRIM_EDGE_NS = 0.05


@dataclass(frozen=True)
class Pulse:
    """One pulse of a clock line: start of the first edge and its time, start of the second edge and its time.

    lag is how much later than this pulse's second edge the inverse line's
    second edge starts (PHIFN against PHIF).
    """
    rise: object
    rise_time: object
    fall: object
    fall_time: object
    lag: object = 0.0

    def inverse(self):
        """The inverse line's pulse: falls with this pulse's rise, starts to rise lag after this one starts to fall."""
        return Pulse(self.rise, self.rise_time, self.fall + self.lag, self.fall_time)

    def edges(self):
        return (self.rise, self.rise_time, self.fall, self.fall_time)

    @property
    def rise_mid(self):
        return self.rise + self.rise_time / 2

    @property
    def fall_mid(self):
        return self.fall + self.fall_time / 2

    @property
    def fall_end(self):
        return self.fall + self.fall_time


class WriteSequence:
    """One write sequence of the tile, column by column, then the reference slot.

    Times are in ns and may be template expressions. Slot k runs from
    start + k * slot, where k = ROWS * column + row, and the reference slot is
    the one after the last data slot. A sequence of fewer columns is the
    tile's sequence cut after its last column, for the benches of single
    cells.
    """

    def __init__(self, timing, start, columns=COLUMNS):
        if not 1 <= columns <= COLUMNS:
            raise ValueError(f"a write sequence has 1 to {COLUMNS} columns, not {columns}")
        self.timing = timing
        self.start = start
        self.columns = columns
        self.gate = timing["row_gate_ns"]
        self.gap = timing["row_gap_ns"]
        self.slot = self.gate + self.gap
        self.reference_index = ROWS * columns

    def slot_start(self, column, row):
        return self.start + (ROWS * column + row) * self.slot

    def _gate(self, begin):
        # PHIFN rises phifn_lag_ns after PHIF starts to fall, so that Q1D takes
        # its channel from M and S rather than from the write line.
        rise_time, fall_time = self.timing["phif_rise_ns"], self.timing["phif_fall_ns"]
        return Pulse(begin, rise_time, begin + rise_time / 2 + self.gate - fall_time / 2, fall_time,
                     self.timing["phifn_lag_ns"])

    def phif(self, column, row):
        return self._gate(self.slot_start(column, row))

    def row_pulses(self, row):
        """Every pulse of one row's PHIF in the sequence, one for each column."""
        return [self.phif(column, row) for column in range(self.columns)]

    def _phis(self, first, last_slot_start):
        # Rises one gap before its first row, falls one slot after its last row's slot ends.
        edge = self.timing["phis_edge_ns"]
        rise = first - self.gap - edge
        middle = last_slot_start + 2 * self.slot
        return Pulse(rise, edge, middle - edge / 2, edge)

    def phis(self, column, half):
        first = self.slot_start(column, HALF_ROWS * half)
        last = self.slot_start(column, HALF_ROWS * half + HALF_ROWS - 1)
        return self._phis(first, last)

    def _inh(self, phis):
        # Low pulse: falls one INH gap before PHIS rises and rises one INH gap after PHIS is low.
        edge, gap = self.timing["phis_edge_ns"], self.timing["inh_gap_ns"]
        return Pulse(phis.rise - gap - edge, edge, phis.fall_end + gap, edge)

    def inh(self, column, half):
        return self._inh(self.phis(column, half))

    @property
    def reference_start(self):
        return self.start + self.reference_index * self.slot

    def reference_phif(self):
        return self._gate(self.reference_start)

    def reference_phis(self):
        return self._phis(self.reference_start, self.reference_start)

    def reference_inh(self):
        return self._inh(self.reference_phis())

    @property
    def next_start(self):
        """Start of the following sequence, three slots after this one's reference slot."""
        return self.start + (self.reference_index + 4) * self.slot

    @property
    def end(self):
        """The reference cell's INH has risen."""
        inh = self.reference_inh()
        return inh.fall_end

    def line(self, samples, baseline):
        """Write-line breakpoints for {(column, row): level}, the baseline in every other slot.

        The line steps in the middle of the time between the end of one row's
        PHIF fall and the start of the next row's PHIF rise, while no PHIF is
        high.
        """
        levels = [samples.get(divmod(index, ROWS), baseline) for index in range(self.reference_index)]
        return line_steps(self.timing, self.start, levels + [baseline], baseline)


def line_steps(timing, start, levels, baseline):
    """Write-line breakpoints for one level a slot from start, the line at the baseline before."""
    gap = timing["row_gap_ns"]
    slot = timing["row_gate_ns"] + gap
    # The free time before a slot runs from the end of the previous PHIF's
    # fall, gap - (rise + fall) / 2 before the slot's start, to the start;
    # the edge sits in its middle.
    middle = (gap - (timing["phif_rise_ns"] + timing["phif_fall_ns"]) / 2) / 2
    points = []
    level = baseline
    for index, new in enumerate(levels):
        if new != level:
            begin = start + index * slot - middle - LINE_EDGE_NS / 2
            points += [(begin, level), (begin + LINE_EDGE_NS, new)]
            level = new
    return points


class TrimGates:
    """Row-1 gates, one at each level of a bench, in which the write line's buffer input is trimmed.

    The gates come every other slot from start, so that row 1's PHIFN is
    back up before its next PHIF rises, each with the line at its level.
    PHIS stays low through them, so no cell stores anything, and INH of
    row 1's half falls around each, as in a write, so that the line carries
    the load it carries when a cell of row 1 is written. In the
    last TRIM_WINDOW_NS of each gate, closing TRIM_CLOSE_NS before PHIF
    starts to fall, the bench's trim integrator of that level takes the
    difference of the level and the line; it holds its value after that.
    """

    def __init__(self, timing, start, levels):
        if not levels:
            raise ValueError("trim gates need at least one level")
        self.timing = timing
        self.start = start
        self.levels = sorted(set(levels))
        self.slot = timing["row_gate_ns"] + timing["row_gap_ns"]
        self._sequence = WriteSequence(timing, start, 1)

    def pulses(self):
        """The gates, as pulses of row 1's PHIF."""
        return [self._sequence._gate(self.start + 2 * index * self.slot) for index in range(len(self.levels))]

    def windows(self):
        """The trim window of each level, as a pulse from 0 to 1 with edges of TRIM_EDGE_NS."""
        return [Pulse(gate.fall - TRIM_CLOSE_NS - TRIM_WINDOW_NS - TRIM_EDGE_NS, TRIM_EDGE_NS,
                      gate.fall - TRIM_CLOSE_NS - TRIM_EDGE_NS, TRIM_EDGE_NS) for gate in self.pulses()]

    def inh(self):
        """Low pulses of INH of row 1's half: falling an INH gap before each gate, rising an INH gap after it."""
        edge, gap = self.timing["phis_edge_ns"], self.timing["inh_gap_ns"]
        return [Pulse(gate.rise - gap - edge, edge, gate.fall_end + gap, edge) for gate in self.pulses()]

    def line(self, baseline):
        """Write-line breakpoints: each gate's level, then the baseline."""
        levels = [level for level in self.levels for _ in range(2)]
        return line_steps(self.timing, self.start, levels + [baseline], baseline)

    @property
    def end(self):
        """The start of the slot after the last gate's free slot, with the line back at the baseline."""
        return self.start + 2 * len(self.levels) * self.slot


def edges(pulses):
    """The (rise, rise time, fall, fall time) tuples of pulses, for a PWL source."""
    return [pulse.edges() for pulse in pulses]


def inverse(pulses):
    """The pulses of the inverse line of a row clock (PHIFN of PHIF)."""
    return [pulse.inverse() for pulse in pulses]


def write_sequences(timing, start, count, columns=COLUMNS):
    """Write sequences one after another from start."""
    sequences = [WriteSequence(timing, start, columns)]
    while len(sequences) < count:
        sequences.append(WriteSequence(timing, sequences[-1].next_start, columns))
    return sequences


def read_mode(timing, groups, stop):
    """The low pulses of WMODE, which is high (write mode) from time 0.

    groups are lists of write sequences that follow one another. WMODE falls
    at the end of each group's last sequence and rises mode_lead_ns before the
    next group's first sequence starts, or stays low to stop after the last
    group. A group that starts too soon after the one before is an error.
    """
    lead = timing["mode_lead_ns"]
    pulses = []
    for index, group in enumerate(groups):
        low = group[-1].end
        if index + 1 < len(groups):
            high = groups[index + 1][0].start - lead
            if getattr(high - low, "value", high - low) < MODE_EDGE_NS:
                raise ValueError(f"write sequence at {groups[index + 1][0].start} ns starts less than "
                                 f"mode_lead_ns after the one before ends at {low} ns")
            pulses.append(Pulse(low, MODE_EDGE_NS, high - MODE_EDGE_NS, MODE_EDGE_NS))
        else:
            pulses.append(Pulse(low, MODE_EDGE_NS, stop + 1.0, MODE_EDGE_NS))
    return pulses


def ripple_points(start, stop, amplitude, frequency_mhz, per_period):
    """(time in ns, offset in V) points of a sine from start to stop, per_period points a period.

    A PWL through these points is the sine with its fundamental low by about
    (pi / per_period) ** 2 / 3, which is 0.2 % at 40 points and 0.8 % at 20.
    """
    period = 1000.0 / frequency_mhz
    step = period / per_period
    # times may be template expressions; the count is fixed by their values
    count = int(round(getattr(stop - start, "value", stop - start) / step))
    return [(start + index * step, amplitude * math.sin(2 * math.pi * index / per_period))
            for index in range(count + 1)]


def _value(time):
    return getattr(time, "value", time)


def rail_offset(rail, time):
    """The rail's offset at a time, by linear interpolation of its (time, offset) points, as its PWL gives it."""
    time = _value(time)
    if not rail or time < rail[0][0] or time > rail[-1][0]:
        raise ValueError(f"{time} ns lies outside the rail's points")
    for (start, low), (stop, high) in zip(rail, rail[1:]):
        if start <= time <= stop:
            return low if stop == start else low + (high - low) * (time - start) / (stop - start)
    return rail[-1][1]


def rippled(pulses, idle_high, rail, keep_off=1.5):
    """(time, level) points of a control whose high level follows the rippling rail.

    The control is high between pulses when idle_high, and high during them
    otherwise; a level is "0" or "{vdd+offset}" with the rail's offset at that
    time. rail is the rail's (time in ns, offset in V) points from time 0,
    every one of which the control repeats while it is high, except those
    within keep_off ns of one of its edges, so that an edge moved by a timing
    parameter still leaves the points in time order.
    """
    def high(time):
        return "{vdd%+.7f}" % rail_offset(rail, time)

    def level(state, time):
        return high(time) if state else "0"

    points = [(0.0, level(idle_high, 0.0))]
    edges_at = []
    for pulse in pulses:
        inner = not idle_high
        for start, span, before, after in ((pulse.rise, pulse.rise_time, idle_high, inner),
                                           (pulse.fall, pulse.fall_time, inner, idle_high)):
            points += [(start, level(before, start)), (start + span, level(after, start + span))]
            edges_at.append((_value(start) - keep_off, _value(start + span) + keep_off))
    ordered = [_value(time) for time, _ in points]
    if any(later <= earlier for earlier, later in zip(ordered, ordered[1:])):
        raise ValueError("a control's pulses overlap or are out of time order")

    def state_at(time):
        state = idle_high
        for pulse in pulses:
            if _value(pulse.rise) <= time <= _value(pulse.fall_end):
                state = not idle_high
        return state

    for time, _ in rail[1:]:
        if any(start <= time <= stop for start, stop in edges_at) or not state_at(time):
            continue
        points.append((time, high(time)))
    return sorted(points, key=lambda point: _value(point[0]))
