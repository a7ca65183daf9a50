# potlowrail

potlowrail is a 10-bit pipeline analog-to-digital converter for the baseband
receive path of a sub-GHz radio, on SKY130 at transistor level. It runs at
8 MS/s, or at 2 MS/s with its amplifier biases at a quarter, from one 1.5 V
core rail (1.4 to 1.6 V, 0 to 85 C). Because a switch at mid-supply does not
conduct on this rail, every stage uses opamp-reset switching: each switch ties
to ground or to the supply, and the previous opamp resets its own output to a
0.2 V level (gnd1) instead of being switched off. The input is differential
and full scale is VDD/2 peak-to-peak per side, since the reference charge
comes from the rails.

The datasheet, with the figures over the corners, timing, power by block,
linearity, noise and layout, is doc/datasheet.rst.

## 1. Block diagram

Eight identical fully differential 1.5-bit stages feed a 2-bit flash back end,
and `adc_correct` aligns their decisions and adds them with 1.5-bit
redundancy.

```
 vinp/vinn (driver tracks while trk is high, holds vgnd1 while it is low)
     |
     v
 [stage 1]-->[stage 2]--> ... -->[stage 8]-->[back end, 2 b]
     | t1[1:0]   | t2              | t8          | t9[2:0]
     +-----------+------- ... -----+-------------+--> [adc_correct] --> data[9:0]
 clk ----> [clockgen] --> phases Aa, A, Ba, B to every stage and the back end, trk out
 ibias, narrow --> [bias] --> one reference current per stage    vgnd1 --> [gnd1_buffer] per stage
```

Each stage holds an mdac (Cs = 1.2 pF, Cf = 0.6 pF and a split reference
pair of 0.6 pF and 0.45 pF per side on cap_mim_m3_1, with all switches), a
two-stage Miller opamp with a folded-cascode PMOS-input first stage, a
common-mode amplifier that senses through a res_high_po divider, a
flipped-voltage-follower gnd1 buffer, two dynamic comparators behind
capacitive threshold networks, and its local logic.

## 2. Results

Stage one's core (mdac, opamp, cmamp and gnd1 buffer) is drawn in Magic,
and its extraction stands in for the core of all eight stages in every
bench of CI. The comparators, stage logic, clock generator, bias and back
end are simulated from their schematics. The table gives the worst value
over the four corners, in both speeds and over the mismatch samples where a
row asks for them.

The extracted column comes from the CI run of `.ci/run` on a clean clone of
commit 1e75fef, whose circuits are those of commit 7aa57f9: the stage
circuits of commit 49af4b8 with a 0.59 pF load a side at the back end's
inputs. The schematic column comes from `signoff sim --schematic` runs of
the loop bench on commit 1e75fef and of the residue and noise benches on
commit 49af4b8, whose stage one and two are the same, with the leaves
written per finger as drawn. The whole-converter benches and the model were
not run on the schematic, so their schematic cells are empty. The four
leaves carry no wire-load capacitors since the core was drawn, so the
schematic figures are without wiring. The schematic residue run at ff_cold
hit its 20-minute limit on a machine loaded with other runs and gave no
figure. The loop bench reads each differential loop with voltage and
current injection combined (doc/failures.rst, item 33). On the extracted
core stage one's reset network reads 54.35 deg at ff_cold in narrow mode,
and the row stays listed as missed in signoff/pending. On the schematic the
opamp margin of stage eight's reset network reads 51.4 deg at ss_cold in
fast mode, where the extracted core reads 57.0 deg, and that schematic miss
is not repaired. The model rows take their parameters from the extracted
core, and the logic and flow rows have no corner.

