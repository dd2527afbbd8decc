* dsm2 stand-in, one integrator stopping on a NaN at a clock edge
* Run it from build/study/simulation_cost/nan_integrator, which must hold the
* kit's .spiceinit, with PDK=ihp-sg13g2. With gear it stops at 4.9 us on a NaN,
* with trap it runs the 20 us.

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=3.3 fclk=1.024meg clock_edge=1n fin=1.25k drive_width=2u
.include ../../../netlist/ota.spice
.include ../../../../study/simulation_cost/dsm2_standin.cir

* bench
VDD VDD 0 3.3
VSS VSS 0 0
VREFP VREFP 0 2.0
VREFN VREFN 0 1.0
VCM VCM 0 1.5
IBN1 VDD VBN1 1u
VCLK CLK 0 pulse(0 {vdd} {0.5/fclk} {clock_edge} {clock_edge} {0.5/fclk-clock_edge} {1/fclk})
VINP INP 0 sin(1.5 0.25 {fin})
VINN INN 0 sin(1.5 -0.25 {fin})

* bit from the bench, toggling every clock
VBIT BIT 0 pulse(0 3.3 0.2u 1n 1n 0.9766u 1.9531u)
VBITB BITB 0 pulse(3.3 0 0.2u 1n 1n 0.9766u 1.9531u)

XCLK VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clockgen
XINT1 VDD VSS INP INN BOT1P TOP1P BOT1N TOP1N SUM1P SUM1N OUT1P OUT1N
+ VCM VREFP VREFN VBN1 P1 P1B P1D P1DB P2 SELP SELPB SELN SELNB integrator
XCS1P TOP1P BOT1P carray4
XCS1N TOP1N BOT1N carray4
XCI1P SUM1N OUT1P carray8
XCI1N SUM1P OUT1N carray8
XSA VDD VSS P2D BIT SELPB nand2
XSB VDD VSS SELPB SELP inv
XSC VDD VSS P2D BITB SELNB nand2
XSD VDD VSS SELNB SELN inv
.ic v(sum1p)=1.5 v(sum1n)=1.5 v(out1p)=1.5 v(out1n)=1.5 v(xint1.cmc)=0.85

.options rshunt=1e11 method=gear
.control
set num_threads=1
set ngdebug
tran 1n 20u 0 20n
rusage all
.endc
.end
