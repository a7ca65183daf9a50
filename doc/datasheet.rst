.. ---------------------------------------------------------------------------
.. datasheet.rst : potlowrail 10-bit pipeline ADC datasheet
.. ---------------------------------------------------------------------------

potlowrail 10-bit 8 MS/s pipeline ADC
=====================================

1. Description
--------------

potlowrail is a 10-bit pipeline analog-to-digital converter for the
baseband receive path of a sub-GHz radio, on SKY130 (nfet_01v8, pfet_01v8,
cap_mim_m3_1 and res_high_po). It converts at 8 MS/s, or at 2 MS/s with
every analog bias at a quarter when ``narrow`` is high, from one 1.5 V core
rail. A switch at mid-supply does not conduct on this rail, so every stage
uses opamp-reset switching: each switch ties to ground or to the supply,
and the previous opamp resets its own output to a 0.2 V level (gnd1)
instead of being switched off. The reference charge comes from the rails,
so full scale is VDD/2 peak-to-peak per side and tracks the supply. There
is no trim, and every figure is untrimmed.

Eight identical fully differential 1.5-bit stages feed a 2-bit flash back
end. Each stage holds an MDAC (Cs = 1.2 pF, Cf = 0.6 pF and a reference
pair of 0.6 pF and 0.45 pF per side), a two-stage Miller opamp with a
folded-cascode PMOS-input first stage, a common-mode amplifier that senses
through a res_high_po divider, a flipped-voltage-follower gnd1 buffer, two
dynamic comparators behind capacitive threshold networks, and its local
logic. ``adc_correct`` aligns the 19 decisions and adds them with 1.5-bit
redundancy.

::

  vinp/vinn (driver tracks while trk is high, holds vgnd1 while it is low)
      |
      v
  [stage 1]-->[stage 2]--> ... -->[stage 8]-->[back end, 2 b]
      | t1[1:0]   | t2              | t8          | t9[2:0]
      +-----------+------- ... -----+-------------+--> [adc_correct] --> data[9:0]
  clk ----> [clockgen] --> phases Aa, A, Ba, B to every stage and the back end, trk out
  ibias, narrow --> [bias] --> one reference current per stage
  vgnd1 --> [gnd1_buffer] in every stage

The technique follows the opamp-reset converter of Lei Wu, *Low-Voltage
Pipeline A/D Converter* (M.S. thesis, Oregon State University, 1999),
sections 2.2, 3.3 and 3.4. This converter is fully differential with a
common-mode loop in every stage.

2. Ports
--------

The analog macro ``adc`` (spice/adc.spice) has the ports in the following
table.

===========  =========  ==============================================  ==========================================
Port         Direction  Level                                           Function
===========  =========  ==============================================  ==========================================
vdd, vss     supply     1.4 to 1.6 V                                    Analog and switch supply
vinp, vinn   in         VDD/2 +- VDD/4 per side while trk is high,      Input from an opamp-reset driver
                        vgnd1 while low
clk          in         CMOS, 50 % duty                                 8 MHz, or 2 MHz when narrow is high
narrow       in         CMOS                                            High selects 2 MS/s and quarter bias
ibias        in         10 uA into the pin                              Reference current
vgnd1        in         0.2 V, sinks at most 50 uA                      gnd1 reference
trk          out        CMOS                                            High while the input must track
tK_1, tK_0   out        CMOS                                            Stage K decisions, above +VDD/8 and -VDD/8
t9_2 .. 0    out        CMOS                                            Back-end decisions, above +VDD/4, 0, -VDD/4
===========  =========  ==============================================  ==========================================

The correction logic ``adc_correct`` (rtl/adc_correct.sv) has the ports in
the following table.

==========  =========  ===================================================================
Port        Direction  Function
==========  =========  ===================================================================
clk         in         Converter clock
rst_n       in         Synchronous reset, active low
raw[18:0]   in         {t9_2, t9_1, t9_0, t8_1, t8_0, ..., t1_1, t1_0}
data[9:0]   out        Sum over k of (tK_1 + tK_0) 2^(9-k) plus the three back-end bits
==========  =========  ===================================================================

The sum spans exactly 0 to 1023, so an input beyond full scale saturates
there and no over-range flag exists.

3. Operating conditions
-----------------------

The converter is specified over the conditions in the following table.
Every figure of this datasheet is taken at the four sign-off corners of
section 4 unless it names another.

