# Testbenches

Every testbench is a plain ngspice deck written by `meshsizer.netlist` into `build/benches/`. It
instantiates the cells by name, is fed from `{vdd}`, saves only the vectors it needs and prints
its figures as `name = value`. The `signoff` command supplies models, temperature and the
extracted cells. The same templates can write a standalone deck with the models and the
schematic netlist, which the project's own checks use.

## ota_ac

The OTA is loaded with the int1 load (1.5 pF on each output) and biased with 1 µA into `VBN`.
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

## Planned benches

The rules below were settled before the benches exist.

- `settle` gives each integrator its full-scale step and holds the integrating phase long enough
  to reach the final value. For int1 the step is defined at the bottom plate of Cs1: the input at
  full scale against feedback of the opposite sign, 2 V differential. A full-scale DC input
  never makes that step, because the bit then stays at +1. So the bench applies the largest
  stable DC input (0.944 V) and holds phase 2 on the first clock after warm-up whose registered
  bit is -1, which the fixed seed makes the same clock every run. int2's step is the peak of
  int1's output plus its own DAC step. The bench prints the output step it measured for each
  integrator and the worse settling time, and it fails when int1's step is under
  a1 (0.944 V + 1 V) less 2 %. The first move of int1's output at the start of phase 2 goes the
  wrong way by about 1 V and must not be cut off by the measurement.
- `sndr` runs warm-up plus 4096 clocks with the input at bin 3 (750 Hz), so harmonics 2 to 5 lie
  in the band and are counted. `sndr_long` runs 16384 clocks with the input at bin 11.
- `power` averages the VDD current and the magnitudes of the VREFP, VREFN and VCM currents over
  64 clocks at -6 dBFS.
