.. ---------------------------------------------------------------------------
.. design_review.rst : review findings and the runs that cover them
.. ---------------------------------------------------------------------------

Design review
=============

1. Findings of the architecture review
--------------------------------------

The plan was reviewed before design work by reviewers who had no part in it.
Each finding is listed below with its failing case, its severity, the fix
taken and the test or run that covers it. Figures quoted here come from the
schematic at the corner named, through ``signoff sim``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - cmamp aiming the output CM at VDD/2 during reset parks the PMOS pair
       above the rail, or saturates the loop every half period.
     - blocking
     - cmamp senses through a res_high_po divider of 1/4 to vss with a
       PMOS-input error amplifier; its reference is VDD/8 while amplifying
       and vgnd1/4 while resetting, chosen by NMOS switches on the stage's
       delayed sample phase. S5 closes each output onto its own input.
     - ``make cmsweep`` (bench ``cmsweep`` at ss_cold and ff_cold: one zero
       of the restoring current in each wiring, cmamp tail Vds at least
       0.193 V). The ``residue`` bench prints ``reset_cm_error_mv`` (13 to
       33 mV over the corners on the extracted core against 20 mV),
       ``amplify_cm_error_mv`` (106 to 137 mV against 10 mV) and
       ``cmc_rail_margin_v`` (0.55 V or more).
       The CM aim during amplification is not met. Residue runs with the CM
       loop made slower and with a second cmamp show that it moves the
       residue by less than 0.05 mV, so it is left as it is (design
       failures, item 9). Narrow mode is not run by this bench.
   * - R2
     - The loop bench saw only the amplify network, had no DC point and no
       reset loop at beta = 1.
     - blocking
     - The opamp is compensated for the reset loop. The ``loop`` bench
       opens stage one and stage eight in both networks, next-stage loads
       included, and reports the worst. The DC point comes from a 1 Gohm
       element to the summing-node level.
     - ``loop`` bench at every corner in both speeds, printing the DC
       levels. Its ``dc_point_error_mv``, the largest distance of the
       summing nodes and output CM from the transient's levels, is held to
       20 mV by the project's row ``loop_dc_point``, so that a failed
       operating point cannot pass its margins. The ``residue`` bench
       prints ``reset_error_mv``.
   * - R3
     - The previous stage reset before the reference pairs joined the
       summing node, pulling it to -0.36 V.
     - serious
     - The delayed phases rise about 8 ns after the advanced ones, after
       decision and steering; the rising bottom plate switches first.
     - ``residue`` bench prints ``lowest_sum_v`` (stage one's top plates
       and opamp inputs) at every corner, and ``delay_a_ns`` and
       ``delay_b_ns``, the rise of each delayed phase after its advanced
       phase. The delays were 11.4 ns at ss_hot and are now 7.7 ns at ss
       and 4.2 ns at ff (design failures, item 12).
   * - R4
     - The noise sum left out S5, the opamp's excess noise and cap low.
     - serious
     - Cs = 1.2 pF, Cc = 2 pF, the S5 term in the sum, the opamp term from
       .noise, the unit capacitance read at the corner.
     - ``noise`` bench at every corner at 85 C in both speeds;
       ``tests/test_noise.tcl`` checks the kT/C terms against hand values.
   * - R5
     - The port table gave half of full scale per side.
     - serious
     - VDD/2 +- VDD/4 per side, every bench level derived from ``{vdd}``.
     - ``sine`` and ``residue`` measurements fail unless the peak input on
       stage one's Cs is within 1 % of 0.891 VDD/2 and 0.75 VDD/2
       (``tests/test_sine.tcl``, ``tests/test_residue.tcl``).
   * - R6
     - Reference-packet mismatch of seven MIM units fails a residue row on
       fixed seeds about 80 % of the time.
     - serious
     - The residue row stays nominal and the model is to carry the
       mismatch. The array is mirrored common-centroid with dummies and
       identical stubs per unit.
     - ``make mismatch`` runs the residue and threshold benches on eight
       fixed seeds at tt (README, section 5). ``measure/ratio.tcl`` reads
       Cs/Cf and (C - 3/4 C)/Cs per side from the extracted netlist by net,
       and the row ``capacitor_ratio`` of ``signoff/stage_core.toml`` holds
       both within 0.02 %.
   * - R7
     - Comparing codes with the pin voltage reads the sampling lag as error.
     - serious
     - Each code is compared with the differential voltage held on stage
       one's Cs at the instant its S3 gate falls through VDD/2 (R17).
     - ``tests/test_sine.tcl``: an ideal converter with a 0.4 ns aperture
       delay reads below 0.3 LSB rms; half gain and the rising edge fail.
   * - R8
     - The CI run did not fit its time.
     - blocking
     - The sine bench has ``minutes = 70`` and runs ``adc_correct`` in
       Icarus after the transient; benches use a 1 ns maximum step.
     - The README's table of minutes per run, from one timed CI run on a
       clean clone.
   * - R9
     - The settling budget treated the amplify loop as one pole.
     - serious
     - Opamp targets stated at ss_hot with cap high.
     - ``make settling`` runs the residue bench at ss_hot, ss_cold and
       ff_cold at 8 MS/s and with a 500 ns clock and prints the change.
       On the extracted core it is 0.47 mV at ss_hot, over the 0.25 mV
       budget, 0.15 mV at ss_cold and 0.02 mV at ff_cold (README,
       section 5.4). The ``loop`` bench prints
       the amplify crossover (``opamp_cross_n1``) at every corner.
   * - R10
     - A PMOS pair near gnd1 leaves about 0.2 V for its tail at ss, 0 C.
     - serious
     - Input pairs at L = 0.15 um in weak inversion, every amplifier input
       near gnd1 or near VDD.
     - ``make oppoint`` (``loop`` bench at ss_cold in both speeds) prints
       ``opamp_tail_vds_*`` and ``cmamp_tail_vds_*``.
   * - R11
     - The over-range flag could never be asserted.
     - minor
     - Dropped; the output saturates.
     - ``make test-rtl`` drives inputs beyond full scale and checks 0 and
       1023. The ``logic`` bench drives the model 1.01 to 2 times beyond
       full scale on both sides, and every code must be 0 or 1023.

