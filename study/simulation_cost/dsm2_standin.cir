* dsm2 stand-in: the whole modulator at full device count, for timing ngspice

* The including deck must define drive_width, the nmos width of the phase
* drivers (their pmos is twice as wide).

* logic cells
.subckt inv VDD VSS A Y wn=1u wp=2u nlength=0.45u plength=0.4u
XN Y A VSS VSS sg13_hv_nmos w={wn} l={nlength} ng=1
XP Y A VDD VDD sg13_hv_pmos w={wp} l={plength} ng=1
.ends inv

.subckt nand2 VDD VSS A B Y
XNA Y A MID VSS sg13_hv_nmos w=2u l=0.45u ng=1
XNB MID B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPA Y A VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XPB Y B VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
.ends nand2

.subckt nor2 VDD VSS A B Y
XNA Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XNB Y B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPA MID A VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XPB Y B MID VDD sg13_hv_pmos w=4u l=0.4u ng=1
.ends nor2

.subckt tgate VDD VSS X Y EN ENB
XN X EN Y VSS sg13_hv_nmos w=1u l=0.45u ng=1
XP X ENB Y VDD sg13_hv_pmos w=2u l=0.4u ng=1
.ends tgate

.subckt nswitch VSS X Y EN
XN X EN Y VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends nswitch

* unit capacitor, about 137 fF
.subckt cunit PLUS MINUS
XC PLUS MINUS cap_cmim w=9.5u l=9.5u
.ends cunit

.subckt carray2 PLUS MINUS
XU1 PLUS MINUS cunit
XU2 PLUS MINUS cunit
.ends carray2

.subckt carray4 PLUS MINUS
XA1 PLUS MINUS carray2
XA2 PLUS MINUS carray2
.ends carray4

.subckt carray8 PLUS MINUS
XA1 PLUS MINUS carray4
XA2 PLUS MINUS carray4
.ends carray8

* delay cell of the clock generator
* A long-channel inverter charging a cap_cmim sets about 5 ns per cell, which
* is half the 10 ns non-overlap.
.subckt delay VDD VSS A Y
XI1 VDD VSS A SLOW inv wn=0.5u wp=1u nlength=3u plength=3u
XC1 SLOW VSS cap_cmim w=7u l=7u
XI2 VDD VSS SLOW Y inv
.ends delay

* one phase of the non-overlapping clock with its delayed copy
.subckt phase VDD VSS START PH PHB PHD PHDB
XD1 VDD VSS START EARLY delay
XI1 VDD VSS EARLY EARLYB inv
XI2 VDD VSS EARLYB PH inv wn={drive_width} wp={2*drive_width}
XI3 VDD VSS PH PHB inv wn={drive_width} wp={2*drive_width}
XD2 VDD VSS PH LATE delay
XI4 VDD VSS LATE PHDB inv wn={drive_width} wp={2*drive_width}
XI5 VDD VSS PHDB PHD inv wn={drive_width} wp={2*drive_width}
.ends phase

.subckt clockgen VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB
XI0 VDD VSS CLK CLKB inv
XG1 VDD VSS CLK P2D START1 nor2
XG2 VDD VSS CLKB P1D START2 nor2
XPH1 VDD VSS START1 P1 P1B P1D P1DB phase
XPH2 VDD VSS START2 P2 P2B P2D P2DB phase
.ends clockgen

* StrongARM comparator and NAND set-reset latch
* Evaluates while CK is high. Q is high when INP is above INN.
.subckt comparator VDD VSS INP INN CK Q QB
XM0 TAIL CK VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XM1 DP INP TAIL VSS sg13_hv_nmos w=4u l=0.45u ng=1
XM2 DN INN TAIL VSS sg13_hv_nmos w=4u l=0.45u ng=1
XM3 ON OP DP VSS sg13_hv_nmos w=2u l=0.45u ng=1
XM4 OP ON DN VSS sg13_hv_nmos w=2u l=0.45u ng=1
XM5 ON OP VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XM6 OP ON VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XR1 DP CK VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XR2 DN CK VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XR3 ON CK VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XR4 OP CK VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XL1 VDD VSS ON QB Q nand2
XL2 VDD VSS OP Q QB nand2
.ends comparator

* static master-slave flip-flop, takes D on the rising edge of CK
.subckt dff VDD VSS D CK CKB Q
XT1 VDD VSS D M CKB CK tgate
XI1 VDD VSS M MB inv
XI2 VDD VSS MB MF inv wn=0.5u wp=0.5u
XT2 VDD VSS MF M CK CKB tgate
XT3 VDD VSS MB S CK CKB tgate
XI3 VDD VSS S SB inv
XI4 VDD VSS SB SF inv wn=0.5u wp=0.5u
XT4 VDD VSS SF S CKB CK tgate
XI5 VDD VSS SB Q inv
.ends dff

