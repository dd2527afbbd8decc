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

- `settle` sets the input, both integrator states and the registered bit so that each integrator
  sees a full-scale input against feedback of the opposite sign (a 1.0 V differential step at
  int1 with a coefficient of 0.5 and 1 V references). It holds the integrating phase long enough
  to reach the final value, reports the worse integrator, and fails when the measured step is
  smaller than the full-scale step.
- `sndr` runs warm-up plus 4096 clocks with the input at bin 3 (750 Hz), so harmonics 2 to 5 lie
  in the band and are counted. `sndr_long` runs 16384 clocks with the input at bin 11.
- `power` averages the VDD current and the magnitudes of the VREFP, VREFN and VCM currents over
  64 clocks at -6 dBFS.