2. Findings of the second review
--------------------------------

A second reading of the plan raised four cases, entered below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - S1
     - Narrow mode quarters the comparator preamplifiers yet keeps the 8 ns
       decision window; no row converts in narrow mode.
     - The comparator is a dynamic StrongARM latch with no static bias, so
       narrow mode leaves its decision time unchanged.
     - A short narrow-mode sine at every corner is not built yet; it is on
       the pending list.
   * - S2
     - The wiring between stage one's drawn cells would be in no
       extraction.
     - Comes with the layout of stage one, which is to be drawn as one
       placed and routed top cell.
     - Not built; on the pending list.
   * - S3
     - The sine error is taken from the voltage already on Cs, so an
       acquisition error cannot fail it.
     - The sine bench also compares the codes with the sine applied at the
       source, with only a constant delay fitted, and prints
       ``source_error_lsb``, held to 3 LSB rms by a row of the project.
     - ``tests/test_sine.tcl`` shows a 1 % acquisition loss reading above
       2 LSB against the source.
   * - S4
     - The start-up case with outputs at vdd is the same as at vss when the
       supply ramps from zero.
     - The ``startup`` bench has a second run on a settled supply with every
       stage output and opamp input held at vdd and then released.
     - ``startup`` bench, figure ``cycles_held``; ``cycles`` is the worse
       of the two runs.

3. Findings of the review of the changes
----------------------------------------

The changes after the first landing (``adc_correct`` out of the transistor
transient, stage one's core as one drawn cell, the noise and CPU budgets
redone from measured figures) were read again by a reviewer who had no part
in them. The findings are entered below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R12
     - Benches probe nets inside stage_core by their schematic paths, which
       an extracted cell would not keep.
     - blocking
     - ``spice/stage_core.spice`` brings out top_p, top_n, op_tail and
       cm_tail as ports, and the loop breaks as port pairs that
       ``spice/stage.spice`` joins. Every bench probes them at the stage
       level (``xs1.top_p``).
     - The ``residue``, ``loop``, ``noise`` and ``sine`` benches run on the
       extracted stage_core in CI and print their probe figures.
   * - R13
     - A larger Cs or a larger Cc alone cannot bring the opamp noise term
       to its budget.
     - serious
     - The ``noise`` bench ranks the contributors by device. Cc of 4 pF
       with more input gm, split sinks and several Miller resistors were
       simulated (design failures, item 14). None met the noise without
       failing the residue, the loop margins or the operating point, so
       the first-cut opamp is kept.
     - ``noise`` bench at every corner in both speeds. The row
       ``input_noise`` is missed and stays pending.
   * - R14
     - Narrow-mode runs cost about three times a fast one per cycle.
     - serious
     - The narrow power run is shortened and each bench has its own
       minutes. The narrow sine has 8 conversions whose inputs fall in all
       three decision regions of stage one.
     - The project's row ``narrow_sine_error`` (bench ``narrow_sine``,
       ``minutes = 40``) at every corner, and the README's table of minutes
       per run.
   * - R15
     - The 17.25 us sine run takes about 49 minutes.
     - serious
     - ``minutes = 70`` for the sine bench. The whole CI run is held to 90
       minutes, and the 30-minute aim is recorded as not met.
     - One timed CI run on a clean clone, each run's time in the README.
   * - R16
     - A configuration of kind analog that lists stage_core alone cannot
       find its leaves for LVS.
     - minor
     - ``signoff/stage_core.toml`` lists the four leaves with no layout of
       their own.
     - ``signoff run signoff/stage_core.toml``, LVS item.