| Row | Limit | Schematic | Extracted core | Status |
|---|---|---|---|---|
| Stage-one residue error at 3/4 full scale | at most 1 mV | 0.29 mV, ss_hot; ff_cold not measured | 0.67 mV, ff_cold | met |
| Input-referred noise, .noise and kT/C estimate, 85 C | at most 200 uV | 297 uV, ff_cold fast | 292 uV, ff_cold narrow | missed, pending |
| Opamp phase margin, worst of four networks | at least 55 deg | **51.4 deg, ss_cold fast** | **54.35 deg, ff_cold narrow** | missed, pending |
| Opamp DC loop gain, amplify networks | at least 60 dB | 62.4 dB, ff_cold narrow | 61.5 dB, ff_cold narrow | met |
| Common-mode loop phase margin | at least 50 deg | 66.0 deg, ff_cold narrow | 57.4 deg, ff_cold narrow | met |
| gnd1 buffer loop phase margin | at least 50 deg | 52.3 deg, ss_cold narrow | 53.2 deg, ss_cold narrow | met |
| Loop bench DC point against the transient (own row) | at most 20 mV | 18.4 mV, ss_cold fast | 18.1 mV, ss_cold fast | met |
| Start-up, cycles to every stage CM within 100 mV | at most 8 | | 2, ss_cold fast | met |
| Sine error at typical, 128 conversions | at most 2 LSB rms | | 0.52 LSB, tt | met |
| Sine error at every corner | at most 3 LSB rms | | 0.83 LSB, ss_hot | met |
| Codes against the applied sine, one delay fitted (own row) | at most 3 LSB rms | | 0.52 LSB, ss_hot | met |
| Transistor SNDR of the 128 codes, sine fit (own row) | at least 56 dB | | 58.9 dB, ss_hot | met |
| Stage-eight output CM from VDD/2 | at most 100 mV | | 11.4 mV, ss_cold | met |
| Narrow-mode conversion, 8 codes at 2 MS/s (own row) | at most 3 LSB rms | | 0.47 LSB, ff_cold | met |
| Power at 8 MS/s | at most 26 mW | | 20.9 mW, tt | met |
| Power at 2 MS/s | at most 7 mW | | 5.43 mW, tt | met |
| Model codes against transistor codes, rms | at most 1 LSB | | 0.80 LSB, ss_hot | met |
| Model SNDR at 8 MS/s, six mismatch samples | at least 56 dB | | 57.0 dB, ss_hot sample 6; none at ff_cold sample 1 | missed, pending |
| Model SNDR at 2 MS/s, six mismatch samples | at least 56 dB | | 18.1 dB, tt sample 1; none at ff_cold sample 1 | missed, pending |
| Model SNDR at 12 MS/s (stretch) | at least 58 dB | | 45.1 dB, ss_hot | missed, gates nothing |
| Logic bench failures, conversions checked | 0, at least 4096 | | 0 of 8704 | met |
| Reset test, unknown output bits | 0 | | 0 | met |
| Flow routing violations, worst slack | 0, at least 0 ns | | 0, 0.116 ns (fast hold) | met |
| Flow derate, clock period | at least 5 %, at most 125 ns | | 5 %, 125 ns | met |

The sine rows read the voltage held on stage one's Cs at the crossing of
S3's gate, when S3 opens (doc/failures.rst, item 23). The code error reads
0.52 LSB rms at tt, 0.83 at ss_hot, 0.64 at ss_cold and 0.49 at ff_cold.
The transistor SNDR of the 128 codes is 60.6 dB at tt, 58.9 dB at ss_hot,
60.8 dB at ss_cold and 60.9 dB at ff_cold, where the CI run of commit
029cf39 read 59.1, 53.0, 56.0 and 59.8 dB. The loss at 1.4 V was the slew
of the opamp that drives the next stage, and the first stage's cascode
branch now carries 200 uA per side instead of 100 uA (doc/failures.rst,
item 32). That raised the noise row from 259 to 272 uV to 280 to 292 uV,
and the row stays open (items 31 and 32). The model agrees with the
transistor codes within 0.56 to 0.80 LSB rms at every corner. At 8 MS/s
the model reads 57.0 to 59.1 dB over the corners and mismatch samples, but
the run of ff_cold sample 1 stops on a degenerate narrow-mode fit and gives
no figure, so both model rows stay open. On that draw, and at tt and
ss_hot sample 1 (18.1 and 31.5 dB), a stage does not follow in narrow mode
(doc/failures.rst, item 28). Under mismatch the narrow-mode codes also
carried an offset of 5.5 to 8.2 LSB at tt on commit 029cf39, which no row
judges. The narrow sine row runs without mismatch and does not see the
failure, but the model rows do.

