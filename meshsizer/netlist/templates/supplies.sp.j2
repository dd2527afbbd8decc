{% set b = sizing.bench -%}
* supplies, references and the bias current that the bias cell will give
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp vrefp 0 {{ b.vrefp }}
Vrefn vrefn 0 {{ b.vrefn }}
Vcm vcm 0 {{ b.vcm }}
Ibn vdd vbn {{ '%.4g' % b.vbn_current_a }}
