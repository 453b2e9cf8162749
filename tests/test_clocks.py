import pytest

from kotka_sizer import clocks, netlist
from kotka_sizer import design as design_module


@pytest.fixture(scope="module")
def timing():
    return design_module.load()["timing"]


@pytest.fixture(scope="module")
def sequence(timing):
    return clocks.WriteSequence(timing, 10.0)


def gate_pulses(sequence):
    """Every PHIF pulse of the sequence in time order, the reference slot last."""
    pulses = [sequence.phif(column, row) for column in range(clocks.COLUMNS) for row in range(clocks.ROWS)]
    return pulses + [sequence.reference_phif()]


def test_slots_are_a_gate_and_a_gap(sequence, timing):
    pulses = gate_pulses(sequence)

    assert sequence.slot == pytest.approx(5.5)
    for pulse in pulses:
        assert pulse.fall_mid - pulse.rise_mid == pytest.approx(timing["row_gate_ns"])
    for before, after in zip(pulses, pulses[1:]):
        assert after.rise_mid - before.fall_mid == pytest.approx(timing["row_gap_ns"])
        assert after.rise >= before.fall_end, "two row clocks are high at once"


@pytest.mark.parametrize("half", [0, 1])
def test_column_clock_falls_midway_through_its_idle_window(sequence, half):
    # The window runs from the end of its last row's slot to the start of its
    # first row's slot in the next column.
    phis = sequence.phis(1, half)
    last_end = sequence.slot_start(1, 2 * half + 1) + sequence.slot
    following = sequence.slot_start(2, 2 * half)

    assert phis.rise + phis.rise_time < sequence.phif(1, 2 * half).rise
    assert phis.fall_mid == pytest.approx(last_end + sequence.slot)
    assert phis.fall_mid == pytest.approx((last_end + following) / 2)
    assert sequence.phif(1, 2 * half + 1).fall_end < phis.fall < phis.fall_end < sequence.phif(2, 2 * half).rise


def test_reference_slot_follows_the_last_data_slot(sequence, timing):
    last = sequence.phif(clocks.COLUMNS - 1, clocks.ROWS - 1)
    reference = sequence.reference_phif()

    assert reference.rise_mid - last.fall_mid == pytest.approx(timing["row_gap_ns"])
    assert sequence.reference_phis().fall_mid == pytest.approx(sequence.reference_start + 2 * sequence.slot)


@pytest.mark.parametrize("half", [0, 1])
def test_inhibit_keeps_its_gap_to_the_column_clock(sequence, timing, half):
    # INH is a low pulse: its first edge falls, its second rises.
    phis, inh = sequence.phis(0, half), sequence.inh(0, half)

    assert phis.rise - (inh.rise + inh.rise_time) == pytest.approx(timing["inh_gap_ns"])
    assert inh.fall - phis.fall_end == pytest.approx(timing["inh_gap_ns"])


def test_line_steps_only_between_gates(sequence):
    samples = {(0, 0): 0.6, (0, 1): 0.25, (2, 3): 0.4}
    points = sequence.line(samples, 0.2)
    pulses = gate_pulses(sequence)

    assert [level for _, level in points[1::2]] == [0.6, 0.25, 0.2, 0.4, 0.2]
    for time, _ in points:
        assert not any(pulse.rise <= time <= pulse.fall_end for pulse in pulses), f"line moves at {time} ns"
    assert points[0][0] < sequence.phif(0, 0).rise
    assert sequence.phif(0, 0).fall_end < points[2][0] < sequence.phif(0, 1).rise


def test_sequences_follow_each_other(timing):
    first, second = clocks.write_sequences(timing, 10.0, 2)

    assert second.start == first.next_start
    assert second.inh(0, 0).fall > first.end


def test_one_column_sequence_is_the_tile_sequence_cut_after_its_column(timing, sequence):
    short = clocks.WriteSequence(timing, 10.0, columns=1)

    for row in range(clocks.ROWS):
        assert short.phif(0, row) == sequence.phif(0, row)
        assert short.row_pulses(row) == [sequence.phif(0, row)]
    assert short.phis(0, 1) == sequence.phis(0, 1)
    assert short.reference_start == short.slot_start(0, clocks.ROWS - 1) + short.slot
    assert short.reference_phis().rise > short.phis(0, 1).rise


