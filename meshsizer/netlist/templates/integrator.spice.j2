.subckt {{ cell }} {{ ports | join(' ') }}
{% for d in devices -%}
X{{ d.name }} {{ d.drain }} {{ d.gate }} {{ d.source }} {{ d.bulk }} {{ d.model }} w={{ '%g' % d.w_um }}u l={{ '%g' % d.l_um }}u ng={{ d.ng }}
{% endfor -%}
{% for c in capacitors -%}
X{{ c.name }} {{ c.plus }} {{ c.minus }} cap_cmim w={{ '%g' % c.w_um }}u l={{ '%g' % c.l_um }}u
{% endfor -%}
{{ ota.name }} {{ ota.pins | join(' ') }} {{ ota.cell }}
.ends {{ cell }}
