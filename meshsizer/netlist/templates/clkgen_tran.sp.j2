clkgen_tran: gaps, delays, edges and supply charge of the clock generator with the DAC select
* written by meshsizer.netlist from {{ source }}
{% if standalone -%}
{{ models }}
.include {{ cell_netlist }}
.include {{ select_netlist }}
.temp {{ temp }}
.param vdd={{ vdd }}
{% endif -%}
{% from "clock.sp.j2" import pulse_pwl -%}
{% set period = sizing.period_s -%}
{% set loads = sizing.bench_loads_f -%}
{% set selects = sizing.select_loads_f -%}
{% set edge = sizing.clock_edge_s -%}

* supplies, clock and a bit that toggles every clock a few ns after phase 1 starts
Vdd vdd 0 {vdd}
Vsel vdds 0 {vdd}
Vss vss 0 0
Vclk clk 0 {{ pulse_pwl(0, '{vdd}', period / 4, edge, edge, period / 2 - edge, period) }}
Vq q 0 {{ pulse_pwl(0, '{vdd}', period / 4 + 5e-9, 0.2e-9, 0.2e-9, period - 0.2e-9, 2 * period) }}
Vqb qb 0 {{ pulse_pwl('{vdd}', 0, period / 4 + 5e-9, 0.2e-9, 0.2e-9, period - 0.2e-9, 2 * period) }}

Xdut vdd vss clk p1 p1d p1db p2 p2d p2db clkgen
Xsel vdds vss p2d p2db q qb selpp selpn selnp selnn dacsel

* switch gates and wiring on every line
{% for phase, value in loads.items() -%}
Cl{{ phase | lower }} {{ phase | lower }} 0 {{ '%.4g' % value }}
{% endfor -%}
{% for line, value in selects.items() -%}
Cl{{ line | lower }} {{ line | lower }} 0 {{ '%.4g' % value }}
{% endfor %}
.control
set num_threads=1
save v(vdd) v(p1) v(p1d) v(p2) v(p2d) v(selpp) v(selpn) v(selnp) v(selnn) i(vdd) i(vsel)
tran 0.05n {{ '%.6e' % (6 * period) }} 0 5n
let low = v(vdd)[0] * 0.1
let mid = v(vdd)[0] * 0.5
let high = v(vdd)[0] * 0.9

* clock 3 starts phase 1 at a quarter clock, phase 2 follows and ends in clock 4
{% set start = 3 * period -%}
meas tran p1_rise_low when v(p1)=$&low rise=1 td={{ '%.6e' % start }}
meas tran p1_rise_mid when v(p1)=$&mid rise=1 td={{ '%.6e' % start }}
meas tran p1_rise_high when v(p1)=$&high rise=1 td={{ '%.6e' % start }}
meas tran p1_fall_high when v(p1)=$&high fall=1 td={{ '%.6e' % start }}
meas tran p1_fall_mid when v(p1)=$&mid fall=1 td={{ '%.6e' % start }}
meas tran p1_fall_low when v(p1)=$&low fall=1 td={{ '%.6e' % start }}
meas tran p1d_fall_high when v(p1d)=$&high fall=1 td={{ '%.6e' % start }}
meas tran p1d_fall_low when v(p1d)=$&low fall=1 td={{ '%.6e' % start }}
meas tran p2_rise_low when v(p2)=$&low rise=1 td={{ '%.6e' % start }}
meas tran p2_rise_mid when v(p2)=$&mid rise=1 td={{ '%.6e' % start }}
meas tran p2_rise_high when v(p2)=$&high rise=1 td={{ '%.6e' % start }}
meas tran p2_fall_high when v(p2)=$&high fall=1 td={{ '%.6e' % (start + period / 2) }}
meas tran p2_fall_mid when v(p2)=$&mid fall=1 td={{ '%.6e' % (start + period / 2) }}
meas tran p2_fall_low when v(p2)=$&low fall=1 td={{ '%.6e' % (start + period / 2) }}
meas tran p2d_fall_high when v(p2d)=$&high fall=1 td={{ '%.6e' % (start + period / 2) }}
meas tran p2d_fall_low when v(p2d)=$&low fall=1 td={{ '%.6e' % (start + period / 2) }}
meas tran p1_next_low when v(p1)=$&low rise=1 td={{ '%.6e' % (start + period / 2) }}
meas tran p1_next_mid when v(p1)=$&mid rise=1 td={{ '%.6e' % (start + period / 2) }}

