* int2: second integrator with a DAC capacitor of its own, switched-capacitor CMFB
* written by meshsizer.netlist from {{ source }}
{% include "integrator.spice.j2" %}
