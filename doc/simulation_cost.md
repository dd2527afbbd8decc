# Simulation cost of a dsm2 transient

We want one 4096-clock transistor-level transient of the whole modulator to run in 12 minutes on one core of this machine, which is 0.176 s per clock. To find out whether that is realistic we built a stand-in of dsm2 with the full device count and timed it in ngspice 45. The short answer is that it is not. At the settings a designer would start from, the stand-in costs about 3.5 s per clock, so a 4096-clock run takes about four hours. None of the levers we tried brings it near the budget. On top of that, every trapezoidal and gear run stopped with a NaN at a clock edge before 100 clocks, and the only run that finished, with backward Euler, cost 7.5 s per clock.

Every figure below comes from `study/simulation_cost/run.py`, run on 2026-12-23 on this machine (8 cores by `nproc`, shared with other workers, each case on one thread) with ngspice-45 and the OTA netlist `build/netlist/ota.spice` of sha1 `19a6bed01da0`. A figure names its case, and each case has its own folder under `build/study/simulation_cost/`.

## The stand-in

The deck `study/simulation_cost/dsm2_standin.cir` is a fully differential second-order Boser-Wooley modulator built from sg13_hv_nmos, sg13_hv_pmos and cap_cmim only. Both integrators sample on phase 1 and integrate on phase 2 with bottom-plate sampling. The sampling cap is also the DAC cap, its bottom plate going to VREFP or VREFN on the delayed phase 2 according to the latched bit. Each integrator uses the real OTA and a switched-capacitor CMFB that drives the OTA's CMC pin. The CMFB takes the OTA's own VBN as its reference, since the current OTA sizing puts CMC at about 0.845 V for an output at VCM against 0.853 V on VBN. The StrongARM comparator evaluates on phase 1, a NAND latch holds the bit through phase 2, and a static flip-flop clocked on the rising edge of phase 2 gives DOUT outside the loop.

| block | MOSFETs | cap_cmim | contents |
|---|---|---|---|
| two OTAs | 40 | 0 | `build/netlist/ota.spice` as it stands |
| sampling and DAC switches | 32 | 0 | per branch a transmission gate each to the input, VREFP and VREFN, and nmos top-plate switches to VCM and the summing node |
| two SC CMFBs | 20 | 8 | one unit each for the two output caps and the two sense caps per integrator |
| integrator caps | 0 | 36 | Cs1 4 units, Ci1 8 units, Cs2 2 units, Ci2 4 units, per side |
| clock generator | 46 | 4 | cross-coupled NOR pair, two delay cells per phase, drivers for P1, P1D, P2, P2D and complements |
| comparator and latch | 19 | 0 | StrongARM with four reset devices, NAND set-reset latch |
| DAC select | 12 | 0 | NAND and inverter for each of SELP and SELN |
| output register | 18 | 0 | transmission-gate master-slave flip-flop |
| total | 187 | 48 | 101 nmos and 86 pmos |

The unit cap is a 9.5 um square cap_cmim of about 137 fF, so Cs1 is 0.55 pF, Ci1 1.1 pF, Cs2 0.275 pF and Ci2 0.55 pF. ngspice sees each cap_cmim as a 55 mOhm resistor and a capacitor, so with the 11 bench elements the circuit has 294 elements and 1467 equations. Switches are 1 um nmos at 0.45 um and 2 um pmos at 0.4 um.

The testbench `bench.cir` holds only ideal sources: VDD at 3.3 V, VREFP 2.0 V, VREFN 1.0 V, VCM 1.5 V, a 1.024 MHz clock with 1 ns edges, a 1 uA current into each VBN pin, and a 1.25 kHz sine at -6 dBFS (0.25 V on each input, 0.5 V differential peak against the 1 V reference span). The summing nodes, the outputs, the CMC pins and the two latches are started by `.ic`, because they have no DC path or would otherwise sit on a metastable balance.

Measured early in case `base`, the phase edges and gaps are:

| quantity | value |
|---|---|
| P1 rise, 10 to 90 % | 0.69 ns |
| P1 fall, 90 to 10 % | 0.94 ns |
| P1 off to P1D off | 5.4 ns |
| P1D off to P2 on | 3.7 ns |
| P2 on to P2D on | 3.4 ns |

## How far it was checked

Case `euler` ran all 100 clocks and case `base` ran 46 before it stopped (see below). Over those clocks the stand-in modulates as it should:

| check | `base`, 46 clocks | `euler`, 100 clocks |
|---|---|---|
| toggles of the bit, sampled mid phase 2 | 21 | 57 |
| ones | 25 | 59 |
| DOUT against the latched bit | equal in every clock | equal in every clock |
| int1 differential output, end of phase 1 | -0.94 to 1.14 V | -0.52 to 1.11 V |
| int2 differential output, end of phase 1 | -0.93 to 0.81 V | -0.53 to 0.80 V |
| single-ended outputs of both integrators | 0.92 to 2.06 V | 0.94 to 2.05 V |
| output common mode after clock 10 | 1.486 to 1.490 V | 1.493 to 1.494 V |
| CMC at the end | 0.84 V | 0.845 V |
| 20-clock bit density against (VINP - VINN) / 1 V | within 0.15 | within 0.13 |