==================================  =================================
Condition                           Range
==================================  =================================
Supply VDD                          1.4 to 1.6 V
Temperature                         0 to 85 C
Clock                               8 MHz, or 2 MHz when narrow
Full scale, differential            +-VDD/2 (+-0.75 V at 1.5 V)
Input common mode while tracking    VDD/2
Reference current ibias             10 uA
gnd1 reference vgnd1                0.2 V
==================================  =================================

The sign-off corners are listed in the following table.

=========  =======  =====  ===========  =====================
Corner     Process  VDD    Temperature  Resistors, capacitors
=========  =======  =====  ===========  =====================
tt         tt       1.5 V  27 C         typical
ss_hot     ss       1.4 V  85 C         high
ss_cold    ss       1.4 V  0 C          high
ff_cold    ff       1.6 V  0 C          low
=========  =======  =====  ===========  =====================

4. Electrical characteristics
-----------------------------

Every row of the specification is judged by ``signoff run
signoff/adc.toml`` at the four corners. The converter benches simulate
every analog block as transistors: stage one's core (MDAC, opamp, cmamp and
gnd1 buffer) is the Magic extraction of its layout and stands for the core
of all eight stages, and the comparators, stage logic, clock generator,
bias and back end are simulated from their schematics. The model rows come
from the real-number model with parameters characterised at the same corner
and mismatch seed. Mismatch samples 1 to 6 are run where a row asks for
them.

.. include:: characteristics.rst

5. Transistor SNDR
------------------

The sine bench converts 128 samples of a -1 dBFS sine at 61/128 of the
sample rate with the whole converter on transistors, corrects them in the
RTL of ``adc_correct``, and fits a sine of the known frequency to the codes.
The following table gives its figures from the CI run of commit 1e75fef,
on the extracted core. The code error is the rms difference between each
code and the voltage held on stage one's Cs when S3 opens, and the model
error is the rms difference from the model's codes for the same held
inputs, with the model's noise off.

=========  =========  ==============  ==================  ===============  ==============
Corner     SNDR (dB)  Code error      Against the         Model error      Stage-eight
                      (LSB rms)       applied sine        (LSB rms)        CM error (mV)
                                      (LSB rms)
=========  =========  ==============  ==================  ===============  ==============
tt         60.57      0.52            0.35                0.57             2.3
ss_hot     58.88      0.83            0.52                0.80             6.4
ss_cold    60.76      0.64            0.35                0.70             11.4
ff_cold    60.90      0.49            0.37                0.56             2.7
Limit      56         2 (tt), 3       3                   1                100
=========  =========  ==============  ==================  ===============  ==============

SNDR meets 56 dB at every corner, by 2.9 dB at ss_hot. Each amplify phase
steps the opamp outputs from gnd1 to VDD/2 plus or minus VDD/4, and the
first stage drives its 2.2 pF Miller capacitors from 200 uA per side. With
100 uA into 2 pF (CI run of commit 029cf39) the codes at ss_hot carried a
memory of the previous input and a third-order compression of the residue,
and read 53.0 dB. The model fits what is left of both from a stage
transient at the same clock. The figure below shows the code error against
the held input at tt and ss_hot, from the CI run of commit 1e75fef.

.. image:: sine_codes.png
   :width: 560

6. Timing and latency
---------------------

Odd stages and the back end sample while clk is high and amplify while it
is low, and even stages do the reverse. Within each phase an advanced
phase closes the sampling and summing-node switches, and the delayed phase
rises once the comparators have decided and the reference pair is
steered. trk rises about 0.8 ns after the amplify phase of stage one, so
that the comparator networks have left reset before the input moves. The
following table gives the residue bench's figures in fast mode from the CI
run of commit 1e75fef.

============================================  ======  ======  =======  =======
Figure                                        tt      ss_hot  ss_cold  ff_cold
============================================  ======  ======  =======  =======
Delayed phase A after Aa (ns)                 5.66    7.78    7.73     4.32
Delayed phase B after Ba (ns)                 5.69    7.79    7.79     4.32
Comparator reset to trk (ns, at least 0.5)    0.95    1.30    1.60     0.71
Residue error at 3/4 full scale (mV)          0.56    0.12    0.50     0.67
Residue error at 0.9 full scale (mV)          0.57    0.11    0.66     0.68
============================================  ======  ======  =======  =======

