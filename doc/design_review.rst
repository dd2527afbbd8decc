Design review findings
======================

The plan of dsm2 was reviewed before any design work by reviewers who had only the requirements
and the plan, and again after each change of its architecture. Each finding below is a failing
case they worked through, with the fix that went into the plan and the test or run that covers it
now. "Not built yet" means the part that carries the fix does not exist yet, and its row stands
in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - ``ota_ac`` on an OTA cell that holds its own switched-capacitor CMFB. The CMFB node has no
       DC path, so the operating point puts both outputs at the rail (3.297 V and -21 dB gain in a
       small run). The ``.noise`` run and the cross-simulation fail the same way.
     - high
     - The OTA takes its common-mode control at a pin (``CMC``). The CMFB sits in int1 and int2,
       and ``ota_ac`` closes the loop with a source at the pin. The bench prints ``vout_cm`` and
       withholds ``gain_db`` when the output common mode is more than 50 mV off VCM.
     - ``tests/test_ota_ac_bench.py`` (operating point within 50 mV of VCM, no gain figure
       when the loop's reference is moved by 60 mV or the differential output is 55 mV off, the
       same gain with a 2 mV input offset under the bench's DC servo); the ``ota_ac`` bench in
       ``signoff run``
   * - R2
     - SNDR of a 4096-clock model record at -6 dBFS with a rectangular window, over 40 input
       phases, spreads from 42.2 to 79.3 dB. A constant bitstream divides 0 by 0 and crashes.
     - high
     - Hann window, signal power from the input bin and its two neighbours, a prime input bin from
       3 to 13, bins 0 and 1 left out, powers floored.
     - ``tests/test_dsm_model.py`` (4096 and 16384 clocks agree within 3 dB, the rectangular
       window moves with the input phase, a constant bitstream gives a finite low SNDR, bad
       records fail)
   * - R3
     - One extracted 4096-clock SNDR run of a 150-device modulator takes about 35 min, so the CI
       path is 2T on 8 cores and 5T on 2 cores, and each run overruns signoff's 30-minute default.
     - high
     - A budget of 12 min per run, timed first on a full-count stand-in. Device count and
       iterations per clock become sizing targets. CI runs sndr_corners at ss and ff only, and the
       SNDR benches set ``minutes``. Fewer clocks are never a remedy.
     - the stand-in timing in ``doc/simulation_cost.md``; the elapsed time that ``.ci/run``
       prints; the SNDR run's cost is not built yet (the modulator transient)
   * - R4
     - The charge_split patch leaves Cs at its kT/C floor, so the sizing output and every
       cross-simulation figure stay the same and the fault is not caught.
     - high
     - The cross-simulation gains a charge-injection row: the predicted pedestal against a
       transient of the sized switch opening between equal capacitors with a fast edge.
     - the pedestal rows of ``make crosssim`` (``meshsizer/check/crosssim.py``), with
       ``tests/test_crosssim_switches.py`` (the design passes, the patched copy fails); the
       ``charge_split`` fault in ``signoff/cells.toml``
   * - R5
     - The OTA input pair at a tenth of its width loses only about 7 dB of gm at fixed current, so
       a folded cascode with 84 dB keeps about 77 dB and ``ota_gain`` cannot fail.
     - medium
     - The gain half of the fault is caught by the cross-simulation's gm and gain rows. The
       settling half stays on ``settling``.
     - ``ota_pair_tenth_gain`` fault in ``signoff/cells.toml`` (``make crosssim`` fails on the
       patched copy); the settling half is the ``ota_pair_tenth_settling`` fault, which the
       ``settling`` row does not catch (310 ns against 488 ns at the slowest point), so it stands
       in ``signoff/pending``
   * - R6
     - ``make sndr-long`` with ``-D clocks=16384`` still ran 4096 clocks, because ``[vars]``
       reach only paths.
     - medium
     - A separate ``sndr_long`` bench run with ``signoff sim ... --at clocks=16384``. The post
       script fails unless it read exactly the clocks that were asked for.
     - not built yet (the ``sndr_long`` bench)
   * - R7
     - ff transistors with high rppd and high MIM at 3.0 V give the least slew current into the
       most load, and no configuration ran that case. The crossings were missing.
     - medium
     - ss pairs with low R and C, ff with high R and C. ``make crossings`` runs each cell's
       shortest bench at the crossings, and a failing one becomes a project corner or a pending
       row.
     - the corner table of ``signoff/dsm2.limits.toml``, which the noise budget reads
       (``tests/test_size_ota_noise.py``); ``make crossings`` for ota, comp and clkgen (run of
       2026-12-23, every row held); the integrators' and bias's benches are not built yet
   * - R8
     - The settle bench at ss, 3.0 V and -40 °C. The bias gives 0.74 of its typical current, so a
       5.2 µA tail slews 0.75 V for 178 ns and settles for 331 ns, 508 ns in all.
     - medium
     - The OTA1 tail is sized from slewing at the slow bias.
     - ``tests/test_size_ota.py`` (tail from slewing and settling against a hand calculation);
       ``settling`` on the schematic integrators with the bench's fixed bias current (159 ns
       at ss, 3.0 V, -40 °C; 220 ns at worst); the slow-bias ratio is replaced by S1 below
   * - R9
     - At tt and -6 dBFS, 8 µm × 1 µm input devices put 8.6e-10 V² of flicker noise in band,
       more than kT/C. White noise stepped once a clock misses 1/f entirely.
     - medium
     - The sizing gives the input pair at least 50 µm² of gate each. The benches play
       fixed-seed noise shaped to the ``.noise`` spectrum.
     - ``tests/test_size_ota.py`` (gate area of the pair); the flicker term of the noise budget
       from the OTA's ``.noise`` (``doc/sizing.md``, ``tests/test_size_noise_budget.py``), which
       chose the gate area over CDS or chopping; the sndr testbench's fixed-seed sources shaped
       to ``.noise`` and scaled with temperature and the MIM corner (``doc/noise_sources.md``,
       ``tests/test_noise_sequence.py``, ``tests/test_noise_sources.py``); the static case against
       ``.noise`` (``make noise-static`` of 2026-12-24, within 3 % at three temperatures,
       ``tests/test_noise_static.py``); the cross-simulation's noise rows at 1 kHz and 1 MHz
       (``make crosssim-ota``, ``tests/test_crosssim.py``)
   * - R10
     - The slides' ideal SNR values use two bit conventions, so no single conversion passes both.
     - low
     - ``dsm/snr.py`` computes the SNR and both conversions, and tests each slide value with its
       convention.
     - ``tests/test_dsm_model.py`` (both slides with their conventions; 13.8 bits to 0.01 bit is
       a listed miss in ``tests/misses.md``)