## 3. Ports

The top-level `adc` subcircuit (spice/adc.spice) has the ports in the
following table.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.4 to 1.6 V | Analog and switch supply |
| vinp, vinn | in | VDD/2 +- VDD/4 per side while trk is high, vgnd1 while low | Input from an opamp-reset driver |
| clk | in | CMOS, 50 % duty | 8 MHz, or 2 MHz when narrow is high |
| narrow | in | CMOS | High selects 2 MS/s and quarter bias |
| ibias | in | 10 uA into the pin | Reference current |
| vgnd1 | in | 0.2 V, sinks at most 50 uA | gnd1 reference |
| trk | out | CMOS | High while the input must track |
| t1_1 .. t8_0 | out | CMOS | Stage decisions: tK_1 above +VDD/8, tK_0 above -VDD/8 |
| t9_2 .. t9_0 | out | CMOS | Back-end decisions above +VDD/4, 0 and -VDD/4 |

`adc_correct` (rtl/adc_correct.sv) takes clk, rst_n (synchronous, active
low) and raw[18:0] = {t9_2, t9_1, t9_0, t8_1, t8_0, ..., t1_1, t1_0}, and
gives data[9:0] = sum over k of (tK_1 + tK_0) 2^(9-k) plus the three back-end
bits. The sum spans exactly 0 to 1023, and an input beyond full scale
saturates there. Odd stages and the back end are captured on the rising
clock edge and even stages on the falling edge. Data is valid 5 rising edges
after the falling clk edge at which stage one sampled.

## 4. Operation

Odd stages and the back end sample while clk is high (phase A) and amplify
while it is low (phase B); even stages do the reverse. Within each phase the
advanced phase (Aa, Ba) closes the sampling and summing-node switches, and
the delayed phase (A, B) rises about 8 ns later, once the comparators have
decided and the reference pair is steered, and resets the opamp output onto
its own input. 1.0 to 1.9 ns after the advanced amplify phase rises, the
decode changes over to the set-reset latch behind each comparator and the
comparators reset, so that no decision rests on a latch whose inputs move
while the stage input returns to gnd1. The levels follow from VDD and gnd1 as given in the following
table.

| Quantity | Value at 1.5 V | Rule |
|---|---|---|
| Full scale, differential | +-0.75 V | +-VDD/2 |
| LSB | 1.465 mV | VDD/1024 |
| Output CM while amplifying | 0.75 V | VDD/2 |
| Output CM while resetting | 0.2 V | gnd1 |
| Stage thresholds | +-0.1875 V | +-VDD/8, from C2/C1 = 1/8 to the rails |
| Back-end thresholds | -0.375, 0, +0.375 V | C2/C1 = 1/4 |

Each stage inverts its residue, so spice/adc.spice crosses each stage's
outputs into the next stage's inputs.

## 5. Verification

Each bench is a plain ngspice deck in benches/, except the sine bench, which
is a Tcl command that writes its deck from the sign-off header and netlist.
`adc_correct` never acts on the analog circuit, so it runs in Icarus after
the transient. The sine bench samples the 19 decision bits at every clk
crossing of VDD/2 and replays them into the RTL (benches/correct_replay.sv),
which gives the codes cycle for cycle. Measurement
scripts are Tcl in measure/, each tested on synthetic waveforms with a known
answer in tests/. Every bench feeds its signals and clock through a source
impedance with real edges and derives its levels from `{vdd}` and
`{vgnd1}`. The benches and their measured time per run are listed in the
following table. The times are the wall-clock minutes of each
single-threaded ngspice run during one CI run of `.ci/run` on a clean clone
with an empty HOME on 8 cores, taken from the file times of its run folder,
so they are close to CPU minutes on a loaded machine.

