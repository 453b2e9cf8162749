{#- A PWL source between two levels; edges are (rise start, rise time, fall start, fall time) in ns.
    The tail's (time in ns, text) points follow the last edge. #}
{%- macro pwl(low, high, edges, tail=[]) -%}
PWL(0 {{ low }}
{%- for rise, rise_time, fall, fall_time in edges %} {{ ns(rise) }} {{ low }} {{ ns(rise + rise_time) }} {{ high }} {{ ns(fall) }} {{ high }} {{ ns(fall + fall_time) }} {{ low }}
{%- endfor %}
{%- for time, level in tail %} {{ ns(time) }} {{ level }}{% endfor %})
{%- endmacro %}

{#- A PWL source through (time in ns, level) points. #}
{%- macro points(start_level, pairs) -%}
PWL(0 {{ num(start_level) }}
{%- for time, level in pairs %} {{ ns(time) }} {{ num(level) }}
{%- endfor %})
{%- endmacro %}

{#- Rails, VLO and the VBP and VBN mirrors of a cell bench. #}
{%- macro bias_network(bias, device, supply="{vdd}") -%}
* SUPPLIES AND BIAS
Vdd VDD 0 {{ supply }}
Vss VSS 0 0
Vlo VLO 0 {{ num(bias.vlo) }}
Ifollower VBP 0 {{ ua(bias.follower_ua) }}
XQbp VBP VBP VDD VDD {{ device.Q7.model }} w={{ um(device.Q7.w) }} l={{ um(device.Q7.l) }} ng={{ device.Q7.ng }} m=1
Isink VDD VBN {{ ua(bias.sink_ua) }}
{%- set sink = device.QSINK %}
XQbn VBN VBN VSS VSS {{ sink.model }} w={{ um(sink.w) }} l={{ um(sink.l) }} ng={{ sink.ng }} m=1
{%- endmacro %}

{#- The bus sinks of one OUT and OUTB pair, and a load on each line. #}
{%- macro bus_pair(device, out, outb, load=None) -%}
{%- set sink = device.QSINK %}
XQsink_{{ out }} {{ out }} VBN VSS VSS {{ sink.model }} w={{ um(sink.w) }} l={{ um(sink.l) }} ng={{ sink.ng }} m=1
XQsink_{{ outb }} {{ outb }} VBN VSS VSS {{ sink.model }} w={{ um(sink.w) }} l={{ um(sink.l) }} ng={{ sink.ng }} m=1
{%- if load %}
Cload_{{ out }} {{ out }} VSS {{ load }}
Cload_{{ outb }} {{ outb }} VSS {{ load }}
{%- endif %}
{%- endmacro %}

{#- Rails, bias, an ideal VREF at VLO and one bus pair: the write benches of a lone cell. #}
{%- macro supplies(bias, device) -%}
{{ bias_network(bias, device) }}
Vref VREF 0 {{ num(bias.vlo) }}
{%- set sink = device.QSINK %}
XQsink OUT VBN VSS VSS {{ sink.model }} w={{ um(sink.w) }} l={{ um(sink.l) }} ng={{ sink.ng }} m=1
XQsinkb OUTB VBN VSS VSS {{ sink.model }} w={{ um(sink.w) }} l={{ um(sink.l) }} ng={{ sink.ng }} m=1
{%- endmacro %}
