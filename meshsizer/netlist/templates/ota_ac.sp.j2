ota_ac: open-loop differential gain of {{ sizing.cell }} with its integrator's load
* written by meshsizer.netlist from {{ source }}
{% if standalone -%}
{{ models }}
.include {{ cell_netlist }}
.temp {{ temp }}
.param vdd={{ vdd }}
{% endif -%}
.param vcm={{ sizing.bias.vcm_v }} cload={{ sizing.bias.load_cap_f }} ibias={{ sizing.bias.ibias_a }}

* supplies, bias current and drive
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd vbn {ibias}
Vcm vcm 0 {vcm}
Vinp drivep vcm dc 0 ac 0.5
Vinn driven vcm dc 0 ac 0.5 180
Cinp drivep inp 1
Cinn driven inn 1

* The inductors close the differential loop at unity gain at DC, so the pair's
* offset cannot rail the outputs. At 1 Hz they are 6e12 ohm against 0.16 ohm
* of coupling capacitor, so the loop is open where the gain is read.
Lfbp outn inp 1e12
Lfbn outp inn 1e12

* The integrator's switched-capacitor CMFB holds CMC - VBN equal to the output
* common mode minus VCM at DC, and this source does the same.
Bcmfb cmc 0 V = v(vbn) + (v(outp) + v(outn)) / 2 - v(vcm)

Cloadp outp 0 {cload}
Cloadn outn 0 {cload}
Xdut vdd vss inp inn outp outn cmc vbn {{ sizing.cell }}

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(vcm) v(vbn) i(vdd){% if standalone %} @n.xdut.xm1.nsg13_hv_pmos[gm]{% endif %}

op
let vout_cm = (v(outp) + v(outn)) / 2
let cm_error = abs(vout_cm - v(vcm))
let vout_diff = v(outp) - v(outn)
let diff_error = abs(vout_diff)
let idd_ua = -i(vdd) * 1e6
print vout_cm vout_diff idd_ua
{% if standalone -%}
let gm_input = @n.xdut.xm1.nsg13_hv_pmos[gm]
print gm_input
{% endif -%}

ac dec 50 1 1g
let gain_ratio = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain = db(gain_ratio)
let phase = 180 / pi * cph(gain_ratio)
meas ac gain_open find gain at=1
meas ac ugf_hz when gain=0
meas ac phase_ugf find phase when gain=0
let pm_deg = 180 + phase_ugf
print pm_deg

* gain only at a balanced operating point
let balanced = 1
if op1.cm_error gt 0.05
  echo "gain_db is not valid: output common mode is off VCM by more than 50 mV"
  let balanced = 0
end
if op1.diff_error gt 0.05
  echo "gain_db is not valid: differential output is off zero by more than 50 mV"
  let balanced = 0
end
if balanced
  let gain_db = gain_open
  print gain_db
end
.endc
.end
