# meshsizer

meshsizer designs `dsm2`, a fully differential second-order switched-capacitor delta-sigma
modulator with a 1-bit quantizer, for the readout channels of a radiation-detector chip on IHP
SG13G2. The modulator runs from a 1.024 MHz clock, digitizes a 4 kHz band (an oversampling ratio
of 128) and works from 3.0 to 3.6 V and from -40 to 125 °C. It uses only the thick-oxide devices
`sg13_hv_nmos` and `sg13_hv_pmos`, `cap_cmim` capacitors and `rppd` resistors.

The tool sizes each cell from equations and gm/ID tables, writes the netlists from jinja2
templates, tiles the kit's unit devices into layout with KLayout's Python module, and hands every
cell to the `signoff` command for DRC, LVS, extraction and the specification table.

## Status

The gm/ID tables of both devices cover every corner, temperature and length (`doc/gmid.md`), and
the behavioural model sets the integrator coefficients (`doc/model.md`). The integrator OTA is
the first cell that is built. It is a fully differential folded cascode with a PMOS input pair
and a common-mode control pin (`CMC`). The switched-capacitor CMFB that drives that pin belongs
to the integrators, so the `ota_ac` testbench closes the common-mode loop with a source at the
pin, and its differential loop with a servo that is open at the measurement frequency.

The bias is predicted at every corner for three candidate references, and the sum of a
constant-gm and a VGS/R reference, which stays within 0.827 to 1.198 of its typical current, is
the chosen type (`doc/sizing.md`). Each integrator has an OTA of its own, sized to slew and
settle at the lowest bias, and the coefficients are scaled within each OTA's measured output
range. The switched capacitors and their switches are sized from a noise budget and the charge
injection of the kit's switches. Cs1 is 560 fF, four units of a 140 fF cap_cmim, and the budget
predicts 81.0 dB at -6 dBFS at the typical corner, while the current forecast is 32 to 45 µA
over the bias spread (`make size` of 2026-12-25). The clocked comparator, the non-overlapping clock generator and the DAC select
are built and signed off as cells of their own (`doc/cells.md`). Both integrators and the whole
modulator exist as schematics with their `sndr`, `settle` and `power` testbenches
(`doc/testbenches.md`). The integrators settle within the 488 ns row at every corner (206 to
290 ns with an ideal bias). Every testbench clock is a PWL
source, because ngspice-45's PULSE source drops some edges' breakpoints (`doc/testbenches.md`).
With it, the first 4096-clock runs of the schematic modulator with the kit's models completed at
ss and for two of three mismatch samples, while the tt, ff and third-sample runs still stop at a
Newton runaway that starts in the comparator as phase 1 begins (`doc/simulation_cost.md`). One
run costs about 1.5 s per clock, twelve times the budget, so the `sndr` bench runs in the full
sign-off only. Under an iteration-limited copy of PSP103 every stopped run completes, and the
project's own analysis of the schematic without noise sources gives 79.0 to 88.6 dB at tt, ss, ff
and three mismatch samples (`make sndr-standin` of 2026-12-24, `doc/sndr_standin.md`); it counts
for no row. The sndr testbench now carries input-referred noise sources sized from kT/C and the
OTA's `.noise`, held against `.noise` in a static case (`doc/noise_sources.md`). With them the same
analysis gives 79.6 to 84.8 dB at tt over three records, 82.3 dB at ss and 82.4 dB at ff, against
the noise budget's 81.0, 79.9 and 81.8 dB (`make sndr-standin` of 2026-12-24). On the re-sized
design of 2026-12-25 the same analysis gives 81.8 dB at tt without noise sources, and 83.5, 78.0
and 83.7 dB at tt, ss and ff with them, one record each (`meshsizer.standin.runs` with the
limited copy at those four points). Every row and part
that is not met or not built yet is listed in `signoff/pending`, and the test cases that fail
today are listed in `tests/misses.md`.

