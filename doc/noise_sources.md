# Noise sources of the sndr testbench

ngspice's transient carries no device noise, so without help the sndr testbench would measure
quantization and circuit errors only. The bench therefore adds the modulator's own noise at its
input pins, referred to the input, as the noise budget of `doc/sizing.md` books it. The sources
live in the testbench and never in a cell.

## The sources

`meshsizer/size/noise_sources.py` writes `build/sizing/noise_sources.json`, and the bench template
plays it (`meshsizer/netlist/templates/noise_sources.sp.j2`). Four terms are played through three
unit sequences of one value a clock, each with a weight:

| term | unit sequence | variance a clock at tt, 27 °C | in the band (bins 1 to 16) |
|---|---|---|---|
| kT/C of int1, both phases, both sides | white | 4kT/Cs1 = 2.96e-8 V² | 2.31e-10 V² |
| OTA1 thermal noise, sampled at the end of phase 2 | the same white | S gm / (4 (Cs1 + Cin)) = 2.53e-8 V² | 1.98e-10 V² |
| OTA1 flicker noise, the `.noise` density above its white floor | shaped to that density at tt, 27 °C | 2.14e-10 V² | 1.08e-10 V² |
| kT/C of int2, referred through (1 - 1/z) / a1 | first difference of white | 3.79e-6 V² | 3.3e-12 V² |

The in-band figures are those of the budget (2.31, 1.97 and 1.12e-10 V², `doc/sizing.md`) but for
the flicker term, which the budget integrates from 125 Hz and the 4096-clock record holds from its
first bin at 250 Hz. `tests/test_noise_sources.py` holds the terms against a hand calculation and
against the budget's own figures.

Each sequence is a random-phase multisine: every bin of its 4096-clock period carries exactly the
target power, and only the phases come from the seed (1901 and 1902 in `design/dsm2.toml`). A
Gaussian draw would scatter the power of the 16 in-band bins by about 25 %, which is more than
the noise figure that we want to see. The samples of a multisine are still close to Gaussian,
because each sums some 2000 bins. Sequences with phases drawn apart would scatter the power of
their sum in the same way, because their cross terms do not average out over 16 bins. A first
version with four sequences of four seeds put 7.0e-10 V² in the band at tt against 5.4e-10 V² for
the sum of its terms. So the two white terms share one sequence, whose weight is the root of
their summed variances, and the flicker sequence takes the white one's phases turned a quarter,
so that white and flicker add exactly in power. Only int2's kT/C, a hundredth of the noise, has a
seed of its own, and the sum of the three lies 1.5 % above the sum of their powers at tt, ss and
ff. Since each sequence is periodic in the record, the record after the warm-up holds one whole
period. `tests/test_noise_sequence.py` holds a white and a 1/f sequence to their targets bin by bin
and fails both with the power off by a factor of 2 either way. The same seed gives the same
sequence, so two runs of a deck see identical samples. ngspice's `trnoise` source is not used,
because it does not repeat under a fixed seed.

Sample k is held from the middle of clock k's phase 2 through its phase 1, when int1 samples it.
The step to the next value is a ramp from 305 to 427 ns after CLK falls, in the middle of phase 2,
while the input switches are open. The ramp's two ends are breakpoints of their own, and they lie
61 ns from every corner of the CLK source. A first version put them on the clock's own corners
(its repeat point and the start of its rising edge) to add no breakpoint. That lost the clock's
breakpoints: ngspice moves a breakpoint onto a new one that lies just before it, and a clock corner
moved a few ulps early is no longer seen as reached, so the clock source sets none of its next
ones. The kit's runs stopped at exactly clock 2006.5, at the input source's branch, at tt and ss
with the first sequences and at ss again with the second, where the decimal times first fell
before the clock's own (the kit's runs of `make sndr-standin`, 2026-12-24, since rerun). `tests/test_noise_sources.py` holds every ramp
end at least 60 ns from every clock corner.

### One deck for every corner

signoff runs one deck at every corner of a row, so the weights are computed inside the deck. The
kT/C weights follow the temperature (`temper`) and the MIM corner's area capacitance (the kit's
`cap_carea` parameter), exactly. The OTA's terms come from `.noise` of the OTA at every corner,
supply and temperature that an SNDR row is held at (21 points), and the deck takes them by
temperature with `pwl(temper, ...)`. The deck cannot tell the process corner, so at each
temperature it takes the largest over the corners and supplies. The thermal term is carried as
S gm / 4 and divided by Cs1 + Cin inside the deck, so that it follows the MIM corner too.

