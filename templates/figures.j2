{#- Control lines that compute the figures of the differential benches. A
    missing measure leaves its vector undefined, so every later line that uses
    it fails the run and no figure is printed for it. #}

{#- Settling of a read: time from the select edge until the expression stays
    within 1/512 of its own step, taken from the value at the select edge to
    the value at the end of the window, or within band (V) where one is given.
    Sets NAME_ns. #}
{%- macro settle(name, expression, select, end, band=None) -%}
meas tran {{ name }}_start find {{ expression }} at={{ ns(select) }}
meas tran {{ name }}_final find {{ expression }} at={{ ns(end) }}
let {{ name }}_step = {{ name }}_final - {{ name }}_start
let {{ name }}_band = {{ "abs(%s_step) / 512" % name if band is none else band }}
let {{ name }}_outside = (time ge {{ ns(select) }}) and (time le {{ ns(end) }}) and (abs({{ expression }} - {{ name }}_final) gt {{ name }}_band)
let {{ name }}_ns = 1e9 * (vecmax({{ name }}_outside * time) - {{ ns(select) }})
{%- endmacro %}

{#- The largest or least of several scalar figures, taken pairwise so that a
    missing figure leaves the result undefined. ngspice's vector(n) starts as
    0 to n-1, which vecmax would read as figures. Sets NAME. #}
{%- macro extreme(name, figures, compare) -%}
let {{ name }}_upto_0 = {{ figures[0] }}
{%- for figure in figures[1:] %}
{%- set previous = "%s_upto_%d" % (name, loop.index0) %}
let {{ name }}_upto_{{ loop.index }} = ({{ figure }} {{ compare }} {{ previous }}) * {{ figure }} + (1 - ({{ figure }} {{ compare }} {{ previous }})) * {{ previous }}
{%- endfor %}
let {{ name }} = {{ name }}_upto_{{ figures | length - 1 }}
{%- endmacro %}

{%- macro largest(name, figures) -%}
{{ extreme(name, figures, "gt") }}
{%- endmacro %}

{%- macro least(name, figures) -%}
{{ extreme(name, figures, "lt") }}
{%- endmacro %}

{#- End-point INL and the ghost of the last sample, both referred to the input
    by the gain of the end-point line. same and other name the differential
    outputs of each level written after the same level and after the other
    extreme. inputs and inputs_other name the input of each write of same and
    other, as measured (the line at the cell); without them the input is the
    level. Sets inl_gain, inl_mv and ghost_mv. #}
{%- macro endpoint_inl(levels, same, other, inputs=None, inputs_other=None) -%}
{%- if (inputs is none) != (inputs_other is none) %}{{ fail("endpoint_inl takes the measured inputs of both cells or of neither") }}{% endif %}
{%- set last = levels | length - 1 %}
{%- set given, given_other = [], [] %}
{%- for level in levels %}
{%- do given.append(inputs[loop.index0] if inputs else num(level)) %}
{%- do given_other.append(inputs_other[loop.index0] if inputs_other else num(level)) %}
{%- endfor %}
let inl_gain = ({{ same[last] }} - {{ same[0] }}) / ({{ given[last] }} - {{ given[0] }})
{%- set deviations, histories = [], [] %}
{%- for index in range(levels | length) %}
let inl_deviation_at_{{ index }} = abs({{ same[index] }} - {{ same[0] }} - inl_gain * ({{ given[index] }} - {{ given[0] }}))
{%- if inputs %}
let inl_history_at_{{ index }} = abs({{ same[index] }} - {{ other[index] }} - inl_gain * ({{ given[index] }} - {{ given_other[index] }}))
{%- else %}
let inl_history_at_{{ index }} = abs({{ same[index] }} - {{ other[index] }})
{%- endif %}
{%- do deviations.append("inl_deviation_at_%d" % index) %}{% do histories.append("inl_history_at_%d" % index) %}
{%- endfor %}
{{ largest("inl_deviation", deviations) }}
{{ largest("inl_history", histories) }}
let inl_mv = 1000 * inl_deviation / inl_gain
let ghost_mv = 1000 * inl_history / inl_gain
{%- endmacro %}

{#- The largest distance of the line at the cells from its level over the
    writes of a bench, each (level, measured line). Sets line_offset_mv. #}
{%- macro line_offset(writes) -%}
{%- set offsets = [] %}
{%- for level, line in writes %}
let line_offset_at_{{ loop.index0 }} = abs({{ line }} - {{ num(level) }})
{%- do offsets.append("line_offset_at_%d" % loop.index0) %}
{%- endfor %}
{{ largest("line_offset", offsets) }}
let line_offset_mv = 1000 * line_offset
{%- endmacro %}

{#- The largest of several changes, each (label, start, end, divisor) with
    the divisor referring an output to the input. Sets PREFIX_LABEL_mv, each
    change with its sign, and PREFIX_mv, the largest magnitude. #}
{%- macro largest_change(prefix, changes) -%}
{%- set magnitudes = [] %}
{%- for label, start, end, divisor in changes %}
let {{ prefix }}_{{ label }}_mv = 1000 * ({{ end }} - {{ start }}) / {{ divisor }}
let {{ prefix }}_{{ label }}_size = abs({{ prefix }}_{{ label }}_mv)
{%- do magnitudes.append("%s_%s_size" % (prefix, label)) %}
{%- endfor %}
{{ largest(prefix ~ "_mv", magnitudes) }}
{%- endmacro %}

{#- Amplitude of a sine of FREQUENCY (MHz) in an expression over whole periods
    from START (ns). The straight line through the window's end points is taken
    off first, so that an offset and a linear drift leave no trace, and the
    amplitude is the first Fourier coefficient of the rest. Sets NAME_mv. #}
{%- macro ripple(name, expression, start, periods, frequency) -%}
{%- set stop = start + periods * 1000.0 / frequency %}
meas tran {{ name }}_first find {{ expression }} at={{ ns(start) }}
meas tran {{ name }}_last find {{ expression }} at={{ ns(stop) }}
let {{ name }}_rest = {{ expression }} - {{ name }}_first - ({{ name }}_last - {{ name }}_first) * (time - {{ ns(start) }}) / {{ ns(stop - start) }}
let {{ name }}_cosine = {{ name }}_rest * cos(2 * pi * {{ frequency }}e6 * (time - {{ ns(start) }}))
let {{ name }}_sine = {{ name }}_rest * sin(2 * pi * {{ frequency }}e6 * (time - {{ ns(start) }}))
meas tran {{ name }}_in_phase integ {{ name }}_cosine from={{ ns(start) }} to={{ ns(stop) }}
meas tran {{ name }}_quadrature integ {{ name }}_sine from={{ ns(start) }} to={{ ns(stop) }}
let {{ name }}_mv = 1000 * 2 / {{ ns(stop - start) }} * sqrt({{ name }}_in_phase ^ 2 + {{ name }}_quadrature ^ 2)
{%- endmacro %}

{#- Signed phasor of the sine that ripple measures, with the phase counted
    from START: the ripple is NAME_real_mv x cos(w (t - START)) less
    NAME_imaginary_mv x sin(w (t - START)). Sets NAME_mv, NAME_real_mv and
    NAME_imaginary_mv. #}
{%- macro phasor(name, expression, start, periods, frequency) -%}
{%- set length = periods * 1000.0 / frequency -%}
{{ ripple(name, expression, start, periods, frequency) }}
let {{ name }}_real_mv = 1000 * 2 / {{ ns(length) }} * {{ name }}_in_phase
let {{ name }}_imaginary_mv = -1000 * 2 / {{ ns(length) }} * {{ name }}_quadrature
{%- endmacro %}

{#- Supply rejection of each output, referred to the input: the supply's
    ripple over the output's ripple divided by the gain, in dB. Each output is
    (label, ripple in mV). Sets psrr_LABEL_db and psrr_db, the least. #}
{%- macro worst_rejection(supply, gain, outputs) -%}
{%- set figures = [] %}
{%- for label, output in outputs %}
let psrr_{{ label }}_db = 20 * log10({{ supply }} * {{ gain }} / {{ output }})
{%- do figures.append("psrr_%s_db" % label) %}
{%- endfor %}
{{ least("psrr_db", figures) }}
{%- endmacro %}

{#- Change of a node across a pulse, less the node's own drift over an equal
    window after the pulse, so a node that only drifts reads zero. before,
    after and later are equally spaced times. Sets s_before, s_after, s_later,
    drift_mv, shift_signed_mv and shift_mv. #}
{%- macro shift_less_drift(expression, before, after, later) -%}
meas tran s_before find {{ expression }} at={{ ns(before) }}
meas tran s_after find {{ expression }} at={{ ns(after) }}
meas tran s_later find {{ expression }} at={{ ns(later) }}
let drift_mv = 1000 * (s_later - s_after)
let shift_signed_mv = 1000 * (s_after - s_before) - drift_mv
let shift_mv = abs(shift_signed_mv)
{%- endmacro %}

{#- The stored part's sine over the ripple's phase at the write, from the
    integrals SUMS_1 to SUMS_3 of three windows of PERIOD (ns) whose writes
    were 0, 120 and 240 degrees apart, divided by DIVISOR. With cos d = 1,
    -1/2, -1/2 and sin d = 0, sqrt(3)/2, -sqrt(3)/2 it sets NAME_in_phase_mv,
    NAME_quadrature_mv and NAME_mv, their root sum of squares. #}
{%- macro stored_sine(name, sums, period, divisor) -%}
let {{ name }}_in_phase_mv = 1000 * (2 * {{ sums }}_1 - {{ sums }}_2 - {{ sums }}_3) / 3 / {{ ns(period) }} / {{ divisor }}
let {{ name }}_quadrature_mv = 1000 * ({{ sums }}_2 - {{ sums }}_3) / sqrt(3) / {{ ns(period) }} / {{ divisor }}
let {{ name }}_mv = sqrt({{ name }}_in_phase_mv ^ 2 + {{ name }}_quadrature_mv ^ 2)
{%- endmacro %}

{#- Supply rejection of samples written and read on a rippling rail. Each
    name is a differential output out_NAME of a level of levels, lowest first
    and highest last. windows are three read windows of one period each, whose
    cycles wrote with the ripple's phase at the write of the first plus 0,
    120 and 240 degrees. The mean over a window holds what the write stored:
    its dependence on the phase is in_phase_mv x cos(d) + quadrature_mv x
    sin(d) about its mean, d the phase from the first cycle's, and its worst is
    their root sum of squares. The largest read ripple of the three windows is
    added to it, as a sample written and read at the worst phases holds both,
    and each is referred to the input by the gain of the end-point line. Sets
    stored_NAME_mv, read_NAME_mv, psrr_NAME_db and psrr_db, the least. #}
{%- macro write_rejection(supply, names, levels, windows, frequency) -%}
{%- set period = 1000.0 / frequency %}
{{ ripple("supply", supply, windows[0], 1, frequency) }}
{%- for name in names %}
{%- set reads_of = [] %}
{%- for window in windows %}
{%- set k = loop.index %}
meas tran sum_{{ name }}_{{ k }} integ out_{{ name }} from={{ ns(window) }} to={{ ns(window + period) }}
{{ ripple("read_%s_%d" % (name, k), "out_" ~ name, window, 1, frequency) }}
{%- do reads_of.append("read_%s_%d_mv" % (name, k)) %}
{%- endfor %}
{{ largest("read_" ~ name ~ "_output_mv", reads_of) }}
{%- endfor %}
{%- set first, last = names[0], names[-1] %}
let gain = ((sum_{{ last }}_1 + sum_{{ last }}_2 + sum_{{ last }}_3) - (sum_{{ first }}_1 + sum_{{ first }}_2 + sum_{{ first }}_3)) / {{ ns(3 * period) }} / ({{ num(levels[-1]) }} - {{ num(levels[0]) }})
{%- set figures = [] %}
{%- for name in names %}
{{ stored_sine("stored_" ~ name, "sum_" ~ name, period, "gain") }}
let read_{{ name }}_mv = read_{{ name }}_output_mv / gain
let psrr_{{ name }}_db = 20 * log10(supply_mv / (stored_{{ name }}_mv + read_{{ name }}_mv))
{%- do figures.append("psrr_%s_db" % name) %}
{%- endfor %}
{{ least("psrr_db", figures) }}
{%- endmacro %}

{#- The largest VCE of the write-line buffer's follower and of its replica
    (bench.j2, write_line_buffer) over the whole run. Sets vce_xbuf_xqb_v,
    vce_xqreplica_v and vce_max_v, which the VCE monitor requires. #}
{%- macro buffer_vce() -%}
let vce_follower = v(vbuf) - v(in)
let vce_replica = v(breplica)
meas tran vce_xbuf_xqb_v max vce_follower
meas tran vce_xqreplica_v max vce_replica
{{ largest("vce_max_v", ["vce_xbuf_xqb_v", "vce_xqreplica_v"]) }}
{%- endmacro %}
