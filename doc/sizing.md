# Sizing of the integrators

Both integrators of dsm2 sample on phase 1 and integrate on phase 2 with bottom-plate sampling.
Cs1 samples the input and, on phase 2, takes VREFP or VREFN on its bottom plate, so it is also
int1's DAC capacitor. int2 samples int1's output on Cs2 and has a DAC capacitor of its own
(Cdac2), whose bottom plate sits at VCM on phase 1 and goes to VREFP or VREFN on phase 2. Each
integrator has an OTA of its own (`ota` and `ota2`, two sizings of one folded-cascode template),
and every capacitor is a whole number of one unit cap_cmim, so the coefficients a1 = 1/4,
a2 = 1/10 and b2 = 1/2 of the behavioural model (`doc/model.md`) come out exactly.

`make size` runs these steps, each writing a file under `build/sizing/` for the next:

| step | module | output |
|---|---|---|
| bias current of each candidate reference at every corner, relative to tt | `size/bias_corners.py` | `bias_corners.json` |
| both OTAs, sized at the lowest bias of the chosen reference | `size/ota.py` | `ota.json`, `ota2.json` |
| each OTA's differential output range at its worst corner, from a DC sweep | `size/ota_range.py` | `ota_range.json`, `ota2_range.json` |
| coefficient scaling within the measured ranges | `dsm/scaling.py` | `build/model/dsm2.json` |
| on-resistance and gate charge of one nmos and one pmos at every potential, corner, temperature and supply | `size/switch_sweep.py` | `switch_sweep.json` |
| input-referred noise spectrum of the sized OTA at each budget point | `size/ota_noise.py` | `ota_noise.json` |
| in-band noise budget and the smallest Cs1 | `size/noise_budget.py` | `noise_budget.json` |
| unit capacitor, arrays, switch widths and the charge-injection minima | `size/capacitors.py` | `capacitors.json` |
| the OTAs' assumed loads held against the sized capacitors | `size/ota_loads.py` | `ota_loads.json` |
| the modulator's current at the lowest, typical and highest bias | `size/current_forecast.py` | `current_forecast.json` |

Every figure below comes from `make all` of 2026-12-25 unless another run is named. The comparator, the clock generator and the DAC select are sized in `doc/cells.md`.

## Bias over the corners

The OTAs take their bias from one reference, and its current moves with process, temperature and
the rppd corner. The OTA's tail must slew and settle at the lowest current of the whole corner
set, while the modulator must stay under the 60 µA supply_current row at the highest. So the
bias is predicted before anything else is sized, for three candidates:

- `cgm`, a constant-gm reference (a beta multiplier with a 4:1 pair and rppd in the source of the
  wide device). Its current follows 1/(µ R²), so it rises with temperature.
- `vgs`, a gate voltage over rppd (a diode-connected device whose VGS sits across the resistor).
  Its current follows VGS/R, and VGS falls with temperature.
- `sum`, the two added, with the share of `cgm` chosen for the least spread in steps of 0.05.

Each reference is solved from the nmos gm/ID table at every point: the tables carry the kit's
mobility and threshold over temperature and its oxide and threshold corners, and the resistor
follows the kit's rppd sheet resistance (260, 234 and 286 Ω/sq at typ, bcs and wcs) with its
temperature coefficients (170e-6 /K and 0.4e-6 /K²). Both references are sized at tt, 27 °C
and typical rppd for 1 µA in 10.3 µm × 4 µm devices at gm/ID 15 (56.4 kΩ for `cgm`, 634 kΩ
for `vgs`). The points are every corner of both sign-off forms at -40, 27 and 125 °C, and the
crossings of the process corner against the opposite rppd corner. The ratios, relative to tt at
27 °C and typical rppd:

| process | temp (°C) | rppd | kind | cgm | vgs | sum (0.4 cgm) |
|---|---|---|---|---|---|---|
| tt | 27 | typ | sign-off | 1.000 | 1.000 | 1.000 |
| tt | -40 | typ | sign-off | 0.832 | 1.105 | 0.996 |
| tt | 125 | typ | sign-off | 1.269 | 0.806 | 0.991 |
| ss | -40 | bcs | sign-off | 0.981 | 1.332 | 1.191 |
| ss | 27 | bcs | sign-off | 1.170 | 1.216 | 1.198 |
| ss | 125 | bcs | sign-off | 1.481 | 1.003 | 1.194 |
| ff | -40 | wcs | sign-off | 0.724 | 0.918 | 0.840 |
| ff | 27 | wcs | sign-off | 0.870 | 0.822 | 0.841 |
| ff | 125 | wcs | sign-off | 1.104 | 0.643 | 0.827 |
| sf | -40 | typ | sign-off | 0.842 | 1.146 | 1.024 |
| sf | 27 | typ | sign-off | 1.004 | 1.041 | 1.026 |
| sf | 125 | typ | sign-off | 1.276 | 0.847 | 1.018 |
| fs | -40 | typ | sign-off | 0.829 | 1.062 | 0.969 |
| fs | 27 | typ | sign-off | 0.996 | 0.957 | 0.973 |
| fs | 125 | typ | sign-off | 1.259 | 0.763 | 0.961 |
| ss | -40 | wcs | crossing | 0.740 | 1.069 | 0.938 |
| ss | 27 | wcs | crossing | 0.891 | 0.973 | 0.940 |
| ss | 125 | wcs | crossing | 1.130 | 0.794 | 0.928 |
| ff | -40 | bcs | crossing | 0.951 | 1.145 | 1.067 |
| ff | 27 | bcs | crossing | 1.139 | 1.030 | 1.073 |
| ff | 125 | bcs | crossing | 1.443 | 0.815 | 1.066 |

| reference | lowest | highest | spread |
|---|---|---|---|
| cgm | 0.724 (ff, -40 °C, wcs) | 1.481 (ss, 125 °C, bcs) | 2.05 |
| vgs | 0.643 (ff, 125 °C, wcs) | 1.332 (ss, -40 °C, bcs) | 2.07 |
| sum | 0.827 (ff, 125 °C, wcs) | 1.198 (ss, 27 °C, bcs) | 1.45 |

The constant-gm reference alone lies at 0.72 to 1.48 of tt, so the review's estimate of 0.53 to
2.0 was pessimistic, but its spread still doubles the current that a tail sized for the cold
corner draws at the hot one. The two references move in opposite directions with temperature,
so their sum cancels most of it.

### The bias type

