import math
import shutil
import subprocess

import pytest

from kotka_sizer import design as design_module
from kotka_sizer import measure, netlist, ngspice

LEVELS = [0.2 + index * 0.05 for index in range(9)]


def run_deck(tmp_path, text):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "figures.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    output = result.stdout + result.stderr
    return measure.parse_figures(output), ngspice.error_lines(output.splitlines())


def render(text, **values):
    return netlist.environment().from_string(text).render(**values)


# SETTLING

# A cap driven by a transconductor that slews at one current upwards and another
# downwards: it slews until the error is I / gm, then settles with C / gm.
SETTLE_DECK = """settling of a slewing transconductor
{%- from "figures.j2" import settle, largest %}
Vtarget target 0 PWL(0 0 100n 0 100.1n {{ step }} 1100n {{ step }} 1100.1n 0)
Bdrive 0 out I = min({{ up }}, max(-{{ down }}, {{ gm }} * (v(target) - v(out))))
Cload out 0 {{ load }}
.control
tran 0.1n 2100n 0 0.2n
{{ settle("rise", "v(out)", 100.0, 1100.0) }}
{{ settle("fall", "v(out)", 1100.0, end) }}
{{ largest("settle_ns", ["rise_ns", "fall_ns"]) }}
print settle_ns rise_ns fall_ns rise_step fall_step
.endc
.end
"""


def hand_settling(step, current, gm, load):
    """Slew time to an error of I / gm, then time constants down to 1/512 of the step."""
    linear = current / gm
    tau = load / gm
    return ((step - linear) * load / current + tau * math.log(linear / (step / 512))) * 1e9


@pytest.mark.parametrize("up, down", [(50e-6, 25e-6), (25e-6, 50e-6)])
def test_settling_against_hand_calculation(tmp_path, up, down):
    step, gm, load = 0.4, 400e-6, 10e-12
    figures, errors = run_deck(tmp_path, render(SETTLE_DECK, step=step, up=up, down=down, gm=gm, load=load,
                                                end=2100.0))

    assert not errors
    # 181.9 ns and 244.6 ns: each edge is judged on its own slew current.
    assert figures["rise_ns"] == pytest.approx(hand_settling(step, up, gm, load), rel=0.01)
    assert figures["fall_ns"] == pytest.approx(hand_settling(step, down, gm, load), rel=0.01)
    assert figures["settle_ns"] == max(figures["rise_ns"], figures["fall_ns"])
    assert figures["rise_step"] == pytest.approx(step, rel=1e-3)
    assert figures["fall_step"] == pytest.approx(-step, rel=1e-3)


def test_settling_with_a_missing_measure_fails(tmp_path):
    figures, errors = run_deck(tmp_path, render(SETTLE_DECK, step=0.4, up=25e-6, down=25e-6, gm=400e-6,
                                                load=10e-12, end=2500.0))

    assert errors, "a measure past the end of the run must be reported"
    assert "fall_ns" not in figures


# END-POINT INL AND GHOST

INL_DECK = """end-point INL of given levels
{%- from "figures.j2" import endpoint_inl %}
V1 a 0 1
R1 a 0 1k
.control
op
{%- for index in range(levels | length) %}
let same_{{ index }} = {{ same[index] }}
let other_{{ index }} = {{ other[index] }}
{%- if line_same %}
let line_same_{{ index }} = {{ line_same[index] }}
let line_other_{{ index }} = {{ line_other[index] }}
{%- endif %}
{%- endfor %}
{{ endpoint_inl(levels, names_same, names_other, inputs, inputs_other) }}
print inl_mv ghost_mv inl_gain
.endc
.end
"""


def inl_deck(same, other, names_same=None):
    count = len(LEVELS)
    return render(INL_DECK, levels=LEVELS, same=same, other=other, line_same=None, line_other=None,
                  names_same=names_same or ["same_%d" % index for index in range(count)],
                  names_other=["other_%d" % index for index in range(count)], inputs=None, inputs_other=None)


