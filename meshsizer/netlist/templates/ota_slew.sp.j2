ota_slew: slewing of {{ sizing.cell }} on its full-scale step in the integrating phase, at the lowest bias
* written by meshsizer.netlist from {{ source }}
{{ models }}
.include {{ cell_netlist }}
.temp {{ temp }}
{% set b = bench -%}
.param vdd={{ vdd }} vcm={{ sizing.bias.vcm_v }} ibias={{ '%.6e' % b.ibias_a }}
.param ci={{ '%.6e' % b.feedback_f }} cs={{ '%.6e' % b.sampling_f }} cload={{ '%.6e' % b.output_f }}

* supplies, lowest bias and common-mode loop as in ota_ac
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd vbn {ibias}
Vcm vcm 0 {vcm}
Bcmfb cmc 0 V = v(vbn) + (v(outp) + v(outn)) / 2 - v(vcm)

* differential step into the sampling capacitors, the output moving up
Vstepp drivep vcm pwl(0 0 {{ '%.6e' % b.delay_s }} 0 {{ '%.6e' % (b.delay_s + b.edge_s) }} {{ '%.6e' % (b.input_step_v / 2) }})
Vstepn driven vcm pwl(0 0 {{ '%.6e' % b.delay_s }} 0 {{ '%.6e' % (b.delay_s + b.edge_s) }} {{ '%.6e' % (-b.input_step_v / 2) }})
Csp drivep sump {cs}
Csn driven sumn {cs}

* integrating capacitors and output load
Cfbp outn sump {ci}
Cfbn outp sumn {ci}
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

* The inductors give the summing nodes their DC operating point and carry no current in the run.
Lfbp outn sump 1e12
Lfbn outp sumn 1e12
Xdut vdd vss sump sumn outp outn cmc vbn {{ sizing.cell }}

.control
set num_threads=1
save v(outp) v(outn) v(sump) v(sumn)
tran {{ '%.6e' % b.max_step_s }} {{ '%.6e' % b.stop_s }} 0 {{ '%.6e' % b.max_step_s }}
let vdiff = v(outp) - v(outn)
meas tran start_v find vdiff at={{ '%.6e' % b.delay_s }}
meas tran final_v avg vdiff from={{ '%.6e' % b.settled_from_s }} to={{ '%.6e' % b.stop_s }}
meas tran final_low min vdiff from={{ '%.6e' % b.settled_from_s }} to={{ '%.6e' % b.stop_s }}
meas tran final_high max vdiff from={{ '%.6e' % b.settled_from_s }} to={{ '%.6e' % b.stop_s }}
meas tran away_v min vdiff from={{ '%.6e' % b.delay_s }} to={{ '%.6e' % b.stop_s }}
let vsum = v(sump) - v(sumn)
meas tran input_jump_v max vsum from={{ '%.6e' % b.delay_s }} to={{ '%.6e' % b.stop_s }}
let moved_v = final_v - start_v
let final_spread_v = final_high - final_low
let kickback_v = start_v - away_v

* Slewing ends at the last sample outside the linear range. A crossing search would stop the
* deck with an error when there is none, so the time is taken from the samples instead.
let outside = abs(vdiff - final_v) gt {{ '%.6e' % b.linear_v }}
let slew_time_s = vecmax(time * outside) - {{ '%.6e' % b.delay_s }}
let unsettled = abs(vdiff - final_v) gt {{ '%.6e' % b.band_v }}
let settle_time_s = vecmax(time * unsettled) - {{ '%.6e' % b.delay_s }}
print moved_v final_spread_v input_jump_v kickback_v slew_time_s settle_time_s
.endc
.end