``adc_correct`` captures odd stages and the back end on the rising clock
edge and even stages on the falling edge, and its code is valid 5 rising
edges after the falling edge at which stage one sampled. Its OpenROAD run
for sky130_fd_sc_hd at a 125 ns period with a 5 % derate gave the slacks
in the following table (CI run of commit 1e75fef), with no routing
violation.

=============================  ==========
Figure                         Slack (ns)
=============================  ==========
Setup, ss 1.40 V 100 C         29.970
Hold, ss 1.40 V 100 C          1.083
Setup, ff 1.65 V -40 C         39.469
Hold, ff 1.65 V -40 C          0.116
=============================  ==========

7. Power by block
-----------------

The power-by-block bench gives each block its own supply branch and
averages each branch's current over clock cycles 4 to 12 of a converting
sine. The following table gives its figures at tt from ``make power-
blocks`` on the circuits of commit cf489a3, with the extracted core. The 10
uA reference current into ``ibias`` is not in the table.

=============  ===============  ===============
Block          8 MS/s (mW)      2 MS/s (mW)
=============  ===============  ===============
Stage 1        2.313            0.597
Stage 2        2.317            0.598
Stage 3        2.318            0.598
Stage 4        2.280            0.589
Stage 5        2.292            0.592
Stage 6        2.305            0.592
Stage 7        2.305            0.595
Stage 8        2.299            0.594
Back end       0.010            0.003
Clock          0.020            0.005
Bias           below 0.001      below 0.001
Total          18.473           4.778
Limit          26               7
=============  ===============  ===============

Each stage draws about 1.54 mA at 8 MS/s and 0.40 mA at 2 MS/s, so the
quarter bias of narrow mode leaves 26 % of the fast-mode power. The bias
block's own branch carries only its leakage, because its current comes from
the ``ibias`` pin.

8. Linearity
------------

