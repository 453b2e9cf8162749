{#- Control lines that compute the figures of the differential benches. A
    missing measure leaves its vector undefined, so every later line that uses
    it fails the run and no figure is printed for it. #}

{#- Settling of a read: time from the select edge until the expression stays
    within 1/512 of its own step, taken from the value at the select edge to
    the value at the end of the window. Sets NAME_ns. #}
{%- macro settle(name, expression, select, end) -%}
meas tran {{ name }}_start find {{ expression }} at={{ ns(select) }}
meas tran {{ name }}_final find {{ expression }} at={{ ns(end) }}
let {{ name }}_step = {{ name }}_final - {{ name }}_start
let {{ name }}_band = abs({{ name }}_step) / 512
let {{ name }}_outside = (time ge {{ ns(select) }}) and (time le {{ ns(end) }}) and (abs({{ expression }} - {{ name }}_final) gt {{ name }}_band)
let {{ name }}_ns = 1e9 * (vecmax({{ name }}_outside * time) - {{ ns(select) }})
{%- endmacro %}

{#- The largest of several scalar figures. Sets NAME. #}
{%- macro largest(name, figures) -%}
let {{ name }}_all = vector({{ figures | length }})
{%- for figure in figures %}
let {{ name }}_all[{{ loop.index0 }}] = {{ figure }}
{%- endfor %}
let {{ name }} = vecmax({{ name }}_all)
{%- endmacro %}

{#- End-point INL and the ghost of the last sample, both referred to the input
    by the gain of the end-point line. same and other name the differential
    outputs of each level written after the same level and after the other
    extreme. Sets inl_gain, inl_mv and ghost_mv. #}
{%- macro endpoint_inl(levels, same, other) -%}
{%- set last = levels | length - 1 %}
let inl_gain = ({{ same[last] }} - {{ same[0] }}) / ({{ num(levels[last]) }} - {{ num(levels[0]) }})
let inl_deviation = vector({{ levels | length }})
let inl_history = vector({{ levels | length }})
{%- for index in range(levels | length) %}
let inl_deviation[{{ index }}] = {{ same[index] }} - {{ same[0] }} - inl_gain * ({{ num(levels[index]) }} - {{ num(levels[0]) }})
let inl_history[{{ index }}] = {{ same[index] }} - {{ other[index] }}
{%- endfor %}
let inl_mv = 1000 * vecmax(abs(inl_deviation)) / inl_gain
let ghost_mv = 1000 * vecmax(abs(inl_history)) / inl_gain
{%- endmacro %}

{#- The largest of several changes, each (label, start, end, divisor) with
    the divisor referring an output to the input. Sets PREFIX_LABEL_mv, each
    change with its sign, and PREFIX_mv, the largest magnitude. #}
{%- macro largest_change(prefix, changes) -%}
let {{ prefix }}_all = vector({{ changes | length }})
{%- for label, start, end, divisor in changes %}
let {{ prefix }}_{{ label }}_mv = 1000 * ({{ end }} - {{ start }}) / {{ divisor }}
let {{ prefix }}_all[{{ loop.index0 }}] = {{ prefix }}_{{ label }}_mv
{%- endfor %}
let {{ prefix }}_mv = vecmax(abs({{ prefix }}_all))
{%- endmacro %}
