* {{ cell }}: fully differential folded cascode with a common-mode control pin
* written by meshsizer.netlist from {{ source }}
.subckt {{ cell }} {{ ports | join(' ') }}
{% for d in devices -%}
X{{ d.name }} {{ d.drain }} {{ d.gate }} {{ d.source }} {{ d.bulk }} {{ d.model }} w={{ '%g' % d.w_um }}u l={{ '%g' % d.l_um }}u ng={{ d.ng }}
{% endfor -%}
.ends {{ cell }}