* switched-capacitor common-mode feedback
* The sense caps refresh from VCM and VBIAS on phase 2 and share with the
* output caps on phase 1, while the integrator only holds its output.
.subckt cmfb VDD VSS OUTP OUTN CMC VCM VBIAS P1 P1B P2
XCP OUTP CMC cunit
XCN OUTN CMC cunit
XTP VDD VSS OUTP SP P1 P1B tgate
XTN VDD VSS OUTN SN P1 P1B tgate
XSP VSS TP CMC P1 nswitch
XSN VSS TN CMC P1 nswitch
XRP VSS SP VCM P2 nswitch
XRN VSS SN VCM P2 nswitch
XBP VSS TP VBIAS P2 nswitch
XBN VSS TN VBIAS P2 nswitch
XHP SP TP cunit
XHN SN TN cunit
.ends cmfb

* bottom-plate sampling branch, the sampling cap doubles as the DAC cap
* REFA is taken on phase 2 when the bit is high, REFB when it is low.
.subckt branch VDD VSS IN BOT TOP SUM VCM REFA REFB P1 P1D P1DB P2 SELP SELPB SELN SELNB
XTI VDD VSS IN BOT P1D P1DB tgate
XTA VDD VSS REFA BOT SELP SELPB tgate
XTB VDD VSS REFB BOT SELN SELNB tgate
XSC VSS TOP VCM P1 nswitch
XSS VSS TOP SUM P2 nswitch
.ends branch

* integrator without its sampling and integrating caps
* The CMFB takes the OTA's own bias VBN as its reference, because the current
* sinks M3 and M4 mirror the bias diode and so CMC sits near VBN when the
* outputs are at VCM.
.subckt integrator VDD VSS INP INN BOTP TOPP BOTN TOPN SUMP SUMN OUTP OUTN
+ VCM VREFP VREFN VBN P1 P1B P1D P1DB P2 SELP SELPB SELN SELNB
XBP VDD VSS INP BOTP TOPP SUMN VCM VREFP VREFN P1 P1D P1DB P2 SELP SELPB SELN SELNB branch
XBN VDD VSS INN BOTN TOPN SUMP VCM VREFN VREFP P1 P1D P1DB P2 SELP SELPB SELN SELNB branch
XOTA VDD VSS SUMP SUMN OUTP OUTN CMC VBN ota
XCM VDD VSS OUTP OUTN CMC VCM VBN P1 P1B P2 cmfb
.ends integrator

* the modulator
* VBN1 and VBN2 bias the two OTAs and each wants about 1 uA sunk into it.
.subckt dsm2_standin VDD VSS CLK INP INN VREFP VREFN VCM DOUT VBN1 VBN2

* clocks
XCLK VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clockgen

* first integrator, Cs 0.55 pF and Ci 1.1 pF
XINT1 VDD VSS INP INN BOT1P TOP1P BOT1N TOP1N SUM1P SUM1N OUT1P OUT1N
+ VCM VREFP VREFN VBN1 P1 P1B P1D P1DB P2 SELP SELPB SELN SELNB integrator
XCS1P TOP1P BOT1P carray4
XCS1N TOP1N BOT1N carray4
XCI1P SUM1N OUT1P carray8
XCI1N SUM1P OUT1N carray8

* second integrator, Cs 0.275 pF and Ci 0.55 pF
XINT2 VDD VSS OUT1P OUT1N BOT2P TOP2P BOT2N TOP2N SUM2P SUM2N OUT2P OUT2N
+ VCM VREFP VREFN VBN2 P1 P1B P1D P1DB P2 SELP SELPB SELN SELNB integrator
XCS2P TOP2P BOT2P carray2
XCS2N TOP2N BOT2N carray2
XCI2P SUM2N OUT2P carray4
XCI2N SUM2P OUT2N carray4

* quantizer and DAC select
XCMP VDD VSS OUT2P OUT2N P1 BIT BITB comparator
XSA VDD VSS P2D BIT SELPB nand2
XSB VDD VSS SELPB SELP inv
XSC VDD VSS P2D BITB SELNB nand2
XSD VDD VSS SELNB SELN inv

* output register
XREG VDD VSS BITB P2 P2B DOUT dff
.ends dsm2_standin
