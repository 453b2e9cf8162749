gm/ID table of {{ model }} at {{ corner }}
{#- The gate node is shared and swept, and the source is the reference, so one
    DC sweep serves every pair of drain and bulk voltages. A PMOS runs with its
    gate and drain below the source and its bulk above it. #}
Vg g 0 dc 0
{%- for item in items %}
{%- set k = item.index %}

* {{ item.label }}
Vd{{ k }} d{{ k }} 0 dc {{ item.vd }}
Vb{{ k }} b{{ k }} 0 dc {{ item.vb }}
Xr{{ k }} d{{ k }} g 0 b{{ k }} {{ model }} w={{ w }} l={{ l }} ng={{ ng }}
{%- endfor %}

.control
save {{ vectors | join(" ") }}
dc vg 0 {{ stop }} {{ step }}
let points = length(v(g))
print points
set wr_singlescale
set wr_vecnames
wrdata {{ output }} {{ vectors | join(" ") }}
.endc
.end
