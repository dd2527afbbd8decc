* dsm2 stand-in testbench

* The including deck must define vdd, fclk, clock_edge and fin.

* supplies and references
VDD VDD 0 {vdd}
VSS VSS 0 0
VREFP VREFP 0 2.0
VREFN VREFN 0 1.0
VCM VCM 0 1.5

* bias currents, each sunk into its pin
IBN1 VDD VBN1 1u
IBN2 VDD VBN2 1u

* clock, low for the first half period so that phase 1 comes first
VCLK CLK 0 pulse(0 {vdd} {0.5/fclk} {clock_edge} {clock_edge} {0.5/fclk-clock_edge} {1/fclk})

* input at -6 dBFS (0.5 V differential peak against the 1 V reference span)
VINP INP 0 sin(1.5 0.25 {fin})
VINN INN 0 sin(1.5 -0.25 {fin})

XDSM VDD VSS CLK INP INN VREFP VREFN VCM DOUT VBN1 VBN2 dsm2_standin
CDOUT DOUT 0 50f

* The summing nodes and the CMC pins have no DC path, so they are started at
* their operating levels instead of being left to gmin. The outputs are held
* at VCM too, because the output level is steep in CMC.
.ic v(xdsm.sum1p)=1.5 v(xdsm.sum1n)=1.5 v(xdsm.sum2p)=1.5 v(xdsm.sum2n)=1.5
.ic v(xdsm.out1p)=1.5 v(xdsm.out1n)=1.5 v(xdsm.out2p)=1.5 v(xdsm.out2n)=1.5
.ic v(xdsm.xint1.cmc)=0.85 v(xdsm.xint2.cmc)=0.85

* The comparator is evaluating and the register's slave is holding at time
* zero, so both latches are started in one state to keep the operating point
* off their metastable balance.
.ic v(xdsm.xcmp.on)=3.3 v(xdsm.xcmp.op)=0 v(xdsm.bit)=0 v(xdsm.bitb)=3.3
.ic v(xdsm.xreg.s)=0
