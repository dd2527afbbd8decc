# The SNDR analysis under an iteration-limited PSP103

The kit's PSP103 has no Newton limiting, and the schematic modulator's 4096-clock runs with the
kit's models stop at a runaway that starts at the comparator's tail node as P1 rises
(`doc/simulation_cost.md`, "Convergence with PWL clocks"). The design still needs its SNDR, so
`make sndr-standin` runs the same sndr testbench on the same netlists with a copy of PSP103 that
limits its Newton iterates. Its figures count for no row of the specification. Sign-off and the
datasheet run the kit's models as installed, and the pending rows quote the analysis's figures
with the model named.

## The copy

`meshsizer/standin/psp103_limit.patch` changes the kit's own Verilog-A source
(`$PDK_ROOT/ihp-sg13g2/libs.tech/verilog-a/psp103/`) in one place, `PSP103_module.include`. Each
branch voltage that the model reads from its terminals (gate-source, drain-source, source-bulk
and both junctions) passes through `$limit(..., "limitlog", 1.5)`. OpenVAF allows no analog
operator inside a condition that is not constant, so the five limited voltages are taken before
the channel-type branch and their signs are applied after it. make copies the source into
`build/standin/psp103/`, applies the patch and compiles it with the kit's own flags and
`--target_cpu generic`:

```
make build/standin/psp103_limited.osdi
openvaf -D__NGSPICE__ --target_cpu generic -o build/standin/psp103_limited.osdi build/standin/psp103/psp103.va
```

No binary is committed. A run under the copy differs from a kit run in one line only: the
`osdi` line of `psp103.osdi` in the run folder's `.spiceinit` names the copy
(`meshsizer/standin/runs.py`, `spiceinit()`, tested in `tests/test_standin_runs.py`).

## What `make sndr-standin` runs

The points, the step settings, the mismatch seeds and the identity's grid and tolerance are in
`design/sndr_standin.toml`. The runs go to `build/standin/runs/`, one folder and one ngspice
thread each:

- the step screen: every setting at tt over 1100 clocks after the warm-up, under the copy;
- the points tt (27 °C, 3.3 V), ss (125 °C, 3.0 V, bcs), ff (-40 °C, 3.6 V, wcs), mismatch samples
  with seeds 1, 2 and 3 at tt (the kit's mismatch sections, as `study/simulation_cost/dsm2_runs.py`
  draws them), and the dac_swap copy at tt, under the copy at the analysis's setting, and each
  point but dac_swap with the kit's binary at the bench's settings;
- the stops of the modulator-transient issue (tt, ff, sample 3 and the dac_swap copy), each run
  whole under the copy at the bench's settings, as the kit's runs were made;
- the report, `meshsizer.standin.report`, which writes `build/standin/report.json` and the
  generated table `doc/sndr_standin_figures.md`;
- last the identity of the two binaries, `make sndr-standin-identity`, which fails the target
  where they differ.

The dac_swap copy's netlists are built by `meshsizer.standin.fault_copy` in
`build/standin/faults/dac_swap/`: the project's tracked files are copied, the planted patch is
applied to the copy, and make builds the netlists there.

## The identity of the two binaries

`$limit` changes only the iterates that ngspice hands the model. Where every terminal of a device
is held by a voltage source, no Newton path can differ, so the two binaries must give the same
terminal currents. `meshsizer.standin.identity_runs` drives devices in three stages, and
`meshsizer.standin.identity` compares the tables of each pair:

- grid: every one of the 46 device sizes in dsm2's netlists, each at its own four sense sources,
  on a DC grid at the five process corners and at -40, 27 and 125 °C. For the nmos the gate runs
  from 0 to 3.6 V in 0.2 V steps, the drain from -0.3 V (its junction forward-biased) to 3.6 V in
  0.15 V steps, the source at 0, 0.5 and 1.5 V and the bulk at ground; the pmos is mirrored from
  3.6 V. Besides the four terminal currents, the model's ids, gm, gmb, gds, cgg, cgd, cgs, cdd,
  cdg, css, cbb, cjs and cjd are compared.