@pytest.mark.parametrize("columns", [0, clocks.COLUMNS + 1])
def test_sequence_outside_the_tile_fails(timing, columns):
    with pytest.raises(ValueError):
        clocks.WriteSequence(timing, 10.0, columns=columns)


def test_ripple_points_against_hand_calculation():
    points = clocks.ripple_points(100.0, 2100.0, 0.01, 1.0, 40)

    # two periods of 1000 ns in 25 ns steps, both ends included
    assert len(points) == 81
    assert points[0] == (100.0, 0.0)
    assert points[10] == (pytest.approx(350.0), pytest.approx(0.01))
    assert points[30] == (pytest.approx(850.0), pytest.approx(-0.01))
    assert points[-1][0] == pytest.approx(2100.0)
    assert points[-1][1] == pytest.approx(0.0, abs=1e-12)


# ROW CLOCK INVERSE

@pytest.mark.parametrize("lag", [0.0, 0.08])
def test_inverse_rises_its_lag_after_the_row_clock_starts_to_fall(timing, lag):
    lagged = dict(timing, phifn_lag_ns=lag)
    phif = clocks.WriteSequence(lagged, 10.0).phif(1, 2)
    phifn = clocks.inverse([phif])[0]

    assert (phifn.rise, phifn.rise_time) == (phif.rise, phif.rise_time)
    assert phifn.fall == pytest.approx(phif.fall + lag)
    assert phifn.fall_time == phif.fall_time
    assert phifn.lag == 0.0


def test_tile_inverse_row_clock_takes_the_lag_and_the_column_inverse_does_not(timing):
    lagged = dict(timing, phifn_lag_ns=0.08)
    sequence = clocks.WriteSequence(lagged, 10.0)
    controls = {pin: pulses for pin, _, pulses in netlist.tile_controls(
        {"PHIF_R2": sequence.row_pulses(1), "PHIS1_C2": [sequence.phis(1, 0)]})}

    assert [pulse.fall for pulse in controls["PHIFN_R2"]] == pytest.approx(
        [pulse.fall + 0.08 for pulse in sequence.row_pulses(1)])
    assert controls["PHIS1N_C2"] == [sequence.phis(1, 0)]


# CONTROLS ON A RIPPLING RAIL

RAIL = clocks.ripple_points(0.0, 300.0, 0.01, 1.0, 20)  # a point every 50 ns


