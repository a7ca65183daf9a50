.. ---------------------------------------------------------------------------
.. failures.rst : design failures met, with cause and fix
.. ---------------------------------------------------------------------------

Design failures
===============

Each failure met while building the first cut is listed with its cause and
the fix taken. Figures are from the schematic unless stated.

1. Opamp gain short of the loop-gain row
----------------------------------------

A PMOS pair loaded straight by NMOS devices could not reach 76 dB of
open-loop gain. The short input devices have an intrinsic gain of 7 to 45,
and the second-stage gate sits at 0.7 to 0.8 V, so no cascode fits above the
pair. The first stage was made a folded cascode whose NMOS sinks take the
common-mode control. The amplify-network loop gain is now 68 to 76 dB over
the corners.

2. Second-stage gate collapse while the CM loop slews
-----------------------------------------------------

When the output common mode stepped from gnd1 to VDD/2, the folded node
fell far enough to cut off the second stage, and the CM loop took several
nanoseconds to recover. A clamp from a replica level keeps the node up, at a
cost of about 3 dB of loop gain.

3. Ratioed devices that did not match
-------------------------------------

ngspice picks the SKY130 model bin from the total width, not the width per
finger, so devices drawn as ratios of one unit with different finger counts
fell in different bins and did not mirror their ratio. Every ratioed NMOS now
has a total width of at least 7 um, which keeps all of them in one bin.

4. Comparator inputs following the input common mode
----------------------------------------------------

The comparator nodes were reset to g1 while the stage input sat at gnd1, and
then followed the input's common mode up to about 0.6 V during sampling,
where the PMOS input pair of the latch is nearly off at ss, 1.4 V, 0 C. Two
extra capacitor units on each node, driven by the threshold net, now pull
both sides down together, so the nodes sit at 0.14 to 0.25 V when the
comparators decide.

5. Comparator reset overlapping the input's return
--------------------------------------------------

The comparator-node reset opened on the same edge on which the driver
starts to track again, and the reset partly followed the input. The
thresholds moved to about +-0.203 V from +-0.1875 V. The reset is now the AND
of the advanced and delayed amplify phases, so it opens 0.8 ns earlier.

6. Loop bench summing node pulled low
-------------------------------------

With a 1 Tohm element setting the DC level of a floating summing node, the
junction leakage of the switches pulled the node 60 mV below the level it
holds in the transient at tt, and a 1 Gohm element let it rise to 0.99 V at
ss_hot, where the input pair's tail then had 0.12 V left. A 1 GH bench
inductor now holds the level at DC and is 6 Tohm at 1 kHz, where loop gain
is read. At ss_hot the operating point also settled in a second state with
S5 open; the loop bench now uses source stepping and starting values.

7. Converter transient too slow for the sine run
------------------------------------------------

A transient step argument of 0.1 ns made ngspice cap its time step at
0.1 ns, so the whole converter ran at about 4000 points per microsecond and
a 128-conversion run would have taken hours. Benches now give 1 ns (or a
125th of the clock period), and ngspice steps as finely as the edges need;
the two-stage bench ran 2.8 times faster. Behavioural stand-ins for the
opamp, used only in early scratch runs, also slowed the converter to a
crawl and were dropped as soon as the transistor opamp existed.

8. Input-referred noise over its row
------------------------------------

The ``noise`` bench reads 242 uV at tt, 85 C in fast mode against the limit
of 200 uV. The kT/C terms (131 uV and 64 uV) are as budgeted; the opamp term
is 192 uV against a budget of 87 uV, because the folded-cascode sinks and
cascodes add noise that the budget for a simple Miller opamp did not hold.
The row stays pending.

9. Output CM a quarter into amplification
-----------------------------------------

The output common mode is 45 mV from VDD/2 a quarter into amplification at
tt against the 10 mV aim of the review, and up to 114 mV at ss_cold. The CM
loop slews 0.55 V through the Miller capacitors and its load on about
220 uA per side and overshoots. It settles about 25 ns before the end of
the phase. A residue run with 1 pF added on cmc, which raised the CM error
to 150 to 219 mV, moved the residue error by less than 0.05 mV at ff_cold,
ss_hot and ss_cold, and a second cmamp in parallel cut the CM error by only
8 to 15 %. The CM error during amplification is therefore left as it is.

10. Sine run past its time limit
--------------------------------

The 128-conversion sine run with ``adc_correct`` in ngspice's d_cosim did
not finish within its 90 minutes. On the loaded 8-core machine, 1 us of the
whole converter took 196 s without the co-simulation and 550 s with it
(2175 against 6134 time points, 338 against 1528 rejected), so the run of
17.25 us needed about 155 minutes. A transient step argument of 1 ns instead
of 0.1 ns (item 7), device bypass in the sine deck, and holding every stage
decision in the bench so that the bridges saw all bits change at one
instant per half period did not bring it within the limit. Every bridged
edge forces the analog solver back, whatever the bits do.