The first 100 bits of `euler` are `0110011010011010101010110011010110011010110011100111001110011100111001111001101101101011101011100111`, their density rising with the input as the sine climbs. Note that these are behavioural checks only. No spectrum or SNDR was taken, and 100 clocks say nothing about in-band noise.

## Cost at the base settings

Case `base` is the deck a designer would write first, with `.tran 1n` and no tmax, so ngspice caps the step at 1 ns. It uses the Sparse solver (ngspice's default) and `rshunt=1e11`. The operating point alone (case `operating_point`) takes 3.3 s and is taken off the per-clock figures.

| figure, case `base` | value |
|---|---|
| clocks simulated | 46 |
| total analysis time (rusage) | 163.8 s |
| time per clock | 3.49 s |
| timepoints per clock | 1072 (1039 accepted, median) |
| Newton iterations per clock | 5815 |
| Newton iterations per timepoint | 5.4 |
| rejected timepoints | 1451 in 46 clocks |
| device evaluation (matrix load) | 85 % of the analysis time |
| time per Newton iteration | 0.60 ms |

Against the rough ~50-MOSFET modulator measured earlier (0.16 s, 125 timepoints and 490 iterations per clock, 87 % in device evaluation), the stand-in has 3.7 times the MOSFETs and costs 1.8 times as much per Newton iteration. Most of the difference lies in the number of iterations per clock, twelve times as many. At `.tran 1n` the 1 ns step cap alone forces about 1000 points per clock.

## Estimate for a 4096-clock run

| settings | s per clock | 4096 clocks | against 12 min |
|---|---|---|---|
| `base` | 3.49 | 238 min | 20 times over |
| `tmax_20n` | 1.71 | 117 min | 10 times over |
| `euler`, the only run that finished 100 clocks | 7.52 | 514 min | 43 times over |
| bound: 151 points per clock at 5.4 iterations each and 0.60 ms per iteration | 0.49 | 33 min | 2.8 times over |

The first three lines are measured, the first two over the clocks they reached. The last is arithmetic on measured figures. It takes the points per clock that the edges alone demand with a 20 ns step cap (case `tmax_20n`), the iterations per point of the 1 ns run and the per-iteration cost of case `base`. Even that optimistic case is almost three times over budget. The budget allows about 290 Newton iterations per clock at 0.60 ms each, which is roughly 55 timepoints at the base convergence rate.

## Levers

The time per iteration moved between 0.60 and 1.20 ms from run to run with the load on the shared machine, so compare the cases by their points and iterations per clock. The seconds are as measured. All cases ran at tt, 27 C and 3.3 V with `rshunt=1e11`, and all but `euler` stopped before 100 clocks.

| case | change from `base` | clocks reached | points per clock (median) | iterations per clock | iterations per point | s per clock |
|---|---|---|---|---|---|---|
| `base` | none | 46 | 1039 | 5815 | 5.4 | 3.49 |
| `tmax_5n` | tmax 5 ns | 6 | 282 | 3191 | 10.0 | 2.82 |
| `tmax_20n` | tmax 20 ns | 17.5 | 151 | 2080 | 11.0 | 1.71 |
| `tmax_100n` | tmax 100 ns | 3 | 122 | 2327 | 15.0 | 2.41 |
| `edge_5n` | clock edges 5 ns | 9 | 1034 | 6014 | 5.6 | 4.82 |
| `edge_20n` | clock edges 20 ns | 3 | 1039 | 6698 | 6.2 | 5.03 |
| `drive_0p5u` | phase drivers 0.5 um instead of 2 um | 15 | 1029 | 6138 | 5.8 | 5.13 |
| `drive_8u` | phase drivers 8 um | 0 | | | | operating point failed |
| `tmax_20n_edge_5n` | tmax 20 ns, clock edges 5 ns | 7.5 | 162 | 2332 | 11.6 | 1.44 |
| `tmax_20n_edge_20n` | tmax 20 ns, clock edges 20 ns | 2.5 | 158 | 2755 | 16.2 | 2.11 |
| `tmax_20n_drive_0p5u` | tmax 20 ns, phase drivers 0.5 um | 9.5 | 152 | 2174 | 11.7 | 3.11 |
| `klu` | KLU instead of Sparse | 6 | 1039 | 6116 | 5.7 | 4.14 |
| `gear` | method gear | 13.5 | 1110 | 7215 | 6.1 | 5.68 |
| `reltol_3m` | reltol 3e-3 | 22.5 | 991 | 5134 | 5.2 | 4.10 |
| `trtol_20` | trtol 20 | 23 | 996 | 5409 | 5.4 | 3.99 |
| `euler` | maxord 1 (backward Euler) | 100 | 1668 | 6260 | 2.9 | 7.52 |
| `euler_tmax_2n` | maxord 1, tmax 2 ns | 89 | 1212 | 10764 | 6.3 | 6.19 |
| `euler_tmax_5n` | maxord 1, tmax 5 ns | 7.5 | 934 | 9883 | 6.9 | 6.26 |
| `euler_tmax_20n` | maxord 1, tmax 20 ns | 13 | 828 | 9204 | 7.1 | 6.33 |
| `euler_reltol_3m` | maxord 1, reltol 3e-3 | 5 | 1348 | 9450 | 6.1 | 5.63 |

What each lever did:

- The maximum time step is the only lever with a large effect. Going from 1 ns to 20 ns cuts the points per clock from about 1040 to about 150, but Newton then needs 11 iterations per point instead of 5.4, so the iterations per clock fall only by a factor of 2.8. Beyond 20 ns the points no longer fall much (122 at 100 ns), because the edges and the settling after them set the step, and the iterations per point keep rising. Note that the larger steps change the answer. With tmax 20 ns the bitstream departs from the 1 ns run in the second clock and the integrator outputs reach 0.62 and 2.36 V, against 0.92 to 2.06 V at 1 ns. An SNDR run at 20 ns steps would first have to be checked against a 1 ns run.
- The edge rate made no difference. With the 1 ns step cap the cap sets the points, and with a 20 ns cap slower clock edges (5 ns, 20 ns) or weaker phase drivers (P1 edges of 1.1 and 1.35 ns instead of 0.69 and 0.94 ns) gave the same 150 to 160 points per clock or slightly more. Every phase edge is followed by switch, OTA and comparator activity that needs its own small steps, and slower edges only spread that activity out.
- Backward Euler (`maxord=1`) is the only setting that has run all 100 clocks. It is cheap per point (2.9 iterations) but needs 1668 accepted points per clock, rejects a quarter of its steps and costs twice the base time per clock. It is not a cure, though. With tmax 2, 5 or 20 ns, or with reltol 3e-3, it stopped at 89, 7.5, 13 and 5 clocks like the others. The two backward Euler runs at 1 and 2 ns agree bit for bit over 89 clocks, while the trapezoidal `base` run departs from them after 7 clocks. We have not found out which is closer to the circuit.
- KLU gave the same points and iterations as Sparse and no clear speed-up at 1467 equations. Gear needed 7 % more points and 24 % more iterations. Loosening reltol to 3e-3 or trtol to 20 saved 7 to 12 % of the iterations, and trtol 20 also let the integrator outputs swing to 0.63 and 2.35 V within 23 clocks, a sign of lost accuracy.

## The run stops before 100 clocks

Every case except `euler` has ended with `Timestep too small` at a clock edge, after 3 to 46 clocks. The node ngspice names is always the first free node of the deck (VBN1 in the full deck). In the one-integrator deck `set ngdebug` shows that node as NaN, so a device evaluation has gone to NaN, and once that happens every retry at a smaller step fails as well. The PSP103 Verilog-A source in the kit has no `$limit`, so the Newton iterates of the OSDI transistors are not limited as ngspice's built-in models are, which we suspect is how the first NaN arises. We have not proven it.

What we found while chasing it:

| observation | deck |
|---|---|
| the OTA alone with ideal caps and stepped charge runs 60 clocks at tmax 20 ns, trap and gear | OTA bench, scratch |
| at tmax 20 ns the comparator alone runs 60 clocks, the flip-flop alone 40 and the clock generator alone 20 | cell benches, scratch |
| at tmax 20 ns clock generator, comparator, DAC select and flip-flop together stop at 13 clocks, and the same without the flip-flop runs 20 | digital part, scratch |
| at tmax 20 ns one integrator with the clock generator and a bench bit stops at 5 clocks with gear and runs 20 with trap | `study/simulation_cost/nan_integrator.sp` |
| 20 fF on every floating plate node moves the stop from 17.5 to 25.5 clocks at tmax 20 ns | full deck |
| at tmax 20 ns rshunt of 1e9, 1e10 or 1e11, or trtol 1, still stops within 15 clocks | full deck |
| at tmax 20 ns backward Euler (maxord 1) runs the digital part for 20 clocks, at six times the points | digital part, scratch |

Without rshunt the Sparse solver cannot find the operating point (nodes isolated by off switches have no DC path), and with rshunt=1e12 it still cannot, so every case carries `rshunt=1e11`. At 100 GOhm on the 1.65 pF summing node the leak has a time constant of about 0.17 s, far longer than a 4 ms run.

The one-integrator deck `study/simulation_cost/nan_integrator.sp` reproduces the NaN in about 9 s and is the place to start. Settling it comes before any SNDR bench is built on this deck, and it is open.

## The clock generator and comparator of dsm2

The stand-in's clock generator cost 875 Newton iterations per clock alone and started the runaway
iterates, because its delay cells charged MIM capacitors through long-channel inverters. The
`clkgen` cell of dsm2 (`doc/cells.md`) makes its gaps from gate delays instead: one slow device per
waiting edge, at 1.73 µm and 0.3 µm wide, with no capacitor. `study/simulation_cost/clkgen_alone.py`
runs it alone for 100 clocks with the testbench's line loads, CLK edges of 0.1 ns and
`.tran 1n` at tt, 27 °C and 3.3 V. The figures below come from its run of 2026-12-23 on the
schematic of `build/netlist/clkgen.spice` (30 devices). The seconds moved with the load of the
shared machine, so compare the iterations.

| case | iterations per clock | timepoints per clock | s per clock |
|---|---|---|---|
| reltol 3e-3, tmax 100 ns | 381 | 95 | 0.059 |
| reltol 1e-3, tmax 100 ns | 438 | 125 | 0.073 |
| reltol 1e-3, tmax 20 ns | 508 | 159 | 0.080 |
| reltol 1e-4, tmax 100 ns | 1053 | 317 | 0.158 |

At the probe's settings (reltol 3e-3, tmax 100 ns) that is half the stand-in generator's 790
iterations and twice the 195 of the 26-device generator whose gaps were only 0.1 to 0.3 ns. A scratch variant of the same
topology with every device at minimum length (gaps of about 0.1 ns, 30 fF on each line, not kept
in the repository) took 367 iterations at reltol 1e-3 and 807 at 1e-4, so the slow stages add
about a fifth at reltol 1e-3 and a third at 1e-4. Nearly all of the timepoints fall in the 10 ns after each CLK
edge, while the cascade of seven stages switches.

The comparator sets a tolerance of its own. At the default reltol of 1e-3 the StrongARM latch
resolved its input only to several millivolts and the comp_tran testbench read a memory of more
than 6 mV that disappears at 1e-4 (scratch runs of 2026-12-23, tt). So the whole-modulator
transient cannot simply loosen reltol to save time, and at 1e-4 the clock generator alone
already costs 0.16 s per clock, more than the 0.12 s that the plan gives the whole schematic
transient. This is open for the modulator transient.

## The schematic dsm2

The modulator of `doc/cells.md` has 154 MOSFETs and 124 cap_cmim units, against the stand-in's 187
and 48, and 1300 equations. Its clock generator makes the gaps from gate delays with no
capacitor, the CMFB's refresh plates are recharged once a clock, and `VBN`, the CMFB's reference,
carries four MIM units. The figures below come from the `sndr` testbench (`doc/testbenches.md`)
at tt, 27 °C and 3.3 V unless a case says otherwise, one thread each, on this machine while seven
or eight other runs shared its eight cores. The cases are in `study/simulation_cost/dsm2_runs.py`,
and the long runs are `signoff sim signoff/dsm2_full.toml sndr` at one corner each, of
2026-12-23.

### Cost at the bench's settings

At reltol 1e-4, trapezoidal integration and tmax 5 ns, 300 clocks after the warm-up (case
`bench_300`) cost 1.46 s per clock, with 403 accepted and 79 rejected points and 1553 Newton
iterations per clock, at 0.94 ms per iteration. With KLU in place of Sparse the same run costs
1.12 s per clock. That is nine to twelve times the schematic target of 0.12 s per clock, and a
4096-clock run takes 80 to 100 minutes. The long tt run gave the same, 1.41 s and 1558
iterations per clock over its 1106 clocks. The seconds in this section were taken with seven
or eight runs on the machine's eight cores, so compare the cases by their iterations.

| case | settings | clocks | s per clock | iterations per clock | points per clock | rejected per clock |
|---|---|---|---|---|---|---|
| `bench_300` | reltol 1e-4, tmax 5 ns | 300 | 1.46 | 1553 | 403 | 79 |
| `cost` | the same | 40 | 1.40 | 1557 | 401 | 79 |
| `cost_klu` | the same with KLU | 40 | 1.12 | 1556 | 401 | 79 |
| `tight_50u_5n` | reltol 5e-5, tmax 5 ns | 300 | 1.70 | 1864 | 467 | 104 |
| `c_20n` (scratch) | reltol 1e-4, tmax 20 ns | 300 | 1.13 | 1295 | 271 | 82 |

The points per clock are set by the edges. At tmax 5 ns the quiet part of a clock needs about
190 points, and the rest, about 210, follow the seven stages of the clock generator after each
CLK edge and the switches and OTAs after each phase edge. The clock generator alone took 317
points and 1053 iterations per clock at reltol 1e-4 (section above), so it sets most of the
whole block's points, and each of those points costs the whole block's 154 devices.

### Extraction ratio

The laid-out cells (ota, comp, clkgen, dacsel) were placed into the schematic modulator from
their extraction by `signoff extract`, once with `parasitics = "rc"` and once with `"c"`, and
the case `cost` (40 clocks after the warm-up) was run on each.

| netlist of ota, comp, clkgen and dacsel | solver | MOSFETs | equations | s per clock | against the schematic |
|---|---|---|---|---|---|
| schematic | Sparse | 154 | 1300 | 1.40 | 1 |
| schematic | KLU | 154 | 1300 | 1.12 | 1 |
| extracted, `parasitics = "c"` | Sparse | 182 | 1836 | 10.4 | 7.4 |
| extracted, `parasitics = "c"` | KLU | 182 | 1836 | 1.79 | 1.60 |
| extracted, `parasitics = "rc"` | Sparse | 182 | 2488 | 37.4 | 26.8 |
| extracted, `parasitics = "rc"` | KLU | 182 | 2488 | 4.74 | 4.23 |

The iterations per clock hardly change (1557 to 1626), but the coupling capacitances of the
extraction fill the matrix (24,910 fill-ins against 1,142 for the schematic), and Sparse then
spends 70 % of the time factoring it. KLU keeps the factoring cheap, so the testbenches now
run with KLU. With RC extraction the wiring resistances add 650 nodes, and the ratio is 4.2 with KLU and 27
with Sparse. The OTA is the largest part of the ratio, because its extraction has one device
per finger, 48 against the schematic's 20. Only the integrators and dsm2 itself stay
schematic here, so the whole extracted block will cost more again.

### What CI can hold

X, CI's time without SNDR runs, is 37 min 47 s on two cores (`.ci/run` of a clean clone under
`taskset -c 0,1`, 2026-12-23, exit 0), of which the specification table took 1235 s and the
planted faults 771 s. The same run on six cores took 21 min 24 s, with 494 s and 631 s. One
4096-clock SNDR run of the block with its laid-out cells would take the schematic's 1.12 s per
clock times the capacitance-only ratio of 1.60, over 4128 clocks, about 123 minutes, against
(60 - X)/4 = 5.6 minutes for a 2-core CI and (60 - X)/2 = 11 minutes for this machine. So the
`sndr` bench stays out of CI, in `signoff/sndr.toml` for the full form, and its rows stay in
`signoff/pending`. It would need to be eleven times cheaper to enter even on eight cores.