We chose the sum, 0.4 of a constant-gm current and 0.6 of a VGS/R current, because its spread
of 1.45 is the least of the three. With it the OTAs are sized at 0.827 of tt and draw at most
1.198 of their tt current. Slew boosting or a class-AB output is not needed to hold the 60 µA
row: the forecast below stays 15 µA under it at the highest bias. It would cut the slewing part
of the tail (about 60 % of int1's budget) and is the way to the 30 µA stretch row, which the
class-A pair misses. The bias cell itself, with its rppd resistors and start-up, is built in
its own issue, so the testbenches still feed `VBN` from an ideal source at every corner and no
row holds the spread yet.

## OTAs

Both OTAs are fully differential folded cascodes with a PMOS input pair and a common-mode
control pin, sized by `size/ota.py` from the integrator they serve (`[int1]`, `[int2]` of
`design/dsm2.toml`). The tail is the current that slews and then settles linearly to 0.1 % of
the output step within 0.85 of the half period, less the 14 ns gap, at the lowest bias ratio.

The slewing starts from the summing node's jump, not from the output step. When phase 2 starts,
the sampled charge reaches the summing node at once and the output follows it through Ci,
because the output's own load is small against Ci. In int1 the node jumps by 1.29 V
differential at the wcs MIM corner, while the output's final step is only 0.49 V, and the output
first moves the wrong way by most of the jump. The schematic's settle bench showed this: with
the tail sized from the output step alone (3.71 µA), int1 settled in 409 to 554 ns at the 45
points against a prediction of at most 401 ns (`signoff run signoff/dsm2.toml` of 2026-12-25,
before this change), and the probe's waveform at tt jumped to -1.73 V from -0.50 V before
slewing back. The sizing therefore takes `input_jump_v` as its slewing step, and
`size/ota_loads.py` holds it against the capacitors once they are sized.

| figure | ota (int1) | ota2 (int2) |
|---|---|---|
| load, assumed (real at wcs MIM) | 0.90 pF (0.78 pF) | 0.80 pF (0.67 pF) |
| feedback factor, assumed (real) | 0.75 (0.771) | 0.80 (0.858) |
| output step, assumed (real) | 0.50 V (0.486 V) | 0.20 V (0.146 V) |
| summing-node jump, assumed (real) | 1.40 V (1.288 V) | 0.70 V (0.617 V) |
| tail | 7.42 µA | 4.41 µA |
| supply current at tt | 18.3 µA | 11.7 µA |
| over the bias (0.827 to 1.198) | 15.1 to 21.9 µA | 9.7 to 14.0 µA |
| input pair | 2 × 50 µm × 1 µm | 2 × 15.5 µm × 1 µm |
| gm, UGF | 67.1 µS, 11.9 MHz | 33.1 µS, 6.6 MHz |
| DC gain, predicted | 92.4 dB | 91.1 dB |
| slewing time at the lowest bias, predicted | 248 ns | 155 ns |

int1's OTA keeps the 50 µm² pair that holds its flicker noise down. int2's noise reaches the input
through int1's gain and shaping, so its pair is sized by gm/ID alone. The OTA's hold phase (phase
1, when Cs2 is put on int1's output) asks for 294 fC and a load over beta of 0.66 pF, both under
the integrating phase's 378 fC and 1.01 pF, and `ota_loads` holds that too.

The real loads are from the sized capacitors with 60 fF of output wiring, one CMFB sense unit
and, on int2, 20 fF of comparator input. They are estimates until the integrators are extracted.

## Output range and coefficient scaling

The coefficient scaling used to take a hand estimate of 0.9 V for the integrators' allowed
differential swing. `size/ota_range.py` now measures it. The bench forces the differential
output from -2 V to +2 V in 20 mV steps through an inductor loop with a DC shift, with the
`ota_ac` bench's CMFB source, and at each step takes the operating point and the gain at 1 Hz.
The range is the reach on each side before the gain falls 6 dB under its peak or the output
stops following the forced value within 5 %, and the smaller side counts. The bias current at
each point is the sizing's, scaled by the chosen reference's ratio.

| point | bias ratio | ota range | ota peak gain | ota2 range | ota2 peak gain |
|---|---|---|---|---|---|
| ss, 3.0 V, -40 °C, wcs | 0.938 | ±1.24 V | 93.3 dB | ±1.24 V | 92.0 dB |
| ss, 3.0 V, 125 °C, bcs | 1.194 | ±1.36 V | 88.9 dB | ±1.36 V | 87.6 dB |
| ff, 3.0 V, -40 °C, wcs | 0.840 | ±1.42 V | 93.0 dB | ±1.42 V | 91.8 dB |
| ff, 3.0 V, 125 °C, bcs | 1.066 | ±1.52 V | 86.4 dB | ±1.52 V | 85.1 dB |
| sf, 3.0 V, -40 °C, typ | 1.024 | ±1.28 V | 93.1 dB | ±1.26 V | 91.9 dB |
| sf, 3.0 V, 125 °C, typ | 1.018 | ±1.42 V | 89.2 dB | ±1.42 V | 88.0 dB |
| fs, 3.0 V, -40 °C, typ | 0.969 | ±1.36 V | 92.9 dB | ±1.36 V | 91.6 dB |
| fs, 3.0 V, 125 °C, typ | 0.961 | ±1.50 V | 88.0 dB | ±1.50 V | 86.8 dB |
| tt, 3.3 V, 27 °C, typ | 1.000 | ±1.36 V | 92.3 dB | ±1.36 V | 91.1 dB |

The worst point is ss at -40 °C and 3.0 V for both, where the cascodes' thresholds are highest.
The sf and fs points were added after the review below and changed nothing.
A second estimate at tt takes twice the least saturation margin of the output cascodes at zero
output, read from ngspice's `vds` and `vdss` of the PSP instances (1.57 V), and the test holds
the measured range within 0.65 to 1.35 of it (1.30 V at a 0.1 V step, `tests/test_size_ota_range.py`).

With 15 % of the range kept free, each integrator may swing 1.054 V. The scaling then chose
a1 = 1/4, a2 = 1/10 and b2 = 1/2 (it had chosen 1/6, 1/8 and 1/3 with 0.9 V), whose peak swings
up to the stable input of -0.5 dBFS are 0.957 V in int1 and 0.847 V in int2. a2 = 1/8 would
take int2 to 1.059 V, just over. The larger a1 cuts Ci1 from 24 to 16 units and int1's OTA load
with it.

## Current forecast

`size/current_forecast.py` adds every pin's current at 3.3 V, as the supply_current row counts
it: both OTAs and the bias cell at the bias ratio, the dynamic current C V f of the comparator,
the clock generator and the DAC select, and the charge that VREFP, VREFN and VCM deliver. The
bias cell is counted as four branches of 1 µA at tt (two for the beta multiplier, two for the
VGS/R reference), each scaled by its own reference's ratio at the point, because it is not built
yet. A start-up branch, or a summing leg if the cell needs one, is not counted. The digital parts count gate capacitance from the gm/ID
tables (4.29 and 4.42 fF/µm²), the line loads of the sizing files and 8 to 50 fF of wiring per
node, and take every node as switching each clock. The reference currents take Cs1 at the full
reference swing each clock and are an upper bound.

| part (µA) | lowest bias (0.827, ff, 125 °C, wcs) | typical (1.000) | highest bias (1.198, ss, 27 °C, bcs) |
|---|---|---|---|
| ota | 15.15 | 18.32 | 21.94 |
| ota2 | 9.68 | 11.71 | 14.02 |
| bias cell | 3.49 | 4.00 | 4.77 |
| comparator | 0.72 | 0.72 | 0.72 |
| clock generator | 1.75 | 1.75 | 1.75 |
| DAC select | 0.37 | 0.37 | 0.37 |
| VREFP, VREFN | 0.64 + 0.64 | 0.64 + 0.64 | 0.64 + 0.64 |
| VCM | 0 | 0 | 0 |
| total | 32.5 | 38.2 | 44.9 |
| against 60 µA (supply_current) | 27.5 under | 21.8 under | 15.1 under |
| against 30 µA (current_stretch) | 2.5 over | 8.2 over | 14.9 over |

The schematic's power bench is the second estimate. It runs with an ideal 1 µA into `VBN` in
place of the bias cell, so the forecast at the typical bias without the bias cell's 4.00 µA and
with that 1 µA is 35.2 µA. The bench drew 30.69 µA at tt and 27 °C and 29.86 to 31.59 µA at the
14 of 15 points that ran to their end (`signoff run signoff/dsm2.toml` of 2026-12-25), 0.32 to
0.40 µA of it from each of VREFP and VREFN against the 0.64 µA bound. So the forecast is about
15 % high, most of it in the OTAs and the reference bound.

## Capacitors

We chose four units for Cs1. Fewer, larger units would make Ci1 and Ci2 coarse and int2's DAC
capacitor (one unit) large, and more units add devices to every clock of the transient and to
LVS. With Cs1 fixed at four units the unit is Cs1's kT/C minimum divided by four, rounded up to
the 5 nm grid.

| capacitor | units per side | value (fF) | set by |
|---|---|---|---|
| Cs1 | 4 | 560 | kT/C (the budget below) |
| Ci1 | 16 | 2239 | a1 = 1/4 |
| Cs2 | 2 | 280 | a2 = 1/10 |
| Cdac2 | 1 | 140 | a2 b2 = 1/20 |
| Ci2 | 20 | 2798 | a2 b2 = 1/20 |

The unit is a 9.605 µm square of 139.9 fF (126.1 fF at bcs, 153.8 fF at wcs, from the kit's
`cornerCAP.lib`). Both sides hold 86 units and 7,934 µm² of MIM. A square array with a ring of
dummies and 2 µm between plates would take about 19,400 µm², against the 80,000 µm² area limit
for the whole block. The tiler will give the real figure.

## Noise budget

The budget adds every in-band noise power referred to the input, in differential V², at -6 dBFS
(0.125 V² of signal). The terms are:

- kT/C of int1, 4kT/(Cs1 OSR), for a differential integrator that samples on both phases.
- The OTA's thermal noise, sampled once a clock at the end of phase 2. Its white density S (read
  at 1 MHz from `.noise`) is folded by the closed loop's noise bandwidth, which leaves
  S gm / (4 (Cs1 + Cin)) whatever Ci1 is, and 1/OSR of it lies in band. Any load beyond Ci1 only
  lowers it, so this is an upper estimate.
- The OTA's flicker noise, the in-band integral of the `.noise` density above its white floor
  from 125 Hz (the lowest bin that the 16384-clock record counts) to 4 kHz. int1 has no
  correlated double sampling, so it reaches the input one to one.
- kT/C of int2, 4kT(Cs2 + Cdac2)/Cs2² per OSR, shaped by int1's first-order difference and
  divided by a1.
- Quantization noise of the ideal loop, from the behavioural model at -6 dBFS, averaged in power
  over nine 16384-clock records (bins 11, 29 and 43, three phases each). It reads 84.4 dB.

The points are corners of the specification, each held against its SNDR rows with 1 dB of
margin. Cs1 is the smallest value that holds every point, and the stretch row at tt sets it.

| point | corner | kT/C int1 | OTA thermal | OTA flicker | kT/C int2 | quantization | total | SNR | needed |
|---|---|---|---|---|---|---|---|---|---|
| typical | tt, 27 °C, typ | 2.31 | 1.88 | 1.21 | 0.02 | 4.54 | 9.98 | 81.0 dB | 81 dB (sndr_stretch) |
| slow_hot | ss, 125 °C, bcs | 3.41 | 2.89 | 1.95 | 0.03 | 4.54 | 12.83 | 79.9 dB | 67 dB (sndr_corners) |
| fast_cold | ff, -40 °C, wcs | 1.63 | 1.28 | 0.78 | 0.02 | 4.54 | 8.25 | 81.8 dB | 67 dB (sndr_corners) |
| typical_hot | tt, 125 °C, typ | 3.07 | 2.60 | 1.79 | 0.03 | 4.54 | 12.03 | 80.2 dB | none, for the record |

Powers are in units of 1e-10 V². The ss point has the lowest MIM capacitance and the hottest
devices, so it has the most kT/C.

The quantization noise of this loop at -6 dBFS alone is 84.4 dB, so the stretch row's 80 dB leaves
only 3.4 dB for the circuit, and we aimed at 81 dB. Doubling Cs1 buys 1.0 dB at tt (82.0 dB at
1.12 pF, from `noise_budget.snr` on the inputs of 2026-12-23) and doubles the charge the OTA must slew,
so more margin would cost current against the 60 µA limit. The binding rows, 70 dB at tt
and 66 dB at the corners, keep more than 10 dB of margin, which covers the ±4 dB spread of a
4096-clock record.

A second estimate of the budget runs the behavioural model with white input noise of the
budget's size (`tests/test_size_noise_budget.py`). Over three 16384-clock records it agrees
with the sum of quantization and white noise within 1 dB.

### Flicker noise: gate area, no chopping

The first-pass estimate put the input pair's flicker noise above kT/C. With the sized pair of
50 µm² per device the OTA's flicker noise is 1.21e-10 V² at tt, 12 % of the total, while kT/C of
int1 is 2.31e-10 V². Correlated double sampling or chopping in int1 would remove at most that 12 %, which is 0.5 dB
of SNR, for eight more switches in the loop, a chopping clock and the charge injection of its
switches at the OTA's input. So we keep the large input gate area and no CDS or chopping.

Note that the pair is under a third of the flicker noise. The in-band `.noise` summary of the
same runs prints each device's share in rms volts, and the shares of their squares are below
(`make size` of 2026-12-24, with the OTA of that day and its 10 µA tail; not re-run for today's
OTA).
The OTA re-sizing can cut the rest with longer or lower gm/ID current sources.

| devices | share at tt, 27 °C | share at ss, 125 °C |
|---|---|---|
| input pair (M1, M2) | 30 % | 27 % |
| NMOS current sinks (M3, M4, L = 4 µm) | 44 % | 45 % |
| PMOS current sources (M9, M10) | 27 % | 28 % |

## Charge injection

### The thesis's method

Section 4.3.4 of "Design of a Low Power Delta Sigma Modulator for Analog to Digital Conversion"
takes a channel capacitance of 0.05 fF per µm of width, a CMOS switch of 7 µm + 3 µm, half of the
channel charge escaping to each side and a step of at most 0.1 % of the range, and finds a
smallest switched capacitance of 250 fF (equation 4.6). `size/charge.py` computes it the same
way, and its test reproduces 250 fF exactly.

### With SG13G2 gate charge

We redo the method with the charge that the kit's PSP model gives. A DC sweep of the gate from
off to on, with source and drain held together at the switch's potential, integrates the
charge that leaves through source and drain, csg + cdg + cgsol + cgdol. Note that PSP's `cgg`
output holds only the intrinsic part, so half its integral misses the overlap charge and comes
out at about half the transient's pedestal. The sweep covers every process corner, -40, 27 and
125 °C, the three supplies and the potentials from VREFN to VREFP.

The thesis's form, with the kit's charge and 0.1 % of the gate swing, asks for 1.9 pF for Cs1,
1.0 pF for Cs2 and 0.9 pF for Cdac2. That form takes every switch's charge as an error. With
bottom-plate sampling most of it is not:

- The top-plate switch opens first, at VCM. Its charge does not depend on the signal and is the
  same on both sides, so it leaves a common-mode step and, through mismatch, a small offset.
  Neither costs SNDR.
- The bottom-plate switch opens while the top plate floats. Its charge can then change the
  charge on the capacitor only through the top plate's parasitic Cp, and only the part that
  moves with the signal is an error. The step is 0.5 dq Cp / (C (C + Cp)), where dq is the
  spread of the switch's charge over the signal range.
- The DAC switches sit at VREFP or VREFN. Their charge depends on the bit only, which for a
  1-bit DAC is a gain and offset error of the feedback and no distortion.

So the bottom-plate form sets the charge-injection minimum, with Cp taken as 10 fF until
extraction gives it. It asks for 197 fF for Cs1 and 141 fF for Cs2, under their values, so kT/C
sets Cs1 and the coefficient ratios set the rest.

| capacitor | value (fF) | kT/C minimum | thesis form, kit charge | bottom-plate form |
|---|---|---|---|---|
| Cs1 | 560 | 560 | 1940 | 197 |
| Cs2 | 280 | none | 983 | 141 |
| Cdac2 | 140 | none | 945 | none (fixed potentials) |

### Switch widths

Each switch is sized for settling at the slowest corner and then charged at the corner with the
most. A path that charges a capacitor holds two switches in series, and together they may spend
10 % of the phase (488 ns less two 10 ns gaps) on settling to 1e-4, so each switch may have
R_on C of at most 2.5 ns with C at the wcs corner. The on-resistance is taken at 3.0 V over every
corner and temperature and over the potentials the switch conducts at. Transmission gates have
a pmos twice as wide as the nmos. The lengths are the minimum of each device (0.45 µm nmos,
0.4 µm pmos).

The trade is fixed by the device. Both R_on and the channel charge scale with width, so their
product, and hence the time constant times the pedestal, does not depend on it. We therefore
take the smallest width that settles, and every switch leaves a pedestal of about 6 to 14 mV at
the worst corner, most of it common mode as described above.

| switch | kind | conducts at | W (µm), nmos / pmos | R_on worst (kΩ) | R_on allowed (kΩ) | charge worst (fC) | pedestal worst (mV) |
|---|---|---|---|---|---|---|---|
| int1_input | TG | input, 1.0 to 2.0 V | 1.45 / 2.90 | 4.05 (ss, 125 °C, 2.0 V) | 4.06 | 14.0 (ff, 125 °C, 3.6 V) | 13.8 |
| int1_top | nmos | VCM | 1.85 | 4.04 (ss, 125 °C) | 4.06 | 9.1 (ff, -40 °C, 3.6 V) | 9.0 |
| int1_sum | nmos | VCM | 1.85 | 4.04 (ss, 125 °C) | 4.06 | 9.1 (ff, -40 °C, 3.6 V) | 9.0 |
| int1_refp | pmos | VREFP | 3.06 | 4.05 (ss, 125 °C) | 4.06 | 9.1 (ff, 125 °C, 3.0 V) | 9.0 |
| int1_refn | nmos | VREFN | 0.98 | 4.04 (ss, 125 °C) | 4.06 | 5.8 (ff, -40 °C, 3.6 V) | 5.8 |
| int2_input | TG | int1 output, 0.97 to 2.03 V | 0.73 / 1.46 | 8.04 (ss, 125 °C, 2.0 V) | 8.13 | 7.1 (ff, 125 °C, 3.6 V) | 14.0 |
| int2_return | nmos | VCM | 0.93 | 8.04 (ss, 125 °C) | 8.13 | 4.6 (ff, -40 °C, 3.6 V) | 9.0 |
| int2_top | nmos | VCM | 1.39 | 5.38 (ss, 125 °C) | 5.42 | 6.8 (ff, -40 °C, 3.6 V) | 9.0 |
| int2_sum | nmos | VCM | 1.39 | 5.38 (ss, 125 °C) | 5.42 | 6.8 (ff, -40 °C, 3.6 V) | 9.0 |
| int2_dac_reset | nmos | VCM | 0.47 | 15.9 (ss, 125 °C) | 16.3 | 2.3 (ff, -40 °C, 3.6 V) | 9.1 |
| int2_refp | pmos | VREFP | 0.77 | 16.1 (ss, 125 °C) | 16.3 | 2.3 (ff, 125 °C, 3.0 V) | 9.0 |
| int2_refn | nmos | VREFN | 0.30 (minimum) | 13.2 (ss, 125 °C) | 16.3 | 1.8 (ff, -40 °C, 3.6 V) | 7.1 |

The gate drives of these switches are the load that the clock generator must drive.

## Cross-simulation

`make crosssim` holds the predictions against ngspice at tt, 27 °C and 3.3 V, with |ratio - 1| at
most 0.3 and decibel rows within 3 dB. Every figure below is from the run of 2026-12-25
(`build/reports/crosssim_ota.json`, `crosssim_ota2.json` and `crosssim_switches.json`).

Each OTA's gm, UGF and gain come from the `ota_ac` bench and its input noise from `.noise`. The
slewing row puts the OTA in its integrating phase with capacitors that give exactly the feedback
factor, load and summing-node jump that its sizing assumed, biases it at the lowest ratio, steps
the input and takes the time until the differential output is within the linear range of its
final value, and the settling row the time until it is within 0.1 % of the step, against the
budget that the tail was sized to fill. Both run with the loads the sizing assumed, which are
larger than the sized integrators' (the real loads settle faster). The bench also checks that the simulated jump lies within 5 % of the assumed one
(1.414 V against 1.4 V for `ota`), which is the second simulation of the jump's formula.

| row | ota predicted | ota simulated | ota2 predicted | ota2 simulated |
|---|---|---|---|---|
| gm | 67.1 µS | 65.1 µS | 33.1 µS | 32.1 µS |
| UGF | 11.9 MHz | 11.3 MHz | 6.58 MHz | 6.27 MHz |
| DC gain | 92.4 dB | 92.3 dB | 91.1 dB | 91.1 dB |
| input noise at 1 kHz | 3.38e-14 V²/Hz | 3.49e-14 V²/Hz | 9.22e-14 V²/Hz | 9.51e-14 V²/Hz |
| input noise at 1 MHz | 9.46e-16 V²/Hz | 1.01e-15 V²/Hz | 2.22e-15 V²/Hz | 2.35e-15 V²/Hz |
| slewing at the lowest bias | 248 ns | 263 ns | 155 ns | 167 ns |
| settling to 0.1 % at the lowest bias | 401 ns | 387 ns | 401 ns | 405 ns |
| supply current (with the 0.5 µA into `VBN`) | 18.3 µA | 17.6 µA | 11.7 µA | 11.3 µA |

Before the sizing took the summing node's jump, the slewing row read 94.6 ns predicted against
334 ns simulated for `ota`, which is how the missing jump showed in a bench of the OTA alone.

The pedestal of each sized switch is predicted as half its source and drain charge from the
sweep over the capacitor it serves, and simulated as the device opening between two equal
capacitors with a 0.1 ns gate edge. The kT/C row integrates `.noise` of Cs1 between the input
transmission gate and the top-plate switch from 1 Hz to 1 THz against kT/Cs1. Every pedestal
agreed within 6 %.

| row | predicted | simulated |
|---|---|---|
| pedestal, int1_top nmos on Cs1 | 6.42 mV | 6.46 mV |
| pedestal, int1_input nmos on Cs1 | 5.03 mV | 5.05 mV |
| pedestal, int1_input pmos on Cs1 | 4.08 mV | 4.00 mV |
| pedestal, int1_refp pmos on Cs1 | 7.06 mV | 6.91 mV |
| pedestal, int2_refn nmos on Cdac2 | 5.22 mV | 4.94 mV |
| kT/C of Cs1 | 7.40e-9 V² | 7.48e-9 V² |

The planted fault `charge_split` drops the 0.5 split from `size/charge.py`. The capacitors do
not change, because kT/C sets them, but every predicted pedestal doubles and the cross-simulation
fails, which `signoff run` shows as a caught fault.

## Open items

- The bias cell is not built, so every testbench still feeds `VBN` from an ideal source and the
  bias spread of the table above is in no simulated figure.
- The output wiring (60 fF), the comparator's input (20 fF) and the top plate's parasitic (10 fF)
  are estimates until the integrators are extracted.
- The CMFB capacitors of both integrators are sized with the integrator cells.
- The 30 µA stretch row is missed by the forecast at every bias. A class-AB output or slew
  boosting in int1's OTA is the way to it.
