# Sizing of the switched capacitors

Both integrators of dsm2 sample on phase 1 and integrate on phase 2 with bottom-plate sampling.
Cs1 samples the input and, on phase 2, takes VREFP or VREFN on its bottom plate, so it is also
int1's DAC capacitor. int2 samples int1's output on Cs2 and has a DAC capacitor of its own
(Cdac2), whose bottom plate sits at VCM on phase 1 and goes to VREFP or VREFN on phase 2. Every
capacitor is a whole number of one unit cap_cmim, so the coefficients a1 = 1/6, a2 = 1/8 and
b2 = 1/3 of the behavioural model (`doc/model.md`) come out exactly.

`make size` runs four steps, each writing a file under `build/sizing/` for the next:

| step | module | output |
|---|---|---|
| on-resistance and gate charge of one nmos and one pmos at every potential, corner, temperature and supply | `size/switch_sweep.py` | `switch_sweep.json` |
| input-referred noise spectrum of the sized OTA at each budget point | `size/ota_noise.py` | `ota_noise.json` |
| in-band noise budget and the smallest Cs1 | `size/noise_budget.py` | `noise_budget.json` |
| unit capacitor, arrays, switch widths and the charge-injection minima | `size/capacitors.py` | `capacitors.json` |

Every figure below comes from `make size` run on 2026-12-23 with the OTA of `build/sizing/ota.json`
as it stood then (tail 9.90 µA, input pair 50 µm × 1 µm, sized for 10 ns of non-overlap), unless
another run is named. The clock generator later took `int1.nonoverlap_s` to 14 ns
(`doc/cells.md`). In the `make size` run of the same day after that change the tail is 10.00 µA,
the unit 9.61 µm (140.1 fF), Cs1 560 fF, the MIM 10,343 µm², the switch widths within 2 % of
those below, and the budget still 81.0 dB at the typical point.

The comparator, the clock generator and the DAC select are sized in `doc/cells.md`.

## Capacitors

We chose four units for Cs1. Fewer, larger units would make Ci1 and Ci2 coarse and int2's DAC
capacitor (one unit) large, and more units add devices to every clock of the transient and to
LVS. With Cs1 fixed at four units the unit is Cs1's kT/C minimum divided by four, rounded up to
the 5 nm grid.

| capacitor | units per side | value (fF) | set by |
|---|---|---|---|
| Cs1 | 4 | 561 | kT/C (the budget below) |
| Ci1 | 24 | 3369 | a1 = 1/6 |
| Cs2 | 3 | 421 | a2 = 1/8 |
| Cdac2 | 1 | 140 | a2 b2 = 1/24 |
| Ci2 | 24 | 3369 | a2 b2 = 1/24 |

The unit is a 9.62 µm square of 140.4 fF (126.5 fF at bcs, 154.2 fF at wcs, from the kit's
`cornerCAP.lib`). Both sides hold 112 units and 10,365 µm² of MIM. A square array with a ring of
dummies and 2 µm between plates would take about 22,800 µm², against the 80,000 µm² area limit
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
| typical | tt, 27 °C, typ | 2.31 | 1.97 | 1.12 | 0.03 | 4.54 | 9.97 | 81.0 dB | 81 dB (sndr_stretch) |
| slow_hot | ss, 125 °C, bcs | 3.40 | 3.02 | 1.77 | 0.04 | 4.54 | 12.78 | 79.9 dB | 67 dB (sndr_corners) |
| fast_cold | ff, -40 °C, wcs | 1.63 | 1.34 | 0.74 | 0.02 | 4.54 | 8.27 | 81.8 dB | 67 dB (sndr_corners) |
| typical_hot | tt, 125 °C, typ | 3.06 | 2.71 | 1.63 | 0.04 | 4.54 | 11.99 | 80.2 dB | none, for the record |

Powers are in units of 1e-10 V². The ss point has the lowest MIM capacitance and the hottest
devices, so it has the most kT/C.

The quantization noise of this loop at -6 dBFS alone is 84.4 dB, so the stretch row's 80 dB leaves
only 3.4 dB for the circuit, and we aimed at 81 dB. Doubling Cs1 buys 1.0 dB at tt (82.0 dB at
1.12 pF, from `noise_budget.snr` on the same inputs) and doubles the charge the OTA must slew,
so more margin would cost current against the 60 µA limit. The binding rows, 70 dB at tt
and 66 dB at the corners, keep more than 10 dB of margin, which covers the ±4 dB spread of a
4096-clock record.

A second estimate of the budget runs the behavioural model with white input noise of the
budget's size (`tests/test_size_noise_budget.py`). Over three 16384-clock records it agrees
with the sum of quantization and white noise within 1 dB.

### Flicker noise: gate area, no chopping

The first-pass estimate put the input pair's flicker noise above kT/C. With the sized pair of
50 µm² per device it is 1.12e-10 V² at tt, 11 % of the total, while kT/C of int1 is 2.31e-10 V².
Correlated double sampling or chopping in int1 would remove at most that 11 %, which is 0.5 dB
of SNR, for eight more switches in the loop, a chopping clock and the charge injection of its
switches at the OTA's input. So we keep the large input gate area and no CDS or chopping.