def synthetic(gain, offset, bumps):
    """Outputs on a straight line, with a bump in volts added at the given levels."""
    return [offset + gain * (level - LEVELS[0]) + bumps.get(index, 0.0) for index, level in enumerate(LEVELS)]


@pytest.mark.parametrize("bumps, ghosts", [
    ({2: 1.0e-3, 6: -0.4e-3}, {1: 0.8e-3, 7: -0.3e-3}),
    ({2: 0.4e-3, 6: -1.0e-3}, {1: 0.3e-3, 7: -0.8e-3}),
])
def test_inl_against_hand_calculation(tmp_path, bumps, ghosts):
    gain, offset = 0.8, 0.05
    same = synthetic(gain, offset, bumps)
    other = [value - ghosts.get(index, 0.0) for index, value in enumerate(same)]
    figures, errors = run_deck(tmp_path, inl_deck(same, other))

    assert not errors
    # The largest bump is 1 mV at the output, 1.25 mV at the input; the largest ghost 1 mV.
    assert figures["inl_gain"] == pytest.approx(gain, rel=1e-6)
    assert figures["inl_mv"] == pytest.approx(1.0 / gain, rel=1e-4)
    assert figures["ghost_mv"] == pytest.approx(0.8 / gain, rel=1e-4)


def test_inl_of_an_end_level_moves_the_line(tmp_path):
    # A bump on the last level tilts the end-point line, so every other level
    # deviates by its share of the bump.
    gain, bump = 0.8, 0.8e-3
    same = synthetic(gain, 0.0, {8: bump})
    figures, _ = run_deck(tmp_path, inl_deck(same, same))
    tilted = gain + bump / 0.4
    deviations = [abs(value - tilted * (level - LEVELS[0])) for value, level in zip(same, LEVELS)]

    assert figures["inl_gain"] == pytest.approx(tilted, rel=1e-6)
    assert figures["inl_mv"] == pytest.approx(1000 * max(deviations) / tilted, rel=1e-4)
    assert figures["ghost_mv"] == 0



def test_inl_with_a_missing_level_fails(tmp_path):
    same = synthetic(0.8, 0.05, {})
    names_same = ["same_%d" % index for index in range(len(LEVELS))]
    names_same[4] = "absent_4"
    figures, errors = run_deck(tmp_path, inl_deck(same, same, names_same))

    assert errors
    assert "inl_mv" not in figures and "ghost_mv" not in figures


def line_inl_deck(same, other, line_same, line_other, missing=None, inputs_other=True):
    count = len(LEVELS)
    inputs = ["line_same_%d" % index for index in range(count)]
    if missing is not None:
        inputs[missing] = "absent_%d" % missing
    return render(INL_DECK, levels=LEVELS, same=same, other=other, line_same=line_same,
                  line_other=line_other, names_same=["same_%d" % index for index in range(count)],
                  names_other=["other_%d" % index for index in range(count)], inputs=inputs,
                  inputs_other=["line_other_%d" % index for index in range(count)] if inputs_other else None)


