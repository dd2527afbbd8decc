* logic sweep at {{ corner }}, {{ temp }} C, {{ vdd }} V: drive current, gate and drain capacitance
.lib cornerMOShv.lib mos_{{ corner }}
.temp {{ temp }}
.option nomod

Vdd vdd 0 {{ vdd }}
Vhalf half 0 {{ vdd / 2 }}
Vg g 0 0
Epg pg 0 vdd g 1

* "on" devices carry the drive current at VDS = VDD/2, "gate" devices have source and drain at their rail
{% for device in devices -%}
{% if device.pmos -%}
Xon{{ loop.index0 }} half pg vdd vdd {{ device.model }} w={{ width_um }}u l={{ device.l_um }}u ng=1
Xgate{{ loop.index0 }} vdd pg vdd vdd {{ device.model }} w={{ width_um }}u l={{ device.l_um }}u ng=1
{% else -%}
Xon{{ loop.index0 }} half g 0 0 {{ device.model }} w={{ width_um }}u l={{ device.l_um }}u ng=1
Xgate{{ loop.index0 }} 0 g 0 0 {{ device.model }} w={{ width_um }}u l={{ device.l_um }}u ng=1
{% endif -%}
{% endfor %}
.control
set num_threads=1
{% for device in devices -%}
{% set index = loop.index0 -%}
save @n.xon{{ index }}.n{{ device.model }}[ids] @n.xon{{ index }}.n{{ device.model }}[cjd] {% for q in gate_quantities %}@n.xgate{{ index }}.n{{ device.model }}[{{ q }}] {% endfor %}
{% endfor -%}
dc Vg 0 {{ vdd }} {{ step }}
{% for device in devices -%}
{% set index = loop.index0 -%}
wrdata device{{ index }}.txt @n.xon{{ index }}.n{{ device.model }}[ids] @n.xon{{ index }}.n{{ device.model }}[cjd] {% for q in gate_quantities %}@n.xgate{{ index }}.n{{ device.model }}[{{ q }}] {% endfor %}
{% endfor -%}
.endc
.end
