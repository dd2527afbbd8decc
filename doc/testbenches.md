# Testbenches

Every testbench is a plain ngspice deck written by `meshsizer.netlist` into `build/benches/`. It
instantiates the cells by name, is fed from `{vdd}`, saves only the vectors it needs and prints
its figures as `name = value`. The `signoff` command supplies models, temperature and the
extracted cells. The same templates can write a standalone deck with the models and the
schematic netlist, which the project's own checks use.

## Clock sources

Every clock of every testbench is a PWL source, never a PULSE source. The macro `pulse_pwl` in
`meshsizer/netlist/templates/clock.sp.j2` takes PULSE's arguments and writes one period of
points with a repeat (`r=`) that starts halfway through the first low level, so that the source
wraps where it is flat. The modulator's CLK, for example, is

```
pwl(0 0 T/4 0 T/2 0 T/2+e {vdd} T {vdd} T+e 0 5T/4 0) r=T/4
```

with T = 976.5625 ns and e = 0.1 ns (the wrap sits at T/4 + e/2 in the deck).

We need this because ngspice-45's PULSE source finds its place in the period with floor(). Where
(t - TD)/PER falls a rounding error short of an integer, it asks for a breakpoint a few 1e-22 s
ahead, which is dropped, and the edge that follows has no breakpoint at its end. The first step
after the edge's start is then a tenth of tmax across the whole 0.1 ns edge, and in a circuit of
OSDI devices its retry starts from the rejected point. `tests/test_netlist_clock.py` runs a clock
alone into a 1 µs RC to 1024 clocks at tmax 5 ns: the PWL source keeps a timepoint at the start
of every edge with a first step no longer than the edge, while the PULSE source with the same
arguments loses the edges at clocks 5.5, 7.5 and 500.5 and every second edge from clock 1001.5 on,
once t passes 2^-10 s. The same test reads every bench's clock back against the PULSE it stands
for, over the first clocks and at clock 4100. The settle bench holds its last phase 2, so its
clock is a PWL without a repeat, with a point at every edge.

## ota_ac

The OTA is loaded with its integrator's load (0.9 pF on each output for `ota`, 0.8 pF for
`ota2`, the values its sizing assumes) and biased with 0.5 µA into `VBN`. `ota2_ac` is the same
bench on the second OTA.
A differential AC source of 1 V, referred to VCM, drives the inputs. A behavioural source at
`CMC` sets `CMC - VBN` equal to the output common mode minus VCM, which is what the
integrator's switched-capacitor CMFB holds at DC.

The differential loop is closed at DC by a servo that exists only in the testbench. An inductor
of 1e12 H is placed from `OUTN` to `INP` and another from `OUTP` to `INN`, and the AC sources
reach the inputs through 1 F capacitors. At DC the inductors put the OTA in unity-gain negative
feedback, so its outputs settle at the balanced point. At 1 Hz an inductor is 6e12 ohm against
0.16 ohm for a capacitor, so the loop is open where the gain is read. We need the servo because
in open loop the input pair's offset times a gain near 90 dB drives the differential output into
the rails under mismatch, and the gain would then be read at a saturated operating point. The
gain is taken as `v(outp,outn)/v(inp,inn)` at the OTA's own input pins, so the coupling
capacitors add no divider error.

`gain_db` is printed only when the operating point is balanced, that is with `vout_cm` within
50 mV of VCM and `vout_diff` within 50 mV of zero. Otherwise the deck echoes which check failed
and prints `gain_open` alone. Because the servo holds the OTA at unity gain, `vout_diff` is close
to the input-referred offset (a 2 mV offset in series with `INP` reads as 2 mV), so the limit is
only reached by a gross offset or a servo that did not close.