@pytest.mark.parametrize("bent", [2, 6])
def test_inl_referred_to_the_measured_line(tmp_path, bent):
    # The outputs lie on a straight line of the measured inputs, which are
    # off the levels by a bow of 3 mV at one level: against the line the INL
    # is nil, against the levels it would be the bow. The other cell's line
    # sits 1 mV lower at one level and its output 0.8 mV lower, so its ghost
    # is nil as well.
    gain, offset = 0.8, 0.05
    line_same = [level + (3e-3 if index == bent else 0.0) for index, level in enumerate(LEVELS)]
    same = [offset + gain * (line - line_same[0]) for line in line_same]
    line_other = [line - (1e-3 if index == 8 - bent else 0.0) for index, line in enumerate(line_same)]
    other = [offset + gain * (line - line_same[0]) for line in line_other]
    figures, errors = run_deck(tmp_path, line_inl_deck(same, other, line_same, line_other))

    assert not errors
    assert figures["inl_gain"] == pytest.approx(gain, rel=1e-6)
    assert figures["inl_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["ghost_mv"] == pytest.approx(0.0, abs=1e-6)


def test_inl_referred_to_the_line_against_hand_calculation(tmp_path):
    # The line sits at the levels, and the output of the middle level is
    # 0.8 mV high: 1 mV referred to the input, as against the levels.
    gain = 0.8
    line = list(LEVELS)
    same = [gain * (level - LEVELS[0]) + (0.8e-3 if index == 4 else 0.0) for index, level in enumerate(LEVELS)]
    figures, errors = run_deck(tmp_path, line_inl_deck(same, same, line, line))

    assert not errors
    assert figures["inl_mv"] == pytest.approx(1.0, rel=1e-4)


def test_inl_with_a_missing_line_fails(tmp_path):
    same = synthetic(0.8, 0.05, {})
    figures, errors = run_deck(tmp_path, line_inl_deck(same, same, list(LEVELS), list(LEVELS), missing=4))

    assert errors
    assert "inl_mv" not in figures and "ghost_mv" not in figures


def test_inl_with_one_line_of_two_is_refused():
    same = synthetic(0.8, 0.05, {})
    with pytest.raises(ValueError, match="both cells"):
        line_inl_deck(same, same, list(LEVELS), list(LEVELS), inputs_other=False)


# LARGEST CHANGE

CHANGE_DECK = """largest of several changes
{%- from "figures.j2" import largest_change %}
V1 a 0 1
R1 a 0 1k
.control
op
let gain = 0.5
{%- for name, value in values.items() %}
let {{ name }} = {{ value }}
{%- endfor %}
{{ largest_change("droop", [
    ("node_low", "s_low_0", "s_low_1", 1), ("node_high", "s_high_0", "s_high_1", 1),
    ("output_low", "out_low_0", "out_low_1", "gain"), ("output_high", "out_high_0", "out_high_1", "gain")]) }}
print droop_mv droop_node_low_mv droop_node_high_mv droop_output_low_mv droop_output_high_mv
.endc
.end
"""


@pytest.mark.parametrize("node_low, node_high, output_low, output_high, largest", [
    (-1.5e-3, 0.5e-3, 0.2e-3, -0.3e-3, "node_low"),
    (0.5e-3, -1.5e-3, 0.2e-3, -0.3e-3, "node_high"),
    (0.5e-3, 0.4e-3, -1.0e-3, 0.2e-3, "output_low"),
    (0.5e-3, 0.4e-3, 0.2e-3, 1.0e-3, "output_high"),
])
def test_largest_change_in_every_order(tmp_path, node_low, node_high, output_low, output_high, largest):
    values = {"s_low_0": 0.19, "s_low_1": 0.19 + node_low, "s_high_0": 0.59, "s_high_1": 0.59 + node_high,
              "out_low_0": 0.01, "out_low_1": 0.01 + output_low, "out_high_0": 0.3, "out_high_1": 0.3 + output_high}
    figures, errors = run_deck(tmp_path, render(CHANGE_DECK, values=values))
    expected = {"node_low": node_low, "node_high": node_high,
                "output_low": output_low / 0.5, "output_high": output_high / 0.5}

    assert not errors
    for name, value in expected.items():
        assert figures[f"droop_{name}_mv"] == pytest.approx(1000 * value, rel=1e-4)
    assert figures["droop_mv"] == pytest.approx(1000 * abs(expected[largest]), rel=1e-4)
    assert max(expected, key=lambda name: abs(expected[name])) == largest



def test_largest_change_with_a_missing_end_fails(tmp_path):
    values = {"s_low_0": 0.19, "s_low_1": 0.19, "s_high_0": 0.59, "out_low_0": 0.01, "out_low_1": 0.01,
              "out_high_0": 0.3, "out_high_1": 0.3}
    figures, errors = run_deck(tmp_path, render(CHANGE_DECK.replace(
        "print droop_mv droop_node_low_mv droop_node_high_mv droop_output_low_mv droop_output_high_mv",
        "print droop_mv"), values=values))

    assert errors
    assert "droop_mv" not in figures


# LINE OFFSET

OFFSET_DECK = """largest distance of the line from its level
{%- from "figures.j2" import line_offset %}
V1 a 0 1
R1 a 0 1k
.control
op
{%- for name, value in lines.items() %}
let {{ name }} = {{ value }}
{%- endfor %}
{{ line_offset(writes) }}
print line_offset_mv
.endc
.end
"""


@pytest.mark.parametrize("first, second", [(0.2003, 0.5999), (0.1999, 0.6003), (0.2, 0.6)])
def test_line_offset_takes_the_largest_distance_in_either_order(tmp_path, first, second):
    lines = {"line_0": first, "line_1": second}
    figures, errors = run_deck(tmp_path, render(OFFSET_DECK, lines=lines,
                                                writes=[(0.2, "line_0"), (0.6, "line_1")]))

    assert not errors
    assert figures["line_offset_mv"] == pytest.approx(1000 * max(abs(first - 0.2), abs(second - 0.6)), abs=1e-6)


def test_line_offset_with_a_missing_line_fails(tmp_path):
    figures, errors = run_deck(tmp_path, render(OFFSET_DECK, lines={"line_0": 0.2},
                                                writes=[(0.2, "line_0"), (0.6, "line_1")]))

    assert errors
    assert "line_offset_mv" not in figures


# TRIM OF THE WRITE LINE'S BUFFER

# write_line_buffer with a stand-in for the buffer: a follower whose output is
# its input less 0.85 V plus an offset of a + b times its input, through 60 Ohm
# into 10 kOhm. The trim gates come at 0.2, 0.4 and 0.6 V, and then the line
# steps to 0.6, 0.3 (between two trimmed levels) and 0.2 V.
TRIM_DECK = """trim of the buffer's input
{%- from "bench.j2" import points, write_line_buffer %}
{%- set trim = trim_gates(timing, 10.0, [0.2, 0.4, 0.6]) %}
{%- set steps = [(trim.end + 1.0, 0.2), (trim.end + 1.1, 0.6), (trim.end + 11.0, 0.6), (trim.end + 11.1, 0.3),
                 (trim.end + 21.0, 0.3), (trim.end + 21.1, 0.2)] %}
.lib {{ hbt }} hbt_typ
.subckt stand_in VIN OUT VBUF VBN VSS
Bf F 0 V = v(VIN) - 0.85 + {{ a }} + {{ b }} * v(VIN)
Rf F OUT 60
.ends stand_in
Vss VSS 0 0
.param vbuf=1.5
Rload IN 0 10k
{{ write_line_buffer(bias, device, buffer, points(0.2, trim.line(0.2) + steps), trim) }}
.control
tran 0.01n {{ ns(trim.end + 30.0) }}
meas tran replica find v(breplica) at={{ ns(trim.end) }}
{%- for index in range(3) %}
meas tran trim_{{ index }} find v(trim{{ index }}) at={{ ns(trim.end) }}
{%- endfor %}
meas tran line_high find v(in) at={{ ns(trim.end + 10.0) }}
meas tran line_middle find v(in) at={{ ns(trim.end + 20.0) }}
meas tran line_low find v(in) at={{ ns(trim.end + 30.0) }}
print replica trim_0 trim_1 trim_2 line_high line_middle line_low
.endc
.end
"""


def trim_deck(a, b):
    design = design_module.load()
    hbt = ngspice.KIT / "models" / "cornerHBT.lib"
    return render(TRIM_DECK, timing=design["timing"], bias=design["bias"], device=design["device"],
                  buffer={"cell": "stand_in"}, hbt=hbt, a=a, b=b)


@pytest.mark.parametrize("a, b", [(0.011, -0.02), (-0.004, 0.03)])
def test_trim_puts_the_line_on_its_level_against_hand_calculation(tmp_path, a, b):
    figures, errors = run_deck(tmp_path, trim_deck(a, b))
    assert not errors
    replica, k = figures["replica"], 10e3 / (10e3 + 60)

    # The trimmed input L + replica + T gives a line of L: (L + replica + T) (1 + b) - 0.85 + a = L / k.
    # The integrator settles for ten of its time constants, so a trim of 65 mV
    # ends within 4 uV.
    def hand_trim(level):
        return (level / k + 0.85 - a) / (1 + b) - level - replica

    for index, level in enumerate([0.2, 0.4, 0.6]):
        assert figures[f"trim_{index}"] == pytest.approx(hand_trim(level), abs=1e-5)
    assert figures["line_high"] == pytest.approx(0.6, abs=1e-5)
    assert figures["line_low"] == pytest.approx(0.2, abs=1e-5)
    # Between two trimmed levels the trim is their mean.
    middle = 0.5 * (hand_trim(0.2) + hand_trim(0.4))
    assert figures["line_middle"] == pytest.approx(k * ((0.3 + replica + middle) * (1 + b) - 0.85 + a), abs=1e-5)
    # Untrimmed, the line would sit off its level by millivolts.
    assert abs(k * ((0.2 + replica) * (1 + b) - 0.85 + a) - 0.2) > 1e-3


# RIPPLE AND SUPPLY REJECTION

# A sine of known amplitude on an offset with a slow linear drift, which alone
# would read as a sine of drift x period / pi over one whole period.
RIPPLE_DECK = """ripple of a drifting sine
{%- from "figures.j2" import ripple %}
Bsignal x 0 V = {{ offset }} + {{ drift }} * time + {{ amplitude }} * sin(2 * 3.141592653589793 * 1e6 * time + {{ phase }})
R1 x 0 1k
.control
tran 1n {{ stop }}n 0 2n
{{ ripple("x", "v(x)", start, periods, 1.0) }}
print x_mv
.endc
.end
"""


@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5])
@pytest.mark.parametrize("periods", [1, 2])
def test_ripple_of_a_drifting_sine(tmp_path, phase, periods):
    amplitude, drift = 0.1e-3, 2e3  # 0.1 mV, and 2 mV per period
    figures, errors = run_deck(tmp_path, render(RIPPLE_DECK, offset=0.45, drift=drift, amplitude=amplitude,
                                                phase=phase, start=1300.0, periods=periods,
                                                stop=1300 + 1000 * periods + 10))

    assert not errors
    assert figures["x_mv"] == pytest.approx(amplitude * 1e3, rel=0.01)
    # the drift alone, without its line taken off, would read 0.64 mV
    assert abs(figures["x_mv"] - drift * 1e-6 / math.pi * 1e3) > 0.5