* non-overlap gaps and bottom-plate delays, both edges read at 10 % of the supply
let gap_12_ns = (p2_rise_low - p1d_fall_low) * 1e9
let gap_21_ns = (p1_next_low - p2d_fall_low) * 1e9
let delay_1_ns = (p1d_fall_high - p1_fall_low) * 1e9
let delay_2_ns = (p2d_fall_high - p2_fall_low) * 1e9
print gap_12_ns gap_21_ns delay_1_ns delay_2_ns

* settling time that each phase gives up against half a clock, at 50 %
let loss_1_ns = ({{ '%.6e' % (period / 2) }} - (p1_fall_mid - p1_rise_mid)) * 1e9
let loss_2_ns = ({{ '%.6e' % (period / 2) }} - (p2_fall_mid - p2_rise_mid)) * 1e9
print loss_1_ns loss_2_ns

* 10 to 90 % edges of the phases
let p1_rise_ns = (p1_rise_high - p1_rise_low) * 1e9
let p1_fall_ns = (p1_fall_low - p1_fall_high) * 1e9
let p2_rise_ns = (p2_rise_high - p2_rise_low) * 1e9
let p2_fall_ns = (p2_fall_low - p2_fall_high) * 1e9
print p1_rise_ns p1_fall_ns p2_rise_ns p2_fall_ns

* The reference switches: the VREFP ones conduct while SELPP or SELPN is low, the VREFN ones
* while SELNP or SELNN is high. Q is low in clock 3 and high in clock 4.
let gap_select_ns = 1e9
{% for clock, lines in ((3, (("selpn", true), ("selnp", false))), (4, (("selpp", true), ("selnn", false)))) -%}
{% set t0 = clock * period -%}
meas tran p1d_low{{ clock }} when v(p1d)=$&low fall=1 td={{ '%.6e' % t0 }}
meas tran p1_low{{ clock }} when v(p1)=$&low rise=1 td={{ '%.6e' % (t0 + period / 2) }}
{% for line, active_low in lines -%}
{% set on_level, on_edge = ('$&high', 'fall') if active_low else ('$&low', 'rise') -%}
{% set off_level, off_edge = ('$&low', 'rise') if active_low else ('$&high', 'fall') -%}
meas tran {{ line }}_on when v({{ line }})={{ on_level }} {{ on_edge }}=1 td={{ '%.6e' % (t0 + period / 2) }}
meas tran {{ line }}_off when v({{ line }})={{ off_level }} {{ off_edge }}=1 td={{ '%.6e' % (t0 + period / 2) }}
let on_ns = ({{ line }}_on - p1d_low{{ clock }}) * 1e9
let off_ns = (p1_low{{ clock }} - {{ line }}_off) * 1e9
if on_ns lt gap_select_ns
  let gap_select_ns = on_ns
end
if off_ns lt gap_select_ns
  let gap_select_ns = off_ns
end
{% endfor -%}
{% endfor -%}
print gap_select_ns

* the bench figures
let gap_min_ns = gap_12_ns
if gap_21_ns lt gap_min_ns
  let gap_min_ns = gap_21_ns
end
if gap_select_ns lt gap_min_ns
  let gap_min_ns = gap_select_ns
end
let delay_min_ns = delay_1_ns
if delay_2_ns lt delay_min_ns
  let delay_min_ns = delay_2_ns
end
let loss_max_ns = loss_1_ns
if loss_2_ns gt loss_max_ns
  let loss_max_ns = loss_2_ns
end
print gap_min_ns delay_min_ns loss_max_ns

* supply charge over clock 3, generator and select apart
meas tran charge integ i(vdd) from={{ '%.6e' % start }} to={{ '%.6e' % (start + period) }}
meas tran select_charge integ i(vsel) from={{ '%.6e' % start }} to={{ '%.6e' % (start + period) }}
let charge_pc = -charge * 1e12
let select_charge_pc = -select_charge * 1e12
print charge_pc select_charge_pc
.endc
.end