``adc_correct`` never acts on the analog circuit, so it now runs in Icarus
after the transient. The sine bench records the 19 decision bits, samples
each at every clk crossing of VDD/2, and replays those vectors into the
same RTL (benches/correct_replay.sv), which gives the codes cycle for cycle.
A 16-conversion run at tt read 0.31 LSB rms, as with the co-simulation.

11. Device bypass moving the residue figures
--------------------------------------------

With ngspice's device bypass on for every bench, the residue bench at tt
read a reset CM error of 41 mV instead of 16 mV, an amplify CM error of
174 mV instead of 45 mV and a reset error of 0.62 mV instead of 0.02 mV, and
the residue error at ff_cold read 0.86 mV instead of 1.73 mV. Bypass was
dropped from the shared options. The sine deck kept it until the run was
measured again with the default sparse solver: on 1.5 us of the converter
at tt, bypass with the sparse solver settled in a false operating point
drawing 430 mA, so no deck uses bypass now.

12. Residue error at ff_cold and ss_hot
---------------------------------------

The residue error was 1.73 mV at ff_cold and 1.06 mV at ss_hot against the
1 mV row, and 0.31 mV at tt, equal and opposite at plus and minus three
quarters of full scale. Runs of the residue bench with a four times slower
clock (``make settling``) and with the phase delays printed found two
causes.

At ss_hot and ss_cold the delayed phases rose 11.4 and 11.0 ns after the
advanced ones, against 8 ns planned, because the RC of the clock generator
is high at those corners. The reference packet was steered 3.5 to 3.9 ns
after the advanced phase, so about 7 ns of the amplify phase was lost, and
the slow clock cut the error from 1.06 to 0.27 mV at ss_hot. The delay
resistors were shortened from 45.5 to 28.5 um, which gives 7.7 ns at ss and
4.2 ns at ff.

At ff_cold the slow clock changed nothing. Stage two's comparators latched
on the edge that opens its S3, and their kickback moved stage one's output
by about 4 mV, in proportion to the output, at the instant the residue is
read. What stage two held on its Cs was within 0.3 mV. Two long-channel
inverters in stage_logic now delay the latch by 0.5 to 1 ns after S3 opens.
The residue error is now 0.14 mV at tt, 0.18 mV at ss_hot, 0.17 mV at
ss_cold and 0.21 mV at ff_cold on the schematic.

An earlier fix held S4 and the latch until the delayed phase fell, through
NOR gates. It gave the same residue, but the transient took 4 to 19 times
the Newton iterations and stopped with a time step too small in the slow
clock run at ss_hot, so it was dropped.

13. Sparse solver against KLU
-----------------------------

Each converter bench had ``.option klu``. On 1.5 us of the sine deck at tt,
KLU took 28,873 transient Newton iterations where the default sparse solver
took 14,179, and 256 s against 235 s, so the sine deck uses the default
solver. The residue bench, with two stages, gave the same figures to
0.001 mV with both solvers and ran in 29 s with KLU against 41 s, so it
keeps KLU. The startup bench, both runs at tt in fast mode, took 235 s
with KLU against 340 s and gave the same cycle counts, so it keeps KLU too.
The power bench took 245 s with KLU against 233 s in fast mode and 776 s
against 215 s in narrow mode, with the same power to 0.05 %, so it uses the
default solver. These times were taken with seven runs sharing 8 cores.

14. Opamp noise term not brought to its budget
----------------------------------------------

The opamp term of the noise row is 177 to 198 uV over the corners and
speeds, so input_noise reads 224 to 250 uV against 200 uV. A .noise ranking
by device (printed by the noise bench) shows an excess factor of about 11.
At tt in fast mode the two NMOS sinks give 90 uV each at the input, about
half of it 1/f, then the output NMOS (55 uV each), the input pair (41 uV
each), the Miller resistors (37 uV each) and the output PMOS. More than half
of the term lies above 100 MHz. About 40 sizings were simulated, and every
one that met the noise failed another row.

- A Miller capacitor of 4 pF alone gives 180 uV. With a 350 ohm Miller
  resistor, a 1 pF capacitor across the outputs, a 900 uA tail and a wider
  pair it gives 112 uV at tt, but the residue error at ss_cold rises to 1.9
  to 4.1 mV. The first stage slews the CM step through 4 pF on the 93 uA of
  its PMOS loads, which takes about 21 ns.
- The sinks mirror cmamp's diode, so a change of their density or length
  moves the output CM by about 4.5 mV per percent unless cmamp's replica
  follows. Stacked or longer sinks cut their 1/f noise four times, but put
  a pole and more gate area on cmc, and the reset and CM margins fell to
  11 to 44 degrees.