def test_ripple_without_sine_reads_zero_through_the_drift(tmp_path):
    figures, errors = run_deck(tmp_path, render(RIPPLE_DECK, offset=0.45, drift=2e3, amplitude=0.0, phase=0.0,
                                                start=1300.0, periods=1, stop=2310))

    assert not errors
    assert figures["x_mv"] < 1e-3 * 0.1


def test_ripple_past_the_end_of_the_run_fails(tmp_path):
    figures, errors = run_deck(tmp_path, render(RIPPLE_DECK, offset=0.45, drift=0.0, amplitude=1e-3, phase=0.0,
                                                start=1300.0, periods=2, stop=2310))

    assert errors, "a window past the end of the run must be reported"
    assert "x_mv" not in figures


# The same drifting sine with a sign, whose phase at the window's start is
# known: A sin(w t + phase) is A sin(w (t - start) + w start + phase).
PHASOR_DECK = """signed phasor of a drifting sine
{%- from "figures.j2" import phasor %}
Bsignal x 0 V = {{ offset }} + {{ drift }} * time + {{ amplitude }} * sin(2 * 3.141592653589793 * 1e6 * time + {{ phase }})
R1 x 0 1k
.control
tran 1n {{ stop }}n 0 2n
{{ phasor("x", "v(x)", start, 1, 1.0) }}
print x_mv x_real_mv x_imaginary_mv
.endc
.end
"""