The pins of `dsm2` (`doc/cells.md`, the modulator):

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| CLK | input | 1.024 MHz, phase 1 follows CLK high |
| INP, INN | input | differential input around VCM |
| VREFP, VREFN, VCM | input | references |
| DOUT | output | the bit, from the comparator's set-reset latch |
| VBN | input | 1 µA sunk for the two OTAs (0.5 µA each), until the bias cell exists |

## Set-up

The project needs the machine's EDA tools on PATH: ngspice 45, Magic, Netgen, KLayout, OpenVAF
(for `make sndr-standin` only) and the `signoff` command, with the IHP SG13G2 kit under `$PDK_ROOT`. The first `make` installs the
Python packages with `pip install -e ".[test]"`, and `make install` does it again after a change
of `pyproject.toml`.

```
make        # the main job: gm/ID tables, model, sizing, netlists, testbenches and GDS
make test   # the tests (pytest), the comparator's symmetry check and the short sign-off, signoff run signoff/dsm2.toml
```

`make crosssim` holds the sizing's predictions against ngspice on the schematics,
`make noise-static` holds the sndr testbench's noise sources against `.noise` (`doc/noise_sources.md`),
and `make crossings` runs each built cell's shortest testbench at the crossings, outside CI.

`make sndr-standin` is the project's SNDR analysis of dsm2, outside CI: the sndr testbench on
the same netlists under a copy of PSP103 with Newton limiting, which make compiles with OpenVAF
from the kit's Verilog-A source and the committed patch `meshsizer/standin/psp103_limit.patch`.
It runs for hours on every core, and its figures count for no row of the specification
(`doc/sndr_standin.md`). `make sndr-standin-identity` holds the copy's device currents against
the kit's binary.

`signoff` is the project's sign-off tool. Its last line is the verdict, and only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list. `make signoff-full` runs `signoff/dsm2_full.toml`, with every corner and 30 mismatch samples.

Every ngspice run of meshsizer sets `PDK=ihp-sg13g2`, because the kit's start-up file reads that
variable and this machine's environment names another kit.

## Layout of the repository

| path | contents |
|---|---|
| `design/dsm2.toml` | design targets and sizing choices |
| `design/sndr_standin.toml` | points, step settings, seeds and the identity grid of the SNDR analysis under the limited copy |
| `meshsizer/gmid/` | ngspice DC sweeps into `build/gmid/DEVICE.npz` and their lookup |
| `meshsizer/dsm/` | behavioural model, ideal SNR, SNDR of a bitstream, coefficient scaling, fixed-seed noise sequences |
| `meshsizer/size/` | sizing of the OTA, the noise budget, the capacitors and switches, the comparator, the clock generator, the DAC select and the sndr testbench's noise sources, written to `build/sizing/` |
| `meshsizer/netlist/` | jinja2 templates of the cells and testbenches |
| `meshsizer/layout/` | unit devices, tiler, routes and one floorplan per cell |
| `meshsizer/standin/` | the SNDR analysis under the limited copy of PSP103: its patch, runs, identity check, run comparison and report (`make sndr-standin`) |
| `meshsizer/check/` | the project's own checks: the cross-simulation (`make crosssim`), the noise sources against `.noise` (`make noise-static`), the comparator layout's symmetry (`make symmetry`) and the per-clock residuals of two modulator runs (`residuals.py`) |
| `signoff/` | the locked specification, the sign-off configurations (`sndr.toml` holds the SNDR bench and its fault, for the full form), and the pending list |
| `tests/` | pytest tests, `cases/` for inputs the project writes and `faults/` for planted bugs |
| `study/` | one-off studies, such as the simulation-cost probe |
| `doc/` | design notes and the review table |

Generated files (tables, netlists, GDS, extraction and waveforms) go to `build/` and are never
committed.

## Packages

numpy, scipy, jinja2, klayout (the standalone `klayout.db` module), pytest and pygmid come from
PyPI. pygmid is used only to read our tables in a test (`doc/gmid.md`). matplotlib is an optional
extra (`pip install -e ".[plot]"`) for `make charts`.
