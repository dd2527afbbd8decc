# Behavioural model

`meshsizer.dsm` holds a sample-by-sample model of dsm2's loop, the ideal-SNR formulas, the SNDR
of a bitstream and the scaling of the integrator coefficients. The sizing and the SNDR testbench
build on it.

## The loop

dsm2 is a second-order Boser-Wooley loop of two delaying switched-capacitor integrators and a
1-bit quantizer. Both integrators sample on phase 1 and integrate on phase 2. The comparator
decides on the second integrator's output during phase 1, and the output register holds that bit
through phase 2, where both DACs use it. So the model of clock n is

```
y[n]    = sign(v2[n])                       (phase 1)
v1[n+1] = v1[n] + a1 (u[n]  - b1 y[n] Vref)  (phase 2)
v2[n+1] = v2[n] + a2 (v1[n] - b2 y[n] Vref)
```

with differential volts throughout and Vref = VREFP - VREFN = 1 V. The register adds no delay
beyond the two integrators. With the comparator replaced by its linear gain
k = 1 / (a1 a2 b1), the loop gives Y = z^-2 U + (1 - z^-1)^2 E exactly when b2 = 2 a1 b1, and a
test checks the impulse responses (1, -2, 1 for the noise and a delay of two clocks for the
signal). The non-idealities the sizing will use are parameters of `model.Loop`: OTA gain (the
integrator leak of an SC integrator with gain A), a settling error per step, integrator output
limits, white and 1/f input noise with a fixed seed, and comparator offset and hysteresis.

## Ideal SNR

`dsm/snr.py` gives the peak SNR of the slides "First Order DSM" and "Second-Order DSM" of
"K-Delta-1-Sigma Analog-to-Digital Converters", 6.02 N + 1.76 - 10 log10(pi^2M / (2M + 1))
+ (20 M + 10) log10(OSR), and both bit conventions. The two slides use different ones.

| slide | SNR at OSR 64 | bits on the slide | convention that gives it | other convention |
|---|---|---|---|---|
| first order | 56.80 dB | 9.43 | SNR / 6.02 (9.43), also the slide's N_eff | (SNR - 1.76) / 6.02 = 9.14 |
| second order | 85.19 dB | 13.8 | (SNR - 1.76) / 6.02 = 13.86, cut to one decimal | SNR / 6.02 = 14.15, the slide's N_eff |

Note that the second-order value does not hold to 0.01 bit in either convention. The test that
asks for it is kept as a listed miss (`tests/misses.md`).

The simulated peak SQNR of the ideal loop lies well under the formula. In the pytest run of
2026-12-23 it peaked at 70.7 dB at OSR 64 (16384 clocks) and 85.0 dB at OSR 128 (32768 clocks),
both at -4 dBFS, against 85.2 and 100.2 dB from the formula. The formula takes a quantizer of gain 1
with a noise of step^2/12 at a full-scale input. The 1-bit loop overloads near -0.5 dBFS, and its
comparator settles on an effective gain of about 2.5 instead of the linear model's 4, which
raises the in-band noise by about 4 dB. Doubling the OSR still adds 14.3 dB, close to the
formula's 15.05 dB.

## SNDR of a bitstream

`dsm/fft.py` computes the SNDR of a coherent record through a Hann window. The signal power is
the input bin and its two neighbours, bins 0 and 1 are left out, every other bin up to the band
edge counts as noise and distortion, and every bin's power is floored at 1e-30 so that a constant
bitstream gives a finite SNDR (-6 dB). The input bin must be a prime from 3 to 13 at 4096 clocks,
and the bound scales with the record length. The SNDR testbench will put its input at bin 3
(750 Hz) at 4096 clocks, so that harmonics 2 to 5 fall in the band (`doc/testbenches.md`).

Without input noise the ideal loop is tonal. Over six input phases of a 4096-clock record at
-6 dBFS (bin 11), the Hann window gave 84 to 90 dB and a rectangular window 43 to 87 dB, because
its sidelobes let the tones near fs/2 into the band. With 0.4 mV rms of white input noise, the
level of an 80 dB design, the SNDR at 4096 clocks (bin 11) and 16384 clocks (bin 43) agreed within
1 dB (78.6 and 79.6 dB). The rectangular window happened to agree on that noisy record as well
(79.1 and 79.4 dB). These figures come from the pytest run of 2026-12-23.

![spectrum](model/spectrum.png)

## Coefficient scaling

The comparator only sees the sign of v2, so the coefficients scale the swings without changing
the bitstream. With b2 = 2 a1 the states are exactly v1 = a1 w1 and v2 = a1 a2 w2, where w1 and
w2 belong to the loop with a1 = a2 = 1. `dsm/scaling.py` works from that loop in three steps.

1. It sweeps sine inputs from -12 dBFS to full scale (8192 clocks, input bin 23, 0.25 dB steps,
   0.1 mV rms dither) and takes the largest stable level. That is the highest level before the
   SQNR first falls more than 10 dB under its best value at lower levels. The SQNR of the tonal
   loop moves by up to about 6 dB between neighbouring levels, so a smaller drop would mark
   overload too early.
2. It takes the peak swings over the 2 dB under that level, at 16384 clocks (the longest record),
   six input bins from 3 to 43 and three phases each, because the peaks depend on the input
   frequency and phase.
3. It picks the largest a1 and then the largest a2 from the candidates in `design/dsm2.toml`
   whose peaks stay within each integrator's allowed swing: its OTA's measured differential
   output range (`size/ota_range.py`) with 15 % margin. Both OTAs reach ±1.24 V at their worst
   point, ss, 3.0 V and -40 °C, so each integrator may swing 1.054 V (`doc/sizing.md`). The
   chosen loop is swept again to confirm it, and the result goes to `build/model/dsm2.json`.

The result of `make model` on 2026-12-25:

| figure | value |
|---|---|
| a1, b1 | 0.25, 1 (Ci1 = 4 Cs1) |
| a2, b2 | 0.1, 0.5 (Ci2 = 10 Cs2, int2's DAC capacitor half of Cs2) |
| largest stable level | -0.5 dBFS (0.944 V peak) |
| peak swing of int1 up to that level | 0.957 V |
| peak swing of int2 up to that level | 0.847 V |
| swings at -6 dBFS (bin 23, 8192 clocks) | 0.665 V and 0.097 V |
| SQNR at -6 dBFS, OSR 128, 8192 clocks | 84.6 dB |

With the plan's first coefficient of 0.5 and shared sampling and DAC capacitors (b2 = 1),
int1 reaches 1.91 V over the same cases, far beyond the OTA's range. Keeping int1 within range
takes a1 = 1/4, and the NTF then needs b2 = 1/2, so int2's DAC capacitor can no longer be its
sampling capacitor: it is half of it (one unit against Cs2's two). This is a change to the plan,
and its review is in `doc/design_review.rst`. The smaller step at int1's output does not shorten
the slewing much, because the OTA still has to take the charge of Cs1 at its input, so the OTA
sizing slews from the summing node's jump at the start of phase 2 (`doc/sizing.md`).

## Peer comparison

python-deltasigma (`deltasigma` 0.2.2 on PyPI) installs on this Python, but its import fails on
numpy 2.4 because it uses `np.float`, which numpy has removed. So its SQNR is not compared with
ours.