@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5])
@pytest.mark.parametrize("amplitude", [0.1e-3, -0.1e-3])
def test_phasor_of_a_drifting_sine(tmp_path, phase, amplitude):
    start = 1300.0
    figures, errors = run_deck(tmp_path, render(PHASOR_DECK, offset=0.45, drift=2e3, amplitude=amplitude,
                                                phase=phase, start=start, stop=start + 1010))
    at_start = phase + 2 * math.pi * 1e6 * start * 1e-9

    # A sin(u) is the real part of A e^(j (u - pi/2)), so the phasor is
    # A sin(at_start) + j (-A cos(at_start)).
    assert not errors
    assert figures["x_real_mv"] == pytest.approx(1e3 * amplitude * math.sin(at_start), abs=0.001)
    assert figures["x_imaginary_mv"] == pytest.approx(-1e3 * amplitude * math.cos(at_start), abs=0.001)
    assert math.hypot(figures["x_real_mv"], figures["x_imaginary_mv"]) == pytest.approx(figures["x_mv"], rel=1e-6)


def test_phasor_of_a_cosine_and_a_sine_at_the_start(tmp_path):
    # phase -pi/2 at the start is -A cos: real -A. Phase 0 is +A sin: imaginary -A.
    start, amplitude = 1300.0, 0.1e-3
    for phase, real, imaginary in ((-math.pi / 2, -0.1, 0.0), (0.0, 0.0, -0.1)):
        figures, errors = run_deck(tmp_path, render(PHASOR_DECK, offset=0.45, drift=0.0, amplitude=amplitude,
                                                    phase=phase - 2 * math.pi * 1.3, start=start,
                                                    stop=start + 1010))
        assert not errors
        assert figures["x_real_mv"] == pytest.approx(real, abs=1e-3)
        assert figures["x_imaginary_mv"] == pytest.approx(imaginary, abs=1e-3)


