{%- from "devices.j2" import follower_diode with context %}
{#- A PWL source between two levels; edges are (rise start, rise time, fall start, fall time) in ns.
    The tail's (time in ns, text) points follow the last edge. #}
{%- macro pwl(low, high, edges, tail=[]) -%}
PWL(0 {{ low }}
{%- for rise, rise_time, fall, fall_time in edges %} {{ ns(rise) }} {{ low }} {{ ns(rise + rise_time) }} {{ high }} {{ ns(fall) }} {{ high }} {{ ns(fall + fall_time) }} {{ low }}
{%- endfor %}
{%- for time, level in tail %} {{ ns(time) }} {{ level }}{% endfor %})
{%- endmacro %}

{#- A PWL source through (time in ns, level) points. #}
{%- macro points(start_level, pairs) -%}
PWL(0 {{ num(start_level) }}
{%- for time, level in pairs %} {{ ns(time) }} {{ num(level) }}
{%- endfor %})
{%- endmacro %}

{#- Rails, VLO, VCAS and the VBP and VBN mirrors of a cell bench. diode and
    well name the nets of the VBP diodes' sources and well. mode is the
    source of WMODE: write mode throughout unless a bench gives its PWL.
    VCAS is the 1.5 V rail. #}
{%- macro bias_network(bias, device, supply="{vdd}", diode="VDD", well="VDD", mode="{vdd}") -%}
* SUPPLIES AND BIAS
Vdd VDD 0 {{ supply }}
Vss VSS 0 0
Vlo VLO 0 {{ num(bias.vlo) }}
Vcas VCAS 0 {vbuf}
Vwmode WMODE 0 {{ mode }}
Ifollower VBP 0 {{ ua(bias.follower_ua) }}
{{ follower_diode(bias, device, diode, well) }}
Isink VDD VBN {{ ua(bias.sink_ua) }}
{%- set sink = device.QSINK %}
XQbn VBN VBN VSS VSS {{ sink.model }} w={{ um(sink.w) }} l={{ um(sink.l) }} ng={{ sink.ng }} m=1
{%- endmacro %}

{#- The bus sinks of one OUT and OUTB pair, and a load on each line. #}
{%- macro bus_pair(device, out, outb, load=None) -%}
{%- set sink = device.QSINK %}
XQsink_{{ out }} {{ out }} VBN VSS VSS {{ sink.model }} w={{ um(sink.w) }} l={{ um(sink.l) }} ng={{ sink.ng }} m=1
XQsink_{{ outb }} {{ outb }} VBN VSS VSS {{ sink.model }} w={{ um(sink.w) }} l={{ um(sink.l) }} ng={{ sink.ng }} m=1
{%- if load %}
Cload_{{ out }} {{ out }} VSS {{ load }}
Cload_{{ outb }} {{ outb }} VSS {{ load }}
{%- endif %}
{%- endmacro %}

{#- Rails, bias, an ideal VREF at VLO and one bus pair: the write benches of a lone cell. #}
{%- macro supplies(bias, device) -%}
{{ bias_network(bias, device) }}
Vref VREF 0 {{ num(bias.vlo) }}
{%- set sink = device.QSINK %}
XQsink OUT VBN VSS VSS {{ sink.model }} w={{ um(sink.w) }} l={{ um(sink.l) }} ng={{ sink.ng }} m=1
XQsinkb OUTB VBN VSS VSS {{ sink.model }} w={{ um(sink.w) }} l={{ um(sink.l) }} ng={{ sink.ng }} m=1
{%- endmacro %}

{#- Rails, VLO, VCAS, WMODE and the bias currents into the tile's VBP and VBN
    pins. mode is the source of WMODE, write mode throughout by default. #}
{%- macro tile_bias(bias, mode="{vdd}") -%}
* SUPPLIES AND BIAS
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vlo VLO 0 {{ num(bias.vlo) }}
Vcas VCAS 0 {vbuf}
Vwmode WMODE 0 {{ mode }}
Ifollower VBP 0 {{ ua(bias.follower_ua) }}
Isink VDD VBN {{ ua(bias.sink_ua) }}
{%- endmacro %}

{#- A source on every clock and control pin of the tile. pulses maps a clock or
    inhibit pin to its pulses; every other pin sits at its idle level, and the
    resets fall at reset_end (ns). #}
{%- macro tile_clocks(pulses, reset_end) -%}
{%- filter trim %}
{%- for pin, idle, pin_pulses in tile_controls(pulses) %}
V{{ pin | lower }} {{ pin }} 0
{%- if idle == "reset" %} PWL(0 {vdd} {{ ns(reset_end - 0.5) }} {vdd} {{ ns(reset_end) }} 0)
{%- elif pin_pulses and idle == "low" %} {{ pwl(0, '{vdd}', edges(pin_pulses)) }}
{%- elif pin_pulses %} {{ pwl('{vdd}', 0, edges(pin_pulses)) }}
{%- elif idle == "low" %} 0
{%- else %} {vdd}
{%- endif %}
{%- endfor %}
{%- endfilter %}
{%- endmacro %}

{#- The tile, every pin on the bench node of its own name. #}
{%- macro tile_instance(tile, name="Xtile") -%}
{%- for group in tile_port_groups() %}
{{- "\n+" if not loop.first else name }} {{ group | join(" ") }}
{%- endfor %}
+ {{ tile.cell }}
{%- endmacro %}

{#- The write line as the tile is used: ms_buffer drives IN. Its input comes
    from a 50 Ohm source at the line's level plus the Vbe of a replica
    npn13G2 at the buffer's current on a rail of its own, plus a trim. The
    follower carries the line's load and the replica does not, so without
    the trim the settled line sits up to 11 mV above its level (0.2 V at
    sf_hot). trim is the bench's TrimGates: in the window at the end of its
    gate at each level, an integrator of that level takes the level less the
    line at the cells' IN, and then holds it, and the trim added to the
    input is each level's integrator weighted by how near the line's level
    lies to that level, linearly between neighbours. level is the PWL of the
    level. The buffer's VBN takes the reference current of its diode from a
    source of its own, and VBUF is the 1.5 V rail. Benches place it after
    the device under test, so the draws of mismatch of the cells stay as
    they were. #}
{%- macro write_line_buffer(bias, device, buffer, level, trim) -%}
* WRITE LINE
* {{ buffer.cell }} drives IN, as in the tile.
Vbuf VBUF 0 {vbuf}
Vlevel LEVEL 0 {{ level }}
Vreplica VREPLICA 0 {vbuf}
* The replica's current comes through a resistor that passes the buffer's
* current at a Vbe of 0.85 V (0.77 to 0.90 V over the corners, so within a
* tenth of it and 3 mV of the Vbe). With an ideal current source its base was
* a singular node at the start of the operating point.
Rreplica VREPLICA BREPLICA {{ num(0.65 / (bias.buffer_ua * 1e-6)) }}
XQreplica BREPLICA BREPLICA VSS VSS {{ device.QB.model }} Nx={{ num(device.QB.nx) }}
{%- set weights = [] %}
{%- for value in trim.levels %}
{%- set hat = [] %}
{%- if loop.first %}{% do hat.extend([(-1.0, 1), (value, 1)]) %}
{%- else %}{% do hat.extend([(-1.0, 0), (trim.levels[loop.index0 - 1], 0), (value, 1)]) %}{% endif %}
{%- if loop.last %}{% do hat.append((2.0, 1)) %}
{%- else %}{% do hat.extend([(trim.levels[loop.index0 + 1], 0), (2.0, 0)]) %}{% endif %}
{%- set pairs = [] %}{% for x, y in hat %}{% do pairs.append("%s, %d" % (num(x), y)) %}{% endfor %}
{%- do weights.append("v(TRIM%d) * pwl(v(LEVEL), %s)" % (loop.index0, pairs | join(", "))) %}
{%- endfor %}
Bsource VSOURCE 0 V = v(LEVEL) + v(BREPLICA)
{%- for weight in weights %}
+ + {{ weight }}
{%- endfor %}
Rsource VSOURCE VIN 50
Vbufbias VBUFBIAS 0 {vbuf}
Ibufbias VBUFBIAS VBNBUF {{ ua(bias.buffer_ua * device.QBD.w / device.QBS.w) }}
Xbuf VIN IN VBUF VBNBUF VSS {{ buffer.cell }}

* TRIM OF THE BUFFER'S INPUT
* One integrator a level, 1 pF charged by 5 mS times the level less the line
* inside its window, so it settles with 0.2 ns over the 2 ns window. The
* resistor gives its node a path at the operating point.
{%- set windows = trim.windows() %}
{%- for value in trim.levels %}
Vtrimwindow{{ loop.index0 }} TRIMWINDOW{{ loop.index0 }} 0 {{ pwl(0, 1, edges([windows[loop.index0]])) }}
Btrim{{ loop.index0 }} 0 TRIM{{ loop.index0 }} I = 5m * v(TRIMWINDOW{{ loop.index0 }}) * (v(LEVEL) - v(IN))
Ctrim{{ loop.index0 }} TRIM{{ loop.index0 }} 0 1p
Rtrim{{ loop.index0 }} TRIM{{ loop.index0 }} 0 1T
{%- endfor %}
{%- endmacro %}