Cases of the testbenches
------------------------

These cases were found here by reading the plan and the specification, before the benches were
written. Each was worked through before it was entered.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - At 4096 clocks a bin is 250 Hz and the band ends at bin 16. An input at bin 7 puts its
       third harmonic at bin 21 and out of band, so a modulator with -60 dBc of third harmonic
       still reads above 70 dB. At bin 3 (750 Hz) the same modulator reads at most 60 dB.
     - high
     - Every 4096-clock SNDR run puts its input at bin 3, so harmonics 2 to 5 (bins 6 to 15) are
       in band and counted. At 16384 clocks the input goes to bin 11, whose fifth harmonic is
       still in band.
     - ``dsm/fft.py`` takes prime bins from 3 (``tests/test_dsm_model.py``); the ``sndr`` bench
       is not built yet, rule kept in ``doc/testbenches.md``
   * - B2
     - The settling row asks for a full-scale step. With 1 V references and a coefficient of 0.5,
       a +1 V input against -1 V of feedback steps int1 by 1.0 V, where the first pass budgeted
       0.75 V. A 10 µA tail then takes 498 ns at the slow bias.
     - medium
     - The OTA sizing takes the full-scale step (coefficient times twice the reference
       difference). The settle bench must set the input, the integrator states and the bit so
       that each integrator sees full-scale input against opposite feedback, and fail when the
       measured step is smaller.
     - ``tests/test_size_ota.py`` (the step is 1.0 V and a smaller step asks for less tail); the
       settle bench is not built yet, rule kept in ``doc/testbenches.md``