def test_phasor_past_the_end_of_the_run_fails(tmp_path):
    figures, errors = run_deck(tmp_path, render(PHASOR_DECK, offset=0.45, drift=0.0, amplitude=1e-3, phase=0.0,
                                                start=1300.0, stop=2200))

    assert errors, "a window past the end of the run must be reported"
    assert "x_real_mv" not in figures and "x_imaginary_mv" not in figures


REJECTION_DECK = """rejection of three outputs
{%- from "figures.j2" import worst_rejection %}
V1 a 0 1
.control
op
let supply_mv = {{ supply }}
let gain = {{ gain }}
{%- for label, value in outputs %}
let {{ label }}_mv = {{ value }}
{%- endfor %}
{{ worst_rejection("supply_mv", "gain", outputs_names) }}
print psrr_db {% for label, value in outputs %}psrr_{{ label }}_db {% endfor %}
.endc
.end
"""


@pytest.mark.parametrize("ripples", [(0.05, 0.1, 0.2), (0.2, 0.1, 0.05), (0.1, 0.2, 0.05)])
def test_worst_rejection_against_hand_calculation(tmp_path, ripples):
    labels = ("low", "middle", "high")
    outputs = list(zip(labels, ripples))
    figures, errors = run_deck(tmp_path, render(REJECTION_DECK, supply=10.0, gain=0.8, outputs=outputs,
                                                outputs_names=[(label, f"{label}_mv") for label in labels]))

    assert not errors
    # 10 mV on the rail and 0.2 mV at an output of gain 0.8 is 0.25 mV at the
    # input, 32.04 dB
    for label, ripple in outputs:
        assert figures[f"psrr_{label}_db"] == pytest.approx(20 * math.log10(10.0 * 0.8 / ripple), abs=1e-3)
    assert figures["psrr_db"] == pytest.approx(32.04, abs=0.01)
    assert figures["psrr_db"] == min(figures[f"psrr_{label}_db"] for label in labels)


def test_worst_rejection_with_a_missing_output_fails(tmp_path):
    figures, errors = run_deck(tmp_path, render(REJECTION_DECK, supply=10.0, gain=0.8, outputs=[("low", 0.1)],
                                                outputs_names=[("low", "low_mv"), ("high", "high_mv")]))

    assert errors
    assert "psrr_db" not in figures


# SHIFT ACROSS A PULSE

