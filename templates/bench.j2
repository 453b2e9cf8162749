{#- A PWL source between two levels; edges are (rise start, rise time, fall start, fall time) in ns. #}
{%- macro pwl(low, high, edges) -%}
PWL(0 {{ low }}
{%- for rise, rise_time, fall, fall_time in edges %} {{ '%g' % rise }}n {{ low }} {{ '%g' % (rise + rise_time) }}n {{ high }} {{ '%g' % fall }}n {{ high }} {{ '%g' % (fall + fall_time) }}n {{ low }}
{%- endfor %})
{%- endmacro %}

{#- Rails, VLO, the VBP mirror and the two bus sinks of a cell bench. #}
{%- macro supplies(bias, device, um) -%}
* SUPPLIES AND BIAS
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vlo VLO 0 {{ bias.vlo }}
Vref VREF 0 {{ bias.vlo }}
Ifollower VBP 0 {{ bias.follower_ua }}u
XQbp VBP VBP VDD VDD {{ device.Q7.model }} w={{ um(device.Q7.w) }} l={{ um(device.Q7.l) }} ng={{ device.Q7.ng }} m=1
Isink VDD VBN {{ bias.sink_ua }}u
XQbn VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XQsink OUT VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XQsinkb OUTB VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
{%- endmacro %}
