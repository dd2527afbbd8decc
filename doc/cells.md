# Cells of dsm2

dsm2 is built from the cells below. Each has one SPICE subcircuit file written by
`meshsizer.netlist` into `build/netlist/CELL.spice` and one GDS file written by the tiler into
`build/gds/CELL.gds`. The comparator, clock generator and DAC select are signed off as cells of
their own in `signoff/cells.toml`.

| cell | contents | devices | state |
|---|---|---|---|
| ota | int1's folded-cascode OTA with a common-mode control pin | 20 MOSFETs | signed off |
| ota2 | int2's OTA, a smaller sizing of the same template and floorplan | 20 MOSFETs | signed off |
| int1 | first integrator: OTA, sampling and DAC switches, cap_cmim units, switched-capacitor CMFB | 42 MOSFETs, 46 cap_cmim | schematic |
| int2 | second integrator with its own DAC capacitor | 46 MOSFETs, 52 cap_cmim | schematic |
| comp | StrongARM latch, inverter buffers and a set-reset latch that drives DOUT | 20 MOSFETs | signed off |
| clkgen | non-overlapping phases P1, P1D, P2, P2D and the complements P1DB, P2DB | 30 MOSFETs | signed off |
| dacsel | DAC select: P2D gated by the bit onto the VREFP and VREFN switches of both integrators | 16 MOSFETs | signed off |
| bias | the sum of a constant-gm and a VGS/R reference on rppd, with start-up (`doc/sizing.md`) | | not built |
| dsm2 | the modulator: both integrators, comp, clkgen and dacsel; the bias comes in at the `VBN` pin | 154 MOSFETs, 98 cap_cmim | schematic |

The DAC select belongs to dsm2, as the plan has it, and is drawn as a subcircuit of its own so that
the select gates of int1 and int2 are shared. One pair of gates drives the reference switches of
both integrators, which halves the gates that switch in every clock. Each integrator receives
the four select lines and has no logic of its own.

The device counts are those of the schematic. Every device is drawn with one finger, so the
extraction by Magic (one device per finger) gives the same 20, 30 and 16 devices.

## Pins

| pin | cell | direction | description |
|---|---|---|---|
| CK | comp | input | P1 from clkgen. The comparator evaluates while it is high |
| INP, INN | comp | input | int2's outputs |
| Q, QB | comp | output | the bit and its complement. Q is DOUT of dsm2 |
| CLK | clkgen | input | 1.024 MHz, 50 % duty cycle. Phase 1 follows CLK high |
| P1, P2 | clkgen | output | top-plate switches (nmos) |
| P1D, P1DB | clkgen | output | bottom-plate switches of phase 1 (transmission gates) |
| P2D, P2DB | clkgen | output | int2's return switch, and the DAC select's inputs |
| P2D, P2DB, Q, QB | dacsel | input | delayed phase 2 and the bit |
| SELPP, SELPN | dacsel | output | VREFP switches (pmos, on while low) of the P and N sides: SELPP = NAND(P2D, Q), SELPN = NAND(P2D, QB) |
| SELNP, SELNN | dacsel | output | VREFN switches (nmos, on while high): SELNP = NOR(P2DB, Q), SELNN = NOR(P2DB, QB) |

DOUT is no longer a registered output. It changes once a clock, after the comparator decides in
phase 1, so its edge follows the rising edge of P1 by the decision time: up to 10 ns at every
corner by the `comp_decision` row, which is 2.3 to 4.9 ns on the extracted cell (table below). P1
rises a few ns after CLK rises, by the clock generator's delays. A user reads DOUT on the falling
edge of CLK, or on the next rising edge, and the bit is held for a whole clock.

## Integrators

`meshsizer/size/integrators.py` writes `build/sizing/int1.json` and `int2.json` from the
capacitor sizing, and each integrator has its own subcircuit file. Both sample on phase 1 and
integrate on phase 2 with bottom-plate sampling. The P path's charge reaches the summing node on
the OTA's `INN` pin, whose integrating capacitors end on `OUTP`, so `OUTP - OUTN` integrates
`INP - INN` with a positive sign. The capacitors are unit cap_cmim instances of 9.61 µm, each
placed once, with the top plate (`PLUS`) on the side that does not drive.

| path, each side | int1 | int2 |
|---|---|---|
| sampling | Cs1, 4 units: input transmission gate on P1D, top plate to VCM on P1, to the summing node on P2 | Cs2, 2 units: int1's output on P1D, back to VCM on P2D |
| feedback | Cs1's bottom plate to VREFP or VREFN through the select lines | Cdac2, 1 unit: VCM on P1D, VREFP or VREFN through the same select lines, top plate shared with Cs2 |
| integrating | Ci1, 16 units | Ci2, 20 units |