| Bench | Circuit | Runs | Minutes at tt | Longest, corner | Limit |
|---|---|---|---|---|---|
| residue | stage one and two, clock generator, bias, driver, 13 cycles | 4 | 0.5 | 0.6 | 20 |
| loop | four opened stage networks with their loads, .op and six .ac | 8 | 4.5 fast, 4.6 narrow | 4.7, ff_cold narrow | 30 |
| noise | stage one in amplification, .op, .ac and .noise | 8 | 0.1 | 0.1 | 10 |
| startup | whole converter, supply ramp and held-output start | 8 | 4.4 fast, 3.8 narrow | 4.7, ff_cold fast | 8 |
| power | whole converter, 12 cycles | 2 | 5.4 fast, 5.7 narrow | tt only | 11 |
| sine | whole converter, 138 cycles, adc_correct in Icarus, model characterised beside it | 4 | 53.2 | 57.9, ss_cold | 96 |
| narrow_sine | whole converter at 2 MS/s, 18 cycles, then adc_correct | 4 | 14.7 | 14.8, ss_cold | 24 |
| model | block characterisation, then 4096 model conversions in Icarus | 28 | 1.3 to 1.7 | 1.8, ff_cold sample 5 | 5 |
| logic, reset, flow | adc_correct in Icarus and through OpenROAD | 3 | under 0.1, under 0.1, 1.2 | | 2, 1, 5 |
| cmsweep | opamp and cmamp, DC sweep (make cmsweep only) | 0 | under 1 | | 5 |
| power_blocks | whole converter by block, 12 cycles (make power-blocks only) | 0 | | | 15 |

These times come from the CI run of commit 1e75fef, which took 84
minutes in all and passed: SIGNOFF OPEN for signoff/adc.toml, with every
failure on the pending list, and SIGNOFF PASS for signoff/stage_core.toml.
signoff runs eight simulations at a time. The four sine runs started
eight to nine minutes in and set the length of the run, and the planted
faults then took 17 minutes. The CI run of commit 206b0e9, before the back
end's input load, took 56.1 minutes for the sine run at tt and 90.5
minutes in all, and the CI run of commit 029cf39 44 to 50 minutes a sine
run and 74 minutes in all, so the machine's speed varies by a quarter
between runs. Every run of commit 1e75fef stayed under 62 % of its limit
(narrow sine, 14.8 of 24 minutes). The decode change of
doc/failures.rst, item 21, had made each Newton iteration about 38 %
dearer, and stage_logic now holds the same function in 102 transistors
against 130 (doc/failures.rst, item 29). The 30-minute aim of the
specification is not met. The converter runs simulate
the extraction with each group of parallel fingers merged into one device,
which cut their time by about a third (doc/failures.rst, item 17).

The sine and power decks use ngspice's default sparse solver and the
residue and startup decks use KLU, each the faster of the two when timed at
tt (doc/failures.rst, item 13). No deck uses device bypass.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the input-referred noise is an estimate: the opamp term is the
differential output noise of .noise in the amplify network integrated from
1 kHz to 10 GHz, and the S3 and S5 kT/C terms use the capacitor unit read at
the corner.

### 5.1 Make targets

The runs in the following table are make targets outside CI. Their figures
are quoted in this section with the commit they ran on.

