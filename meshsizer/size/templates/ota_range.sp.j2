ota_range: DC gain of {{ cell }} against its differential output at {{ corner }}, {{ temp }} C, {{ vdd }} V
* written by meshsizer.size.ota_range from {{ source }}
{{ models }}
.include {{ cell_netlist }}
.temp {{ temp }}
.param vdd={{ vdd }} vcm={{ vcm }} cload={{ cload }} ibias={{ ibias }}

* supplies, bias current and drive
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd vbn {ibias}
Vcm vcm 0 {vcm}
Vinp drivep vcm dc 0 ac 0.5
Vinn driven vcm dc 0 ac 0.5 180
Cinp drivep inp 1
Cinn driven inn 1

* The inductors close the differential loop at DC and are open at 1 Hz, as in ota_ac. The
* sources in the loop force v(outp) - v(outn) to v(shiftp, outn) - v(shiftn, outp).
Vshiftp shiftp outn dc 0
Vshiftn shiftn outp dc 0
Lfbp shiftp inp 1e12
Lfbn shiftn inn 1e12

* CMFB
Bcmfb cmc 0 V = v(vbn) + (v(outp) + v(outn)) / 2 - v(vcm)

Cloadp outp 0 {cload}
Cloadn outn 0 {cload}
Xdut {{ nets | join(' ') }} {{ cell }}

.control
set num_threads=1
let index = -{{ steps }}
while index le {{ steps }}
  let d = index * {{ step }}
  let shift = d / 2
  alter vshiftp dc = $&shift
  let shift = -d / 2
  alter vshiftn dc = $&shift

  * Each analysis opens a plot of its own, so the operating point is kept in shell variables
  * to be echoed after the ac run.
  op
  let vout_diff = v(outp) - v(outn)
  let vout_cm = (v(outp) + v(outn)) / 2
  set vout_diff = $&vout_diff
  set vout_cm = $&vout_cm

  ac lin 1 1 1
  let gain_db = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))
  echo range_point $&d $vout_diff $vout_cm $&gain_db

  destroy all
  let index = index + 1
end
.endc
.end