Change of the integrator coefficients
-------------------------------------

The behavioural model showed that the plan's first coefficient of 0.5 with shared sampling and
DAC capacitors drives int1 beyond the OTA's output range. The proposed change (a1 = 0.25,
b1 = 1, a2 = 0.25, and int2 with its own DAC capacitor at b2 = 2 a1) was reviewed by a reviewer
who had only the specification, the plan and the change. The scaling itself held: the NTF, the
STF and the bitstream are unchanged. The review found the cases below, and the change was then
fixed to a1 = 1/6, a2 = 1/8, b2 = 1/3 (``doc/model.md``).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The change also proposed a smaller OTA1 tail, because int1's output step halves. But the
       OTA must still take the charge of Cs1 (held at 0.55 pF by kT/C) at its input, so the slewing
       barely shrinks. In a half-circuit run with a tanh OTA at the slow bias, the tail needed
       went from 3.78 to 3.61 µA, and a tail cut in proportion to the step settled in 893 ns
       against 488 ns.
     - high
     - The tail is not cut. The OTA sizing keeps the plan's 1.0 V step until it models the
       settling from the charge at the OTA input.
     - ``tests/test_size_ota.py`` (the step is 1.0 V and a smaller step asks for less tail);
       ``settling`` on the schematic integrators (154 to 220 ns at all 45 points, tail
       unchanged); the cross-simulation's settling row is not built yet
   * - C2
     - The OTA's output range was taken as ±1.2 V differential, but 3.0 V less 0.5 V for each of
       four stacked devices leaves ±0.5 V per output. The swings were also taken at one input
       bin. Over nine bins and three phases at -0.5 dBFS int2 reached 1.07 V at 8192 clocks and
       1.31 V at 16384 clocks, against 0.89 V claimed.
     - low
     - The range is ±0.9 V differential from the OTA's sized headroom, with 15 % margin. The
       swings are taken over six bins and three phases of a 16384-clock record in the 2 dB under
       the stable level. This gives a1 = 1/6 and a2 = 1/8.
     - ``tests/test_dsm_scaling.py`` (the design targets scale to these coefficients, and a swing
       just past the range is rejected)
   * - C3
     - A settle bench that applies a full-scale DC input measures almost no step, because the bit
       stays at +1 after the first clock. int2's step is not "a times twice the reference span".
     - low
     - The settle bench applies the largest stable DC input, holds phase 2 on the first clock
       whose bit is -1, prints each integrator's measured step and fails when int1's is short.
     - the ``settle`` bench (``doc/testbenches.md``): states set by four clocks with an
       alternating bit, then the largest stable input against a low bit, and no figure when
       either step falls 2 % short (``tests/test_netlist_modulator.py`` holds both limits to
       a1 (0.944 V + 1 V) and a2 (0.638 V + 1/3 V))

Second review of the plan
-------------------------

