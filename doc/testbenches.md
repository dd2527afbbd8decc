# Testbenches

Every testbench is a plain ngspice deck written by `meshsizer.netlist` into `build/benches/`. It
instantiates the cells by name, is fed from `{vdd}`, saves only the vectors it needs and prints
its figures as `name = value`. The `signoff` command supplies models, temperature and the
extracted cells. The same templates can write a standalone deck with the models and the
schematic netlist, which the project's own checks use.

## ota_ac

The OTA is loaded with the int1 load (1.5 pF on each output) and biased with 1 µA into `VBN`.
Both inputs sit at VCM with a differential AC source of 1 V. A behavioural source at `CMC` sets
`CMC - VBN` equal to the output common mode minus VCM, which is what the integrator's
switched-capacitor CMFB holds at DC.

| figure | meaning |
|---|---|
| `gain_db` | differential gain at 1 Hz, printed only while `vout_cm` is within 50 mV of VCM |
| `ugf_hz` | unity-gain frequency of the open loop with its load |
| `pm_deg` | phase margin at `ugf_hz`, open loop (the integrator's feedback factor of about 0.6 adds to it) |
| `vout_cm` | output common mode at the operating point |
| `idd_ua` | current from VDD, the bias current included |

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