| temperature | OTA thermal term set by | OTA flicker term set by |
|---|---|---|
| -40 °C | fs, 3.0 V | ss, 3.6 V |
| 27 °C | tt, 3.3 V | tt, 3.3 V |
| 125 °C | fs, 3.0 V | ss, 3.0 V |

Against each point's own `.noise`, the deck's OTA thermal noise lies between 0.2 % under (ss,
3.0 V, -40 °C) and 4.3 % over, its flicker noise up to 18 % over (ff, 3.6 V, 125 °C), and the
sum of the sources in the band at most 5.4 % over, or 0.23 dB (`make size` of 2026-12-24).

## The static case

The sequences and weights are a figure that signoff does not re-simulate, so `make noise-static`
(`meshsizer/check/noise_static.py`) holds them against `.noise` by a second simulation. OTA1 is
placed in unity feedback, with the bench's CMFB source and load, and its input noise is played at
its input: the white sequence weighted to the `.noise` white density unsampled (S fs/2 a clock)
and the flicker sequence with the deck's weight. The transient runs one period after 8 clocks of
warm-up at reltol 1e-6. Its output, sampled once a clock, is compared over two bands with
`.noise` of the same circuit: the signal band (125 Hz to 4.125 kHz, the 16 bins), where flicker
noise dominates, and 64 to 256 kHz, where white noise dominates. The transient's power must lie
within 15 % of `.noise`'s. The sequence puts each bin's density times the bin width where
`.noise` integrates, which differs by 3 % for 1/f over 16 bins, and the sources are the largest
over the corners at a temperature. The check runs at tt, 27 °C and at the point that sets the
flicker term at -40 and 125 °C.

`make noise-static` of 2026-12-24 (`build/reports/noise_static.json`):

| point | band | transient (V²) | `.noise` (V²) | ratio |
|---|---|---|---|---|
| tt, 3.3 V, 27 °C | signal | 1.111e-10 | 1.143e-10 | 0.972 |
| tt, 3.3 V, 27 °C | white | 1.894e-10 | 1.879e-10 | 1.008 |
| ss, 3.6 V, -40 °C | signal | 8.337e-11 | 8.581e-11 | 0.972 |
| ss, 3.6 V, -40 °C | white | 1.292e-10 | 1.255e-10 | 1.029 |
| ss, 3.0 V, 125 °C | signal | 1.764e-10 | 1.814e-10 | 0.972 |
| ss, 3.0 V, 125 °C | white | 3.277e-10 | 3.255e-10 | 1.007 |

The signal band reads 2.8 % low at every point, which is the difference between a sum over bins
and the integral for 1/f.

`tests/test_noise_static.py` runs the same check in CI, and runs it once more with the flicker
weight 1.3 times and the white weight half of what `.noise` gives, which fails both bands.

The static case covers the OTA's density. The fold of its thermal noise by the closed loop's
bandwidth in phase 2 comes from the budget's equation, S gm / (4 (Cs1 + Cin)), which assumes a
single pole at gm / (2π (Cs1 + Cin)) and no load beyond Ci1. `make noise-static` holds it against
a second simulation as a cross-simulation row (|ratio - 1| at most 0.3): `.noise` of OTA1 with
Cs1 and Ci1 in phase 2 and nothing else at its outputs, read at the summing nodes and integrated
from 1 kHz to 10 GHz. At tt, 27 °C it gives 3.37e-8 V² against 2.53e-8 V² predicted, a ratio of
0.75, inside the limit but with little to spare. The same deck, run once outside make with its
spectrum written out at 10 points a decade, shows why. The density at the summing nodes is flat at
8.1e-16 V²/Hz and falls to a third at 31.6 MHz, a pole at about 23.6 MHz rather than the 19.2 MHz
of gm / (2π (Cs1 + Cin)). Up to 1 GHz it integrates to 3.05e-8 V², and the tail above 1 GHz, which
the switches' resistance would cut in the modulator, adds the rest. So the sources' thermal term,
and the budget's, are about 20 % low, which is 0.3 dB of the total noise at tt.
The kT/C terms have their second simulation in the cross-simulation's kT/C row (`doc/sizing.md`).

## Cross-simulation of the OTA's noise