With the bit high, SELPP pulls the P side's bottom plate to VREFP and SELNN the N side's to VREFN,
so the loop subtracts the reference from a positive output. The four select lines come from the
one DAC select of dsm2.

The CMFB places one sense unit from each output to `CMC`. One refresh unit per side is charged to
VCM - VBN on phase 2 and put across the output and `CMC` on phase 1, through a transmission gate
on P1D on the output side and an nmos on P1 on the `CMC` side, so each plate is recharged once a
clock and floats only in the gaps. The OTA's CMC sinks mirror its bias diode, so `CMC` sits at
VBN when the outputs are at VCM, and the CMFB holds the outputs there. `VBN` is the CMFB's
reference and carries two MIM units in each integrator, so the refresh units and the switch gates
move it little at the clock edges. It costs no current of its own.

| pin | int1 | int2 | description |
|---|---|---|---|
| INP, INN | input pins | int1's OUTP, OUTN | sampled on phase 1 |
| OUTP, OUTN | to int2 | to the comparator | differential output |
| VCM, VREFP, VREFN | yes | yes | references |
| VBN | yes | yes | the OTA's bias and the CMFB's reference |
| P1, P1D, P1DB, P2 | yes | yes | phases from clkgen |
| P2D | | yes | int2's return switch |
| SELPP, SELPN, SELNP, SELNN | yes | yes | reference switches from dacsel |

## The modulator

`meshsizer/size/modulator.py` composes dsm2 from the cells (`build/sizing/dsm2.json`) and
collects the values that its testbenches take from the design. The comparator compares int2's
outputs on P1, and its Q is DOUT and the DAC select's bit. The schematic has 154 MOSFETs: two
OTAs of 20, 22 switches in int1, 26 in int2, the comparator's 20, the clock generator's 30 and the
DAC select's 16. Until the bias cell exists, a `VBN` pin takes the two OTAs' bias current from the
testbench.

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| CLK | input | 1.024 MHz, phase 1 follows CLK high |
| INP, INN | input | differential input around VCM |
| VREFP, VREFN, VCM | input | references |
| DOUT | output | the bit, from the comparator's set-reset latch |
| VBN | input | 1 µA sunk for the two OTAs (0.5 µA each), until the bias cell exists |

