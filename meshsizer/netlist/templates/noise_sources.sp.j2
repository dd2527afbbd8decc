{% from "noise.sp.j2" import by_temperature, sequence_source -%}
{% set b = sizing.bench -%}
{% set kelvin_share = '(temper + 273.15) * %.6e / cap_carea' % noise.mim_density_typ -%}
{% set cs1 = '(%.6e * cap_carea / %.6e)' % (noise.cs1_typ_f, noise.mim_density_typ) -%}
{% set top = noise.envelope -%}
{% set clocks = (warmup | default(b.warmup_clocks)) + (run_clocks | default(b.clocks)) + 2 -%}

* Input-referred noise, differential, at the input pins. The kT/C noise of both integrators follows
* the temperature and the MIM corner's area capacitance. The OTA's sampled thermal noise and its
* flicker noise are the largest over the corners and supplies at the run's temperature, from .noise
* (build/sizing/noise_sources.json). kT/C of int1 and the OTA's thermal noise share the white
* sequence, and int2's kT/C reaches the input through (1 - 1/z) / a1.
{% for name in ('white', 'ktc_int2', 'ota_flicker') %}
{{ sequence_source(name, noise.sequences[name], b.period_s, clocks) }}
{% endfor %}
Bnoise noise 0 V = sqrt({{ '%.6e' % noise.ktc.ktc_int1 ** 2 }} * {{ kelvin_share }}
+ + {{ by_temperature(top, 'ota_thermal') }} / ({{ cs1 }} + {{ by_temperature(top, 'ota_thermal', 'cin_f') }})) * v(noise_white)
+ + {{ '%.6e' % noise.ktc.ktc_int2 }} * sqrt({{ kelvin_share }}) * v(noise_ktc_int2)
+ + sqrt({{ by_temperature(top, 'ota_flicker') }}) * v(noise_ota_flicker)
Bnoisep inp inp_signal V = 0.5 * v(noise)
Bnoisen inn inn_signal V = -0.5 * v(noise)
