{#- The devices of the storage cell, drawn once for every cell that holds them.
    mirror, select and well name the nets of the rail terminals: the sources of
    Q7 and Q8, the drains of the read cascodes Q15 and Q16, and the wells of
    the PMOS devices on the rail. Q5 and Q6 keep their wells on their sources.
    The cascodes' gates are on VCAS. #}
{%- from "devices.j2" import mos with context %}

{#- One reference half at m; rowsel and colsel are the gates of Q12 and Q14. #}
{%- macro reference_half(m, rowsel, colsel, mirror="VDD", select="VDD", well="VDD") %}
{{- mos("Q6", "VSS", "VREF", "AB", "AB", m) }}
{{- mos("Q8", "AB", "VBP", mirror, well, m) }}
{{- mos("Q10", "D10", "AB", "OUTB", "VSS", m) }}
{{- mos("Q12", "D10", rowsel, "N12", well, m) }}
{{- mos("Q14", "N12", colsel, "N16", well, m) }}
{{- mos("Q16", select, "VCAS", "N16", "VSS", m) }}
{%- endmacro %}

{%- macro cell_devices(mirror="VDD", select="VDD", well="VDD") -%}
* WRITE PATH
{{- mos("Q1", "IN", "PHIF", "M", "VSS") }}
{{- mos("Q1D", "M", "PHIFN", "M", "VSS") }}
{{- mos("Q2", "M", "PHIS", "S", "VSS") }}
{{- mos("Q2D", "S", "PHISN", "S", "VSS") }}
{{- mos("Q3", "M", "INH", "VLO", "VSS") }}
{{- mos("Q4", "S", "RST", "VLO", "VSS") }}

* STORAGE CAPACITOR, TOP PLATE ON S
XC S VSS cap_cmim w={{ um(device.C.w) }} l={{ um(device.C.l) }} m=1

* SIGNAL HALF
{{- mos("Q5", "VSS", "S", "A", "A") }}
{{- mos("Q7", "A", "VBP", mirror, well) }}
{{- mos("Q9", "D9", "A", "OUT", "VSS") }}
{{- mos("Q11", "D9", "ROWSELN", "N11", well) }}
{{- mos("Q13", "N11", "COLSELN", "N15", well) }}
{{- mos("Q15", select, "VCAS", "N15", "VSS") }}

* REFERENCE HALF
{{- reference_half(1, "ROWSELN", "COLSELN", mirror, select, well) }}
{%- endmacro %}
