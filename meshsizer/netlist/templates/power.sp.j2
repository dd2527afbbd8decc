power: supply current of dsm2 at -6 dBFS, with the currents that the references draw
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
{% set start = b.power_warmup_clocks * period -%}
{% set stop = start + b.power_clocks * period -%}
.options reltol={{ b.reltol }} method={{ b.method }} {{ b.solver }}
{% include "dsm2_sources.sp.j2" %}
* Each source's current is averaged over whole clocks after the warm-up and counted by its
* magnitude, whichever way it flows. The bias current is fed from VDD and counts there.
.control
set num_threads=1
save i(vdd) i(vrefp) i(vrefn) i(vcm)
tran 1n {{ '%.9e' % stop }} 0 {{ b.tmax_s }}
meas tran i_vdd avg i(vdd) from={{ '%.9e' % start }} to={{ '%.9e' % stop }}
meas tran i_refp avg i(vrefp) from={{ '%.9e' % start }} to={{ '%.9e' % stop }}
meas tran i_refn avg i(vrefn) from={{ '%.9e' % start }} to={{ '%.9e' % stop }}
meas tran i_vcm avg i(vcm) from={{ '%.9e' % start }} to={{ '%.9e' % stop }}
let i_vdd_ua = abs(i_vdd) * 1e6
let i_refp_ua = abs(i_refp) * 1e6
let i_refn_ua = abs(i_refn) * 1e6
let i_vcm_ua = abs(i_vcm) * 1e6
let i_total_ua = i_vdd_ua + i_refp_ua + i_refn_ua + i_vcm_ua
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_refp_ua = $&i_refp_ua"
echo "i_refn_ua = $&i_refn_ua"
echo "i_vcm_ua = $&i_vcm_ua"
echo "i_total_ua = $&i_total_ua"
rusage everything
.endc
.end
