* comp: clocked comparator: StrongARM latch, inverter buffers and a set-reset latch holding the bit
* written by meshsizer.netlist from {{ source }}
.subckt comp {{ ports | join(' ') }}
{% for d in devices -%}
X{{ d.name }} {{ d.drain }} {{ d.gate }} {{ d.source }} {{ d.bulk }} {{ d.model }} w={{ '%g' % d.w_um }}u l={{ '%g' % d.l_um }}u ng={{ d.ng }}
{% endfor -%}
.ends comp
