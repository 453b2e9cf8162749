{#- One kit MOS instance from the design point; a device of width 0 is left out. #}
{%- macro mos(name, d, g, s, b, m=1) %}
{%- set dev = device[name] %}
{%- if dev.w > 0 %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.model }} w={{ um(dev.w) }} l={{ um(dev.l) }} ng={{ dev.ng }} m={{ num(m) }}
{%- endif %}
{%- endmacro %}