# A node that drifts linearly and steps once between the first two readings.
SHIFT_DECK = """shift of a drifting node across a pulse
{%- from "figures.j2" import shift_less_drift %}
Bnode node 0 V = 0.2 + {{ drift }} * time + {{ step }} * (time > 20n)
Rnode node 0 1k
.control
tran 0.1n 50n 0 0.1n
{{ shift_less_drift("v(node)", 10.0, 25.0, 40.0) }}
print shift_mv shift_signed_mv drift_mv
.endc
.end
"""


@pytest.mark.parametrize("step, drift", [(1.0e-3, -0.6e-3 / 15e-9), (-1.0e-3, 0.6e-3 / 15e-9)])
def test_shift_less_drift_against_hand_calculation(tmp_path, step, drift):
    figures, errors = run_deck(tmp_path, render(SHIFT_DECK, step=step, drift=drift))

    assert not errors
    # 0.6 mV of drift in each 15 ns window: the plain change would read 0.4 mV
    # and a drift taken with the wrong sign 1.6 mV, against the 1 mV step.
    assert figures["drift_mv"] == pytest.approx(drift * 15e-9 * 1e3, abs=1e-6)
    assert figures["shift_signed_mv"] == pytest.approx(step * 1e3, abs=1e-6)
    assert figures["shift_mv"] == pytest.approx(1.0, abs=1e-6)