The OTA sizing now predicts the differential input noise density from the gm/ID tables' drain
noise per width of the pair, the sinks and the sources at their operating points (the cascodes
are left out), at the tables' two noise frequencies. `make crosssim-ota` of 2026-12-24
(`build/reports/crosssim_ota.json`) holds them against the `.noise` bench at tt, 27 °C:

| row | predicted | `.noise` | ratio - 1 |
|---|---|---|---|
| input noise at 1 kHz | 3.05e-14 V²/Hz | 3.19e-14 V²/Hz | -0.046 |
| input noise at 1 MHz | 8.01e-16 V²/Hz | 8.41e-16 V²/Hz | -0.047 |

## SNDR with noise

`make sndr-standin` runs tt, ss and ff with the sources (`tt_noise`, `ss_noise` and `ff_noise` in
`design/sndr_standin.toml`) beside the same corners without them, and tt twice more with every
sequence started 1024 and 2048 clocks later, which draws the noise anew against the signal and
the loop. Its figures count for no row. The runs of 2026-12-24 under the limited copy at tmax
20 ns and reltol 3e-4 are in `doc/sndr_noise_figures.md`, generated by
`meshsizer.standin.noise_report` from the analysis's report:

| point | SNDR without noise | SNDR with noise | SNR of the played input | the rest of the record | budget's SNR |
|---|---|---|---|---|---|
| tt, 27 °C, 3.3 V | 82.94 dB | 81.30 dB | 83.25 dB | 85.71 dB | 81.00 dB |
| tt, sources 1024 clocks later | 82.94 dB | 84.83 dB | 88.93 dB | 86.97 dB | 81.00 dB |
| tt, sources 2048 clocks later | 82.94 dB | 79.55 dB | 88.53 dB | 80.13 dB | 81.00 dB |
| ss, 125 °C, 3.0 V, bcs | 85.71 dB | 82.30 dB | 81.46 dB | none (below) | 79.92 dB |
| ff, -40 °C, 3.6 V, wcs | 88.61 dB | 82.36 dB | 84.73 dB | 86.11 dB | 81.81 dB |

The SNR of the played input is the input record itself, sine and noise, through the same
Hann-windowed estimate as the bitstream. It counts bins 5 to 16 only, because bins 0 and 1 and
the signal's three bins are left out, so it sees 75 % of the white noise but only 38 % of the
flicker noise, which lies mostly below 1 kHz. The budget integrates from 125 Hz in a 16384-clock
record, so it books all of it, and the record therefore reads up to 1.7 dB better than the
budget for the same noise. The rest is the noise of the record with noise less the played noise:
quantization and circuit errors of that record.

The three tt records differ only in where the same sequences start, and they give 81.30, 84.83
and 79.55 dB, a spread of 5.3 dB. The noise that each plays in the band is the same within 1.3 %
(5.42e-10 to 5.49e-10 V², against 5.43e-10 V² in the budget), so the spread comes from the cross
terms between the played noise and the loop's own errors over the 12 counted bins, which do not
average out in one record. At ss the record with noise reads better than its own played input,
which only such a cross term can give, so its rest cannot be taken out. The gap between a record
and the budget's prediction is therefore above 2 dB at ss (+2.4 dB), for the tt record shifted by
1024 clocks (+3.8 dB) and at tt shifted by 2048 clocks (-1.5 dB against the budget, -2.3 dB
against the record without noise combined with the played input). Averaged in power, the three tt
records give 81.4 dB against the budget's 81.0 dB. One 4096-clock record is a sample, and the
16384-clock record (`meshsizer:unbuilt:sndr-16384`) with its own 16384-clock sequences is needed
before the figure is the design's. Every record with noise holds the 70 dB of sndr_typ and the
66 dB of sndr_corners by more than 9 dB.

The kit's binary ran the same decks at the bench's settings. With the first version of the
sources (ramp ends on the clock's corners) it stopped at clock 2006.5 at tt and ss, as described
above. With the ramps in the middle of phase 2 its tt and ss runs passed that clock and were
still running at clock 3027 at tt and 3111 at ss when they were stopped for time, so they confirm no figure
here. Its ff run stopped at clock 1485.5 at `vbn`, and over the 1453 clocks that both ff records
hold the copy's run does not agree with it by the residual method: the difference is -9.47e-9 V²
against the limit of 1.26e-9 V², and the bits part at clock 165. So the ff figure with noise is
unconfirmed, and the disagreement is not explained yet.
