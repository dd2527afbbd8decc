* dsm2: second-order switched-capacitor delta-sigma modulator, 1-bit, fully differential
* written by meshsizer.netlist from {{ source }}
.subckt dsm2 {{ ports | join(' ') }}
{% for i in instances -%}
{{ i.name }} {{ i.nets | join(' ') }} {{ i.cell }}
{% endfor -%}
.ends dsm2