| Target | What it runs |
|---|---|
| `make layout` | stage_core drawn by layout/stage_core.tcl, its GDS, and its Magic extraction with parallel fingers merged (build/layout) |
| `make layout-check` | DRC and LVS of stage_core through `signoff run signoff/stage_core.toml --only drc,lvs` |
| `make layout-ratio` | Cs/Cf and the reference packet per side from signoff's extraction |
| `make layout-png` | doc/stage_core.png from the GDS, with KLayout |
| `make settling` | residue bench at ss_hot, ss_cold and ff_cold at 8 MS/s and with a 500 ns clock |
| `make dynamic` | stage-one transient at ss_hot at 8 MS/s and with a 500 ns clock, and the memory and compression of stages one and two at each clock (`DYNAMIC_CORNER` picks another corner) |
| `make mismatch` | residue and threshold benches on mismatch seeds 1 to 8 at tt |
| `make crossings` | residue, loop, noise, threshold, cmsweep and startup at the four crossing corners |
| `make oppoint` | loop bench at ss_cold, for the tail headroom of the opamp and cmamp |
| `make cmsweep` | opamp and cmamp DC sweep of the output CM |
| `make power-blocks` | supply power of each block at tt in both speeds (benches/power_blocks.sp) |
| `make logic` | logic bench, reset test and OpenROAD flow of adc_correct, one run each |
| `make linearity` | model bench at tt, then a histogram of 65536 model conversions of a ramp for DNL and INL |
| `make plots` | the datasheet's plots and its table of every row at every corner, from a run of `signoff run signoff/adc.toml` (RUN) and model runs at tt, drawn by gnuplot (Debian package gnuplot-nox) |

### 5.2 Mismatch

`make mismatch` ran on commit 206b0e9 with the extracted core, at tt in
fast mode, on seeds 1 to 8, on a machine loaded with other runs. The stage
thresholds (t0, t1) are tolerated up to +-VDD/8 (187.5 mV) by the 1.5-bit
redundancy, and a back-end threshold error of VDD/8 is half an LSB of
differential nonlinearity. The threshold bench steps 6 mV in the
threshold's own scale, so each threshold is read to +-3 mV, and each
figure below is the distance from its ideal level. The residue error is
the row's figure, with the offset removed. No row is made of these runs.

| Seed | Residue error (mV) | Offset (mV) | t0 (mV) | t1 (mV) | t9_0 (mV) | t9_1 (mV) | t9_2 (mV) |
|---|---|---|---|---|---|---|---|
| 1 | 0.52 | -9.0 | -12 | 0 | 6 | -12 | 18 |
| 2 | 0.39 | -24.5 | 6 | 6 | -12 | -12 | -30 |
| 3 | 1.91 | 21.3 | 0 | 12 | 0 | 0 | 18 |
| 4 | 1.06 | -1.8 | -6 | 12 | 0 | -18 | -6 |
| 5 | 0.84 | -12.1 | -12 | -12 | -18 | 0 | -12 |
| 6 | 0.38 | -2.6 | 6 | -6 | 24 | 0 | 18 |
| 7 | 0.40 | 18.1 | -12 | -6 | 18 | 18 | 0 |
| 8 | 0.69 | 9.9 | 6 | -6 | -6 | 30 | 6 |

The residue error exceeds 1 mV on two seeds, as the design review foresaw
for the reference packet (R6), against three seeds on commit ea2adf3. The
model carries this mismatch. With the comparator networks redrawn, the
stage thresholds sit within 12 mV of +-VDD/8 on every seed, where they
sat 6 to 66 mV nearer zero before.

### 5.3 Crossings

`make crossings` ran on commit 1e75fef with the extracted core, at the
crossing corners of the specification's ranges in the following table,
with the loop bench's decision latches set to the middle decision
(doc/failures.rst, items 21 and 22).

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| x_ss_cold | ss | 1.4 V | 0 C | typical |
| x_ff_hot_low | ff | 1.4 V | 85 C | typical |
| x_ss_rc_low | ss | 1.4 V | 85 C | low |
| x_ff_rc_high | ff | 1.6 V | 0 C | high |

