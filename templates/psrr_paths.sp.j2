psrr paths: 1 MHz ripple on chosen groups of rail terminals while three cells of {{ cell }} are read against {{ reference.cell }}
{%- from "bench.j2" import pwl, points, bias_network %}
{%- from "dut.j2" import dut with context %}
{%- from "cell_devices.j2" import cell_devices with context %}
{%- from "figures.j2" import phasor %}
{#- The write sequence, window, step and options must stay those of psrr.sp.j2.
    Every group of rail terminals has its own rail, whose ripple is scaled by
    the parameter ripple_GROUP (0 or 1), which the runner defines. Times in ns. #}
{%- set levels = [0.2, 0.4, 0.6] %}
{%- set names = ["low", "middle", "high"] %}
{%- set low = levels[0] %}
{%- set tmax = 25.0 %}
{%- set frequency = 1.0 %}
{%- set ripple_v = 0.01 %}
{%- set sequence = write_sequence(timing, 10.0, 1) %}
{%- set read = sequence.end + 1.0 %}
{%- set window = read + 1000.0 %}
{%- set stop = window + 1000.0 / frequency %}
{%- set groups = ["mirror", "bias", "select", "well", "phisn", "phifn_inh"] %}

{#- Phasors of RIPPLE and of the differential output of each level (OUTn less
    OUTBn) over one period from window, and the gain of the end-point line. #}
{%- macro measures(levels, names, window, frequency) -%}
{{ phasor("rail", "v(ripple)", window, 1, frequency) }}
{%- for name in names %}
let out_{{ name }} = v(out{{ loop.index }}) - v(outb{{ loop.index }})
{{ phasor("output_" ~ name, "out_" ~ name, window, 1, frequency) }}
{%- endfor %}
let gain = (output_{{ names[-1] }}_first - output_{{ names[0] }}_first) / ({{ num(levels[-1]) }} - {{ num(levels[0]) }})
{%- set printed = ["gain", "rail_real_mv", "rail_imaginary_mv"] %}
{%- for name in names %}{% do printed.extend(["output_%s_real_mv" % name, "output_%s_imaginary_mv" % name]) %}{% endfor %}
print {{ printed | join(" ") }}
{%- endmacro %}

{%- set rails = {} %}
{%- set ripple = [] %}
{%- for group in groups %}
{%- set tail = [] %}
{%- for time, offset in ripple_points(read, stop + 50.0, ripple_v, frequency, 20) %}
{%- do tail.append((time, "{vdd+ripple_%s*(%+.7f)}" % (group, offset))) %}
{%- endfor %}
{%- do rails.update({group: tail}) %}
{%- endfor %}
{%- for time, offset in ripple_points(read, stop + 50.0, ripple_v, frequency, 20) %}
{%- do ripple.append((time, "%+.7f" % offset)) %}
{%- endfor %}

{{ bias_network(bias, device, "{vdd}", "VDD_BIAS", "VDD_WELL", pwl('{vdd}', 0, edges(read_mode(timing, [[sequence]], stop)))) }}

* RAILS OF THE GROUPS
* Isink stays on the DC rail VDD, because an ideal current source passes no
* ripple. RIPPLE carries the full ripple in every run as the phase reference.
Vmirror VDD_MIRROR 0 {{ pwl('{vdd}', '{vdd}', [], rails.mirror) }}
Vbias VDD_BIAS 0 {{ pwl('{vdd}', '{vdd}', [], rails.bias) }}
Vselect VDD_SELECT 0 {{ pwl('{vdd}', '{vdd}', [], rails.select) }}
Vwell VDD_WELL 0 {{ pwl('{vdd}', '{vdd}', [], rails.well) }}
Vripple RIPPLE 0 {{ pwl(0, 0, [], ripple) }}

* WRITE LINE
Vin IN 0 {{ points(low, sequence.line({(0, 0): levels[0], (0, 1): levels[1], (0, 2): levels[2]}, low)) }}

* CLOCKS
Vrst RST 0 PWL(0 {vdd} 4n {vdd} 4.5n 0)
{%- for row in (1, 2, 3) %}
Vphif{{ row }} PHIF{{ row }} 0 {{ pwl(0, '{vdd}', edges(sequence.row_pulses(row - 1))) }}
Vphifn{{ row }} PHIFN{{ row }} 0 {{ pwl('{vdd}', 0, edges(inverse(sequence.row_pulses(row - 1))), rails.phifn_inh) }}
{%- endfor %}
{%- for half in (1, 2) %}
Vphis{{ half }} PHIS{{ half }} 0 {{ pwl(0, '{vdd}', edges([sequence.phis(0, half - 1)])) }}
Vphisn{{ half }} PHIS{{ half }}N 0 {{ pwl('{vdd}', 0, edges([sequence.phis(0, half - 1)]), rails.phisn) }}
Vinh{{ half }} INH{{ half }} 0 {{ pwl('{vdd}', 0, edges([sequence.inh(0, half - 1)]), rails.phifn_inh) }}
{%- endfor %}
Vphifr PHIFR 0 {{ pwl(0, '{vdd}', edges([sequence.reference_phif()])) }}
Vphifnr PHIFNR 0 {{ pwl('{vdd}', 0, edges(inverse([sequence.reference_phif()])), rails.phifn_inh) }}
Vphisr PHISR 0 {{ pwl(0, '{vdd}', edges([sequence.reference_phis()])) }}
Vphisnr PHISNR 0 {{ pwl('{vdd}', 0, edges([sequence.reference_phis()]), rails.phisn) }}
Vinhr INHR 0 {{ pwl('{vdd}', 0, edges([sequence.reference_inh()]), rails.phifn_inh) }}

* READ SELECTS
{%- for row in (1, 2, 3) %}
Vrowsel{{ row }} ROWSELN{{ row }} 0 PWL(0 {vdd} {{ ns(read) }} {vdd} {{ ns(read + 0.2) }} 0)
{%- endfor %}
Vcolsel COLSELN1 0 PWL(0 {vdd} {{ ns(read) }} {vdd} {{ ns(read + 0.2) }} 0)

* STORAGE CELL WITH SPLIT RAILS
.subckt {{ cell }}_paths IN PHIF PHIFN PHIS PHISN INH RST VLO VREF VBP VCAS ROWSELN COLSELN OUT OUTB VDD_MIRROR VDD_SELECT VDD_WELL VSS

{{ cell_devices("VDD_MIRROR", "VDD_SELECT", "VDD_WELL") }}
.ends {{ cell }}_paths

{{ dut([("Xlow", 1, 1), ("Xmiddle", 2, 2), ("Xhigh", 3, 3)], 3, split_rails=True) }}

.options klu trtol=15 reltol=3e-4 noopiter

.control
set num_threads=1
tran 1n {{ ns(stop + 1.0) }} 0 {{ ns(tmax) }}

* MEASURES
{{ measures(levels, names, window, frequency) }}
.endc
.end
