noise_static: the integrator OTA in unity feedback with its input-referred noise played at its input
* written by meshsizer.netlist from {{ source }}
{% from "noise.sp.j2" import by_temperature, sequence_source -%}
{{ models }}
.include {{ cell_netlist }}
.temp {{ temp }}
.param vdd={{ vdd }} vcm={{ sizing.bias.vcm_v }} cload={{ sizing.bias.load_cap_f }} ibias={{ sizing.bias.ibias_a }}
{% set period = noise.period_s -%}
{% set count = noise.sequences.white | length -%}
{% set first = (warmup + 1) * period - sample_before -%}
.options reltol={{ reltol }} vntol={{ vntol }} method=gear interp

* supplies, bias current and common-mode loop as in ota_ac
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd vbn {ibias}
Vcm vcm 0 {vcm}
Bcmfb cmc 0 V = v(vbn) + (v(outp) + v(outn)) / 2 - v(vcm)
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}
Xdut vdd vss inp inn outp outn cmc vbn ota

* .noise asks for an input source; this one drives nothing
Vreference reference 0 dc 0 ac 1
Rreference reference 0 1k

* Unity feedback through the sources, so the output follows the played noise in the band. The
* sources are the OTA's own white and flicker noise as .noise gives them, unsampled, with the
* testbench's white sequence and weights taken from the largest over the corners at this temperature.
{{ sequence_source('ota_white', noise.sequences.white, period, warmup + count + 2) }}
{{ sequence_source('ota_flicker', noise.sequences.ota_flicker, period, warmup + count + 2) }}
Bnoise noise 0 V = sqrt({{ by_temperature(noise.envelope, 'ota_white') }}) * v(noise_ota_white)
+ + sqrt({{ by_temperature(noise.envelope, 'ota_flicker') }}) * v(noise_ota_flicker)
Bsourcep inp outn V = 0.5 * v(noise)
Bsourcen inn outp V = -0.5 * v(noise)

.control
set num_threads=1
{% for band in bands %}
* device noise at the output over the {{ band.name }} band, from the same operating point
noise v(outp, outn) Vreference dec {{ points_per_decade }} {{ '%.6e' % band.low_hz }} {{ '%.6e' % band.high_hz }} 1
setplot noise{{ 2 * loop.index }}
let noise_{{ band.name }}_v2 = onoise_total^2
print noise_{{ band.name }}_v2
{% endfor %}
tran {{ '%.9e' % period }} {{ '%.9e' % (first + (count - 1) * period) }} {{ '%.9e' % (first - period) }} {{ '%.4g' % tmax }}
let out = v(outp) - v(outn)
let played = v(noise)
set wr_singlescale
set wr_vecnames
wrdata noise_static.txt out played
.endc
.end