``make linearity`` characterises the model at tt without mismatch, runs it
on a ramp 2 % beyond both ends of full scale over 65536 conversions with
its noise on, and takes DNL and INL from the code histogram. On the
circuits of commit 1e75fef it read a largest DNL of 0.32 LSB and a largest
INL of 0.50 LSB, with no missing code (0.71 and 1.78 LSB on commit
029cf39, before the first stage's cascode branch was doubled). The figure below shows both against
the code.

.. image:: linearity.png
   :width: 560

The model's spectra of a -1 dBFS sine in bin 2047 of 4096 at 8 and 2 MS/s,
mismatch sample 2 at tt, are shown below. They read an SNDR of 58.7 dB and
58.6 dB (``signoff sim`` run of the model bench on the circuits of commit
1e75fef). Sample 1 at tt is one of the draws on which a stage fails in
narrow mode (section 11) and reads 58.4 and 18.1 dB. Every plot of this datasheet is drawn by ``make plots``.

.. image:: model_spectrum.png
   :width: 560

9. Noise
--------

ngspice has no periodic noise analysis, so the input-referred noise is an
estimate. The opamp term is the differential output noise of .noise in
stage one's amplify network from 1 kHz to 10 GHz, referred to the input,
and the S3 and S5 terms are kT/C of the sampling and reset capacitors at
the corner's capacitor unit. The following table gives the terms at 85 C
from ``signoff sim`` runs of the noise bench on commit 49af4b8, on the
extracted core.

=========  ======  =========  ==============  ==============  ==========
Corner     Speed   Opamp      S3 kT/C (uV)    S5 kT/C (uV)    Input (uV)
                   (uV)
=========  ======  =========  ==============  ==============  ==========
tt         8 MS/s  242.9      131.1           64.3            283.4
tt         2 MS/s  248.4      131.1           64.3            288.1
ss         8 MS/s  243.9      122.8           60.2            279.6
ss         2 MS/s  248.2      122.8           60.2            283.4
ff_cold    8 MS/s  242.0      140.6           68.9            288.2
ff_cold    2 MS/s  246.7      140.6           68.9            292.1
Limit                                                         200
=========  ======  =========  ==============  ==============  ==========

The two ss corners differ only in temperature, so at 85 C they give the
same figures. The input noise is over its 200 uV limit at every corner,
and the row stays open in section 11. The opamp term rose from 219 uV to
243 uV at tt in fast mode when the first stage's cascode branch was doubled
for slew, which removed the memory and compression of the stage that it
drives at 1.4 V.

The largest contributors to the opamp term are given in the following
table, each pair of devices as the uV at the input of one of them. They
come from the same runs on the schematic (opamp term 255.4 and 247.4 uV
at tt, 260.1 and 247.6 uV at ss_hot), since the extraction's device names
do not say which device is which.

==============================  ======  ======  ======  ======
Device (one of a pair)          tt      tt      ss_hot  ss_hot
                                8 MS/s  2 MS/s  8 MS/s  2 MS/s
==============================  ======  ======  ======  ======
Folded-cascode sink             135.2   143.8   139.2   147.6
Output NMOS                     57.6    43.8    59.1    43.2
Input device                    50.6    42.2    50.2    39.8
Cascode-branch PMOS source      45.8    46.7    43.5    41.7
Miller resistor                 36.9    27.6    37.0    27.8
Summing-node switch S4          34.4    --      37.5    --
Stage two's sampling switch S3  --      34.4    --      32.7
==============================  ======  ======  ======  ======

A dash marks a device outside the first twelve entries of that ranking.
The figure below gives the ranking at tt in fast mode from the CI run of
commit 1e75fef, on the extracted core, with each device's extracted
geometry (width per finger in um, length in um and finger count). The two
sinks on cm_in give over half of the opamp term.

.. image:: noise.png
   :width: 560

10. Layout
----------

Stage one's core is drawn in Magic by layout/stage_core.tcl and measures
314 um by 413 um. The MIM array is mirrored common-centroid within a ring of
dummies, and the opamp's input pair is common-centroid with dummies. The
four comparator networks are mirror images of one another, with every node
between vss lines. ``signoff run signoff/stage_core.toml`` checks its DRC
and LVS, reads Cs/Cf and the reference packet per side from the
extraction, and holds each network's C2/C1 to 1/8 within 1 %. On commit
49af4b8 it passed DRC with no error and LVS with the per-finger leaf
netlists matched, the worst capacitor ratio error read 0.0012 % against
0.02 %, and the networks read 0.19 % against 1 %. The extraction merges
parallel fingers and stands for every stage's core in the converter
benches.

.. image:: stage_core.png
   :width: 560

11. Figures not met
-------------------

The following figures are not met in the CI run of commit 1e75fef, or in
``make crossings`` on the same commit. Each stays listed in
signoff/pending with its figure.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Row
     - Worst figure
     - Reason
   * - Opamp phase margin (55 deg)
     - 54.35 deg at ff_cold, 2 MS/s
     - Stage one's reset network, read with voltage and current injection. The back end's input load brought stage eight to 57.0 deg at ss_cold, 8 MS/s. Longer Miller resistors broke the fast mode, and a 2.4 pF Miller capacitor, which gave 56.1 deg, brought a decision error into the sine run at ss_hot (design failures, item 33).
   * - Input-referred noise (200 uV)
     - 292.1 uV at ff_cold, 2 MS/s
     - The opamp's folded-cascode sinks give over half of the opamp term, and the rest of the opamp alone gives about 164 uV. Degenerating the sinks ran into the CM loop's range, and the first stage needs reworking as a whole (design failures, items 31 and 32).
   * - Model SNDR at 8 MS/s (56 dB)
     - No figure at ff_cold, sample 1; 57.0 dB at worst elsewhere
     - The run at ff_cold sample 1 stops on its degenerate narrow-mode fit.
   * - Model SNDR at 2 MS/s (56 dB)
     - 18.1 dB at tt, mismatch sample 1; no figure at ff_cold, sample 1
     - On some mismatch draws a stage does not follow in narrow mode, the common-mode failure of design failures item 28, whose cause is not found.
   * - Model SNDR at 12 MS/s (stretch, 58 dB)
     - 45.1 dB at ss_hot
     - Stage two does not settle at a 12 MHz clock. The row is a stretch goal and gates nothing.
   * - Opamp phase margin at the crossings (55 deg)
     - 44.5 deg at x_ss_rc_low and 53.7 deg at x_ss_cold, 2 MS/s
     - One Miller resistor does not suit both speeds.
   * - Opamp loop gain at the crossings (60 dB)
     - 58.7 dB at x_ff_hot_low, 2 MS/s
     - The amplify network carries one reference pair on its summing node, which lowers the loop gain at the fast, hot, low-supply crossing.
