{#- One kit MOS instance from the design point; a device of width 0 is left out. #}
{%- macro mos(name, d, g, s, b, m=1) %}
{%- set dev = device[name] %}
{%- if dev.w > 0 %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.model }} w={{ um(dev.w) }} l={{ um(dev.l) }} ng={{ dev.ng }} m={{ num(m) }}
{%- endif %}
{%- endmacro %}

{#- The VBP diode and its mode switch, as the tile's edge draws them: one Q7
    in write mode (WMODE high), and read_ratio - 1 more joined by QMODE in
    hold and read (WMODE low). diode and well name the nets of the diodes'
    sources and of the wells. #}
{%- macro follower_diode(bias, device, diode="VDD", well="VDD") -%}
{%- set q7 = device.Q7 %}
{%- set switch = device.QMODE -%}
XQbp VBP VBP {{ diode }} {{ well }} {{ q7.model }} w={{ um(q7.w) }} l={{ um(q7.l) }} ng={{ q7.ng }} m=1
XQbpr VBPR VBP {{ diode }} {{ well }} {{ q7.model }} w={{ um(q7.w) }} l={{ um(q7.l) }} ng={{ q7.ng }} m={{ num(bias.read_ratio - 1) }}
XQmode VBPR WMODE VBP {{ well }} {{ switch.model }} w={{ um(switch.w) }} l={{ um(switch.l) }} ng={{ switch.ng }} m=1
{%- endmacro %}
