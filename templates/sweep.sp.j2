single devices at {{ corner }}
{#- One instance a request, each on its own nodes and sources, so a request's
    figures do not depend on the others in the deck. Every gate source carries
    a unit AC signal, so one AC point gives each gate its own capacitance. #}
{%- for item in items %}
{%- set k = item.index %}

* {{ item.label }}
{%- if item.kind == "capacitor" %}
Vp{{ k }} p{{ k }} 0 dc 0
Xr{{ k }} p{{ k }} 0 cap_cmim w={{ item.w }} l={{ item.l }}
{%- else %}
Vd{{ k }} d{{ k }} 0 dc {{ item.vd }}
Vg{{ k }} g{{ k }} 0 dc {{ item.vg }} ac 1
{%- if item.current is none %}
Vs{{ k }} s{{ k }} 0 dc {{ item.vs }}
{%- elif item.polarity == "n" %}
Is{{ k }} s{{ k }} 0 dc {{ item.current }}
{%- else %}
Is{{ k }} 0 s{{ k }} dc {{ item.current }}
{%- endif %}
{%- if item.vb is not none %}
Vb{{ k }} b{{ k }} 0 dc {{ item.vb }}
{%- endif %}
Xr{{ k }} d{{ k }} g{{ k }} s{{ k }} {{ item.bulk }} {{ item.model }} w={{ item.w }} l={{ item.l }} ng={{ item.ng }}
{%- endif %}
{%- endfor %}

.control
op
{%- for item in items %}
{%- set k = item.index %}
{%- if item.kind == "capacitor" %}
let r{{ k }}_c = @c.xr{{ k }}.c1[capacitance]
print r{{ k }}_c
{%- else %}
{%- set device = "@n.xr%d.n%s" % (k, item.model) %}
let r{{ k }}_id = -i(vd{{ k }})
let r{{ k }}_ig = -i(vg{{ k }})
let r{{ k }}_vs = v(s{{ k }})
{%- for name in ("gm", "gmb", "gds", "sdint") %}
let r{{ k }}_{{ name }} = {{ device }}[{{ name }}]
{%- endfor %}
let r{{ k }}_cgs = {{ device }}[cgs] + {{ device }}[cgsol]
let r{{ k }}_cgd = {{ device }}[cgd] + {{ device }}[cgdol]
print r{{ k }}_id r{{ k }}_ig r{{ k }}_vs r{{ k }}_gm r{{ k }}_gmb r{{ k }}_gds r{{ k }}_cgs r{{ k }}_cgd r{{ k }}_sdint
{%- endif %}
{%- endfor %}
{%- set gates = items | selectattr("kind", "equalto", "mos") | list %}
{%- if gates %}
{#- PSP's cgg, cgsol and cgdol leave out the gate-bulk overlap, which is 6 %
    of the total for a 1/0.45 um sg13_hv_nmos, so cgg is read from an AC point. #}
ac lin 1 1e6 1e6
{%- for item in gates %}
let r{{ item.index }}_cgg = imag(-i(vg{{ item.index }})) / (2 * pi * 1e6)
print r{{ item.index }}_cgg
{%- endfor %}
{%- endif %}
.endc
.end