- One Miller resistor cannot suit both speeds, because 1/gm of the output
  stage is about 400 ohm in fast mode and 1.2 kohm in narrow mode.
- A sink split into a fixed long-channel part and a smaller CM-controlled
  part reached 87 to 109 uV, but latched with the outputs at the rail at ss
  whenever the fixed part exceeded the load current.
- A wider pair or a tail of 700 to 900 uA made the loop bench's operating
  point fail at ss in fast mode. ngspice then fell back to a transient
  operating point with the summing node 0.1 to 0.45 V off, and the bench
  still printed margins. The loop bench now prints the distance of its DC
  levels from the transient's, held to 20 mV by a row of the project.

The opamp is kept at the first-cut sizes, and the row stays pending. The
next attempt is to double the PMOS load current, which the slew needs in
any case, add a fixed sink of about 0.7 of it beside a smaller CM-controlled
sink with cmamp's replica scaled to match, and make the Miller resistor
track 1/gm of the output stage.

15. Residue error and offset of the first extracted core
--------------------------------------------------------

The first extraction of stage_core read 3.1 mV of residue error at tt with
the old comparator clock, the same with a 500 ns clock, so the error was
static. It came from stage two's comparator kickback (item 12), which the
extracted wiring makes larger. With the latch delay it fell to 0.71 mV at
tt and 0.90 mV at ff_cold, with a zero-input offset of -1.0 to -1.5 mV and
errors of the same sign at plus and minus three quarters.

The extraction showed the two summing-node groups seeing different
couplings. g1 coupled 14.5 fF to the p group and 2.7 fF to the n group,
and vss, the threshold and cmp_reset lines and the outputs also differed
by 1 to 11 fF. The n-side switches and comparator networks were shifted
copies of the p side instead of mirror images, and the output lines ran
beside different neighbours. The n side is now drawn as the mirror of the
p side, each crossing line lies between vss lines, and both output lines
have vss on both sides. The offset is now -0.3 to -0.4 mV and the residue
error 0.12 to 0.50 mV over the corners.

The rest comes from couplings that the ratio script does not count, at
about 0.6 mV per fF: the comparator input networks to the top plates, the
input track across the summing and reference buses (0.7 fF each) and the
reference top plate to its own output (0.27 fF).

16. Decisions flipping together in the threshold bench
------------------------------------------------------

On seven of eight mismatch seeds, the threshold bench read every decision
of one conversion inverted, in stage one and the back end at once, at the
instant trk fell, and the latch outputs rang by 10 mV every half nanosecond
after it. The same run with Gear integration decided every conversion
monotonically, so the flip is an artifact of the trapezoidal rule at the
driver's fast edge. The threshold bench uses Gear integration. The sine
bench, which keeps the trapezoidal rule, checks that no decision bit is
near mid-rail at a clock edge and compares every code with its sample.

17. Extracted converter too slow for the sine run
-------------------------------------------------

With the extracted core in all eight stages the 128-conversion sine run at
tt had not finished after its 70 minutes in CI, against 32 minutes on the
schematic. Magic writes every finger as its own device, so each core held
221 transistors where the schematic has 61 with nf. On the same 1.5 us of
the sine deck at tt, one device per finger took 8.1 minutes, the schematic
4.1 and the extraction with parallel fingers merged 5.1. The merged netlist
gave the same stage-one top plate within 0.04 mV and the same decisions.
make layout now extracts the core in Magic and merges each group of
parallel fingers into one device with m and mult set to the count
(layout/merge.tcl), and the benches simulate that netlist. mult keeps the
kit's mismatch sigma at that of the whole group. A 4 ns maximum time step
was also tried and rejected, because it moved the top plate by 0.4 mV and
flipped late decisions.

18. Loop bench operating point on the extracted core
----------------------------------------------------

Source stepping in 50 steps failed on the extracted core at tt in narrow
mode and at ss_cold in both speeds. ngspice fell back to a transient
operating point with the summing node 0.28 to 0.47 V off, and the DC-point
row read 175 to 375 mV. With 100 steps it then failed at ss_hot in fast
mode (380 mV). Dynamic gmin stepping, which the bench had switched off,
converged there. The bench now lets ngspice try gmin stepping first and
source stepping in 100 steps after it, and the DC-point row reads 2.2 to
13.0 mV at every corner in both speeds.

19. CM loop phase margin in narrow mode on the extracted core
-------------------------------------------------------------

The extracted core read 49.2 degrees of CM-loop phase margin at ff_cold and
49.9 degrees at tt in narrow mode, against 57.4 degrees on the schematic.
Removing the extracted capacitance of one net at a time at ff_cold showed
that the 157 fF of wiring on cmc (cm_out and cm_in) cost 4.1 degrees, and
no other net more than 1.3 degrees. cmc is cmamp's diode node, and its pole
falls with the quarter bias of narrow mode. The attempts, each at ff_cold
in narrow mode, were as follows.

