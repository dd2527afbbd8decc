switch_ktc: sampled noise of int1's sampling capacitor through its switches
* written by meshsizer.netlist from {{ source }}
{{ models }}
.temp {{ ktc.temp_c }}

Vdd vdd 0 {{ vdd }}
Vlevel level 0 dc {{ ktc.level_v }} ac 1
Vcm vcm 0 {{ ktc.level_v }}

* bottom plate through the input transmission gate, top plate through the top-plate switch
Xinputn level vdd bottom 0 {{ nmos }} w={{ ktc.input.nmos }}u l={{ nmos_length_um }}u ng=1
Xinputp level 0 bottom vdd {{ pmos }} w={{ ktc.input.pmos }}u l={{ pmos_length_um }}u ng=1
Csample bottom top {{ ktc.capacitance_f }}
Xtop top vdd vcm 0 {{ nmos }} w={{ ktc.top.nmos }}u l={{ nmos_length_um }}u ng=1

.control
set num_threads=1
noise v(bottom, top) Vlevel dec 20 1 1e12
setplot noise2
let sampled_v2 = onoise_total ^ 2
print sampled_v2
.endc
.end