The worst figure over both speeds at each corner is given below. The
threshold bench steps 6 mV, and every threshold read within one step of
its ideal level.

| Figure | Limit | x_ss_cold | x_ff_hot_low | x_ss_rc_low | x_ff_rc_high |
|---|---|---|---|---|---|
| Residue error (mV) | 1 | 0.65 | 0.10 | 0.67 | 0.34 |
| Opamp phase margin (deg) | 55 | **53.7** | 60.0 | **44.5** | 55.4 |
| Opamp loop gain (dB) | 60 | 70.9 | **58.7** | 64.6 | 62.9 |
| CM phase margin (deg) | 50 | 60.1 | 62.3 | 55.9 | 65.2 |
| gnd1 phase margin (deg) | 50 | 52.2 | 58.5 | 52.3 | 56.7 |
| Loop DC point (mV) | 20 | 18.0 | 15.1 | 10.4 | 7.5 |
| Input noise at 85 C (uV) | 200 | 297 | 282 | 313 | 274 |
| Stage and back-end threshold error (mV) | 187.5 | 0 | 0 | 5.6 | 0 |
| Start-up (cycles) | 8 | 2 | 1 | 1 | 1 |
| cmamp tail Vds (V) | | 0.235 | 0.480 | 0.366 | 0.497 |

The opamp margin, read with voltage and current injection, is missed in
narrow mode in stage one's reset network at x_ss_rc_low and x_ss_cold,
and the opamp loop gain at x_ff_hot_low in narrow mode. The margin at
x_ff_rc_high is stage eight's reset network in fast mode. These misses
stay listed in signoff/pending after the attempts of doc/failures.rst,
items 14, 19, 32 and 33. The noise row is missed at every corner, as in CI. Every other figure
is met, and the cmsweep bench finds one zero of the restoring current in
each wiring at every crossing.

### 5.4 Settling and phase delays

`make settling` ran on commit 49af4b8 with the extracted core. It runs the
residue bench at 8 MS/s and with a 500 ns clock, and prints the larger
change of the errors at plus and minus three quarters between the two,
which is the settling part of the residue error. The residue bench also
prints the rise of each delayed phase after its advanced phase (A after Aa,
B after Ba).

| Corner | Residue error, 8 MS/s (mV) | Residue error, 500 ns clock (mV) | Settling part (mV) | Delay A (ns) | Delay B (ns) |
|---|---|---|---|---|---|
| ss_hot | 0.124 | 0.500 | 0.375 | 7.78 | 7.79 |
| ss_cold | 0.501 | 0.548 | 0.047 | 7.72 | 7.79 |
| ff_cold | 0.671 | 0.675 | 0.004 | 4.32 | 4.32 |

At ss_hot the settling part is 0.38 mV (0.47 mV on commit aec1720), over
the 0.25 mV that the settling budget allows, and it cancels most of the
static part, so the residue row is met with the errors of both signs.

### 5.5 Dynamic error at ss_hot

`make dynamic` runs the model's stage-one transient through the `dynamic`
bench in fast mode, once at 8 MS/s and once with a 500 ns clock. Stage one
is loaded by stage two and the back end, and its nine inputs alternate in
sign and level after two warm-up conversions. Each stage's residue is
fitted by least squares as the model fits it, stage one on its driver's
input and stage two on stage one's residue. measure/dynamic.tcl prints the
memory in LSB per full scale of the previous input, the compression in LSB
at full scale, the rms that the fit leaves and the gain error against 2,
all at the stage's own input. The figure with the 500 ns clock is the
static part, and its change to the 8 MS/s figure is the dynamic part. Each
run takes under a minute, and `make -j2 dynamic` runs both clocks side by
side.

The following table gives the figures at ss_hot (ss, 1.4 V, 85 C), measured
on commit 49af4b8 with the extracted core, after the cascode branch of the
opamp's first stage was doubled (doc/failures.rst, item 32). The last
column is the 8 MS/s figure on commit e6d78b0, before that change.

