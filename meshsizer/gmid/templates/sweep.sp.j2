* gm/ID sweep of {{ model }} at {{ corner }}, {{ temp }} C, L = {{ l_um }} um
.lib cornerMOShv.lib mos_{{ corner }}
.temp {{ temp }}
.option nomod
Xdut d g 0 b {{ model }} w={{ w_um }}u l={{ l_um }}u ng={{ ng }}
Vd d 0 0
Vg g 0 0
Vb b 0 0
.control
set num_threads=1
save {% for q in quantities %}@{{ device }}[{{ q }}] {% endfor %}
{% for vsb in vsb_list -%}
{% set vsb_index = loop.index0 -%}
alter Vb dc = {{ -polarity * vsb }}
{% for vds in vds_list -%}
alter Vd dc = {{ polarity * vds }}
dc Vg 0 {{ polarity * vgs_max }} {{ polarity * vgs_step }}
wrdata sweep_{{ vsb_index }}_{{ loop.index0 }}.txt {% for q in quantities %}@{{ device }}[{{ q }}] {% endfor %}
{% endfor -%}
{% endfor -%}
.endc
.end
