settle: settling of both integrators to 0.1 % after their full-scale steps, phase 2 held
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
{% set s = sizing.settle -%}
{% set period = b.period_s -%}
{% set edge = b.clock_edge_s -%}
{% set test = s.warmup_clocks -%}
{% set rise = period / 2 + test * period -%}
{% set fall = rise + period / 2 -%}
{% set stop = fall + s.hold_s -%}
{% set a1 = b.coefficients.a1 -%}
{% set a2 = b.coefficients.a2 -%}
{% set b2 = b.coefficients.b2 -%}
.options reltol={{ s.reltol }} method={{ b.method }} {{ b.solver }}

{% include "supplies.sp.j2" %}

* {{ test }} clocks for the CMFB to settle with no input and a bit that alternates, then one
* clock with the full-scale input and the bit low, whose phase 2 is held
Vclk clk 0 pwl(0 0
{%- for k in range(test + 1) %}
+ {{ '%.9e' % (period / 2 + k * period) }} 0 {{ '%.9e' % (period / 2 + k * period + edge) }} {vdd}
+ {{ '%.9e' % (period + k * period) }} {vdd} {{ '%.9e' % (period + k * period + edge) }} 0
{%- endfor %}
+ {{ '%.9e' % stop }} 0)
Vq q 0 pwl(0 0
{%- for k in range(test + 1) %}
{%- set level = '{vdd}' if (k % 2 == 0 and k < test) else '0' %}
+ {{ '%.9e' % (period / 2 + k * period + 5e-9) }} {{ '0' if loop.first else ('0' if level != '0' else '{vdd}') }} {{ '%.9e' % (period / 2 + k * period + 5.2e-9) }} {{ level }}
{%- endfor %}
+ {{ '%.9e' % stop }} 0)
Bqb qb 0 V = {vdd} - v(q)

* inputs: zero, then int1's largest stable input and int2's largest input from int1
Vu1 u1 0 pwl(0 0 {{ '%.9e' % (rise + 2e-9) }} 0 {{ '%.9e' % (rise + 3e-9) }} {{ '%.6g' % s.int1_input_v }})
Vu2 u2 0 pwl(0 0 {{ '%.9e' % (rise + 2e-9) }} 0 {{ '%.9e' % (rise + 3e-9) }} {{ '%.6g' % s.int2_input_v }})
Bi1p i1p 0 V = {{ b.vcm }} + v(u1) / 2
Bi1n i1n 0 V = {{ b.vcm }} - v(u1) / 2
Bi2p i2p 0 V = {{ b.vcm }} + v(u2) / 2
Bi2n i2n 0 V = {{ b.vcm }} - v(u2) / 2

Xclk vdd vss clk p1 p1d p1db p2 p2d p2db clkgen
Xsel vdd vss p2d p2db q qb selpp selpn selnp selnn dacsel
Xint1 vdd vss i1p i1n o1p o1n vcm vrefp vrefn vbn p1 p1d p1db p2 selpp selpn selnp selnn int1
Xint2 vdd vss i2p i2n o2p o2n vcm vrefp vrefn vbn p1 p1d p1db p2 p2d selpp selpn selnp selnn int2

* The states and the CMFB's control have no DC path, so the operating point starts them at VCM
* and near VBN.
.ic v(xint1.sump)={{ b.vcm }} v(xint1.sumn)={{ b.vcm }} v(o1p)={{ b.vcm }} v(o1n)={{ b.vcm }}
.ic v(xint2.sump)={{ b.vcm }} v(xint2.sumn)={{ b.vcm }} v(o2p)={{ b.vcm }} v(o2n)={{ b.vcm }}
.ic v(xint1.cmc)={{ b.cmc_start_v }} v(xint2.cmc)={{ b.cmc_start_v }}

.control
set num_threads=1
save v(o1p) v(o1n) v(o2p) v(o2n)
tran 1n {{ '%.9e' % stop }} 0 {{ s.tmax_s }}
let v1 = v(o1p) - v(o1n)
let v2 = v(o2p) - v(o2n)

* the phase starts as CLK falls, and the final value is read at the end of the held phase
meas tran before1 find v1 at={{ '%.9e' % (fall + edge / 2) }}
meas tran before2 find v2 at={{ '%.9e' % (fall + edge / 2) }}
meas tran final1 find v1 at={{ '%.9e' % (stop - 1e-9) }}
meas tran final2 find v2 at={{ '%.9e' % (stop - 1e-9) }}
let step1 = final1 - before1
let step2 = final2 - before2
let band1 = {{ s.accuracy }} * abs(step1)
let band2 = {{ s.accuracy }} * abs(step2)
let error1 = abs(v1 - final1) - band1
let error2 = abs(v2 - final2) - band2
meas tran last1 when error1=0 cross=last
meas tran last2 when error2=0 cross=last
let settle1 = (last1 - {{ '%.9e' % (fall + edge / 2) }}) * 1e9
let settle2 = (last2 - {{ '%.9e' % (fall + edge / 2) }}) * 1e9
let step1_mv = step1 * 1e3
let step2_mv = step2 * 1e3
print step1_mv step2_mv settle1 settle2

* a step short of full scale leaves the row without a figure
let least1 = {{ '%.6e' % ((1 - s.step_tolerance) * a1 * (s.int1_input_v + b.reference_span_v)) }}
let least2 = {{ '%.6e' % ((1 - s.step_tolerance) * a2 * (s.int2_input_v + b2 * b.reference_span_v)) }}
if step1 < least1
  echo "settle: int1 step $&step1 V is short of $&least1 V"
else
  if step2 < least2
    echo "settle: int2 step $&step2 V is short of $&least2 V"
  else
    let settle_ns = settle1
    if settle2 > settle1
      let settle_ns = settle2
    end
    echo "settle_int1_ns = $&settle1"
    echo "settle_int2_ns = $&settle2"
    echo "step_int1_mv = $&step1_mv"
    echo "step_int2_mv = $&step2_mv"
    echo "settle_ns = $&settle_ns"
  end
end
rusage everything
.endc
.end