- record: a 4-clock sndr run under the copy at tt saves every accepted point of the terminals of
  six devices: the comparator's latch device (`xcomp.xm3`) and its tail device (`xcomp.xm0`,
  where the runaways start), OTA1's input device (`xint1.xota.xm1`), int1's input sampling switch
  (`xint1.xmipn`), the clock generator's slow long-channel device (`xclk.xm6`) and a DAC select
  device (`xsel.xm0`).
- replay: each of the six driven at its four terminals by PWL sources through the recorded points,
  in a transient whose step is tmax (0.1 ns) or the next breakpoint, never the truncation error
  (trtol 1e9), so that both binaries take the same steps and the charging currents are compared
  point by point.

A column agrees where |kit - copy| is at most 1e-7 of the column's largest magnitude in the kit's
table plus 1 fA, 1 fS or 1 zF. Where every step is the same the two binaries agree to rounding.
Where a sweep jumps by more than the copy's 1.5 V limit their Newton paths differ and stop at
different points within vntol (1e-10 V), which moves a forward-biased junction's current by
1e-10 V / 26 mV, 4e-9 of itself. So the tolerance is set at Newton's reltol (1e-7). A device made
1 % wider moves its current by about 1e-2, and `tests/test_standin_identity.py` holds such a pair
to fail.

`make sndr-standin-identity` of 2026-12-24 (`build/standin/identity.json`): all 96 tables agree.

| stage | tables | rows | columns compared | worst column, against its tolerance | worst column, against its largest value |
|---|---|---|---|---|---|
| grid | 90 | 46,170 | 35,190 | 0.069 (a pmos bulk current of 2.6 pA, 6.9e-17 A apart) | 5.5e-5 (a pmos bulk current of picoamperes, under the 1 fA floor) |
| replay | 6 | 267,852 (44,642 points over the 3.9 µs record of each device) | 24 | 1.6e-7 (the latch device's source current) | 1.6e-14 |

In four of the six replays the two binaries gave the same currents to every printed digit.

### The copy differs at the start of a transient

The first replays, which started the recorded waveforms at the operating point, failed. At the
first transient step after the operating point the copy's terminal currents are wrong by
milliamperes while the kit's are nanoamperes, although every terminal is held:

| device | largest terminal current in the first 10 ns, kit | the same, copy | 50 to 100 ns, kit and copy |
|---|---|---|---|
| `xcomp.xm3`, latch | 14 nA | 11 mA | 14 nA, the same points |
| `xcomp.xm0`, tail | 43 nA | 17 mA | 43 nA |
| `xint1.xota.xm1`, OTA1 input | 5.0 µA | 24 mA | 5.0 µA |
| `xint1.xmipn`, sampling switch | 60 nA | 2.6 mA | 60 nA |
| `xclk.xm6`, slow delay device | 0.93 nA | 18 mA | 0.93 nA |
| `xsel.xm0`, DAC select | 0.2 pA | 6.5 mA | 0.2 pA |

The figures are from the gear replays of `build/standin/identity/replay/` (first 10 ns against
50 to 100 ns). With trapezoidal integration the same start rang undamped, at ±3 nA on the DAC
select device 200 ns later. The start is therefore held before the record: the replay holds the
first recorded levels for 200 ns with a breakpoint halfway and integrates by gear, and the
comparison starts with the record. We have not found the cause in the copy. It looks like the
limited voltages of the first iteration being taken from a stored state that does not yet hold
the operating point, so the charges of that iteration are those of other voltages. In the sndr
runs the start falls in the 32 clocks of warm-up, and the run comparison below is made after it.
From the breakpoint in the hold on, the replays agree.

## The run comparison

Where the kit's run of a point completes clocks, the copy's run of the same point must agree with
it by the residual method (`meshsizer.standin.agreement`, on `meshsizer.check.residuals`): the
per-clock residuals of each run's own samples, referred to the input, and the difference of their
in-band powers within 1.26e-9 V², over the clocks that both records hold, starting on the same
clock. Fewer than 1024 common clocks fail, an empty overlap included (`tests/test_standin_runs.py`).
A point whose kit run stops earlier, or that was not compared, has its figure listed as
unconfirmed. Bits are not compared, because runs on different Newton paths may part, but the
clock at which they first part is reported.

## The figures

The runs of 2026-12-24 on the schematic, without noise sources, are in
`doc/sndr_standin_figures.md`, generated by `meshsizer.standin.report`. The kit's runs that the
copy's are held against are the PWL runs of `study/simulation_cost/dsm2_runs.py` (`pwl_tt`,
`pwl_ss`, `pwl_ff`, `pwl_sample_1` to `pwl_sample_3`) of the same day, passed with `--kit-run`.
The report renders the deck that the analysis would run for each of them and refuses a kit run
whose deck differs but for the comment naming the sizing file; `make sndr-standin` runs them
itself instead.

