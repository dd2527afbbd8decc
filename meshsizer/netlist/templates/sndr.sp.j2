sndr: SNDR of dsm2 at -6 dBFS, input at bin 3, after a short warm-up
* written by meshsizer.netlist from {{ source }}
{% if standalone -%}
{{ models }}
{% for netlist in cell_netlists -%}
.include {{ netlist }}
{% endfor -%}
.temp {{ temp }}
.param vdd={{ vdd }}
{% endif -%}
{% set b = sizing.bench -%}
{% set period = b.period_s -%}
.options reltol={{ reltol | default(b.reltol) }} method={{ b.method }} {{ b.solver }}{% if record_nodes is not defined %} interp{% endif %}{% if extra_options is defined %} {{ extra_options }}{% endif %}
{% include "dsm2_sources.sp.j2" %}
* One sample a clock, late in phase 1: the input, both integrators' states and the bit. The
* interpolated output starts one step after the start time and ends on the stop time.
.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) v(dout)
{% if record_nodes is defined -%}
* a recording run: every accepted point of the nodes named, for the stand-in's identity check
save {{ record_nodes | join(' ') }}
{% endif -%}
{% set clocks = run_clocks | default(b.clocks) -%}
{% set first = ((warmup | default(b.warmup_clocks)) + 1) * period - b.sample_before_s -%}
tran {{ '%.9e' % period }} {{ '%.9e' % (first + (clocks - 1) * period) }} {{ '%.9e' % (first - period) }} {{ '%.4g' % (tmax | default(b.tmax_s)) }}
let u = v(inp) - v(inn)
let v1 = v(xdut.out1p) - v(xdut.out1n)
let v2 = v(xdut.out2p) - v(xdut.out2n)
let y = 2 * v(dout) / v(vdd) - 1
set wr_singlescale
set wr_vecnames
wrdata {{ samples | default('sndr_samples.txt') }} u v1 v2 y
{% if record_nodes is defined -%}
wrdata {{ record_file }} {{ record_nodes | join(' ') }}
{% endif -%}
rusage everything
.endc
.end