def test_shift_of_a_node_that_only_drifts_is_zero(tmp_path):
    figures, errors = run_deck(tmp_path, render(SHIFT_DECK, step=0.0, drift=0.6e-3 / 15e-9))

    assert not errors
    assert figures["shift_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["drift_mv"] == pytest.approx(0.6, abs=1e-6)


# SUPPLY REJECTION OF WRITTEN SAMPLES

# Three outputs, each a level held through three read windows with a sine of
# its own amplitude in each window. The level in window k is the mean plus
# P cos(d) + Q sin(d), d = 0, 120 and 240 degrees for k = 1 to 3.
WRITE_REJECTION_DECK = """supply rejection of written samples
{%- from "figures.j2" import write_rejection %}
Vsupply vdd 0 SIN(1.2 {{ supply }} 1e6)
{%- for name in names %}
Vmean_{{ name }} m_{{ name }} 0 PWL(0 {{ means[name][0] }}
{%- for window in windows %} {{ window - 100 }}n {{ means[name][loop.index0 - 1] if not loop.first else means[name][0] }} {{ window - 90 }}n {{ means[name][loop.index0] }}{% endfor %})
Vamplitude_{{ name }} a_{{ name }} 0 PWL(0 {{ ripples[name][0] }}
{%- for window in windows %} {{ window - 100 }}n {{ ripples[name][loop.index0 - 1] if not loop.first else ripples[name][0] }} {{ window - 90 }}n {{ ripples[name][loop.index0] }}{% endfor %})
Bout_{{ name }} o_{{ name }} 0 V = v(m_{{ name }}) + v(a_{{ name }}) * sin(2 * 3.141592653589793 * 1e6 * time + 0.7)
R_{{ name }} o_{{ name }} 0 1k
R_a_{{ name }} a_{{ name }} 0 1k
{%- endfor %}
R_m m_low 0 1k
.control
tran 1n {{ stop }}n 0 2n
{%- for name in names %}
let out_{{ name }} = v(o_{{ name }})
{%- endfor %}
{{ write_rejection("v(vdd)", names, levels, windows, 1.0) }}
print psrr_db psrr_low_db psrr_middle_db psrr_high_db gain stored_low_mv stored_high_mv read_low_mv read_high_mv stored_low_in_phase_mv stored_low_quadrature_mv
.endc
.end
"""

WINDOWS = [1000.0, 3000.0, 5000.0]


def write_rejection_case(shares, ripples, gain=0.9, supply=0.01):
    """Means and ripples of three outputs at 0.2, 0.4 and 0.6 V.

    shares are each output's (P, Q) in V, ripples each output's amplitude in
    V in every window or a list of the three.
    """
    ripples = {name: value if isinstance(value, list) else [value] * 3 for name, value in ripples.items()}
    levels = {"low": 0.2, "middle": 0.4, "high": 0.6}
    means = {}
    for name, level in levels.items():
        p, q = shares[name]
        means[name] = [gain * level + p * math.cos(d) + q * math.sin(d)
                       for d in (0.0, 2 * math.pi / 3, 4 * math.pi / 3)]
    return dict(names=list(levels), levels=list(levels.values()), windows=WINDOWS, means=means,
                ripples=ripples, supply=supply, stop=WINDOWS[-1] + 1010)


def hand_write_rejection(shares, ripples, gain=0.9, supply=0.01):
    return {name: 20 * math.log10(supply / ((math.hypot(*shares[name]) + max(ripples[name])) / gain))
            for name in shares}


@pytest.mark.parametrize("worst", ["low", "high"])
def test_write_rejection_against_hand_calculation(tmp_path, worst):
    # the worst cell in either order: its stored part is the larger
    shares = {"low": (20e-6, -10e-6), "middle": (5e-6, 5e-6), "high": (-30e-6, 40e-6)}
    if worst == "low":
        shares["low"], shares["high"] = (30e-6, -40e-6), (-20e-6, 10e-6)
    ripples = {"low": [10e-6] * 3, "middle": [5e-6] * 3, "high": [20e-6] * 3}
    case = write_rejection_case(shares, ripples)
    figures, errors = run_deck(tmp_path, render(WRITE_REJECTION_DECK, **case))
    hand = hand_write_rejection(shares, ripples)

    assert not errors
    assert figures["gain"] == pytest.approx(0.9, rel=1e-4)
    for name in ("low", "middle", "high"):
        assert figures[f"psrr_{name}_db"] == pytest.approx(hand[name], abs=0.05)
    assert figures["psrr_db"] == pytest.approx(min(hand.values()), abs=0.05)
    assert min(hand, key=hand.get) == worst
    # the stored part is the amplitude of the phase's sine, P and Q referred to the input
    assert figures["stored_low_in_phase_mv"] == pytest.approx(1e3 * shares["low"][0] / 0.9, abs=1e-3)
    assert figures["stored_low_quadrature_mv"] == pytest.approx(1e3 * shares["low"][1] / 0.9, abs=1e-3)


@pytest.mark.parametrize("window", [0, 2])
def test_write_rejection_takes_the_largest_read_ripple_of_the_windows(tmp_path, window):
    # a read ripple alone, larger in the first or in the last window
    shares = {name: (0.0, 0.0) for name in ("low", "middle", "high")}
    low = [10e-6] * 3
    low[window] = 50e-6
    ripples = {"low": low, "middle": 1e-6, "high": 1e-6}
    figures, errors = run_deck(tmp_path, render(WRITE_REJECTION_DECK, **write_rejection_case(shares, ripples)))

    assert not errors
    assert figures["read_low_mv"] == pytest.approx(1e3 * 50e-6 / 0.9, rel=0.01)
    assert figures["stored_low_mv"] < 1e-4
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(0.01 / (50e-6 / 0.9)), abs=0.1)


def test_write_rejection_of_a_stored_part_alone_is_its_amplitude(tmp_path):
    shares = {"low": (0.0, 0.0), "middle": (0.0, 0.0), "high": (30e-6, -40e-6)}
    ripples = {name: 1e-7 for name in shares}
    figures, errors = run_deck(tmp_path, render(WRITE_REJECTION_DECK, **write_rejection_case(shares, ripples)))

    assert not errors
    assert figures["stored_high_mv"] == pytest.approx(1e3 * 50e-6 / 0.9, abs=1e-3)
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(0.01 / ((50e-6 + 1e-7) / 0.9)), abs=0.05)


def test_write_rejection_with_a_window_past_the_run_fails(tmp_path):
    case = write_rejection_case({name: (0.0, 0.0) for name in ("low", "middle", "high")},
                                {name: 1e-5 for name in ("low", "middle", "high")})
    case["stop"] = WINDOWS[-1] + 500
    figures, errors = run_deck(tmp_path, render(WRITE_REJECTION_DECK, **case))

    assert errors, "a window past the end of the run must be reported"
    assert "psrr_db" not in figures
