ota_noise: input-referred noise of the integrator OTA, differential
* written by meshsizer.netlist from {{ source }}
{{ models }}
.include {{ cell_netlist }}
.temp {{ temp }}
.param vdd={{ vdd }} vcm={{ sizing.bias.vcm_v }} cload={{ sizing.bias.load_cap_f }} ibias={{ sizing.bias.ibias_a }}

* supplies, bias current and common-mode loop as in ota_ac
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd vbn {ibias}
Vcm vcm 0 {vcm}
Bcmfb cmc 0 V = v(vbn) + (v(outp) + v(outn)) / 2 - v(vcm)

* The inductors close the differential loop at DC only, so the pair's offset cannot
* drive the outputs to a rail, and the 1 F capacitors carry the input at every
* frequency of the analysis.
Lservop outn inp 1e12
Lservon outp inn 1e12
Cdrivep inp drive 1
Cdriven inn vcm 1
Vdrive drive vcm dc 0 ac 1

Cloadp outp 0 {cload}
Cloadn outn 0 {cload}
Xdut vdd vss inp inn outp outn cmc vbn {{ sizing.cell }}

.control
set num_threads=1
op
let vout_diff = v(outp) - v(outn)
let gm_input = @n.xdut.xm1.n{{ pmos }}[gm]
let cin_input = @n.xdut.xm1.n{{ pmos }}[cgg] + @n.xdut.xm1.n{{ pmos }}[cgsol] + @n.xdut.xm1.n{{ pmos }}[cgdol]
print vout_diff gm_input cin_input
noise v(outp, outn) Vdrive dec {{ points_per_decade }} {{ low_hz }} {{ high_hz }}
setplot noise1
wrdata inoise.txt inoise_spectrum

* in-band output noise of every device, for the share of each in the flicker budget
noise v(outp, outn) Vdrive dec {{ points_per_decade }} {{ band_low_hz }} {{ band_high_hz }} 1
setplot noise4
print all
.endc
.end