| Stage | Figure | 8 MS/s | 500 ns clock, static | Dynamic part | 8 MS/s on e6d78b0 |
|---|---|---|---|---|---|
| 1 | Memory (LSB per full scale) | 0.003 | -0.003 | 0.006 | -0.002 |
| 1 | Compression at full scale (LSB) | -0.072 | -0.039 | -0.032 | -0.042 |
| 1 | Fit residual, rms (LSB) | 0.019 | 0.008 | 0.011 | 0.010 |
| 1 | Gain error (%) | 0.040 | 0.045 | -0.005 | -0.045 |
| 2 | Memory (LSB per full scale) | -0.037 | -0.006 | -0.031 | 0.311 |
| 2 | Compression at full scale (LSB) | -0.156 | -0.011 | -0.145 | -2.325 |
| 2 | Fit residual, rms (LSB) | 0.041 | 0.010 | 0.031 | 0.064 |
| 2 | Gain error (%) | -0.444 | -0.239 | -0.205 | -0.896 |

Stage one, driven by the bench's source, shows neither memory nor
compression at either clock. Stage two is driven by an opamp that resets
onto gnd1 and steps up to 0.85 V per side. With 100 uA per side in the
first stage's cascode branch it carried 2.3 LSB of compression and
0.31 LSB of memory at 8 MS/s, and with 200 uA it carries 0.16 and
0.04 LSB. These are the stage-two dynamics that the model gives to stages
two to eight (doc/failures.rst, item 25).

Stage two's figures at the three corners run are given below, on commit
49af4b8 and, in parentheses, on commit e6d78b0. Stage one stays within
0.08 LSB at every one of them.

| Corner | Memory, 8 MS/s (LSB) | Memory, 500 ns (LSB) | Compression, 8 MS/s (LSB) | Compression, 500 ns (LSB) | Fit residual, 8 MS/s (LSB) |
|---|---|---|---|---|---|
| ss_hot | -0.037 (0.311) | -0.006 (0.004) | -0.156 (-2.325) | -0.011 (-0.033) | 0.041 (0.064) |
| ss_cold | -0.044 (0.240) | -0.007 (0.002) | -0.009 (-2.402) | 0.074 (0.060) | 0.054 (0.067) |
| tt | -0.011 (0.047) | -0.006 (0.005) | -0.016 (-0.829) | 0.017 (-0.008) | 0.013 (0.048) |

### 5.6 Drawn core

layout/stage_core.tcl draws the core in Magic by coordinates, from the leaf
sizes in build/cells, and doc/stage_core.png shows it. The MIM array is
mirrored common-centroid with a ring of dummies, and the opamp's input pair
is common-centroid with dummies. `signoff run signoff/stage_core.toml`
checks DRC and LVS and holds the row `capacitor_ratio`, which reads Cs/Cf
and the reference packet per side from signoff's extraction
(measure/ratio.tcl). The same script reads each comparator network's C2/C1
by net, with its wiring to the threshold line and to its input, for the
row `comparator_networks` (1/8 within 1 %). The four networks are mirror
images of one another, and each node runs between vss lines and tracks.
C2 is drawn 2.42 um square beside 2.4 um units to make up for the wiring
that stays on C1. The stage thresholds of sections 5.2 and 5.3 were read
after the networks were redrawn. After it the threshold bench at tt read
t0 at -VDD/8 and t1 6 mV nearer zero than +VDD/8, at its 6 mV step, on the
extracted core of commit a834920 (before the opamp change of 49af4b8,
which was not followed by a nominal threshold run at tt), where both had
read 42 mV nearer zero on commit 38dad63.