| figure | meaning |
|---|---|
| `gain_db` | differential gain at 1 Hz, printed only at a balanced operating point |
| `gain_open` | the same reading, printed in every case |
| `ugf_hz` | unity-gain frequency of the open loop with its load |
| `pm_deg` | phase margin at `ugf_hz`, open loop (the integrator's feedback factor of about 0.6 adds to it) |
| `vout_cm` | output common mode at the operating point |
| `vout_diff` | differential output at the operating point, in volts |
| `idd_ua` | current from VDD, the bias current included |
| `gm_input` | gm of the input device `XM1`, printed by the standalone deck only |

The servo leaves `ugf_hz` and `pm_deg` as they were with the open-loop bench, within 0.03 % and
0.002 degrees at each of the 45 corner, supply and temperature points of the `ota_gain` row.
Under mismatch the gain no longer scatters. The figures below come from
`signoff sim signoff/dsm2.toml ota_ac --samples 30` (tt, extracted OTA), run on 2026-12-23, and
every one of the 30 samples printed `gain_db`. The open-loop bench had read 38.8 to 69.5 dB
with the same command.

| figure | min | max | sigma |
|---|---|---|---|
| `gain_db` | 91.78 dB | 92.07 dB | 0.073 dB |
| `vout_diff` | -2.50 mV | 2.79 mV | 1.36 mV |

## sndr

The modulator runs from ideal supplies and references (VREFP 2.0 V, VREFN 1.0 V, VCM 1.5 V), a
1.024 MHz CLK with 0.1 ns edges (a PWL source, see above) and 1 µA sunk into `VBN` for the two OTAs' bias diodes, until
the bias cell takes its place. The input is a -6 dBFS sine (0.2506 V on each input, 0.5012 V
differential peak) at bin 3 of the 4096-clock record, 750 Hz, so harmonics 2 to 5 fall in the
band. DOUT carries 50 fF.

ngspice's transient carries no device noise, so the bench adds the modulator's noise at its input
pins, referred to the input: kT/C of both integrators and OTA1's sampled thermal and flicker
noise, each a fixed-seed sequence of one value a clock played by a PWL source. The sources follow
the run's temperature and MIM corner inside the deck, so one deck serves every corner of the
sign-off. `doc/noise_sources.md` describes them.

CLK is low for the first half clock, so the operating point is taken in phase 2. The integrators'
outputs and summing nodes and the CMFB's CMC node hold charges with no DC path, so the operating
point starts them at VCM and at 0.85 V (`.ic` without `uic`). The set-reset latch is started with
the bit low. Every other node is defined by the circuit.

After 32 warm-up clocks the deck writes one row per clock into `sndr_samples.txt`, 20 ns before
CLK falls, late in phase 1: the differential input `u`, both integrators' differential outputs
`v1` and `v2` and the bit `y` as ±1. ngspice's `interp` option writes only these instants, so a
4096-clock record costs 4096 rows and not millions of points, and the step control is not
touched. The post script `meshsizer/dsm/sndr_post.py` reads the file, fails unless it holds
exactly the 4096 clocks asked for, one clock apart, with every bit decided, and prints `sndr_db`,
`sfdr_db`, `bits`, `ones_fraction` and `clocks_read` from the Hann-windowed FFT of `dsm/fft.py`.

The deck runs at reltol 1e-4, trapezoidal integration, tmax 5 ns and KLU, the settings that the
residual check accepted (`doc/simulation_cost.md`). `minutes = 150` is set in `signoff/sndr.toml`. The same samples feed the residual check of `doc/simulation_cost.md`.

## settle

The settling bench runs int1 and int2 as cells, with the clock generator and the DAC select,
from bench inputs. Four clocks with no input and a bit that alternates let the CMFB settle from
its starting point, and the states stay within a third of a volt. In the fifth clock int1 samples its largest
stable input (0.944 V differential, the model's stable amplitude) and int2 samples int1's peak
swing (0.957 V), and the bit is low, so both feed back with the opposite sign. CLK then stays low
for 1.5 µs, so phase 2 is held.

The step is measured from CLK falling at 50 %, where phase 2's half clock begins, and the final
value is read 1 ns before the end. `settle_int1_ns` and `settle_int2_ns` are the last time each
differential output leaves a band of 0.1 % of its own step around the final value, so the first
move of int1's output, which goes the wrong way, is never cut off. `settle_ns` is the worse of
the two. The deck runs at reltol 1e-5 and tmax 2 ns, because 0.1 % of int2's step is 0.15 mV.

The expected steps are a1 (0.944 V + 1 V) = 486.0 mV for int1 and a2 (0.957 V + 1 V/2) =
145.7 mV for int2. If a measured step falls more than 2 % short, the deck echoes which one and
prints no settling time, so the row fails. At tt the bench read 486.0 mV and 145.6 mV (`.ci/run`'s
`signoff run signoff/dsm2.toml` on a clean clone of commit 32ef143, 2026-12-25).

| figure | meaning |
|---|---|
| `settle_ns` | the worse of the two integrators' settling times |
| `settle_int1_ns`, `settle_int2_ns` | each integrator's settling time to 0.1 % of its step |
| `step_int1_mv`, `step_int2_mv` | the differential output steps that were measured |

## power

The power bench runs the modulator as the sndr bench does, 16 clocks of warm-up and then 64
clocks, and averages the current of every source that feeds a pin: VDD (which also feeds the
1 µA into `VBN`), VREFP, VREFN and VCM. Each average counts by its magnitude, whichever way it
flows, and `i_total_ua` is their sum. The average of a switched reference's current is the
charge that it delivers over the clocks, which is what the readout chip's reference buffer must
supply.

| figure | meaning |
|---|---|
| `i_total_ua` | the sum of the four |
| `i_vdd_ua` | the supply current, the bias current included |
| `i_refp_ua`, `i_refn_ua`, `i_vcm_ua` | the average currents of the references |

The 16384-clock `sndr_long` bench is not built yet.

## comp_tran

The comparator is clocked at 1.024 MHz with CK high from a quarter clock on, as P1 is, and its
inputs are driven through int2's output as it holds in phase 1: the OTA's output resistance
(1/gm of int2's OTA, 30.2 kΩ) and the 72 fF that each output sees, Ci2 in series with the
summing node. Q and QB carry 50 fF each, the DOUT pin's load and the DAC select's gates. Each
ngspice run is two clocks, a full-scale input (int2's peak swing, 0.847 V) of one sign and then a
level. The control script finds the level at which the bit changes, after a full-scale input of
each sign, by bisection over the allowed offset of ±207 mV in 10 steps, so the trip points are
resolved to 0.40 mV. The decision time is then taken 1 mV past each trip point, after a
full-scale input of the other sign, so that Q must change. If the bit is high at the lowest
level or low at the highest, the deck echoes that the trip point is not valid and prints no
memory, offset or decision time.

The deck runs at reltol 1e-4. At the default of 1e-3 the latch resolves its input only to
several mV, and the testbench read a memory of more than 6 mV that the circuit does not have.

| figure | meaning |
|---|---|
| `trip_after_minus_mv`, `trip_after_plus_mv` | differential input at which the bit changes, after a full-scale input of each sign |
| `memory_mv` | the difference of the two, which is the comparator's hysteresis |
| `offset_mv` | their mean |
| `decision_pos_ns`, `decision_neg_ns` | CK at 50 % to Q at 50 %, 1 mV past the trip point, Q rising and falling |
| `decision_ns` | the larger of the two |
| `static_na` | the larger supply current late in the evaluation and late in the reset of the second clock |

## clkgen_tran

The clock generator runs from an ideal CLK with 0.1 ns edges and drives the DAC select, whose bit
toggles every clock 5 ns after phase 1 starts. Each phase line carries its switch gates (both
sides) and 50 fF of wiring as capacitors, and each select line its own. The figures are read in
clocks 3 and 4, and the gaps and delays are defined in `doc/cells.md`.

| figure | meaning |
|---|---|
| `gap_12_ns`, `gap_21_ns` | non-overlap of the phases |
| `gap_select_ns` | non-overlap of the reference switches against phase 1 |
| `gap_min_ns` | the least of the three |
| `delay_1_ns`, `delay_2_ns`, `delay_min_ns` | bottom-plate delays and the smaller |
| `loss_1_ns`, `loss_2_ns`, `loss_max_ns` | settling time each phase gives up against half a clock, and the larger |
| `p1_rise_ns` and the like | 10 to 90 % edges of P1 and P2 |
| `charge_pc`, `select_charge_pc` | supply charge over one clock of the generator and of the select |
