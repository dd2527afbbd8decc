{% from "clock.sp.j2" import pulse_pwl -%}
{% set b = sizing.bench -%}
{% set period = b.period_s -%}
{% set edge = clock_edge | default(b.clock_edge_s) -%}
{% include "supplies.sp.j2" %}

* CLK low for the first half clock, so that the operating point is taken in phase 2
Vclk clk 0 {{ pulse_pwl(0, '{vdd}', period / 2, edge, edge, period / 2 - edge, period) }}

* input at bin {{ b.signal_bin }} of the record
{% set noisy = noise is defined and noise -%}
Vinp {{ 'inp_signal' if noisy else 'inp' }} 0 sin({{ b.vcm }} {{ '%.6g' % b.amplitude_v }} {{ '%.10g' % (b.signal_bin / (b.clocks * period)) }})
Vinn {{ 'inn_signal' if noisy else 'inn' }} 0 sin({{ b.vcm }} {{ '%.6g' % -b.amplitude_v }} {{ '%.10g' % (b.signal_bin / (b.clocks * period)) }})

Xdut vdd vss clk inp inn vrefp vrefn vcm dout vbn dsm2
Cdout dout 0 {{ '%.4g' % b.dout_load_f }}
{% if noisy %}
{% include "noise_sources.sp.j2" %}

{% endif %}
* The integrators' states and the CMFB's control are charges with no DC path, so the operating
* point starts them at VCM and near VBN. The set-reset latch holds a bit, which starts low.
.ic v(xdut.xint1.sump)={{ b.vcm }} v(xdut.xint1.sumn)={{ b.vcm }} v(xdut.out1p)={{ b.vcm }} v(xdut.out1n)={{ b.vcm }}
.ic v(xdut.xint2.sump)={{ b.vcm }} v(xdut.xint2.sumn)={{ b.vcm }} v(xdut.out2p)={{ b.vcm }} v(xdut.out2n)={{ b.vcm }}
.ic v(xdut.xint1.cmc)={{ b.cmc_start_v }} v(xdut.xint2.cmc)={{ b.cmc_start_v }}
.ic v(dout)=0 v(xdut.qb)={vdd}
