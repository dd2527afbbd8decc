* int1: first integrator, bottom-plate sampling with Cs1 as its DAC capacitor, switched-capacitor CMFB
* written by meshsizer.netlist from {{ source }}
{% include "integrator.spice.j2" %}