- A sense capacitor to ground of 20 and 22 um instead of 17 um lowered the
  crossover from 16 to 13 MHz, and gave only 49.9 degrees.
- Feed-forward capacitors of 6 um instead of 7 um gave 48.7 degrees.
- A Miller capacitor 20 % larger gave 54.0 degrees, but it slows the fast
  mode, where stage one's settling is already the larger part of the
  residue error at ss_hot.
- A Miller resistor of 12 um instead of 8 um gave 53.1 degrees, with the
  residue error at ss_hot rising from 0.12 to 0.73 mV. The opamp margin of
  the stage-eight reset network in fast mode then fell to 23.8 degrees at
  ss_cold. 16 um gave 57.0 degrees in the CM loop.

The fix raises the cmc pole itself. cmamp's diode (M9), its cascode (M8)
and the source that returns the reference current (M16) have three fingers
instead of two, so the diode carries 75 uA instead of 50 uA in fast mode
at the same current density, which keeps the ratio to the opamp's sinks.
The CM loop gain falls by a third with it. The CM margin is now 59.6 to
83.4 degrees over the corners and speeds, the opamp margins are unchanged,
the residue error is 0.03 to 0.52 mV and the output CM a quarter into
amplification is 106 to 137 mV from VDD/2 (135 mV at tt, against 94 mV
before, item 9).

20. Threshold bench window narrower than the mismatch spread
------------------------------------------------------------

On the extracted core the threshold bench failed on five of eight mismatch
seeds, because stage one's thresholds lay beyond its +-45 mV windows. The
decisions were monotonic on every seed. Both stage-one thresholds sit 34 to
45 mV nearer zero than +-VDD/8 at every corner, and mismatch adds a spread
of 12 to 21 mV, so the windows are now +-93 mV wide with 32 levels each.
The same runs showed that the cmsweep bench still read cmamp's tail inside
the cell after the tail became a port, so it failed with an ngspice error
at every corner. It reads the port now.

21. Stage-one decisions flipping as the input returns to vgnd1
--------------------------------------------------------------

The 128-conversion sine run on the extracted core read 13.7 LSB rms at tt
and 75.0 LSB at ff_cold, from one code 154 LSB off at tt and three codes
380 to 540 LSB off at ff_cold. Every other code lay within 2.5 LSB, and the
slow corners read 1.96 and 1.73 LSB. A rerun of the tt deck to 5.3 us and
of the ff_cold deck to 3.85 us with stage one's comparator nodes saved
showed the cause. Both comparators decide within 1.5 ns of their clock
falling, and their decision is right. The comparator clock stays low for
the whole amplify phase, so the input pair still drives the latch when the
driver returns the stage input to vgnd1, about 8 ns after the clock edge at
tt and 6 ns at ff_cold. The input step at the threshold networks then
overturns the latch. At tt the low comparator went from 0 to 1 for an input
of -342 mV, and at ff_cold both went from 1 to 0 for +586 mV, 5 to 7 ns
after the first decision. The DAC switches follow the comparator's dynamic
outputs, so the residue of that conversion mixes two decisions.

A second CI run of the same circuits read 7.9 LSB at tt and 52.9 LSB at
ff_cold, from other far-off codes. Magic writes the extraction's
capacitors in a different order on every run, and which conversions flip
depends on the last digits of the solution.

The first fix tried kept the comparators' decisions in their own latches:
a set-reset latch in stage_logic (cmp_hold) set about 1.4 ns after the
amplify phase starts turned the comparator tails off and tied the input
pair's drains to vdd through 1 um keepers, so that the cross pair became a
static latch. A residue run at tt, ff_cold and ss_hot with the comparator
nodes saved showed the hold set 1.0 to 1.9 ns after the advanced amplify
phase and 3 to 6 ns before the stage input returns. The sine run at every
corner still read 51.7 LSB at tt, 83.6 LSB at ff_cold and 56.1 LSB at
ss_hot, again from a few codes 190 to 540 LSB off. A rerun of the ff_cold
deck to 0.8 us with the bench's own time step (1 ns at most) reproduced the
flip of the held latch at 756.5 ns, inside one accepted step of 0.28 ns in
which the delayed phase rose; the same deck with a 0.1 ns maximum step held
the latch, with the low side at 0.00 V through the whole edge. The flip is
the solver landing in the other state of a bistable latch whose nodes
move in that step, not a circuit fault, and the earlier diagnosis above,
made with the same 1 ns step, cannot tell the two apart. A 0.1 ns step
makes the converter run more than three times slower, past the bench's
70 minutes.