Note that the pair is under a third of the flicker noise. The in-band `.noise` summary of the
same runs prints each device's share in rms volts, and the shares of their squares are below
(`make size` of 2026-12-24; an earlier version of this table divided the rms values themselves).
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
1.5 pF for Cs2 and 1.2 pF for Cdac2. That form takes every switch's charge as an error. With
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
extraction gives it. It asks for 196 fF for Cs1 and 153 fF for Cs2, under their values, so kT/C
sets Cs1 and the coefficient ratios set the rest.

| capacitor | value (fF) | kT/C minimum | thesis form, kit charge | bottom-plate form |
|---|---|---|---|---|
| Cs1 | 561 | 561 | 1913 | 196 |
| Cs2 | 421 | none | 1485 | 153 |
| Cdac2 | 140 | none | 1237 | none (fixed potentials) |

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
| int1_input | TG | input, 1.0 to 2.0 V | 1.43 / 2.86 | 4.11 (ss, 125 °C, 2.0 V) | 4.12 | 13.8 (ff, 125 °C, 3.6 V) | 13.6 |
| int1_top | nmos | VCM | 1.82 | 4.11 (ss, 125 °C) | 4.12 | 8.9 (ff, -40 °C, 3.6 V) | 8.8 |
| int1_sum | nmos | VCM | 1.82 | 4.11 (ss, 125 °C) | 4.12 | 8.9 (ff, -40 °C, 3.6 V) | 8.8 |
| int1_refp | pmos | VREFP | 3.01 | 4.12 (ss, 125 °C) | 4.12 | 8.9 (ff, 125 °C, 3.0 V) | 8.8 |
| int1_refn | nmos | VREFN | 0.97 | 4.08 (ss, 125 °C) | 4.12 | 5.8 (ff, -40 °C, 3.6 V) | 5.7 |
| int2_input | TG | int1 output, 1.12 to 1.88 V | 1.14 / 2.28 | 5.46 (ss, 125 °C, 1.88 V) | 5.49 | 10.7 (ff, 125 °C, 3.6 V) | 14.1 |
| int2_return | nmos | VCM | 1.37 | 5.46 (ss, 125 °C) | 5.49 | 6.7 (ff, -40 °C, 3.6 V) | 8.8 |
| int2_top | nmos | VCM | 1.82 | 4.11 (ss, 125 °C) | 4.12 | 8.9 (ff, -40 °C, 3.6 V) | 8.8 |
| int2_sum | nmos | VCM | 1.82 | 4.11 (ss, 125 °C) | 4.12 | 8.9 (ff, -40 °C, 3.6 V) | 8.8 |
| int2_dac_reset | nmos | VCM | 0.46 | 16.3 (ss, 125 °C) | 16.5 | 2.3 (ff, -40 °C, 3.6 V) | 8.9 |
| int2_refp | pmos | VREFP | 0.76 | 16.3 (ss, 125 °C) | 16.5 | 2.2 (ff, 125 °C, 3.0 V) | 8.9 |
| int2_refn | nmos | VREFN | 0.30 (minimum) | 13.2 (ss, 125 °C) | 16.5 | 1.8 (ff, -40 °C, 3.6 V) | 7.0 |

The gate drives of these switches are the load that the clock generator must drive.

## Cross-simulation

`make crosssim` holds the predictions against ngspice at tt, 27 °C and 3.3 V, with |ratio - 1| at
most 0.3. The pedestal of each sized device is predicted as half its source and drain charge
from the sweep over the capacitor it serves, and simulated as the device opening between two
equal capacitors with a 0.1 ns gate edge. The kT/C row integrates `.noise` of Cs1 between the
input transmission gate and the top-plate switch from 1 Hz to 1 THz against kT/Cs1. In the run
of 2026-12-23 (`build/reports/crosssim_switches.json`) every pedestal agreed within 6 %, and the
kT/C row read 7.46e-9 V² against 7.38e-9 V² predicted.

| row | predicted | simulated |
|---|---|---|
| pedestal, int1_top nmos on Cs1 | 6.29 mV | 6.33 mV |
| pedestal, int1_input nmos on Cs1 | 4.94 mV | 4.96 mV |
| pedestal, int1_input pmos on Cs1 | 4.02 mV | 3.94 mV |
| pedestal, int1_refp pmos on Cs1 | 6.92 mV | 6.77 mV |
| pedestal, int2_refn nmos on Cdac2 | 5.20 mV | 4.92 mV |
| kT/C of Cs1 | 7.38e-9 V² | 7.46e-9 V² |

The planted fault `charge_split` drops the 0.5 split from `size/charge.py`. The capacitors do
not change, because kT/C sets them, but every predicted pedestal doubles and the cross-simulation
fails, which `signoff run` shows as a caught fault.

## Open items

- The OTA is still sized for a 1.5 pF load with a feedback factor of 0.6 from `design/dsm2.toml`.
  With these capacitors int1's phase-2 load is Ci1 in series with Cs1 and the OTA's input,
  0.58 pF plus the CMFB capacitors, and the feedback factor is 0.83. The OTA
  re-sizing takes these loads.
- The CMFB capacitors of both integrators are sized with the integrator cells.
- The top plate's parasitic of 10 fF is an estimate until the integrators are extracted.
