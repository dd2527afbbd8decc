noise_fold: the integrator OTA in int1's phase 2, its noise at the summing nodes over every frequency
* written by meshsizer.netlist from {{ source }}
{{ models }}
.include {{ cell_netlist }}
.temp {{ temp }}
.param vdd={{ vdd }} vcm={{ sizing.bias.vcm_v }} ibias={{ sizing.bias.ibias_a }}

* supplies, bias current and common-mode loop as in ota_ac
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd vbn {ibias}
Vcm vcm 0 {vcm}
Bcmfb cmc 0 V = v(vbn) + (v(outp) + v(outn)) / 2 - v(vcm)
Xdut vdd vss sump sumn outp outn cmc vbn ota

* Cs1 with its bottom plates on the references, Ci1 in feedback and no other load, as the
* budget's fold assumes. The inductors set the summing nodes at DC only.
Csp sump vcm {{ '%.6e' % cs1 }}
Csn sumn vcm {{ '%.6e' % cs1 }}
Cip sump outn {{ '%.6e' % ci1 }}
Cin sumn outp {{ '%.6e' % ci1 }}
Lservop outn sump 1e12
Lservon outp sumn 1e12

* .noise asks for an input source; this one drives nothing
Vreference reference 0 dc 0 ac 1
Rreference reference 0 1k

.control
set num_threads=1
noise v(sump, sumn) Vreference dec {{ points_per_decade }} {{ '%.6e' % low_hz }} {{ '%.6e' % high_hz }} 1
setplot noise2
let summing_v2 = onoise_total^2
print summing_v2
.endc
.end