The fix taken leaves no decision on a latch whose inputs move. cmp_hold
now resets the comparators, 0.2 to 0.4 ns after it sets, through a NAND in
their clock (stage_logic and flash), and from the moment it sets the
decode reads the set-reset latch behind each comparator: each decision
that the decode takes is the comparator's own output or, while cmp_hold is
set, its latch (an OAI gate and an inverter per decision). The latch term
is on before the comparator resets, so the reference switches see no gap.
The next sample phase clears cmp_hold (in stage_logic after the latch
delay's two long-channel inverters, in the flash through a long-channel
inverter) only once the comparator clock's other input holds it high, so
the comparators cannot evaluate at the start of sampling. A
reset comparator has one state, and the set-reset latch behind it sees no
input step. The comparator cell itself is unchanged.

22. Loop bench reading a decode in no state
-------------------------------------------

Once the decode read the comparators' set-reset latches in an amplify
phase (item 21), the loop bench's amplify networks lost their crossing at
tt. The operating point left each bare latch at its metastable point,
0.73 V on both outputs, so both steering switches were on and joined the
two summing nodes through the reference pair. 100 Mohm pulls on the latch
outputs did not move it. Before, the comparators evaluated in the bench's
static amplify phase with their inputs joined, and the operating point
left the decode in a state that no conversion has.

The bench now sets each latch to the middle decision with bench-only
1 kohm pulls, which a zero input gives, so one reference pair sits on its
own summing node as in every amplify phase. The opamp loop gain then reads
63.8 dB at tt and 60.8 dB at ff_cold in narrow mode, 3 to 4 dB below the
figures of the earlier runs, and the phase margin 59.4 deg at worst (runs
of `signoff sim signoff/adc.toml loop` at the four corners on the
extracted core). At the crossings, x_ff_hot_low reads 58.2 dB in narrow
mode and x_ss_rc_low 48.0 deg in stage one's reset network, both listed
in signoff/pending.

The noise bench met the same metastable latches: the CI run of commit
1dbdc49 printed 38 to 154 mV of input noise. Its deck now sets stage one's
latches in the same way with noiseless pulls, and the four corners read
259 to 272 uV (`signoff sim signoff/adc.toml noise`), against 221 to 240 uV
with the decode in no state. The noise row was missed before and stays
pending.

23. Held charge read while the driver still tracks
---------------------------------------------------

The sine benches read the voltage across stage one's Cs 1 ns after S3's
gate crossed VDD/2. S3 is not yet open then, the driver still tracks, and
the floating top plate carries about 180 fF besides Cs, so the reading
followed about 13 % of the input's change since the crossing. The
16-conversion run at tt read 1.57 LSB rms against this reading on commit
aaf9e13 and 0.70 LSB at the crossing on commit 1a60e50. ``wave::held`` now reads the voltage across Cs
at the crossing itself, in the sine, narrow sine and residue benches, and
a test with a synthetic plate and a moving input fails the old reading.
Reading at the crossing moved the tt residue error from 0.27 to 0.44 mV.

24. Comparator networks leaving reset before trk rose
-----------------------------------------------------

Stage one's comparator networks left reset 0.11 to 0.22 ns before trk
rose on commit aaf9e13, so the input's first movement reached a network still held by its
reset switches. trk now rises on a NOR of the amplify phase and a copy
delayed by two inverters, the first at L = 1 um, and its falling edge is
unchanged. The residue bench prints the margin, which reads 0.93 ns at tt,
1.23 ns at ss_hot, 1.53 ns at ss_cold and 0.68 ns at ff_cold in fast mode
in the CI run of commit 1a60e50, against at least 0.5 ns.

25. Model stage one without the memory it shows in the converter
----------------------------------------------------------------

A stage-one transient whose input came from an ideal driver showed almost
no memory of the previous conversion, while the converter's codes at
ss_hot on commit aaf9e13 showed about 2 LSB per full scale. The memory comes from the stage
that drives an input, an opamp that resets onto gnd1 and steps by up to
0.85 V per side. The model bench therefore fits the dynamics of stage
two, driven by stage one, from the same transient, and gives them to
stages two to eight as well as stage one, each stage with its own
capacitor draw.

26. Mismatch railing the noise deck
-----------------------------------

The model's noise deck holds the amplify network's DC point through a
large inductor. On a mismatch sample the offset railed its outputs, and
.noise read a dead network. The noise and the static gain are read from
the corner's nominal deck, and the mismatch reaches the model through the
capacitors, packets, thresholds and stage transient of each draw.

27. 12 MS/s settling of stage two
---------------------------------

At a 12 MHz clock stage two does not settle. Its gain error reads 6.6 %
at ss_hot, and the model reads 32.4 to 43.9 dB at 12 MS/s over the four
corners in the CI run of commit 1a60e50. The stretch row has no limit that gates CI and is printed as
run.

28. Stage one held near ground in narrow mode under mismatch
------------------------------------------------------------