After the OTA, the tables and the model were built, the plan changed: int2 got a DAC capacitor of
its own, the output flip-flop was dropped for the comparator's SR latch, the clock generator and
the CMFB reference were redrawn, and the budgets were rewritten from measurements. One reviewer
with the requirements, the plan, the locked specification and the next work items worked cases
through the change from the kit's model files and the plan's equations, without transistor-level
runs, so its circuit figures are estimates.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Settling at ff, 3.0 V, -40 °C with wcs rppd. From the kit's mobility exponent, sheet
       resistance and oxide, a constant-gm bias gives about 0.53 of its typical current there, not
       the 0.74 that the sizing took (at the wrong corner), so a 10 µA tail becomes 5.3 µA and
       misses 488 ns.
     - high
     - One bias prediction at every corner comes before the OTA tail is sized, and the tail is
       sized at the lowest ratio of the whole corner set.
     - ``size/bias_corners.py`` predicts the three references at all 21 points of both forms
       and the crossings (``tests/test_size_bias_corners.py``, the table in ``doc/sizing.md``);
       the OTAs are sized at the chosen sum's lowest ratio, 0.827 at ff, 125 °C, wcs
       (``tests/test_size_ota.py``), their slewing and settling are held against a transient at
       that bias (``tests/test_crosssim_slew.py``), and ``spec:settling`` holds 206 to 290 ns on the
       schematic at all 45 points with an ideal bias; the bias cell's own rows come with it
   * - S2
     - supply_current at ss, bcs, 125 °C and 3.3 V. The same law gives about 2.0 times the typical
       current, so two OTAs of today's kind take 75 to 104 µA against 60 µA, and one scaled current
       cannot both slew at -40 °C and stay under the limit at 125 °C.
     - high
     - Current is sized at the highest corner and slewing at the lowest, from one prediction, and
       the bias type (constant-gm, a gate voltage over rppd, their sum, or slew boosting) is
       chosen so that both rows hold.
     - the sum of a constant-gm and a VGS/R reference spreads 1.45 (0.827 to 1.198) against
       2.05 and 2.07 for either alone (``doc/sizing.md``); ``size/current_forecast.py`` gives
       44.9 µA at the highest ratio (``tests/test_size_current_forecast.py``); ``supply_current``
       stays pending until the bias cell and the layout exist
   * - S3
     - CI on 2 cores. The best measured run, 0.22 s per clock with ideal phases, already takes
       15 min for 4096 clocks before the clock generator, int2's DAC, the bias and extraction,
       so 4T alone fills 60 min. The settle and power benches of a whole extracted block add at
       least 12 CPU-minutes, and Magic extracts one device per finger.
     - high
     - The extracted run's gate is (60 - X)/4 min with X measured, the schematic transient aims at
       0.12 s per clock, the settle bench runs on the integrator cells with their states set, and
       the extracted device count is a layout target.
     - the cost table of the schematic dsm2 in ``doc/simulation_cost.md``
       (``study/simulation_cost/dsm2_runs.py``: 1.1 to 1.5 s per clock against 0.12 s, so the
       ``sndr`` bench is in the full form only and its rows are pending); the ``settle`` bench
       on the integrator cells with their states set, 5 clocks a point; the elapsed time that
       ``.ci/run`` prints. comp, clkgen and dacsel have one finger per device, so their extraction
       keeps 20, 30 and 16 devices
   * - S4
     - The accuracy comparison of bench settings over 1024 clocks. The band is then bins 0 to 4,
       so an input at bin 3 leaves no noise bin, and 1 µV rms per clock moves a 4096-clock SNDR by
       up to 3.1 dB, so a 1 dB test decides nothing.
     - medium
     - First an open-loop comparison of the integrator outputs with the bits played in, which T1
       below replaced by per-clock residuals.
     - replaced by the residual check of T1
   * - S5
     - The charge-pedestal row. The transient's pedestal holds the overlap feedthrough (about
       1 fC for a 1 µm × 0.45 µm switch and a 3.3 V gate step), which split × channel charge / C
       leaves out, so the good design reads 0.35 to 0.52 of the simulation and fails while the
       patch without the split passes.
     - medium
     - The prediction holds both overlaps. We take half of the charge that leaves through source
       and drain as the gate sweeps, csg + cdg + cgsol + cgdol from the kit's PSP model, because
       its ``cgg`` output holds only the intrinsic part.
     - the pedestal rows of ``make crosssim`` (every sized device within 6 % at tt,
       ``doc/sizing.md``) and ``tests/test_crosssim_switches.py`` (the design passes, the
       ``charge_split`` copy fails)

