known paths: three outputs that follow the ripple with a known sign and phase
{%- from "bench.j2" import pwl %}
{%- from "psrr_paths.sp.j2" import measures with context %}
{%- set tail = [] %}
{%- for time, offset in ripple_points(read, stop + 50.0, 0.01, 1.0, 20) %}
{%- do tail.append((time, "%+.7f" % offset)) %}
{%- endfor %}
Vripple RIPPLE 0 {{ pwl(0, 0, [], tail) }}

* OUTPUTS ON A GAIN OF 0.8
* The low output falls with the ripple, the high one rises, and the middle one
* lags it by 45 degrees through an RC of w RC = 1.
Bout1 OUT1 0 V = 0.1 - 0.2 * v(ripple)
Bdrive DRIVE 0 V = 0.016 * v(ripple)
Rlag DRIVE LAG 1k
Clag LAG 0 {{ 1 / (2 * 3.141592653589793 * 1e6 * 1e3) }}
Bout2 OUT2 0 V = 0.26 + v(lag)
Bout3 OUT3 0 V = 0.42 + 0.4 * v(ripple)
{%- for pair in (1, 2, 3) %}
Voutb{{ pair }} OUTB{{ pair }} 0 0
{%- endfor %}

.control
tran 1n {{ ns(stop + 1.0) }} 0 5n
{{ measures([0.2, 0.4, 0.6], ["low", "middle", "high"], window, 1.0) }}
.endc
.end