In the CI run of commit 1a60e50 the model bench at ff_cold read 29.8 and
26.0 dB in narrow mode on mismatch samples 1 and 2, against 56.1 to 58.1
dB on samples 3 to 6. Its stage-one transient showed both outputs near 0 V
through every phase from the first operating point on, 0.007 V while
resetting instead of gnd1, with gnd1 itself at 0.225 V and the CM control
node cmc at 0.70 to 0.73 V, so the common-mode loop holds a second state
with the outputs at ground. The converter shows it too: the narrow sine
bench at ff_cold read 22.6 to 24.0 LSB rms on the same two samples against
0.43 LSB without mismatch, with a stage-eight CM error of 54 to 792 mV
(``signoff sim signoff/adc.toml narrow_sine --corner ff_cold --samples 2``
on the circuits of commit 1a60e50). The narrow sine row runs without
mismatch and does not see it. No other corner shows it in narrow mode on
six samples, and fast mode shows it at no corner. The cause in the CM loop
is not found yet, and the loop is redesigned with the opamp's first stage.

With stage_logic in 102 transistors (commit 029cf39) the failure moved to
other samples. In its CI run the model bench read 17.6 dB in narrow mode at
tt sample 1, where stage two's narrow-mode transient did not follow (gain
error -99.7 %), 38.8 dB at ss_hot sample 1, with a stage-two memory of
5.2 LSB and a compression of 22 LSB, and stopped on a degenerate fit at
ff_cold sample 1, while ff_cold sample 2 read 58.4 dB. The narrow sine
bench at tt on two samples (``signoff sim signoff/adc.toml narrow_sine
--corner tt --samples 2``) read 34.7 LSB rms on sample 1, with the codes
held at 127 and 895 for the largest inputs, and 8.2 LSB on sample 2, a
constant offset of 7.7 to 8.8 LSB on every code. The same run on commit
49fe413, before the lean logic, read 5.5 and 8.0 LSB, each a constant
offset, with the codes of sample 2 within 2 of today's. Stage one's core
and comparators come ahead of its logic in the netlist and keep their
draws, and the later stages draw anew, so the failing draw is a later
stage's, as the model's stage-two figures show; whether the lean logic
itself makes the failure likelier was not run. The offset of 5.5 to
8.2 LSB under mismatch in narrow mode, against 0.39 LSB without, is a
finding of its own: no row judges the converter's offset, and the narrow
sine row runs without mismatch.

29. CI run over its 90 minutes
------------------------------

The CI run of commit 1a60e50 took 97 minutes and failed on one planted
fault. signoff runs eight simulations at a time in the order of the rows,
so the four sine runs started ten minutes in, behind the loop and start-up
runs, and took 60.0 to 66.5 minutes. The planted faults run after the rows,
and the model fault ran its 24 model runs two at a time, for 20 minutes.
That fault could catch nothing, because model_sndr_fast already fails
without it, so it is listed in signoff/pending until the opamp redesign
meets the row. The decode change made each Newton iteration of the
converter about 38 % dearer, and a leaner stage_logic is the next step to
bring the run back within its time.

The fix taken writes stage_logic's decode in fewer gates with the same
function, 102 transistors against 130. Each steering line is one gate from
the low comparator: own = amp_adv and (lo up, or lo up held while cmp_hold
is set), and opposite likewise on lo down. One AOI21 pulls set_b low on
D = -1 (opposite) or on D = +1 (own with the high comparator up, from one
OAI21 that holds it the same way), and a NAND latch that smp_del clears
takes the place of the NOR latch. The thresholds lie VDD/4 apart, so the
low comparator down implies the high one down, and the high comparator's
down output and the separate plus, minus and hold gates are not needed.
The steering lines now follow a decision one gate after the comparator
instead of three. On commit cf489a3 a 16-conversion sine run at tt took
7 min 47 s against 9 min 42 s on commit 49fe413, both from ``signoff sim``
with other runs beside them, and read 0.7018 against 0.7014 LSB rms and
58.21 against 58.09 dB. The residue bench at the four corners read within
0.04 mV of the earlier figures, with the comparator reset 0.68 to 1.54 ns
ahead of trk.

30. Short and MIM spacing in the redrawn comparator networks
------------------------------------------------------------

The first redraw of the comparator networks put three vss tracks among the
node tracks outward of the buses. That moved the gnd1 buffer's track field
4.5 um outward, its vss track landed on the buffer's MIM bottom plate, and
the extraction reported g1 and vss shorted. The node tracks now rise inside
the array's width, right of their networks, so the track field keeps its
width. There the first vss track lay 1.3 um from the CM units' capm, under
the 1.34 um of capm.11 and the 1.2 um of capm.2b, and the tracks were moved
1 um away from the networks. Taking the hi and lo tracks out of the field
also put the threshold track beside xtop, which raised the threshold line's
coupling to each top plate from 1.3 to 2.1 fF. Two slots are now left free
between xtop and threshold, and the coupling is 1.37 fF.