Third review of the plan
------------------------

Two probes of the simulation cost led the plan to extract the whole block with capacitance only
for its long transients, and the transient work item was rewritten. One reviewer with the
requirements, the plan, the locked specification and that work item ran a numpy model of the loop
and no circuit, so its circuit figures are estimates.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The open-loop comparison of S4. With the bits played in, the integrators have no feedback
       and sum every per-clock difference, so 1 µV per clock on int1 reads 6.1 mV at the input
       after 1024 clocks, 175 times the 35 µV noise target. No setting could pass.
     - high
     - Per-clock residuals from each run's own states, input and bit, Δv1 - a1(u - y) and
       Δv2 - a2(v1 - b2 y), mean removed, with their in-band power held to a written limit.
     - ``meshsizer/check/residuals.py`` with ``tests/test_check_residuals.py`` (an ideal loop
       gives nothing, white and in-band disturbances on either integrator against their hand
       values, a difference just past the limit fails in both orders, broken records fail); the
       comparison of the bench's settings in ``doc/simulation_cost.md``, against reltol 5e-5
       because no reltol 1e-5 run got past 7.5 clocks
   * - T2
     - The SNDR bench's gate used schematic time, and capacitance-only extraction was never
       measured. It still has one device per finger (about 221 against 167), so 0.177 s per clock
       becomes about 0.227 s, 16 min per run and about 76 min of CI on 2 cores.
     - high
     - Measure the extraction ratio on the laid-out cells and gate on schematic time times that
       ratio, with X measured on 2 cores.
     - the extraction ratio in ``doc/simulation_cost.md``: the laid-out cells placed into the
       schematic modulator cost 1.60 times the schematic with capacitance only and KLU, and 7.4
       times with Sparse, so the benches use KLU; X on 2 cores is 37 min 47 s, so one SNDR run
       (about 123 min) is far over (60 - X)/4
   * - T3
     - With capacitance only on the block in both forms, no SNDR, power or dac_swap figure would
       include wiring resistance, and a one-time comparison has no limit and goes stale.
     - medium
     - CI compares RC and capacitance-only residuals at tt and ff over 64 clocks against a limit,
       and the full form adds an RC-extracted SNDR row at tt.
     - not built yet (the layout of dsm2)
   * - T4
     - The probe's convergence cure used a 20 µA diode as the CMFB reference, a third of the
       60 µA limit, and the power bench counted only VDD, VREFP, VREFN and VCM.
     - medium
     - A MIM capacitor gives the low impedance at the edges instead of a standing current, and the
       power bench counts every pin that a bench source feeds.
     - four MIM units on ``VBN`` in the integrators (``doc/cells.md``) and no standing current;
       the ``power`` bench counts VDD, which also feeds the bias pin, VREFP, VREFN and VCM
       (``tests/test_netlist_modulator.py`` checks that every fed pin is counted)
   * - T5
     - Convergence was shown at tt over 100 clocks, which bounds the stop rate only at about 3 %
       per clock, while CI needs about 30,000 clocks. A 5 ns CLK edge broke the cure, and
       bottom-plate sampling floats plates in every gap.
     - medium
     - No floating node sees a slow edge and every floating node is recharged each clock, shown
       by complete 4096-clock runs at every CI point and at CLK edges of 0.1 and 5 ns.
     - the convergence runs in ``doc/simulation_cost.md``: with PULSE clocks no 4096-clock run
       completed; with PWL clocks ss and two mismatch samples completed and tt, ff and the third
       sample stopped at clocks 4040.5, 537.5 and 3333.5, so this finding stays open and the SNDR
       rows stay pending. The 5 ns CLK edge is not run again yet

Fourth review of the plan
-------------------------

