{#- A PWL source between two levels; edges are (rise start, rise time, fall start, fall time) in ns. #}
{%- macro pwl(low, high, edges) -%}
PWL(0 {{ low }}
{%- for rise, rise_time, fall, fall_time in edges %} {{ ns(rise) }} {{ low }} {{ ns(rise + rise_time) }} {{ high }} {{ ns(fall) }} {{ high }} {{ ns(fall + fall_time) }} {{ low }}
{%- endfor %})
{%- endmacro %}

{#- Rails, VLO, the VBP mirror and the two bus sinks of a cell bench. #}
{%- macro supplies(bias, device) -%}
* SUPPLIES AND BIAS
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vlo VLO 0 {{ num(bias.vlo) }}
Vref VREF 0 {{ num(bias.vlo) }}
Ifollower VBP 0 {{ ua(bias.follower_ua) }}
XQbp VBP VBP VDD VDD {{ device.Q7.model }} w={{ um(device.Q7.w) }} l={{ um(device.Q7.l) }} ng={{ device.Q7.ng }} m=1
Isink VDD VBN {{ ua(bias.sink_ua) }}
{%- set sink = device.QSINK %}
XQbn VBN VBN VSS VSS {{ sink.model }} w={{ um(sink.w) }} l={{ um(sink.l) }} ng={{ sink.ng }} m=1
XQsink OUT VBN VSS VSS {{ sink.model }} w={{ um(sink.w) }} l={{ um(sink.l) }} ng={{ sink.ng }} m=1
XQsinkb OUTB VBN VSS VSS {{ sink.model }} w={{ um(sink.w) }} l={{ um(sink.l) }} ng={{ sink.ng }} m=1
{%- endmacro %}