The redraw also removed about 1.7 fF from hi_p to top_n and from lo_n to
top_p, and 0.2 fF from each node to its side's top plate, summing node and
output, where the old node lines crossed the buses. The residue bench at
tt read 0.45 mV on commit 38dad63 (+0.45 and -0.20 mV at plus and minus
three quarters) and reads 0.53 mV on the redrawn core (-0.28 and
+0.53 mV). The error's odd part changed sign, as it would if the removed
cross-couplings had cancelled part of the gain error, but no run has
isolated them. At ss_hot the redrawn core reads 0.07 mV, against 0.60 mV
in the CI run of commit 029cf39.

31. Sink degeneration short of the noise budget
-----------------------------------------------

The opamp term of the noise row was to come down from 233 uV to 110 uV on
the schematic (tt, 85 C, fast mode, leaves written per finger, commit
a2648a8) by degenerating the folded-cascode sinks first, since that costs
no speed. Its ranking there gives 117 uV for each sink, 58 uV for each
output NMOS, 49 uV for each input device, 38 uV for each Miller resistor,
36 uV for each PMOS source of the cascode branch, 34 uV for each output
PMOS, 34 uV for each of stage two's S3 and stage one's S4, and 30 uV for
each NMOS cascode. Without the two sinks the ranking still sums to 164 uV,
so the sinks alone cannot bring the term to its budget. The attempts were
run with ``signoff sim signoff/adc.toml noise --schematic`` and the loop
bench at the four corners, with the sizes changed in the generated leaf
netlists.

- A 570 ohm res_high_po under each sink (0.2 V at 350 uA), 2.65 kohm
  under cmamp's diode to keep the mirror ratio, and the two vcn resistors
  lengthened to hold the cascode headroom. cmc rose by the drop, which
  left cmamp's input device without headroom, so the CM loop ran out of
  range, and the outputs sat at 16 mV at tt.
- A 0.1 V drop with the same devices gave 180 uV, but the output CM sat
  183 mV low at tt in fast mode, with cmc at 0.90 V against a cmamp tail
  of 1.00 V.
- Sinks of 28 fingers and cmamp's diode of 6 (twice the width at the same
  ratio) with a 0.06 V drop kept cmc at 0.77 V and gave 189 uV in fast and
  186 uV in narrow mode, each sink 58 uV. The loop bench then read an
  opamp margin of 54.4 degrees at ss_cold in fast mode (58.7 degrees
  before) and a DC point error of 20.4 mV at ss_hot (9.5 mV before), so
  two rows failed.
- The cascode branch at 200 uA per side, for 100 V/us on 2 pF, raised its
  PMOS sources to 49 to 51 uV each and lowered the folding nodes to 0.18 V
  in fast mode and 0.10 V in narrow mode, with 244 to 248 uV in all
  (197 to 199 uV with the 0.06 V drop, the output CM then 140 mV low). With
  4 pF of Miller capacitance and 400 uA per side the CM loop lost the
  outputs.

The opamp is kept as it was. The row needs the whole first stage reworked
rather than its sinks. The CM loop must control a small part of the
current, so that the sinks can carry a large drop, and the up-slew current
must come from a path that does not add to the input noise. The Miller
capacitance can then grow. The row stays pending.

32. Memory and compression of the stage after an opamp at 1.4 V
----------------------------------------------------------------

At ss_hot the transistor codes carried a one-conversion memory and a
third-order compression, and the SNDR of the sine bench read 53.0 dB in
the CI run of commit 029cf39. ``make dynamic`` (commit e6d78b0) located
it. Stage one, driven by the bench's source, showed neither, while stage
two, driven by stage one's opamp, read a memory of 0.31 LSB per full scale
and a compression of -2.33 LSB at full scale at 8 MS/s, and 0.004 and
-0.03 LSB with a 500 ns clock. The cause is the previous opamp's slew.
Each phase steps its outputs between gnd1 and VDD/2 plus or minus VDD/4,
and the first stage drives its Miller capacitor from the 100 uA of the
cascode branch, about 50 V/us. The fix doubles that branch to 200 uA per
side, so the PMOS sources, the PMOS cascodes and the NMOS cascodes have
twice their fingers, and the sinks carry the extra current with 18
fingers instead of 14. The attempts on the way were these, each on the
loop bench at the four corners.

- With 2 pF and the 1.05 kohm Miller resistor (8 um) the reset network of
  stage eight read 48.4 degrees at ss_cold in fast mode on the schematic.
  A 6 um resistor gave 93 degrees there but 57 degrees in narrow mode at
  ff_cold, and 11 um gave 9.7 degrees.