4. Repairs after the first cut
------------------------------

The first cut was read again once it ran at every corner. The faults found
then are entered below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S5
     - Co-simulating ``adc_correct`` with d_cosim cost 2.5 times the
       converter's transient time.
     - serious
     - The sine bench records the 19 decision bits, samples them at each
       clk edge and replays them into the same RTL in Icarus.
     - ``tests/test_replay.tcl`` (known codes, late decisions, missing and
       garbled vectors); ``sine`` bench in CI.
   * - S6
     - KLU took twice the Newton iterations of the default solver on the
       converter transient.
     - minor
     - Each bench uses the solver that was faster when timed at tt.
     - Design failures, item 13.
   * - S7
     - Stage two's comparators latched on the edge that opens its S3, and
       their kickback moved stage one's output by about 4 mV as it was
       sampled. On the extracted core this read as 3 mV of residue error.
     - serious
     - The latch clock passes two long-channel inverters, 0.5 to 1 ns
       after S3 opens.
     - ``residue`` bench at every corner. The planted fault
       ``latch_on_sample_edge`` takes the delay out and must fail
       ``residue_error``.
   * - S8
     - The loop bench printed margins from a fallen-back operating point,
       with the summing node up to 0.45 V off, when a resized opamp made
       source stepping fail.
     - serious
     - The bench prints the distance of its DC levels from the transient's.
     - The project's row ``loop_dc_point``, at most 20 mV.
   * - S9
     - Stage one's drawn core could drift from its capacitor ratios through
       wiring across Cf (S5's source and drain metal).
     - serious
     - Two metal2 trim strips under the input and reference buses restore
       Cs/Cf and the packet in the extraction.
     - Row ``capacitor_ratio`` of ``signoff/stage_core.toml``. The planted
       fault ``layout_missing_via`` leaves one Cs unit's top-plate via out
       and must fail LVS.
   * - S10
     - With one device per drawn finger, the extracted core made the
       converter transients twice as slow, and the sine run passed its 70
       minutes.
     - blocking
     - ``make layout`` extracts the core in Magic and merges parallel
       fingers into one device with ``m`` and ``mult``
       (``layout/merge.tcl``). The adc configuration simulates that
       netlist, which signoff matches against the schematic.
     - ``tests/test_merge.tcl`` (turned fingers, sizes that must stay
       apart, garbled and missing input). Design failures, item 17.
   * - S11
     - The wiring on cmc of the extracted core took the narrow-mode CM
       margin to 49.2 degrees at ff_cold.
     - serious
     - cmamp's diode, its cascode and its return source have three
       fingers, which raises the cmc pole by half.
     - Row ``cm_phase_margin`` on the extracted core at every corner in
       both speeds. Design failures, item 19.
   * - S12
     - Source stepping alone failed on the extracted core at some corners,
       and the loop bench fell back to a transient operating point.
     - serious
     - Dynamic gmin stepping first, then source stepping in 100 steps.
     - The project's row ``loop_dc_point``. Design failures, item 18.
   * - S13
     - Stage one's comparators stayed in evaluation while the stage input
       returned to vgnd1, and a few decisions that were already right
       flipped as it returned, in the sine run with its 1 ns step. A
       comparator held as a static latch flipped in the same way in that
       run, and not with a 0.1 ns step.
     - blocking
     - cmp_hold, set 1.0 to 1.9 ns after the advanced amplify phase,
       resets the comparators of every stage and of the back end through
       their clock NAND, and from the moment it sets the decode reads the
       set-reset latch behind each comparator (design failures, item 21).
       No decision rests on a latch whose inputs move.
     - ``sine`` bench at every corner; ``residue`` bench at every corner
       for the decode's change-over.
   * - S14
     - Voltage injection alone read stage eight's reset loop 14 degrees
       high (46.1 at ss_cold, fast).
     - serious
     - 0.59 pF a side on the flash inputs. Stage one stays listed at
       54.35 degrees.
     - ``loop`` bench with current injection. Design failures, item 33.

5. Review of the drawn core
---------------------------

Once the corners were closed and stage one's core was drawn, the landed
circuits, benches and measurements were read again by a reviewer who had
no part in them, with runs of the noise bench, an operating point and a
residue deck at tt and separate runs of the sine deck. The plan changed
for these findings was then reviewed in turn (R23 to R27), and R28 comes
from converter runs at ss_hot with a slower clock and in narrow mode. R17,
R19, R22 and R27 are repaired with the model and its benches, R18 with
the redrawn comparator networks, R20 with the leaves written per finger and
R28 with a faster first stage. R21 is not repaired, and the noise row stays
open (design failures, items 31 and 32).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R17
     - The sine rows read the voltage across Cs 1 ns after S3's gate
       crosses VDD/2, while the driver still tracks and the floating top
       plate (about 180 fF besides Cs) follows only part of the input. The
       reading moved by about 13 % of the input's change.
     - serious
     - ``wave::held`` reads the voltage across Cs at the crossing itself,
       for the sine, narrow sine and residue benches alike.
     - ``tests/test_sine.tcl``: a synthetic plate with a 13 % parasitic
       and a moving input reads the charge within 0.1 mV at the crossing,
       and the reading 1 ns later is 2 mV off and fails. ``sine`` rows in
       CI. The CI run of commit 029cf39 reads 0.62 LSB rms at tt, 1.39 at
       ss_hot, 0.99 at ss_cold and 0.51 at ff_cold, against 1.63, 1.97,
       1.79 and 1.64 LSB with the later reading on commit 1dbdc49.
   * - R18
     - The extracted comparator networks couple the threshold line
       unequally to their nodes, so the stage thresholds read +-147 mV
       against +-187.5 mV.
     - serious
     - The networks are redrawn as mirror images: the lo row repeats the
       hi row one pitch lower, the n side mirrors the p side, and each node
       rises on its own track between vss tracks, with vss lines above and
       below its node line. C2 is 2.42 um square beside 2.4 um units, for
       the wiring that remains on C1.
     - Row ``comparator_networks`` (``network_error_pct``, at most 1 %)
       and ``tests/test_ratio.tcl``. On the redrawn core the row reads
       0.19 %. The threshold bench at tt read t0 at -VDD/8 and t1 6 mV
       nearer zero than +VDD/8, at its 6 mV step, on commit a834920,
       where both read 42 mV nearer zero before. The model reads each threshold from the
       circuit (``model`` bench, ``threshold_hi_mv`` and
       ``threshold_lo_mv``).
   * - R19
     - Stage one's comparator networks left reset 0.12 ns before trk rose
       at tt (0.11 to 0.22 ns over the corners).
     - serious
     - trk rises on a NOR of the amplify phase and a copy of it delayed
       by two inverters, the first at L = 1, so it rises about 0.8 ns
       later. Its falling edge is unchanged, because the driver's return
       to vgnd1 starts the charge transfer.
     - ``residue`` bench prints ``reset_margin_ns`` at every corner:
       0.93 ns at tt, 1.23 ns at ss_hot, 1.54 ns at ss_cold and 0.68 ns
       at ff_cold in the CI run of commit 029cf39.
   * - R20
     - The schematic writes total widths with nf, which ngspice bins
       differently from the drawn per-finger devices.
     - serious
     - Every device of the four drawn leaves is written per finger (nf = 1,
       mult = fingers), with the drain and source areas and perimeters of
       its share of the drawn diffusions. The layout script reads mult as
       the finger count, and the drawing did not change.
     - One operating point of the noise bench at tt on commit a2648a8: the
       sink's gm reads 3.6629 mS on the schematic and 3.6607 mS on the
       extraction (0.06 %). ``signoff run signoff/stage_core.toml`` matches
       LVS with the per-finger netlists.
   * - R21
     - The opamp's folded-cascode sinks give over half of the opamp noise
       term, and the input noise row is missed at every corner.
     - serious
     - Not repaired. Degenerated sinks met the CM loop's range on cmc or
       cost the opamp margin and the loop DC point, and without the sinks
       the rest of the opamp still gives 164 uV (design failures, item
       31). The first stage needs a CM control on a small part of the
       sink and a quiet slew path before Cc can grow.
     - ``noise`` bench at every corner in both speeds; the row
       ``input_noise`` stays pending at 280 to 292 uV (``signoff sim``
       runs on commit 49af4b8, extracted core).
   * - R22
     - The CI sine runs took 55 to 60 minutes of their 70, because the
       decode made each Newton iteration 38 % dearer.
     - serious
     - Each converter bench's minutes are half again its longest measured
       run in CI (76 minutes for the sine run), and stage_logic holds its
       decode in 102 transistors instead of 130.
     - The README's minutes table from the CI run of commit 029cf39,
       whose longest sine run took 50.4 minutes (66.5 minutes in the CI
       run of commit 1a60e50).
   * - R23
     - A triode-MOS Miller resistor at about 0.75 V reads 375 kohm to
       1.1 Mohm at ss_cold, 1.4 V.
     - serious
     - The Miller resistor stays res_high_po (8 um, about 1.05 kohm).
     - ``loop`` bench at the four corners in both speeds in the CI run
       of commit 1e75fef: opamp margin 54.35 degrees at worst (ff_cold,
       narrow), listed in signoff/pending.
       Longer resistors cost the fast mode and shorter ones the narrow
       mode (design failures, items 32 and 33).
   * - R24
     - A fixed sink part beside a small CM-controlled part latches the
       outputs at VDD at ss_cold.
     - serious
     - The whole sink stays on cmc, with 18 fingers against a cmamp
       diode of four.
     - ``startup`` bench at the four corners on commit 49af4b8: at most
       2 cycles (ss_cold, fast), and ``make crossings`` at most 2
       cycles.
   * - R25
     - The compression at ss_hot alone costs about 0.8 LSB of third
       harmonic, so a faithful model misses 56 dB there.
     - serious
     - The compression is budgeted at about 2.5 LSB at full scale. The
       ``residue`` bench reads the error at plus and minus 0.9 of full
       scale, and the sine bench prints the transistor SNDR.
     - ``residue`` bench, ``error_ninety_mv``; the project's row
       ``sine_sndr`` at every corner. In the CI run of commit 029cf39
       the residue error at plus and minus 0.9 of full scale reads
       0.73 mV at ss_hot, and ``sine_sndr`` 53.0 dB at ss_hot (56.0 dB at
       ss_cold), listed in signoff/pending. The repair comes with the
       opamp redesign.
   * - R26
     - A model that scales stage one's settling to the later stages misses
       a bias taper.
     - serious
     - Every stage runs on stage one's bias today. The model fits stage
       two on stage one's residue and gives its dynamics to stages two to
       eight, with each stage's own capacitor draw.
     - ``model`` bench, ``stage2_*`` figures. No taper is built, because
       every stage keeps stage one's bias.
   * - R27
     - With a quarter to spare, the ss_cold sine run sat at 80 % of its
       limit, and the model rows bring CI near 85 of 90 minutes.
     - serious
     - Minutes half again the longest measured run. The sine bench
       characterises its model on a second core while the converter
       runs, so its run is no longer.
     - The README's minutes table. The CI run of commit 1a60e50 took
       97 minutes in all, over its 90 (design failures, item 29). With
       stage_logic in 102 transistors instead of 130, the CI run of
       commit 029cf39 took 74 minutes, its longest sine run 50.4 of its
       76.
   * - R28
     - The SNDR lost at 1.4 V is a slew loss of the first stage.
     - serious
     - The cascode branch carries 200 uA per side into 2.2 pF (91 V/us)
       instead of 100 uA into 2 pF. The model fits memory and compression
       from a stage transient at the mode's own clock, so it carries what
       is left.
       ``make dynamic`` at ss_hot on commit 49af4b8: stage two's
       compression -0.16 LSB and memory -0.04 LSB at 8 MS/s, against
       -2.33 and 0.31 LSB on commit e6d78b0.
     - ``sine`` bench ``sndr_db`` and ``model`` bench at every corner.
       The CI run of commit 029cf39 reads 53.0 dB at ss_hot and
       56.0 dB at ss_cold from the transistors, and the model 49.4 to
       53.2 dB at ss_hot and 53.4 to 56.0 dB at ss_cold over six samples.
       The model agrees with the transistor codes within 0.81 LSB rms.
