* dacsel: the delayed phase 2 gated onto the VREFP or VREFN switches by the bit
* written by meshsizer.netlist from {{ source }}
.subckt dacsel {{ ports | join(' ') }}
{% for d in devices -%}
X{{ d.name }} {{ d.drain }} {{ d.gate }} {{ d.source }} {{ d.bulk }} {{ d.model }} w={{ '%g' % d.w_um }}u l={{ '%g' % d.l_um }}u ng={{ d.ng }}
{% endfor -%}
.ends dacsel
