Design review findings
======================

The plan of dsm2 was reviewed before any design work by reviewers who had only the requirements
and the plan. Each finding below is a failing case they worked through, with the fix that went
into the plan and the test or run that covers it now. "Not built yet" means the part that carries
the fix does not exist yet, and its row stands in ``signoff/pending``.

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
     - ``tests/test_ota_ac_bench.py`` (operating point within 50 mV of VCM, and no gain figure
       when the loop's reference is moved by 60 mV); the ``ota_ac`` bench in ``signoff run``
   * - R2
     - SNDR of a 4096-clock model record at -6 dBFS with a rectangular window, over 40 input
       phases, spreads from 42.2 to 79.3 dB. A constant bitstream divides 0 by 0 and crashes.
     - high
     - Hann window, signal power from the input bin and its two neighbours, a prime input bin from
       3 to 13, bins 0 and 1 left out, powers floored.
     - not built yet (``dsm/fft.py`` and its tests)
   * - R3
     - One extracted 4096-clock SNDR run of a 150-device modulator takes about 35 min, so the CI
       path is 2T on 8 cores and 5T on 2 cores, and each run overruns signoff's 30-minute default.
     - high
     - A budget of 12 min per run, timed first on a full-count stand-in. Device count and
       iterations per clock become sizing targets. CI runs sndr_corners at ss and ff only, and the
       SNDR benches set ``minutes``. Fewer clocks are never a remedy.
     - the stand-in timing in ``doc/simulation_cost.md``; the elapsed time that ``.ci/run``
       prints
   * - R4
     - The charge_split patch leaves Cs at its kT/C floor, so the sizing output and every
       cross-simulation figure stay the same and the fault is not caught.
     - high
     - The cross-simulation gains a charge-injection row: the predicted pedestal against a
       transient of the sized switch opening between equal capacitors with a fast edge.
     - not built yet (charge-injection row and the charge_split fault)
   * - R5
     - The OTA input pair at a tenth of its width loses only about 7 dB of gm at fixed current, so
       a folded cascode with 84 dB keeps about 77 dB and ``ota_gain`` cannot fail.
     - medium
     - The gain half of the fault is caught by the cross-simulation's gm and gain rows. The
       settling half stays on ``settling``.
     - ``ota_pair_tenth_gain`` fault in ``signoff/cells.toml`` (``make crosssim`` fails on the
       patched copy); the settling half is not built yet
   * - R6
     - ``make sndr-long`` with ``-D clocks=16384`` still ran 4096 clocks, because ``[vars]``
       reach only paths.
     - medium
     - A separate ``sndr_long`` bench run with ``signoff sim ... --at clocks=16384``. The post
       script fails unless it read exactly the clocks that were asked for.
     - not built yet
   * - R7
     - ff transistors with high rppd and high MIM at 3.0 V give the least slew current into the
       most load, and no configuration ran that case. The crossings were missing.
     - medium
     - ss pairs with low R and C, ff with high R and C. ``make crossings`` runs each cell's
       shortest bench at the crossings, and a failing one becomes a project corner or a pending
       row.
     - not built yet (``make crossings``)
   * - R8
     - The settle bench at ss, 3.0 V and -40 °C. The bias gives 0.74 of its typical current, so a
       5.2 µA tail slews 0.75 V for 178 ns and settles for 331 ns, 508 ns in all.
     - medium
     - The OTA1 tail is sized from slewing at the slow bias.
     - ``tests/test_size_ota.py`` (tail from slewing and settling against a hand calculation);
       ``settling`` is not built yet
   * - R9
     - At tt and -6 dBFS, 8 µm × 1 µm input devices put 8.6e-10 V² of flicker noise in band,
       more than kT/C. White noise stepped once a clock misses 1/f entirely.
     - medium
     - The sizing gives the input pair at least 50 µm² of gate each. The benches play
       fixed-seed noise shaped to the ``.noise`` spectrum.
     - ``tests/test_size_ota.py`` (gate area of the pair); the noise sources are not built yet
   * - R10
     - The slides' ideal SNR values use two bit conventions, so no single conversion passes both.
     - low
     - ``dsm/snr.py`` computes the SNR and both conversions, and tests each slide value with its
       convention.
     - not built yet

Second review
-------------

These cases were found by reading the plan and the specification. Each was worked through here
before it was entered.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - At 4096 clocks a bin is 250 Hz and the band ends at bin 16. An input at bin 7 puts its
       third harmonic at bin 21 and out of band, so a modulator with -60 dBc of third harmonic
       still reads above 70 dB. At bin 3 (750 Hz) the same modulator reads at most 60 dB.
     - high
     - Every 4096-clock SNDR run puts its input at bin 3, so harmonics 2 to 5 (bins 6 to 15) are
       in band and counted. At 16384 clocks the input goes to bin 11, whose fifth harmonic is
       still in band.
     - not built yet (``sndr`` bench and ``dsm/fft.py``); rule kept in ``doc/testbenches.md``
   * - S2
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
     - the OTA sizing in ``design/dsm2.toml`` (``int1.coefficient = 0.5``); the cross-simulation's
       settling row and ``settling`` are not built yet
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
     - not built yet, rule kept in ``doc/testbenches.md``