def hand_offset(time):
    # linear between the rail's points, as its PWL is
    below = int(time // 50)
    low, high = RAIL[below][1], RAIL[below + 1][1]
    return low + (high - low) * (time - 50 * below) / 50


def test_rippled_control_against_hand_calculation():
    points = clocks.rippled([clocks.Pulse(60.0, 0.5, 120.0, 0.5)], False, RAIL)

    assert [time for time, _ in points] == [0.0, 60.0, 60.5, 100.0, 120.0, 120.5]
    assert [level for _, level in points][:2] == ["0", "0"] and points[-1][1] == "0"
    for time, level in points[2:5]:
        assert float(level[len("{vdd"):-1]) == pytest.approx(hand_offset(time), abs=1e-7)


def test_rippled_control_idle_high_is_low_in_its_pulses():
    points = clocks.rippled([clocks.Pulse(60.0, 0.5, 120.0, 0.5)], True, RAIL)

    assert [time for time, _ in points] == [0.0, 50.0, 60.0, 60.5, 120.0, 120.5, 150.0, 200.0, 250.0, 300.0]
    assert [level for time, level in points if 60.0 < time < 120.5] == ["0", "0"]
    assert points[-1][1] == "{vdd%+.7f}" % RAIL[-1][1]


@pytest.mark.parametrize("edge, kept", [(97.9, True), (98.1, False)])
def test_rippled_control_leaves_out_rail_points_beside_its_edges(edge, kept):
    # 1.5 ns either side of an edge, here 98.4 or 98.6 ns to the end of a 0.5 ns edge
    points = clocks.rippled([clocks.Pulse(60.0, 0.5, edge, 0.5)], True, RAIL)

    assert (100.0 in [time for time, _ in points]) == kept


def test_rippled_control_with_overlapping_pulses_fails():
    with pytest.raises(ValueError, match="out of time order"):
        clocks.rippled([clocks.Pulse(60.0, 0.5, 120.0, 0.5), clocks.Pulse(110.0, 0.5, 150.0, 0.5)], False, RAIL)


def test_rippled_control_past_the_rail_fails():
    with pytest.raises(ValueError, match="outside the rail"):
        clocks.rippled([clocks.Pulse(260.0, 0.5, 320.0, 0.5)], False, RAIL)


# WRITE MODE

def test_write_mode_falls_at_each_end_and_rises_its_lead_before_the_next_write(timing):
    first, second = clocks.write_sequences(timing, 10.0, 2)
    third = clocks.WriteSequence(timing, second.end + 800.0)
    pulses = clocks.read_mode(timing, [[first, second], [third]], 5000.0)
    lead = timing["mode_lead_ns"]

    assert [pulse.rise for pulse in pulses] == [second.end, third.end]
    assert pulses[0].fall + pulses[0].fall_time == pytest.approx(third.start - lead)
    assert pulses[1].fall > 5000.0
    assert pulses[0].fall > pulses[0].rise + pulses[0].rise_time


@pytest.mark.parametrize("gap, fails", [(0.0, True), (0.1, True), (0.3, False)])
def test_write_that_leaves_no_room_for_the_lead_fails(timing, gap, fails):
    first = clocks.WriteSequence(timing, 10.0)
    second = clocks.WriteSequence(timing, first.end + timing["mode_lead_ns"] + gap)
    if fails:
        with pytest.raises(ValueError, match="mode_lead_ns"):
            clocks.read_mode(timing, [[first], [second]], 5000.0)
    else:
        assert len(clocks.read_mode(timing, [[first], [second]], 5000.0)) == 2


# TRIM GATES OF THE WRITE LINE'S BUFFER

@pytest.fixture(scope="module")
def trim(timing):
    return clocks.TrimGates(timing, 10.0, [0.6, 0.2, 0.4, 0.2])


def test_trim_gates_take_each_level_once_in_order(trim, timing):
    pulses = trim.pulses()

    assert trim.levels == [0.2, 0.4, 0.6]
    assert len(pulses) == 3
    for pulse in pulses:
        assert pulse.fall_mid - pulse.rise_mid == pytest.approx(timing["row_gate_ns"])
    for before, after in zip(pulses, pulses[1:]):
        # every other slot, so that PHIFN is back up before PHIF rises again
        assert after.rise - before.rise == pytest.approx(2 * trim.slot)
        assert before.inverse().fall_end < after.rise
    assert trim.end == pytest.approx(pulses[-1].rise + 2 * trim.slot)


def test_trim_windows_close_inside_their_gates(trim):
    for gate, window in zip(trim.pulses(), trim.windows()):
        assert gate.rise + gate.rise_time < window.rise
        assert window.fall_end == pytest.approx(gate.fall - clocks.TRIM_CLOSE_NS)
        assert window.fall_end - (window.rise + window.rise_time) == pytest.approx(clocks.TRIM_WINDOW_NS)


def test_trim_line_holds_each_level_through_its_gate(trim):
    points = trim.line(0.2)
    pulses = trim.pulses()

    def level_at(time):
        level = 0.2
        for at, value in points:
            if at <= time:
                level = value
        return level

    for gate, level in zip(pulses, trim.levels):
        assert level_at(gate.rise) == level == level_at(gate.fall_end)
    for time, _ in points:
        assert not any(pulse.rise <= time <= pulse.fall_end for pulse in pulses), f"line moves at {time} ns"
    assert points[-1][1] == 0.2
    assert points[-1][0] < trim.end


def test_trim_inhibit_keeps_its_gap_to_each_gate(trim, timing):
    for gate, inh in zip(trim.pulses(), trim.inh()):
        assert gate.rise - (inh.rise + inh.rise_time) == pytest.approx(timing["inh_gap_ns"])
        assert inh.fall - gate.fall_end == pytest.approx(timing["inh_gap_ns"])


def test_trim_gates_without_a_level_are_refused(timing):
    with pytest.raises(ValueError, match="at least one level"):
        clocks.TrimGates(timing, 10.0, [])
