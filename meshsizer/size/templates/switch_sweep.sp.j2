* switch sweep at {{ corner }}, {{ temp }} C, {{ vdd }} V: on-resistance and gate charge at VDS = 0
.lib cornerMOShv.lib mos_{{ corner }}
.temp {{ temp }}
.option nomod

Vdd vdd 0 {{ vdd }}
Vg g 0 0
* the pmos gates fall while the nmos gates rise, so both turn on together
Epg pg 0 vdd g 1

{% for level in levels -%}
Vlevel{{ loop.index0 }} level{{ loop.index0 }} 0 {{ level }}
Xn{{ loop.index0 }} level{{ loop.index0 }} g level{{ loop.index0 }} 0 {{ nmos }} w={{ width_um }}u l={{ nmos_length_um }}u ng=1
Xp{{ loop.index0 }} level{{ loop.index0 }} pg level{{ loop.index0 }} vdd {{ pmos }} w={{ width_um }}u l={{ pmos_length_um }}u ng=1
{% endfor %}
.control
set num_threads=1
{% for device in devices -%}
save {% for q in quantities %}@{{ device }}[{{ q }}] {% endfor %}
{% endfor -%}
dc Vg 0 {{ vdd }} {{ step }}
{% for device in devices -%}
wrdata {{ device | replace('.', '_') }}.txt {% for q in quantities %}@{{ device }}[{{ q }}] {% endfor %}
{% endfor -%}
.endc
.end
