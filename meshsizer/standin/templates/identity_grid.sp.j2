* identity grid: every device size of dsm2 driven at its four terminals by voltage sources,
* {{ corner }}, {{ temp }} C; written by meshsizer.standin.identity_runs
.lib cornerMOShv.lib mos_{{ corner }}
.temp {{ temp }}
.options reltol={{ reltol }} vntol={{ vntol }} abstol={{ abstol }}

* the shared terminal levels of each kind; each device takes them through its own sense sources
{% for kind in kinds -%}
Vd_{{ kind.name }} d_{{ kind.name }} 0 0
Vg_{{ kind.name }} g_{{ kind.name }} 0 0
Vs_{{ kind.name }} s_{{ kind.name }} 0 {{ kind.source_levels[0] }}
Vb_{{ kind.name }} b_{{ kind.name }} 0 {{ kind.bulk }}
{% endfor %}
{% for device in devices -%}
{% for terminal in "dgsb" -%}
Vsense_{{ terminal }}_{{ device.index }} {{ terminal }}_{{ device.kind }} {{ terminal }}{{ device.index }} 0
{% endfor -%}
X{{ device.index }} d{{ device.index }} g{{ device.index }} s{{ device.index }} b{{ device.index }} {{ device.model }} {{ device.params }}
{% endfor %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{% for kind in kinds -%}
{% set outer = loop.index0 -%}
{% for level in kind.source_levels -%}
alter Vs_{{ kind.name }} dc = {{ level }}
dc Vg_{{ kind.name }} {{ kind.gate[0] }} {{ kind.gate[1] }} {{ kind.gate[2] }} Vd_{{ kind.name }} {{ kind.drain[0] }} {{ kind.drain[1] }} {{ kind.drain[2] }}
wrdata {{ kind.name }}_{{ loop.index0 }}.txt v(g_{{ kind.name }}) v(d_{{ kind.name }}) v(s_{{ kind.name }}) v(b_{{ kind.name }}){% for device in devices if device.kind == kind.name %}{% for terminal in "dgsb" %} i(Vsense_{{ terminal }}_{{ device.index }}){% endfor %}{% for quantity in quantities %} @n.x{{ device.index }}.n{{ device.model }}[{{ quantity }}]{% endfor %}{% endfor %}

destroy all
{% endfor -%}
{% endfor -%}
.endc
.end