The first whole-modulator runs stopped at clock edges, and the plan changed: every testbench clock
became a PWL source, and the SNDR rows stand as 'tool:' rows while an own analysis with an
iteration-limited copy of PSP103 gives the design's SNDR. One reviewer with only the requirements
and the plan worked cases through the change by reading.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The stand-in is accepted only if its bits equal the kit model's. Where ``$limit`` clamps an
       iterate the two binaries take different Newton paths and accurate runs part within a few
       clocks, so the stand-in would be rejected at every corner.
     - high
     - Equivalence is shown where it can be decided: both binaries driven at their terminals by
       the same waveforms must agree to rounding, and the runs are compared by per-clock
       residuals, never by bits.
     - the identity of the two binaries, ``make sndr-standin-identity``
       (``meshsizer/standin/identity_runs.py``, ``identity.py``; ``doc/sndr_standin.md``): all 46
       device sizes on a DC grid at every corner and temperature, and six devices of five cells
       replayed from recorded terminal waveforms, agree within 1e-7 of each column's largest value
       (all 96 tables of 2026-12-24); ``tests/test_standin_identity.py`` holds a device 1 % wider to
       fail and a case just past the tolerance. The runs are compared by residuals, never by bits
       (``meshsizer/standin/agreement.py``). The copy's currents are wrong at the first step of a
       transient (milliamperes for some 10 ns); that start lies in the warm-up of every sndr run
   * - V2
     - A kit run that stops before the first compared clock leaves an empty overlap that passes by
       default, and 269 clocks hold about one bin of the 4 kHz band.
     - high
     - The run comparison needs at least 1024 clocks, and fewer fails it, an empty overlap
       included.
     - ``meshsizer/check/residuals.py`` takes the clocks that both records hold, which must start
       on the same clock, and fails under 1024; ``tests/test_check_residuals.py`` (1023 clocks
       and an empty record fail in either order, 1024 pass, records that start a clock apart
       fail); the stand-in's run comparison ``meshsizer/standin/agreement.py`` uses it, and
       ``tests/test_standin_runs.py`` holds a 1023-clock and an empty overlap to fail in either
       order, and a kit run that is missing to leave the figure unconfirmed
   * - V3
     - At 1.12 s per clock and 1.6 for extraction a 4096-clock run takes about 123 min against T
       of about 12 min, so the SNDR rows would not enter CI even if ngspice recovered, and a
       'tool:' reason alone would hide that.
     - high
     - A 'tool:' reason states the mechanism and the cost of a complete run against T, and the
       row is dropped only when an extracted run with the kit's models completes within T.
     - the reasons of the SNDR rows in ``signoff/pending``, which name the stop, the node and the
       cost against T; the cost of the complete PWL runs in ``doc/simulation_cost.md``
   * - V4
     - Completing under an iteration-limited model does not clear a circuit, and at one stop per
       270 clocks the power bench's 15 points of 80 clocks would all complete only about 3 % of
       the time.
     - high
     - A stop is the tool's only when the node where its runaway starts holds a defined potential
       and the same run completes under the limited copy. The floating-node rule is applied
       first, to the comparator's latch nodes, and every stop fails its row.
     - the runaway probe ``study/transient_stops/railwatch.py`` and the complete and stopped runs
       of ``sndr`` and ``power`` with PWL clocks in ``doc/simulation_cost.md``: every traced stop
       starts at the comparator's tail node as P1 rises, a node that the tail device or the input
       pair recharges every clock, and three of six 4096-clock runs completed; four reset devices
       in the comparator, tried first, stopped four of six runs within 900 clocks and were taken
       back; PWL clocks in every bench (``tests/test_netlist_clock.py``). The SNDR and supply
       rows stay pending until the limited copy of the SNDR analysis runs the stopped cases
   * - V5
     - The stand-in runs signoff's SNDR testbench with its own corners, mismatch draws and limits,
       which makes it a runner and judge of what the sign-off command checks.
     - medium
     - The stand-in is analysis that counts for no row, with its own fixed-seed samples, printed
       beside the pending rows with the model named.
     - ``make sndr-standin`` (``meshsizer/standin/``, ``design/sndr_standin.toml``): it draws its
       samples itself with the seeds of ``design/sndr_standin.toml``, judges no row, and its
       figures stand in ``doc/sndr_standin_figures.md``, generated by its report, and in the
       reasons of the SNDR rows in ``signoff/pending``, which name the limited copy

