switch_pedestal: {{ row.switch }} {{ row.device }} opening between two equal capacitors
* written by meshsizer.netlist from {{ source }}
{{ models }}
.temp {{ row.temp_c }}

Vdd vdd 0 {{ row.vdd }}
Vlevel level 0 {{ row.level_v }}
{% if row.device == "nmos" -%}
Vgate gate 0 pwl 0 {{ row.vdd }} {{ open_s }} {{ row.vdd }} {{ open_s + edge_s }} 0
Xswitch left gate right 0 {{ model }} w={{ row.w_um }}u l={{ row.l_um }}u ng=1
{% else -%}
Vgate gate 0 pwl 0 0 {{ open_s }} 0 {{ open_s + edge_s }} {{ row.vdd }}
Xswitch left gate right vdd {{ model }} w={{ row.w_um }}u l={{ row.l_um }}u ng=1
{% endif %}
Cleft left 0 {{ row.capacitance_f }}
Cright right 0 {{ row.capacitance_f }}

* An ideal switch charges both capacitors to the level and lets go before the edge.
Scharge left level hold 0 charge_switch
Vhold hold 0 pwl 0 1 {{ release_s }} 1 {{ release_s + 1e-12 }} 0
.model charge_switch sw vt=0.5 ron=1 roff=1e15

.control
set num_threads=1
tran 1p {{ stop_s }}
meas tran left_before find v(left) at={{ open_s - 1e-9 }}
meas tran right_before find v(right) at={{ open_s - 1e-9 }}
meas tran left_after find v(left) at={{ stop_s - 1e-9 }}
meas tran right_after find v(right) at={{ stop_s - 1e-9 }}
let pedestal_v = ((left_after - left_before) + (right_after - right_before)) / 2
print pedestal_v
.endc
.end
