ota_ac: open-loop differential gain of the integrator OTA with the int1 load
* written by meshsizer.netlist from {{ source }}
{% if standalone -%}
{{ models }}
.include {{ cell_netlist }}
.temp {{ temp }}
.param vdd={{ vdd }}
{% endif -%}
.param vcm={{ sizing.bias.vcm_v }} cload={{ sizing.bias.load_cap_f }} ibias={{ sizing.bias.ibias_a }}

* supplies, bias current and input common mode
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd vbn {ibias}
Vcm vcm 0 {vcm}
Vinp inp vcm dc 0 ac 0.5
Vinn inn vcm dc 0 ac 0.5 180

* The integrator's switched-capacitor CMFB holds CMC - VBN equal to the output
* common mode minus VCM at DC, and this source does the same.
Bcmfb cmc 0 V = v(vbn) + (v(outp) + v(outn)) / 2 - v(vcm)

Cloadp outp 0 {cload}
Cloadn outn 0 {cload}
Xdut vdd vss inp inn outp outn cmc vbn ota

.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(vbn) i(vdd){% if standalone %} @n.xdut.xm1.nsg13_hv_pmos[gm]{% endif %}

op
let vout_cm = (v(outp) + v(outn)) / 2
let cm_error = abs(vout_cm - v(vcm))
let idd_ua = -i(vdd) * 1e6
print vout_cm idd_ua
{% if standalone -%}
let gm_input = @n.xdut.xm1.nsg13_hv_pmos[gm]
print gm_input
{% endif -%}

ac dec 50 1 1g
let gain = vdb(outp, outn)
let phase = 180 / pi * cph(v(outp) - v(outn))
meas ac gain_open find gain at=1
meas ac ugf_hz when gain=0
meas ac phase_ugf find phase when gain=0
let pm_deg = 180 + phase_ugf
print pm_deg

* the gain is only valid while the output sits at its common mode
if op1.cm_error le 0.05
  let gain_db = gain_open
  print gain_db
else
  echo "gain_db is not valid: output common mode is off VCM by more than 50 mV"
end
.endc
.end