### Convergence with PULSE clocks

With PULSE clocks no run of 4096 clocks completed. Every run at the bench's settings stopped with `Timestep
too small` at a CLK edge, within the first picoseconds of the edge:

| run | settings | stopped at clock | node named |
|---|---|---|---|
| tt, 3.3 V, 27 °C | bench, 0.1 ns CLK edges | 1106.5 | xdut.p1d |
| ss, 3.0 V, 125 °C, bcs | bench | 1082.5 | xdut.p1d |
| ff, 3.6 V, -40 °C, wcs | bench | 26.5 | vbn |
| tt, mismatch sample 1 | bench | 1011.5 | xdut.xclk.clkb |
| tt, mismatch sample 2 | bench | 7.5 | xdut.xclk.clkb |
| tt, mismatch sample 3 | bench | 1034.5 | xdut.p1d |
| tt, 5 ns CLK edges | bench | 135 | vbn |
| tt | bench with KLU | 1106.5 | xdut.p1 |
| tt | bench with KLU, tmax 20 ns | 1021.5 | xdut.p1d |
| tt, int1's DAC references swapped (the dac_swap copy) | bench | 500.5 | xdut.p1d |
| tt | bench, 300 clocks | none | |
| tt | reltol 5e-5, 300 clocks | none | |
| tt | reltol 1e-5, tmax 1, 2, 3, 5 or 10 ns; reltol 2e-5 or 3e-5 | 5.5 to 7.5 | xdut.p1d, xdut.xclk.clkb |
| tt | reltol 1e-4, tmax 1 ns | 5.5 | xdut.p1d |

The four runs at tt and ss stopped between clock 1011 and 1107, which is where the 750 Hz input
passes its negative peak (clock 1024). No run stopped near the positive peak (clock 341). The
tighter settings stopped earlier, within the first 5.5 to 7.5 clocks, while the CMFB settles
from its starting point.

A screen of simulator settings on three stopped runs (the reltol 1e-5 run at clock 5.5, mismatch
sample 2 at clock 7.5 and ff at clock 26.5), each rerun to 30 µs, found no setting that cures
them all:

| change | reltol 1e-5 run | sample 2 | ff |
|---|---|---|---|
| none | 5.5 | 7.5 | 26.5 |
| gear | 5.5 | 7.5 | 26.5 |
| backward Euler (maxord 1) | 5.5 | ran | 7.5 |
| KLU | 5.5 | 7.5 | ran |
| pivrel 0.1 | 5.5 | 7.5 | 26.5 |
| gmin 1e-9 | | 7.5 | 26.5 |
| vntol 1e-4 | 5.5 | 7.5 | ran |
| abstol 1e-10 | 5.5 | | |
| itl4 50, xmu 0.3 | 5.5 | | |
| rshunt 1e9 | 5.5 | 7.5 | ran |
| chgtol 1e-12 | 12.5 | ran | 13.5 |
| trtol 100 | ran | ran | 18 |
| CLK edges of 1 ns | 7.5 | ran | ran |
| 200 Ω in series with CLK | 5.5, at `clk` | 7.5, at `clk` | ran |
| slow devices at 2 µm instead of 1.73 µm | 5.5 | ran | ran |
| 100 MΩ from each floating series node of clkgen to VDD (diagnostic only) | 5.5 | 7.5 | ran |
| 100 MΩ from each floating series node of dacsel to its rail (diagnostic only) | 5.5 | ran | ran |
| clock inverter twice as wide | 5.5 | | |
| the second NOR's two CLK devices twice as wide | ran | | |
| every 0.3 µm device of clkgen at 0.6 µm, the slow ones at 3.46 µm | 5.5 | 7.5 | 5.5 |

Gear, KLU, the pivot tolerance, gmin, vntol and abstol left the first two stops at the same
instant, so the stop does not depend on the integration method or on the linear solver.
Options that change the step history (rshunt, chgtol, trtol, a slower edge) move it to another
edge. The stops recur at clocks 5.5 and 7.5 across corners and circuit variants, where the
starting transient of every run looks alike, although the states there are unremarkable. A clock source with smooth tanh edges and no breakpoints stopped within the first four
clocks. A two-inverter buffer in front of the clock generator's NOR gates (a scratch copy of
`clkgen.spice`, 32 devices) ran 100 clocks with a 0.1 ns edge and stopped at clock 18.5 with a
5 ns edge, where the unbuffered generator had run 100 clocks.

So the convergence is not settled. The stops come within 1.3 ps after a CLK edge starts, and the
nodes they name are the clock input, with 200 Ω in series the `clk` pin itself, and the phase
lines that drive the gates of the clock generator's slow 1.73 µm pmos devices (`clkb`, `p1`,
`p1d`), or through a NaN the first free node (`vbn`). A run that saved every eighth of a clock
up to the ss stop (`build/study/diag_ss`) showed every state, CMC, VBN and the OTAs' folding
nodes inside their normal ranges up to the last clock, so the stop is not a circuit overload.
That the three tt-class runs stopped near the input's negative peak may be chance. Tighter
settings put more points on each edge and stopped sooner, which fits a rare failure at a
point on the edge rather than an error that accumulates. We have not found the device whose
evaluation fails. The next step is to run a stopped case with an
iteration-limited copy of PSP103, built at run time in a study and never kept, to see which
terminal voltages it limits at the failing edge.

### Convergence with PWL clocks

The PULSE clock was the first cause of the stops above. ngspice-45's PULSE source places itself
in the period with floor(), and where (t - TD)/PER falls a rounding error short of an integer it
drops the breakpoint of the edge. The step that follows then crosses the whole 0.1 ns edge at a
tenth of tmax, it is rejected, and the retry starts from the rejected point, because ngspice
evaluates OSDI devices at the last iterate. In a clock-into-RC deck the PULSE source loses
exactly the edges at clocks 5.5, 7.5 and 500.5 and every second edge from clock 1001.5 on, where
the stops of the table above clustered (`doc/testbenches.md`, `tests/test_netlist_clock.py`).
Every testbench clock is now a PWL source with a repeat.

The `sndr` bench with the PWL clock, at the bench's settings (reltol 1e-4, trapezoidal, tmax 5 ns,
KLU) on the schematic with the kit's models and no noise sources, gave the runs below
(`study/simulation_cost/dsm2_runs.py pwl_tt pwl_ss pwl_ff pwl_sample_1 pwl_sample_2
pwl_sample_3`, 2026-12-24, read by `study/transient_stops/records.py`). The mismatch samples
use the kit's mismatch sections with seeds 1 to 3, as signoff's samples do. The ideal SNDR is the
behavioural model's for the same input samples and warm-up. Six to eight runs shared the eight
cores.

| run | clocks reached | stop | SNDR (dB) | SFDR (dB) | ideal SNDR (dB) | s per clock | iterations per clock |
|---|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 °C | 4040.5 | `vbn`, NaN | | | 87.47 | 1.56 | 1562 |
| ss, 3.0 V, 125 °C, bcs | 4128.5, complete | | 80.68 | 84.68 | 87.47 | 1.53 | 1507 |
| ff, 3.6 V, -40 °C, wcs | 537.5 | `vbn`, NaN | | | 87.47 | 1.65 | 1646 |
| tt, mismatch sample 1 | 4128.5, complete | | 85.27 | 90.78 | 87.47 | 1.57 | 1566 |
| tt, mismatch sample 2 | 4128.5, complete | | 85.08 | 90.96 | 87.47 | 1.57 | 1568 |
| tt, mismatch sample 3 | 3333.5 | `vbn`, NaN | | | 87.47 | 1.62 | 1558 |

These are the first complete 4096-clock runs of dsm2 with the kit's models. Three stops remain,
one in about 6,700 clocks, and each comes half a clock into the count, where CLK rises and the
clock generator raises P1 a few ns later. A complete run costs about 1.56 s per clock, 107 min
for 4128 clocks on the schematic, and about 170 min with the laid-out cells at the extraction
ratio of 1.60, against T = (60 - X)/4 = 5.6 min.

#### Where the runaway starts

ngspice names only the first free node (`vbn`) once a NaN has filled the solution, so we probe
the Newton iterates themselves. `study/transient_stops/railwatch.py` puts a probe on every net of
every cell. The probe (`railwatch.va`, compiled by OpenVAF into the run folder) is an OSDI device
that draws no current and prints its node's voltage at each evaluation where it lies outside the
rails, or at every evaluation after a given time. A probed run takes a Newton path of its own (the
ff run stopped at clock 453.5 with probes and at 537.5 without, and one probed power run did not
stop at all), but every probed run that stopped shows the same start. The first failed attempt of the probed power run at sf, -40 °C
(`build/study/transient_stops/rw_eq_sf_cold`, stopped at clock 9.5 like the unprobed run) reads:

| iteration | P1 | tail | DP | DN | ON | OP |
|---|---|---|---|---|---|---|
| accepted point | 0.09 | 0.92 | 2.45 | 2.45 | 3.30 | 3.30 |
| 1 | 0.52 | 1.00 | 2.55 | 2.55 | 3.31 | 3.31 |
| 2 | 1.48 | 1.18 | 2.77 | 2.77 | 3.35 | 3.35 |
| 3 | 1.36 | -1.35 | 2.74 | 2.74 | 3.35 | 3.35 |
| 4 | 1.27 | -0.36 | -0.82 | -0.90 | 3.27 | 3.27 |
| 5 to 8 | 1.3 | -0.4 to -0.1 | -0.1 to 0.5 | -0.3 to 0 | 1.5 to 2.0 | 1.9 to 2.5 |
| 9 | -40 | 597 | -8962 | 2516 | 10980 | -17920 |

The attempt is a step of 0.17 ns in which P1 rises from 0.1 to 1.4 V, so the comparator's tail
device turns on within one step. Newton first throws the tail node 1.35 V below ground, then pulls
DP and DN down from 2.7 V to below ground, and the latch then regenerates inside the Newton loop
until its nodes stand at kilovolts and PSP103 returns a NaN. The NaN then fills every retry. The
probed 4096-clock run at ff (`build/study/transient_stops/railwatch_ff2`, stopped at clock 453.5)
shows the same order in a step of 0.11 ns: the tail at -1.92 V in the second iteration, DP and DN
at 0 V in the fourth, and the latch at -170 and 146 V in the sixth.

The node where the runaway starts, the comparator's tail, holds a defined potential in both
phases. In phase 1 the tail device joins it to VSS. In phase 2 the input pair recharges it every
clock from DP and DN, which the equalizer joins and the cross-coupled nmos devices recharge from
ON and OP, and those the reset devices hold at VDD. By the plan's rule the stop is then the tool's
once the same whole run completes under the iteration-limited copy of PSP103, which the SNDR
analysis builds. Until then the stops fail their rows and the reasons in `signoff/pending` name
them.

#### Four reset devices in the comparator

The floating-node rule was applied first to the comparator's inner nodes, whose potential in
phase 2 is set only by subthreshold currents. A variant with DP and DN each reset to VDD by a
pmos device instead of the equalizer (21 devices) held every comparator row on the extracted cell
(memory 0 mV, decision 2.38 to 5.17 ns, static current at most 0.80 nA, `signoff sim
signoff/dsm2.toml comp_tran`, 2026-12-24), but it made the runs stop sooner:

| run | equalizer (the design) | four reset devices |
|---|---|---|
| tt | 4040.5 | 860.5 |
| ss | complete | no stop in 71 min, about 3000 clocks, when the run was ended |
| ff | 537.5 | complete, 86.65 dB |
| sample 1 | complete | 535.5 |
| sample 2 | complete | 73.5 |
| sample 3 | 3333.5 | 103.5 |
| power bench, 15 points of 80 clocks | 1 stop (sf, -40 °C, clock 9.5, with the clock generator's slow devices at 1.72 µm) | 4 stops (clocks 21.5 to 78.5) |

Its probed power runs at fs, 125 °C and sf, -40 °C stopped at clock 37.5 with the same start at
the tail node. Holding DP and DN at VDD until P1 passes VDD - |Vtp| lets the tail device pull the
tail node down against the pair alone, and the tail node led every runaway in either form. So
the variant was taken back, and the comparator keeps its equalizer.

#### The power bench and the dac_swap copy

The `power` bench runs 16 clocks of warm-up and 64 measured clocks at the 15 points of the
supply-current row. In CI's short sign-off of the clean clone of 2026-12-24 (schematic dsm2,
`signoff run signoff/dsm2.toml`), 14 points ran all 80 clocks and drew 53.13 to 54.33 µA, and
tt at -40 °C stopped at clock 79.5, again as P1 rose. A probed rerun of that point
(`railwatch.py --rerun`) ran to its end, so its start was not traced. The earlier CI run with
PULSE clocks had stopped at one point too (ff, 27 °C, clock 7.5).

| point at 3.3 V | -40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt | stopped at clock 79.5 | 53.71 µA | 54.13 µA |
| ss | 53.13 µA | 53.54 µA | 53.97 µA |
| ff | 53.48 µA | 53.92 µA | 54.33 µA |
| sf | 53.19 µA | 53.63 µA | 54.06 µA |
| fs | 53.39 µA | 53.80 µA | 54.22 µA |

The dac_swap copy (int1's references swapped, `dsm2_runs.py pwl_tt` on a patched netlist) stopped
at clock 440.5 with the PWL clock, against 500.5 with PULSE, so the fault still gets no SNDR
figure from the kit's models.

### Step settings under the limited copy

Under the iteration-limited copy of PSP103 no run stops, so the step settings can be screened
against the converged reference that the kit's binary could not run (reltol 1e-5, every such
run stopped within 7.5 clocks). Each setting ran the sndr bench at tt over 1100 clocks after
the warm-up with the PWL clock, and its per-clock residuals were held against the reference's
by the residual method over the 1100 clocks (`make sndr-standin`, `meshsizer.standin.report`,
2026-12-24; the row at tmax 20 ns with reltol 3e-4 is the first 1100 clocks of the analysis's
whole tt run of the same deck). Up to sixteen runs shared the eight cores, so the seconds are
high and only comparable within the table.

| setting | s per clock | Newton iterations per clock | points per clock | residual difference to reltol 1e-5 (V²) | holds (limit 1.26e-9 V²) |
|---|---|---|---|---|---|
| reltol 1e-5, tmax 5 ns (reference) | 3.43 | 3026 | 702 | | |
| reltol 1e-4, tmax 5 ns (the bench) | 2.04 | 1561 | 407 | -9.2e-11 | yes |
| reltol 1e-4, tmax 20 ns | 1.67 | 1302 | 275 | -2.05e-10 | yes |
| reltol 3e-4, tmax 20 ns | 1.07 | 995 | 198 | +3.69e-10 | yes |
| reltol 3e-4, tmax 50 ns | 1.18 | 943 | 175 | +3.14e-10 | yes |
| reltol 1e-3, tmax 20 ns | 0.88 | 732 | 137 | +6.25e-5 | no, by four and a half decades |
| reltol 1e-3, tmax 50 ns | 0.74 | 670 | 113 | | no: an undecided bit at clock 361 |

The cheapest setting that holds is reltol 3e-4 with tmax 50 ns in iterations (943 per clock) and
reltol 3e-4 with tmax 20 ns in the seconds measured; the two differ by 5 % in iterations, and the
analysis runs at tmax 20 ns, which was chosen before the screen ended from the issue's probe and
holds at 29 % of the limit. Both are about 0.6 of the bench's iterations, so step settings buy
less than a factor of two of the tenfold that the budget asks for. With the kit's binary, the
cheap setting stopped every run within 40 clocks (`doc/sndr_standin.md`), so sign-off keeps the
bench's settings.

### Residuals

`meshsizer/check/residuals.py` takes each run's own samples, forms the per-clock residuals
Δv1 - a1(u - y) and Δv2 - a2(v1 - b2·y) with their means removed, refers them to the input (int1's
by 1/a1, int2's by its first difference over a1·a2) and takes their in-band power with a Hann
window. Two runs agree when their totals differ by less than 1.26e-9 V², the in-band noise that
the 70 dB row allows at -6 dBFS (1.26e-8 V²) less 10 dB.

The converged reference that the method asks for, reltol 1e-5, could not be run: every run at
reltol 1e-5 (tmax 1, 2, 3, 5 and 10 ns) stopped within 7.5 clocks, as did reltol 2e-5 and 3e-5.
The tightest setting that ran 300 clocks is reltol 5e-5 with tmax 5 ns (case `tight_50u_5n`),
so the bench's settings were compared with that, over the same 300 clocks after the warm-up:

| run | e1 in band (V²) | e2 in band (V²) | total (V²) | against reltol 5e-5 | verdict |
|---|---|---|---|---|---|
| reltol 5e-5, tmax 5 ns | 3.07e-11 | 1.6e-13 | 3.08e-11 | | |
| reltol 1e-4, tmax 5 ns (the bench) | 2.09e-11 | 1.2e-13 | 2.10e-11 | -9.8e-12 | PASS |
| reltol 1e-4, tmax 20 ns (scratch `c_20n`) | | | 2.45e-11 | -6.3e-12 | PASS |

Both differ from the tighter run by under 1 % of the limit. This shows that the bench's settings
agree with a run at half their tolerance, not with a converged one. Over the longer records the
residuals grow with the signal: the first 978 clocks of the long runs gave 1.5e-9 V² at tt,
1.6e-9 V² for two mismatch samples and 5.0e-10 V² at ss, mostly in e1. A residual in step with
u - y is a coefficient error of int1 (1e-4 of a1 gives 1.6e-9 V² at -6 dBFS), which the loop
takes as a gain error, so these figures say little about the SNDR. The comparison of an
RC-extracted block with a capacitance-only one waits for the layout of dsm2.

```
python3 -m meshsizer.check.residuals build/sizing/dsm2.json RUN/sndr_samples.txt REFERENCE/sndr_samples.txt build/reports/residuals.json --clocks 1024
```

## Running it

```
# from the project root
python3 study/simulation_cost/run.py             # every case, three at a time, about half an hour
python3 study/simulation_cost/run.py base gear   # named cases
python3 study/simulation_cost/run.py --list      # the cases and their settings
python3 study/simulation_cost/run.py --summary   # table from the runs on disk
python3 study/simulation_cost/clkgen_alone.py build/sizing/clkgen.json build/netlist/clkgen.spice build/study/simulation_cost/clkgen.json
```

Each case writes `case.sp`, `case.log`, `waves.txt` and `figures.json` into `build/study/simulation_cost/CASE/`, and the table of all cases goes to `build/study/simulation_cost/summary.md`. The script copies the kit's `.spiceinit` into each folder and sets `PDK=ihp-sg13g2` and `OMP_NUM_THREADS=1`, because the machine's `PDK` names another kit. Run `operating_point` before the others, or together with them, since its time is taken off every per-clock figure.
