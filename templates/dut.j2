{#- The device under test of the differential benches: the reference cell, data
    cells of column 1 on their own bus pairs, and the reference halves that the
    tile's other cells hang on VREF. Each cell is (instance, row, bus pair),
    and rows 3 and 4 take the second half's PHIS2 and INH2. With split rails
    the mirror sources, the selects and the wells go to VDD_MIRROR, VDD_SELECT
    and VDD_WELL, and the data cells are instances of the cell's variant with
    those pins (named as the cell with _paths added), which the bench defines. #}
{%- from "cell_devices.j2" import reference_half with context %}
{%- from "devices.j2" import mos with context %}
{%- from "bench.j2" import bus_pair %}

{#- The write path of data cells of other columns on a row's lines, not
    selected: PHIS low and INH high, so Q1 joins IN to M, which Q3 holds
    towards VLO, each time the row's PHIF is high. Q2 is off, so the storage
    side is left out. m cells as one instance; INH is the other columns'
    inhibit, high. #}
{%- macro line_load(m) -%}
.subckt line_load_{{ m }} IN PHIF PHIFN VLO INH VSS
{{- mos("Q1", "IN", "PHIF", "M", "VSS", m) }}
{{- mos("Q1D", "M", "PHIFN", "M", "VSS", m) }}
{{- mos("Q3", "M", "INH", "VLO", "VSS", m) }}
.ends line_load_{{ m }}
{%- endmacro %}

{%- macro dut(cells, pairs, load="10p", split_rails=False, line=False) -%}
{%- set halves = 16 - cells | length %}
{%- if split_rails %}
{%- set mirror, select, well = "VDD_MIRROR", "VDD_SELECT", "VDD_WELL" %}
{%- set rails, suffix = "VDD_MIRROR VDD_SELECT VDD_WELL", "_paths" %}
{%- else %}
{%- set mirror, select, well = "VDD", "VDD", "VDD" %}
{%- set rails, suffix = "VDD", "" %}
{%- endif -%}
* DEVICE UNDER TEST
Xref IN PHIFR PHIFNR PHISR PHISNR INHR RST VLO VREF VSS {{ reference.cell }}
{%- for instance, row, pair in cells %}
{%- set half = (row - 1) // 2 + 1 %}
{{ instance }} IN PHIF{{ row }} PHIFN{{ row }} PHIS{{ half }} PHIS{{ half }}N INH{{ half }} RST VLO VREF VBP VCAS ROWSELN{{ row }} COLSELN1 OUT{{ pair }} OUTB{{ pair }} {{ rails }} VSS {{ cell ~ suffix }}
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
.subckt vref_half{{ suffix }} VREF VBP VCAS OUTB {{ rails }} VSS
{{- reference_half(halves, select, select, mirror, select, well) }}
.ends vref_half{{ suffix }}
Xvref VREF VBP VCAS OUTB1 {{ rails }} VSS vref_half{{ suffix }}
{%- if line %}

* WRITE LINE LOAD
* The tile's other data cells on IN, as their write paths: in each row the
* cells of the other columns, not selected, pulsing with the row's PHIF (the
* bench drives PHIF1 to PHIF4). The column-1 cell of a row that holds no cell
* here is drawn as not selected too. The line's wiring between the cells is
* not drawn. They come after the VREF load, so the draws of mismatch of the
* cells, the sinks and the load stay as they were.
{%- set counts = {} %}
{%- for row in range(1, 5) %}
{%- set taken = cells | selectattr(1, "equalto", row) | list | length %}
{%- do counts.update({row: 4 - taken}) %}
{%- endfor %}
{%- for m in counts.values() | unique | sort %}
{{ line_load(m) }}
{%- endfor %}
{%- for row, m in counts.items() if m > 0 %}
Xline{{ row }} IN PHIF{{ row }} PHIFN{{ row }} VLO VDD VSS line_load_{{ m }}
{%- endfor %}
{%- endif %}
{%- endmacro %}