| point | SNDR under the copy, tmax 20 ns, reltol 3e-4 (dB) | SFDR (dB) | the same at the bench's settings (dB) | kit's run | agreement with it |
|---|---|---|---|---|---|
| tt, 27 °C, 3.3 V | 82.94 | 87.2 | 88.37 | stopped at 4040.5 | 4008 clocks, 7.18e-10 V², confirmed |
| ss, 125 °C, 3.0 V, bcs | 85.71 | 90.0 | | complete, 80.68 dB | 4096 clocks, -1.31e-10 V², confirmed |
| ff, -40 °C, 3.6 V, wcs | 88.61 | 90.8 | 87.10 | stopped at 537.5 | 505 clocks, too few: unconfirmed |
| sample 1, tt | 88.09 | 94.6 | | complete, 85.27 dB | 4096 clocks, 6.19e-10 V², confirmed |
| sample 2, tt | 79.00 | 83.1 | | complete, 85.08 dB | 4096 clocks, 5.18e-10 V², confirmed |
| sample 3, tt | 87.19 | 91.9 | 86.78 | stopped at 3333.5 | 3301 clocks, 3.68e-11 V², confirmed |
| dac_swap copy, tt | -6.02 | 4.8 | -6.02 | stopped at 440.5 (2026-12-24) | not compared |

The ideal model gives 87.47 dB on the same record. Every point is above the 70 dB of sndr_typ
and the 66 dB of sndr_corners and sndr_mc, before the noise sources (`meshsizer:unbuilt:noise-sources`)
and before layout. The dac_swap copy's -6.02 dB would fail the 70 dB row.

The figures of one point move by up to 6 dB between settings and binaries whose residuals agree
within the limit: tt gives 82.94 dB at the cheap setting and 88.37 dB at the bench's, ss 85.71 dB
under the copy and 80.68 dB with the kit's binary, sample 2 79.00 dB and 85.08 dB. Their bits
part within 12 to 263 clocks. This is the spread that the plan expects of a 4096-clock record
with the input at bin 3 (a disturbance of 1 µV rms per clock moves the SNDR by up to 3 dB,
second review S4), and it is larger here. So one record's SNDR is a sample, not the design's
figure: the 16384-clock record (`meshsizer:unbuilt:sndr-16384`) and the noise sources come first,
and the lowest figure above, 79.00 dB, is what the rows are read against until then.

The points with the testbench's noise sources (`tt_noise`, `ss_noise`, `ff_noise` and the two
shifted tt records) are described in `doc/noise_sources.md`, and their figures are in
`doc/sndr_noise_figures.md`. The kit's tt and ss runs with the sources were stopped for time after
clock 3027 and 3111, before they could be compared, so the report lists them as not run.