Every device of the four drawn leaves is written per finger (nf = 1 and
mult the finger count), with the areas of its share of the drawn
diffusions, so that the schematic and the extraction take the same model
bins. At one operating point of the noise bench at tt on commit a2648a8
the sink's gm read 3.6629 mS on the schematic and 3.6607 mS on the
extraction.

### 5.7 Model

model/adc_model.sv is a real-number model of the eight stages and the back
end, clocked as the converter is, which gives the same 19 decision bits to
adc_correct. Each stage has its capacitor ratio with the opamp's loop gain,
its reference packet, its two thresholds with their offsets, an
incomplete-settling term, a memory of the previous input, a third-order
compression of the residue and its input noise. Every parameter comes from
a file that model/characterise.tcl writes from block simulations at the
corner and seed, through the sign-off header and netlist, so that the model
moves with the extraction and the mismatch draw.

| Parameter | Simulation |
|---|---|
| Cs/Cf, packet and comparator networks of each stage | each stage's MIM values with their mismatch draw as ngspice prints them, with the extracted plain capacitors |
| Thresholds of all 19 comparators | trip search of each comparator behind its network |
| Loop gain, static gain, noise | .op, .ac and .noise of stage one's amplify network, without mismatch |
| Settling, memory, compression | transient of stages one and two at the mode's own clock, inputs alternating in sign and level, least squares |

The transient fits stage one, driven by an ideal source, and stage two,
driven by stage one, and stages two to eight take stage two's dynamics
(doc/failures.rst, item 25). The model bench (benches/model.tcl)
characterises its corner and seed, runs 4096 conversions of a -1 dBFS sine
in bin 2047 of 4096 in Icarus with noise on, and prints the SNDR in fast
mode and, on a mismatch sample, in narrow mode from narrow block runs, or
without mismatch at a 12 MHz clock. The spectrum is measured by
measure/spectrum.tcl. The sine bench characterises its own corner on a
second core while the converter runs, runs the model with its noise off on
the inputs held on stage one's Cs, and prints model_error_lsb.

### 5.8 Correction logic

benches/logic_bench.sv drives adc_correct with the model's decisions for a
sine, a slow ramp and inputs beyond full scale, with ideal and with offset
thresholds, and checks every code against a sum that it forms from the
model's decisions and the latency. benches/reset_test.sv asserts reset at
power-up and in mid-conversion and counts every output bit that is X or Z
on a clock edge once the latency has passed. flow/adc_correct.tcl takes
rtl/adc_correct.sv through the stock OpenROAD flow for sky130hd and times
it at the slow (ss, 1.40 V, 100 C) and fast (ff, 1.65 V, -40 C) Liberty
corners with a 5 % derate at a 125 ns period.

Design-review findings and their tests are in doc/design_review.rst, and
each design failure met is in doc/failures.rst.

## 6. Set-up

On a fresh machine of the project's kind (SKY130 under `$PDK_ROOT`, with
ngspice, xschem, Icarus and signoff on the path), the first command below
runs the converter on a 16-conversion sine at typical and prints its codes
against the input held on stage one's Cs. The second runs the measurement
and logic tests. On a fresh clone of commit 029cf39 with an empty HOME,
`make sim` ran for 7.5 minutes, netlists and layout included, beside two to four
other simulations on the same 8 cores, and exited 0 after printing its 16
codes (0.70 LSB rms, model agreement 0.66 LSB).

```
apt-get update && apt-get install -y make tcl && make sim
apt-get update && apt-get install -y make tcl && make test
```

`make sim` also characterises the model at typical beside the transient
and prints the model's agreement with the 16 codes. `.ci/run` installs what
it uses, runs `make test` and then `signoff run` on every configuration in
signoff/, and fails if any of them fails.

## 7. Sign-off

The project needs `signoff`, the sign-off tool installed on this machine
kind, which judges every row of the specification from the benches. Only a
run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed, with its reason, in signoff/pending, which
CI prints. The limits are copied unchanged from the locked limits file into
signoff/adc.limits.toml.
