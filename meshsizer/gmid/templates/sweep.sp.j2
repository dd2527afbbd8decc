* gm/ID sweep of {{ model }} at {{ corner }}, {{ temp }} C, L = {{ l_um }} um
.lib cornerMOShv.lib mos_{{ corner }}
.temp {{ temp }}
.option nomod
Xdut d g 0 b {{ model }} w={{ w_um }}u l={{ l_um }}u ng={{ ng }}
Vd supply 0 0
Vg g 0 0 ac 1
Vb b 0 0

* drain current noise read as a voltage across 1 ohm
Vmeasure supply d 0
Hcurrent current 0 Vmeasure 1

.control
set num_threads=1
set appendwrite
{% for vsb in vsb_list -%}
{% set vsb_index = loop.index0 -%}
alter Vb dc = {{ -polarity * vsb }}
{% for vds in vds_list -%}
{% set vds_index = loop.index0 -%}
alter Vd dc = {{ polarity * vds }}
save {% for q in quantities %}@{{ device }}[{{ q }}] {% endfor %}
dc Vg 0 {{ polarity * vgs_max }} {{ polarity * vgs_step }}
wrdata sweep_{{ vsb_index }}_{{ vds_index }}.txt {% for q in quantities %}@{{ device }}[{{ q }}] {% endfor %}
destroy all
delete all
foreach vgs {% for vgs in noise_vgs %}{{ '%.3f' % (polarity * vgs) }} {% endfor %}
  alter Vg dc = $vgs
  noise v(current) Vg dec 1 {{ noise_low_hz }} {{ noise_high_hz }} 1
  setplot previous
  wrdata noise_{{ vsb_index }}_{{ vds_index }}.txt onoise_spectrum
  destroy all
end
{% endfor -%}
{% endfor -%}
.endc
.end