Fifth review of the plan
------------------------

The bias changed from a constant-gm reference to the sum of a constant-gm and a VGS/R reference,
each integrator got an OTA of its own sized from the summing node's jump at the lowest bias, and
the coefficient scaling took the OTAs' measured output range. One reviewer with only the
requirements, the plan and a description of the change worked cases through it with its own
numeric model of the loop and of the settling. It simulated no circuit, so its circuit figures
are estimates. It found no case that misses a limit. Its four findings:

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - The settling, gain and output-range benches feed ``VBN`` from an ideal source, so they
       never see the bias spread. At ff, 125 °C and wcs the tail is 0.827 of the bench's, so the
       schematic's 290 ns would read about 351 ns, and a bias stuck at 0.4 of tt (B2) would settle
       in about 661 ns while the bench still reads 290 ns.
     - medium
     - Feed the benches from the bias cell, and give the bias cell a bench that holds each
       reference branch and the sum to the prediction at every corner.
     - the bias cell issue (its ``bias_dc`` bench and ``ota_ac`` fed from the cell); until then
       each OTA's slewing and settling at the lowest bias is held by
       ``tests/test_crosssim_slew.py`` (387 and 405 ns to 0.1 % with the loads the sizing
       assumed, at tt), and ``spec:settling`` stays pending
   * - B2
     - The summed reference has three unwanted stable states besides its operating point: both
       loops off, only the beta multiplier, or only the VGS/R loop. With one loop off ``VBN`` is
       still above zero, so a start-up that senses ``VBN`` releases early. The VGS/R loop alone
       gives 0.6 of tt at tt (441 ns of settling by the change's model, under 488 ns) and 0.39 at
       ff, 125 °C, wcs (686 ns), so a run at tt or ss would not show it.
     - medium
     - Each loop gets a start-up of its own that releases on its own branch current, tested with
       fast and slow supply ramps at every corner, checking both branch currents.
     - the bias cell issue's start-up bench; not built yet
   * - B3
     - The current forecast scaled all four bias-cell branches by the sum's ratio, while each
       follows its own reference, and a summing leg, if the cell needs one, adds a fifth branch:
       about 6.0 µA in place of 4.8 µA at the highest ratio, 46.1 µA in all, still under 60 µA.
     - low
     - Scale each branch by its own reference's ratio and count the cell's real branches once
       it is drawn.
     - ``size/current_forecast.py`` scales each branch by its own ratio
       (``tests/test_size_current_forecast.py``); the real branch count and the start-up current
       come with the bias cell
   * - B4
     - Cs1 = 560 fF was described as set by kT/C for 81 dB at tt, but kT/C of 560 fF alone gives
       87.3 dB at -6 dBFS.
     - low
     - none: the 81 dB is the whole budget at tt, kT/C of int1 (2.31e-10 V²), the OTA's thermal
       and flicker noise (1.88 and 1.21e-10 V²) and the loop's quantization noise (4.54e-10 V²),
       and Cs1 is the smallest value that holds it (``doc/sizing.md``)
     - ``tests/test_size_noise_budget.py``

Checked and found sound: the settling model rebuilt from the change's figures gives 320 to 387 ns
for int1 and 303 to 405 ns for int2 at the lowest bias for a pair gm/ID from 15 down to 10; the
jump and load figures agree with each other; b2 = 2 a1 keeps the noise transfer function and the
loop stable up to -0.5 dBFS with peak swings of 0.958 and 0.868 V; the output's kick at the start
of phase 2 stays inside the measured range; the forecast's arithmetic holds. The review left the
sf and fs corners out of the output-range sweep as bounded by ss without showing it, so they were
added to ``[ota_range]`` and measured (``doc/sizing.md``).
