{#- The device under test of the differential benches: the reference cell, data
    cells of column 1 on their own bus pairs, and the reference halves that the
    tile's other cells hang on VREF. Each cell is (instance, row, bus pair),
    and rows 3 and 4 take the second half's PHIS2 and INH2. #}
{%- from "devices.j2" import mos with context %}
{%- from "bench.j2" import bus_pair %}
{%- macro dut(cells, pairs, load="10p") -%}
{%- set halves = 16 - cells | length -%}
* DEVICE UNDER TEST
Xref IN PHIFR PHIFNR PHISR PHISNR INHR RST VLO VREF VSS {{ reference.cell }}
{%- for instance, row, pair in cells %}
{%- set half = (row - 1) // 2 + 1 %}
{{ instance }} IN PHIF{{ row }} PHIFN{{ row }} PHIS{{ half }} PHIS{{ half }}N INH{{ half }} RST VLO VREF VBP ROWSELN{{ row }} COLSELN1 OUT{{ pair }} OUTB{{ pair }} VDD VSS {{ cell }}
{%- endfor %}

* BUSES
{%- for pair in range(1, pairs + 1) %}
{{ bus_pair(device, "OUT%d" % pair, "OUTB%d" % pair, load) }}
{%- endfor %}

* VREF LOAD
* The reference halves of the tile's other data cells, not selected, make up
* its sixteen Q6 gates on VREF with those of the cells above. They are drawn
* as one instance at m = {{ halves }}. The kit draws the threshold and mobility
* of a device at m with the deviation of the whole area, as for the sum of
* separate devices, but draws w and l once for all of them. That part of the
* load's spread is larger than drawn, and it is common to every cell of a tile.
* ngspice draws mismatch in netlist order, so the load comes last and its form
* leaves the draws of the cells and the sinks alone.
.subckt vref_half VREF VBP OUTB VDD VSS
{{- mos("Q6", "VSS", "VREF", "AB", "AB", halves) }}
{{- mos("Q8", "AB", "VBP", "VDD", "VDD", halves) }}
{{- mos("Q10", "D10", "AB", "OUTB", "VSS", halves) }}
{{- mos("Q12", "D10", "VDD", "N12", "VDD", halves) }}
{{- mos("Q14", "N12", "VDD", "VDD", "VDD", halves) }}
.ends vref_half
Xvref VREF VBP OUTB1 VDD VSS vref_half
{%- endmacro %}