- With a 7 um resistor the extracted core read 51.7 to 54.5 degrees in
  narrow mode, in stage one's reset network, and the CM loop 47.7 degrees
  at ff_cold in narrow mode, since the wider sinks load cmc. cmamp's
  diode, its cascode and its current return then got four fingers
  instead of three (100 uA), which lifts the cmc pole at the same
  current density, and the resistor went back to 8 um. The opamp margin
  at ff_cold in narrow mode was then 54.97 degrees.
- A Miller capacitor of 2.2 pF instead of 2.0 pF, with 220 uA and 19 sink
  fingers, met every margin, but the loop bench's DC point moved 25 mV
  from the transient's at ss_cold in fast mode, because 19 fingers carry
  5 uA more than the 470 uA that the folding nodes take.

The design kept has 200 uA per side, 18 sink fingers for the 450 uA, a
four-finger cmamp diode and 2.2 pF. Its slew is 91 V/us, a little under
the 100 uA per pF that the plan asks for. On commit 49af4b8 with the
extracted core, stage two's compression at 8 MS/s is -0.16 LSB at ss_hot,
-0.01 LSB at ss_cold and -0.02 LSB at tt, and its memory is at most
0.04 LSB. The loop bench reads an opamp margin of 57.4 degrees at worst
(ff_cold, narrow), a loop gain of 61.5 dB, a CM margin of 57.4 degrees and
a DC point within 18.1 mV. The cost is noise. The larger sink and source
currents raise the opamp term from 219 uV to 243 uV at tt in fast mode, so
the noise row, already missed, reads 280 to 292 uV over the corners.

33. Reset-network margin hidden by voltage injection
----------------------------------------------------

The loop bench read each differential loop by series voltage injection
alone. In a reset network the summing node is driven back through S5 from
the opamp's own output, so the impedance seen back from the break is not
small against the opamp's input, and the reading was optimistic. With
voltage and current injection combined (commit 13cff5b) the extracted core
read 46.1 degrees in stage eight's reset network at ss_cold in fast mode,
with its crossover at 601 MHz, against 60.4 degrees before. Stage one's
reset network read 54.35 degrees at ff_cold in narrow mode.

Stage eight resets at unity feedback into the comparator networks alone,
about 0.3 pF a side, while every other stage drives the 1.4 pF of the
stage after it. Its crossover then reaches the parasitic poles of the
output stage and the Miller network. The flash now loads its inputs with
0.59 pF a side. A larger load lowers the fast-mode crossover but moves
the narrow-mode second pole down, and with the 8 um Miller resistor the
two modes met at 0.59 pF, as follows.

.. list-table::
   :header-rows: 1

   * - Load a side
     - Stage eight, ss_cold, 8 MS/s
     - Stage eight, ff_cold, 2 MS/s
   * - none
     - 46.1 deg
     - 62.2 deg
   * - 0.59 pF
     - 57.0 deg
     - 55.3 deg
   * - 0.76 pF
     - 58.8 deg
     - 53.5 deg
   * - 1.0 pF
     - 60.3 deg
     - 51.6 deg

The load does not reach stage one, whose narrow-mode margin stayed at
54.35 degrees. Three attempts on the Miller resistor each broke the fast
mode. At 10 um with a 1 pF load, stage one read 60.6 degrees in narrow
mode at ff_cold, but stage eight 43.4 degrees in fast mode at ss_cold. At
12 um stage eight fell to 31.1 degrees there. At 9 um with 1.35 pF, stage
one read 57.5 degrees, but stage eight 51.6 degrees in narrow mode at
ff_cold and 54.4 degrees in fast mode at ss_cold. A single resistor puts
the compensation zero below the second pole in fast mode and above it in
narrow mode, so it was kept at 8 um.

The Miller capacitor was then raised from 2.2 to 2.4 pF (commit a0f72e2),
which lowers the crossover in both modes. The loop bench read 56.1 degrees
at worst over the four networks (ff_cold, narrow) and 57.5 degrees in fast
mode (ss_cold), the residue error 0.06 to 0.66 mV and the noise row 277
to 288 uV. The sine run at ss_hot then read 36.2 dB, with one conversion
in 128 coming out 55 LSB low. Stage four reported its low decision where
the ideal residues of stages one to three put its input at -89 mV, 86 mV
inside the -VDD/8 threshold, and stage five's decision fits an MDAC that
applied the middle one. The slew into Cc had
fallen from 91 to 83 V/us. The cause in stage four's comparator timing
was not traced, so the capacitor went back to 2.2 pF (commit 7aa57f9).

The design kept has the 0.59 pF load, the 8 um resistor and 2.2 pF. Stage
one's reset network reads 54.35 degrees at ff_cold in narrow mode, and
every other network holds 55.3 degrees or more at the four corners, so
the row stays listed as missed. At the crossings stage one's reset
network reads 44.5 degrees at ss, 1.4 V, 85 C with R and C low, and
53.7 degrees at ss, 1.4 V, 0 C, both in narrow mode. A Miller resistor
switched with the mode would serve both speeds, and it is not built.