## The stops under the copy

The plan calls a stop the tool's when the node where its runaway starts holds a defined potential
in that phase and the same whole run completes under the copy. Every traced stop starts at the
comparator's tail node, which is held by the tail device in phase 1 and recharged by the pair in
phase 2 (`doc/simulation_cost.md`, "Where the runaway starts"). The stopped cases were run again
whole under the copy at the bench's settings, as the kit's runs were made
(`build/standin/runs/stops/`, 2026-12-24):

| case | kit's run | copy's run | copy's SNDR (dB) |
|---|---|---|---|
| tt | stopped at clock 4040.5 | complete | 88.37 |
| ff | stopped at clock 537.5 (again 537.5 in today's rerun, `stops/kit/ff.bench`) | complete | 87.10 |
| sample 3 | stopped at clock 3333.5 | complete | 86.78 |
| dac_swap copy | stopped at clock 440.5 | complete | -6.02 |

All four complete, so the rows sndr_typ, sndr_corners and sndr_mc of both forms and the dac_swap
fault of the full form stand in `signoff/pending` as 'tool:' rows, with the mechanism, the cost
of a complete run against T and the analysis's figures. They stay open: the modulator has no
layout, and a 'tool:' row is dropped only when an extracted 4096-clock run with the kit's models
completes within T. The copy serves the SNDR rows and the dac_swap fault only (design review V4),
so the power bench's stop at tt, -40 °C was not run under it and the supply-current row stays
'not met yet'. The kit's dac_swap run was not repeated, because the fault copy's netlists lie in
another folder and the deck check would refuse the earlier run; its figure is the one of the
modulator-transient issue.

## The cost

On the same deck the copy costs what the kit's binary costs in Newton iterations, as the issue's
probe saw (1563 against 1557 per clock):

| deck | kit: iterations per clock | copy: iterations per clock | kit: s per clock | copy: s per clock |
|---|---|---|---|---|
| tt, bench's settings, 1100 clocks (screen) against the kit's `pwl_tt` | 1562 | 1561 | 1.56 | 2.04 |
| tt, bench's settings, whole | 1562 | 1563 | 1.56 | 1.90 |
| ff, bench's settings | 1646 | 1648 | 1.65 | 1.96 |
| sample 3, bench's settings | 1558 | 1556 | 1.62 | 1.90 |

The seconds are not comparable: the kit's runs shared the cores with six to eight others, the
copy's with up to sixteen (`nice` 10 for the stops). At the bench's settings the copy's run at tt
agreed with the kit's over 1100 clocks by -9.2e-11 V² against the reference setting and by
6.6e-12 V² against the kit's run itself (`meshsizer.standin.agreement` of the two records), with
their bits parting at clock 623.

The analysis runs at tmax 20 ns with reltol 3e-4, the cheapest setting of the screen whose
residuals hold against reltol 1e-5 (`doc/simulation_cost.md`, "Step settings under the limited
copy"): 995 Newton iterations and about 1.07 s per clock, 74 min for a whole record on a shared
core. At that setting the kit's binary stopped within the warm-up at tt, ss, ff and two mismatch
samples of seeds 11 and 12, at clocks 1.5 to 39.5, each at node `vbn`
(`build/standin/runs/analysis/kit_cheap/`, a first launch of 2026-12-24 whose samples were
drawn with other seeds), so the kit's runs for the comparison stay at the bench's settings.

## What was not done

- Noise sources: none in these runs (issue 19).
- The 16384-clock record, which would narrow the spread between records.
- The kit's dac_swap run at the bench's settings, not repeated (above).
- The cause of the copy's wrong currents at the start of a transient is not found; it is held
  before the replays' records and lies in the sndr runs' warm-up.
- ff under the copy is unconfirmed: the kit's ff run holds 505 common clocks, fewer than the
  1024 the comparison needs.
- The 5 ns CLK edge case (third review, T5) was not run under either binary.