The integrators settle within the 488 ns row at every one of the 45 corner, supply and
temperature points on the schematic with the re-sized OTAs and an ideal bias (`signoff run
signoff/dsm2.toml` of 2026-12-25): 206 to 290 ns, worst at ff, 3.0 V and 125 °C, with int2 the
slower of the two at 125 °C. In `.ci/run`'s sign-off on a clean clone of commit 32ef143 (also
2026-12-25) the steps were 485.9 to 486.0 mV and 145.6 mV at every point, against 486.0 and
145.7 mV expected. In both runs the modulator drew 29.86 to 31.59 µA at 3.3 V at the 14 of 15
points where the power bench ran to its end, 0.32 to 0.40 µA of it from each of VREFP and VREFN.
Before the re-sizing it drew 53.1 to 54.3 µA (CI's run of 2026-12-24). With the PWL clock the
schematic's 4096-clock sndr runs of 2026-12-24, with the earlier OTAs and coefficients,
completed at ss (80.7 dB) and for two of three mismatch samples (85.3 and 85.1 dB), without
noise sources, against 87.5 dB for the behavioural model on the same record (-6 dBFS at bin 3,
32 clocks of warm-up, a1 = 1/6, a2 = 1/8, b2 = 1/3). The runs at tt and ff and the third sample
stopped (`doc/simulation_cost.md`). They have not been run with today's OTAs and coefficients.

## Comparator

The StrongARM latch evaluates while CK is high. Its outputs ON and OP are reset to VDD by two
pmos devices, and its inner nodes DP and DN are joined by one pmos equalizer and recharged through
the cross-coupled nmos devices. Two inverters buffer ON and OP, and their outputs set a
cross-coupled latch through two nmos devices. The latch holds the bit for a whole clock and
drives Q. There is no static current path in either phase.

### Memory of the stand-in comparator

The stand-in's comparator (four reset devices and a NAND latch straight on ON and OP) kept its
previous bit for inputs up to 60 to 90 mV at tt in our scratch runs of 2026-12-23 (level sweeps
after full-scale inputs of each sign, reltol 1e-4, not kept in the repository). The cause is the
load on the latch's outputs. The NAND's series nmos carries a full channel on the side whose
latch output is low and a floating one on the other, so ON and OP see gate capacitances that
differ with the previous bit. An unequal load on the outputs of a StrongARM is an input offset,
and here it follows the previous decision, which is a memory.

The same sweeps showed two smaller effects. With the outputs reset and DP and DN recharged only
through the cross-coupled devices, the inner nodes kept a trace of the last decision and the
memory was 5 to 10 mV. With pmos set devices on ON and OP instead of buffers, the memory turned
into about 5 mV of the opposite sign, because those devices turn on exactly when the latch starts
to regenerate. Inverter buffers give both outputs the same load whatever the latch holds, and the
equalizer resets DP and DN to the same potential. With both, the memory is within one step of
the testbench's bisection on the extracted cell: 0.40 mV at tt, ff, sf and fs and 0 at ss, with
a step of 0.40 mV (`.ci/run`'s sign-off on a clean clone of commit 32ef143, 2026-12-25).

The fix costs three devices over a plain NAND latch, and dropping one inner reset device gives
one back, so the cell has 20 devices, within the 20 that the plan allows.

### Sizing

`meshsizer/size/comparator.py` writes `build/sizing/comp.json`. The numbers below come from
`make size` of 2026-12-23.

- **Offset.** The loop shapes a comparator offset like quantization noise, so it costs no SNDR
  and only moves int2's output. The behavioural model leaves 207 mV between int2's peak swing
  (0.847 V at the largest stable input) and its allowed swing (1.054 V, the OTA's measured range
  with 15 % margin, `make size` of 2026-12-25), and we allow that at 3 sigma. The kit gives
  7 mV µm for the threshold of sg13_hv_nmos, so a 1 µm × 0.45 µm pair has a sigma of 14.8 mV and
  needs no more than the 1 µm minimum width that we set.
- **Decision time.** The pair's current discharges both sides until the latch's pmos turn on,
  its gm integrating the input meanwhile, then the cross-coupled inverters regenerate with
  tau = C/(gm_n + gm_p), and the buffer, the set device and the latch raise Q. Currents and
  capacitances come from the logic sweep (`meshsizer/size/logic_sweep.py`, one ngspice run per
  operating point) and the gm/ID tables. With 20 fF of wiring on each inner node, as the
  extraction gives, the slowest crossing (ss, 3.0 V, 125 °C) decides a 1 mV input in 4.5 ns,
  against the 10 ns row with a margin of 1.25. The regeneration time constant there is 0.27 ns.
- **Kickback.** As the pair's drains fall, their gate-drain charge (3.6 fF, common mode) reaches
  int2's outputs. In phase 1 int2 holds, so each output sees Ci2 in series with its summing node,
  0.20 pF, and moves by 18 mV in common mode (figures of 2026-12-23, with the earlier Ci2 of 24 units). The OTA and its CMFB restore that within the phase,
  and the differential part is what the decision itself produces, after the input was resolved.
- **Static current.** Zero by topology. The leakage of every device at ff and 125 °C is 0.4 nA
  by the tables, against the 10 nA row.

## Clock generator

CLK and its inverse start two NOR gates, each held off by the other phase's delayed phase, so a
phase can only rise once the other's delayed phase has fallen. Each phase then passes an
inverter to its driver, and a third inverter delays the delayed phase. Three devices in each
chain are slow, and only in the direction that must wait: the NOR's series pull-up, the pull-down
of the inverter after it, and the pull-up of the delaying inverter. The other edges stay fast,
so a phase falls promptly after CLK and the settling time that the integrators lose is small.
There is no capacitor in the cell, and no slow node drives anything but one inverter's gate.

| gap or delay | from | to |
|---|---|---|
| gap 1 to 2 | P1D falling at 10 % | P2 rising at 10 % |
| gap 2 to 1 | P2D falling at 10 % | P1 rising at 10 % |
| select gap | P1D falling at 10 %, or a select line turning off | the select line turning on, or P1 rising at 10 % |
| delay 1, delay 2 | P1 (P2) falling at 10 % | P1D (P2D) starting to fall at 90 % |
| loss | | half a clock minus the phase's width at 50 % |

The gaps are taken between 10 % points, where every switch is already off, so any positive gap
is a true non-overlap. We ask for 2 ns at the fastest corner so that the channel charge of the
opening switches has left and the lines of the whole block may differ by their wiring.

### Sizing

`meshsizer/size/clkgen.py` writes `build/sizing/clkgen.json`. Each driver is as wide as it must
be to move its line through 80 % of the supply in 0.6 ns at the slowest corner, with the line's
switch gates from the capacitor sizing (both sides), the comparator's clock input on P1, the DAC
select's inputs on P2D and P2DB, and 50 fF of wiring until the layout of dsm2 gives it. The slow
length is then the shortest that gives the `clkgen_gap` row's 2 ns at ff, 3.6 V and -40 °C with a
margin of 1.45, and the delaying inverter's length the shortest that gives the `clkgen_delay`
row's 0.5 ns. Each stage delay is C V/(2 I) plus the time its input takes to reach the stage's
switching threshold, which the square law places from the two devices' strengths. The delays
include 8 fF of wiring on each inner node, from the cell's extraction. With 1.73 µm the sizing
expects 2.9 ns of gap at ff and a loss of 13.0 ns of settling time at ss, 3.0 V and 125 °C.

The gap and the loss work against each other. A gap of 2 ns at the fastest corner is about 5 ns
at the slowest, and the two slow chains, the drivers and the clock inverter make up the rest of
the loss. The OTA was first sized for 10 ns, so `int1.nonoverlap_s` and the `clkgen_loss` row
now both stand at 14 ns, which took 1 % more tail current (9.90 to 10.00 µA). Both OTAs are now
sized at the lowest bias of the chosen reference with the same 14 ns gap (`doc/sizing.md`).

## Rows

The rows are in `signoff/cells.toml` and hold at every corner of the short form, on the
extracted cells. The sizing reads its targets from them.

| row | figure | limit |
|---|---|---|
| comp_decision | comp_tran.decision_ns | ≤ 10 ns |
| comp_memory | comp_tran.memory_mv | ≤ 3 mV |
| comp_static | comp_tran.static_na | ≤ 10 nA |
| clkgen_gap | clkgen_tran.gap_min_ns | ≥ 2 ns |
| clkgen_delay | clkgen_tran.delay_min_ns | ≥ 0.5 ns |
| clkgen_loss | clkgen_tran.loss_max_ns | ≤ 14 ns |

The memory limit of 3 mV keeps the comparator's hysteresis under 5 % of the 60 mV at which the
behavioural model had lost 5 dB.

## Measured

The table below comes from the short sign-off (`signoff run signoff/dsm2.toml`) that `.ci/run`
ran on a clean clone on 2026-12-23, on the rc-extracted cells. Every row was met.

| corner | decision (ns) | memory (mV) | static (nA) | smallest gap (ns) | smallest delay (ns) | loss (ns) |
|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 °C | 3.20 | 0.11 | 1.19 | 3.13 | 1.40 | 7.61 |
| ss, 3.0 V, 125 °C | 4.93 | 0.11 | 1.69 | 5.01 | 2.49 | 12.49 |
| ff, 3.6 V, -40 °C | 2.27 | 0.11 | 0.85 | 2.25 | 0.90 | 5.08 |
| sf, 3.0 V, -40 °C | 2.86 | 0.11 | 0.94 | 2.77 | 1.25 | 6.61 |
| fs, 3.6 V, 125 °C | 3.92 | 0.11 | 1.83 | 3.93 | 1.72 | 9.56 |

A memory of 0.11 mV is one step of the testbench's bisection, so the memory is at most that. The
extracted comparator's offset is 0.0 mV at tt (`signoff sim signoff/dsm2.toml comp_tran --corner
tt`, 2026-12-23). Before its layout was drawn mirror-symmetric it was 34 mV, because CK coupled
1.3 fF into ON and 0.13 fF into OP. `make symmetry` now holds every coupling of the pair nets in
the extraction to its partner's within 0.1 fF or 2 %, and `make test` runs it.

The cross-simulation (`make crosssim`, 2026-12-23) holds the schematic predictions at tt against
the testbenches on the schematic:

| figure | predicted | simulated |
|---|---|---|
| comparator decision | 1.22 ns | 1.45 ns |
| gap 1 to 2 | 1.20 ns | 1.33 ns |
| delay 1 | 0.65 ns | 0.65 ns |
| loss of phase 2 | 3.60 ns | 3.55 ns |

The schematic has none of the wiring, so its gaps are about half those of the extracted cell.
The sizing adds 8 fF on each inner node of the clock generator and 20 fF on each of the
comparator's, as the extraction gives, before it compares with the rows.

### Crossings

`make crossings` of 2026-12-23 ran the shortest testbench of each built cell, extracted, at slow
and cold (ss, 3.0 V, -40 °C) and at fast and hot at 3.0 V (ff, 125 °C). Every row held, so no
crossing became a corner of its own.

| crossing | ota gain (dB) | decision (ns) | memory (mV) | smallest gap (ns) | smallest delay (ns) | loss (ns) |
|---|---|---|---|---|---|---|
| ss, 3.0 V, -40 °C | 92.7 | 3.32 | 0.11 | 2.92 | 1.39 | 7.39 |
| ff, 3.0 V, 125 °C | 86.4 | 3.76 | 0.00 | 4.72 | 2.03 | 10.29 |
