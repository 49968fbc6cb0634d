# Sourceprobe ADC

Sourceprobe is a 10-bit cyclic ADC for DC housekeeping inside a microcontroller on IHP SG13G2.
It converts a differential input of ±1.2 V (1 LSB = 2.34 mV) at 151.5 kS/s from a 5 MHz clock,
in 33 clocks. The analog part runs on sg13_hv devices from AVDD (3.0 to 3.6 V) and the sequencer
on sg13g2_stdcell logic from DVDD (1.08 to 1.32 V), from -40 to 125 C.

The core is the ratio-independent multiply-by-two of Onodera, Tateishi and Tamaru ("A cyclic A/D
converter that does not require ratio-matched components", IEEE Journal of Solid-State
Circuits, February 1988), as described in "Design and measurement of a cyclic ADC in 65 nm CMOS"
(section 2.1.2). Stage 1 moves the residue charge from C1 to C2 and back while stage 2 holds a
copy, so the residue doubles whatever C1/C2 is. Every charge is referred to a virtual ground that
was sampled with the OTA in unity feedback, so the OTA offset cancels. Two comparators at
±alpha·Vref/4 give 1.5 bits a cycle, and the sequencer corrects the redundant decisions into the
10-bit code.

The datasheet is `doc/datasheet.rst`: pins, operating conditions, test modes, the tester
procedure and every row of the specification with its worst figure, source and run.

## Block diagram

```
 vip, vin --1k--> C0 switches --> STAGE 1 ----out1----> STAGE 2 ----out2----+--> comparators --> lvldn --+
                   ^  ^  ^        OTA, C0, C1, C2        OTA, C3            |    (taps 5/12, 7/12)        |
                   |  |  |        C2 join switch                            +--> C1 in store              |
                   |  |  +-- taps 3/12, 9/12 (test modes)                                                  |
 vrefp, vrefn --1k--> refbuf --> vrefp, vrefn --> ladder (12 x rsil) --> tap 6/12 --> cmbuf --> VCM        |
                                                                                                          |
 bias (constant gm) --> OTAs, refbuf, cmbuf                                                               |
                                                                                                          |
 clk --1k--> sequencer (RTL) --> sg13g2 buffers --> lvlup, fast-off and late-off --> switch gates <-------+
```

| block | file | contents |
|---|---|---|
| OTA | `cells/ota.spice` | two-stage Miller OTA with switched CMFB, switched compensation, a start-up clamp and a unity-phase clamp |
| stage 1 | `cells/stage1.spice` | OTA, C0 (1.0 pF), C1 and C2 (1.5 pF), switches with the C2 join switch |
| stage 2 | `cells/stage2.spice` | OTA, C3 (1.5 pF), flip-around switches |
| comparator | `cells/comparator.spice` | dynamic latch with a differential-difference input |
| switch | `cells/tgate.spice` | transmission gate |
| level up and driver | `cells/lvlup.spice` | shifter and driver, fast-off (`late=0`) and late-off (`late=1`) |
| level down | `cells/lvldn.spice` | comparator output to DVDD |
| reference buffer | `cells/refbuf.spice` | two folded-cascode buffers with source followers and 10 pF each |
| ladder | `cells/refladder.spice` | 12 rsil segments, taps at 3, 5, 6, 7 and 9 twelfths |
| common-mode buffer | `cells/cmbuf.spice` | folded-cascode buffer with 20 pF |
| bias | `cells/bias.spice` | constant-gm reference on rsil and rppd in series, with start-up, four outputs of 12 uA at tt |
| top | `cells/adc_core.spice` | every analog block and the drivers |
| sequencer | `rtl/sequencer.sv` | phases, test modes, decisions and digital correction |
| stage 1 layout | `layout/stage1.py` | KLayout script drawing and wiring stage 1 from the kit's PCells |
| error model | `model/adc_model.py` | residue recursion, comparator thresholds, noise and the sequencer's correction |
| parameter decks | `benches/model_*.sp`, `model/parameters.py` | one whole conversion, the comparator trip points and each phase's noise, on transistors |
| tester procedure | `model/tester.py` | offset, noise and gain from records of test-mode codes |
| sequencer flow | `flow/` | OpenROAD-flow-scripts on the sequencer, timing at both corners, bench on the routed netlist |

## Ports

| port | domain | direction | function |
|---|---|---|---|
| vip, vin | AVDD | in | differential input, common mode 1.5 V ± 0.15 V |
| vrefp_ext, vrefn_ext | AVDD | in | 2.1 V and 0.9 V reference, buffered on chip |
| avdd, avss | | supply | 3.0 to 3.6 V |
| dvdd | | supply | 1.08 to 1.32 V, ground shared with avss |
| clk | DVDD | in | 5 MHz clock |
| rst_n | DVDD | in | asynchronous reset, active low |
| start | DVDD | in | starts a conversion; held high, conversions follow back to back |
| tm[1:0] | DVDD | in | test mode, latched at start |
| code[9:0] | DVDD | out | result, valid from done until the next done |
| done | DVDD | out | one-clock pulse at the end of a conversion |
| busy | DVDD | out | high from start to done |

| tm[1:0] | input sampled | code |
|---|---|---|
| 00 | vip - vin | (D + 2048) >> 2, 0 to 1023 |
| 01 | shorted (both plates on VCM) | D + 512, clamped to 0 to 1023, a quarter LSB a step |
| 10 | +Vref/2 from taps 9/12 and 3/12 | ideal 767.5 |
| 11 | -Vref/2 from taps 3/12 and 9/12 | ideal 255.5 |

After power-up, rst_n may be released 0.45 us after AVDD and DVDD reach full value and start
raised at 0.75 us, and the first code is valid at done, 7.5 us after the supplies reach full value
(ss_hot, the slowest corner, with the benches' 0.4 us supply ramp and the 5 MHz clock). While
cm_preset is high, two clocks beyond the release of rst_n, the common-mode buffer runs at about
five times its current, so VCM is within 1 mV 0.6 us after the supplies reach full value. rst_n
must not be released earlier. The `first_conversion` row holds the first conversion's common mode
against the second's at every corner.

D is the sum of the eleven decisions d(k)·2^(11-k). In the normal mapping every code edge sits
1/8 LSB below its ideal place, so the offset figure carries +1/8 LSB. With the input shorted the
code carries D itself about 512, so a tester can read offset and noise well below one LSB.

An input beyond full scale, up to either pin at a rail, gives the clamp code, 1023 or 0, and the
next conversion is unaffected; no reset is needed. Its residue grows every cycle until the stage
outputs saturate, and each OTA then has a clamp that acts in the first half of every unity clock
and brings a saturated stage back into the input pair's range (`s1_clamp`, `s2_clamp` from the
sequencer). The output-side refresh switches of each CMFB are full transmission gates, so a
saturated output stores no false common mode on the refresh capacitors. The `convert` bench converts inputs with each pin at a rail and 4% beyond full scale,
of both signs, each followed by an in-range input, at every corner.

## Results

The converter benches (convert, testmodes, residue, offset, reset, loop1, loop2 and cmfb) and the
model's parameter decks simulate stage 1 from its extracted layout: Magic's extraction with the
fingers of each transistor joined by `scripts/merge_fingers.py`, the netlist that
`signoff/stage1.toml` holds to the schematic by LVS. Every other block is its transistor schematic,
and the benches of the reference buffer, the common-mode buffer, the bias, the drivers and the
comparator hold no stage 1. The model rows come from the Python model with parameters measured on
those transistors at the same corner, and their noise is an estimate from `.noise`. The figures
are from one `.ci/run` on a clean clone of commit bb37264, with an empty HOME (`signoff run` on
both configurations). It ended SIGNOFF OPEN for both: every failing item of `adc` (the residue
rows at ss_cold and ENOB at ss_hot and ff_hot) and of `stage1` (the C2 coupling row) stands in
`signoff/pending`. Figures that miss their limit are in bold.

| row | source | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| DC codes, worst of four inputs (LSB) | transistors | ≤ 1.5 | 0.37 | 0.83 | 0.83 | 0.37 |
| overrange inputs against their clamp codes, worst of four (codes) | transistors | 0 | 0 | 0 | 0 | 0 |
| in-range input after an overrange input, worst of four (LSB) | transistors | ≤ 1.5 | 0.37 | 0.83 | 0.83 | 0.37 |
| test modes, worst of three (LSB) | transistors | ≤ 1.5 | 0.50 |  |  |  |
| one-cycle residue gain error (ppm) | transistors | ≤ 300 | 216 | **470** | 235 | 11 |
| the same with C2/C1 at 0.95 and 1.05 (ppm) | transistors | ≤ 300 | 209, 215 | **453**, **471** | 229, 233 | 9, 10 |
| first conversion's output common mode against the second's (mV) | transistors | ≤ 1 | 0.026 | 0.023 | 0.027 | 0.034 |
| shorted-input offset, worst of five seeds (LSB) | transistors | ≤ 1 | 0.44 | 0.36 | 0.33 | 0.59 |
| power, both supplies (mW) | transistors and flow | ≤ 20 | 12.11 |  |  |  |
| INL, full ramp (LSB) | model | ≤ 0.5 | 0.10 | 0.16 | 0.09 | 0.03 |
| DNL, full ramp (LSB) | model | ≤ 0.5 | 0.08 | 0.13 | 0.07 | 0.02 |
| ENOB, full-scale sine (bit) | model, noise estimated | ≥ 9.3 | 9.41 | 9.49 | **9.26** | **9.29** |
| shorted-input code noise, stretch (LSB rms) | model, noise estimated | ≤ 0.35 | 0.33 | 0.29 | **0.39** | **0.39** |
| model against transistor codes, four inputs (LSB) | model and transistors | ≤ 1 | 0 | 0 | 0 | 0 |
| stage 1 loop UGB, sample / add / refuge / store (MHz) | extracted | ≥ 25 | 38.3 / 35.2 / 39.7 / 45.6 | 34.1 / 33.3 / 36.2 / 40.7 | 25.9 / 27.7 / 27.0 / 31.8 | 41.7 / 38.4 / 43.3 / 50.4 |
| stage 1 loop PM, sample / add / refuge / store (deg) | extracted | ≥ 60 | 72.1 / 77.7 / 72.9 / 81.5 | 72.8 / 80.3 / 72.3 / 81.2 | 77.7 / 84.3 / 69.1 / 85.6 | 71.4 / 76.7 / 70.6 / 80.7 |
| stage 2 loop PM, sample / hold (deg) | schematic | ≥ 60 | 85.7 / 74.2 | 82.4 / 75.0 | 84.9 / 75.9 | 86.3 / 72.3 |
| CMFB loop PM, worst phase (deg) | extracted | ≥ 45 | 80.3 | 91.2 | 93.2 | 72.8 |
| reference buffer PM, worse of two (deg) | schematic | ≥ 60 | 64.6 | 64.7 | 66.1 | 64.4 |
| common-mode buffer PM (deg) | schematic | ≥ 60 | 89.1 | 89.2 | 89.2 | 88.9 |
| bias start-up after a 10 us ramp (us) | schematic | ≤ 10 | 0 | 0 | 0 | 0 |
| output common mode after a 20 us reset (mV) | extracted | ≤ 50 | 19.0 | 15.3 | 11.8 | 39.7 |
| first residue after that reset, error (mV) | extracted | ≤ 1.6 | 0.029 | 0.029 | 0.054 | 0.080 |
| switch order E1 - E0 / E2 - E1 (ns) | schematic | ≥ 3 | 4.00 / 4.04 | 4.13 / 3.58 | 4.56 / 3.92 | 3.97 / 4.22 |
| slowest driver (ns) | schematic | ≤ 15 | 10.5 | 10.8 | 12.0 | 10.5 |
| comparator decision at 1 mV overdrive (ns) | schematic | ≤ 20 | 0.79 | 0.73 | 1.29 | 0.96 |
| comparator kickback (mV) | schematic | ≤ 5 | 2.83 | 2.65 | 2.01 | 2.87 |
| sequencer bench failures / unknown outputs | RTL | 0 | 0 / 0 |  |  |  |
| routing violations, setup / hold slack (ns) | routed sequencer | 0, ≥ 0 | 0, 16.44 / 0.128 |  |  |  |
| bench on the routed netlist, failures / unknown outputs | routed sequencer | 0 | 0 / 0 |  |  |  |
| sequencer power (mW) | routed sequencer, estimate | ≤ 0.1 | 0.050 |  |  |  |

The DC inputs are +1.1 V, -1.1 V, +0.37 V and -0.043 V, with ideal codes of 980.8, 42.2, 669.4
and 493.2. `convert` runs them as two decks of four conversions. In the first, each pin at a rail
(+AVDD, then -AVDD) comes before -1.1 V and +1.1 V; in the second, +1.25 V and -1.25 V, 4% beyond
full scale, come before -0.043 V and +0.37 V. The overrange rows and the rows on the long reset,
the comparator, the switch order and the routed sequencer are the project's own. The test modes
give 512 (shorted, in quarter-LSB steps), 768 and 256. The power row is the 12.063 mW that
`convert` measures on both supplies over its eight conversions, where the co-simulated sequencer
draws nothing, plus the flow's 0.050 mW estimate of the routed sequencer. The slack figures are
the worse of the flow's slow and fast corners.

Every overrange input gave its clamp code at every corner, and every conversion after one met its
row (worst 0.83 LSB, at ss_cold and ss_hot). In the CI run of d2faa7d the negative rail at ss_cold
(vip at 0 V, vin at 3.0 V) had read 34 for 0. The output-side refresh switches of the CMFB were
NMOS only then, and after the saturated cycles they stored a false common mode ("OTA and stages"
in `doc/design_notes.rst`).

Every bench takes the OTAs' and buffers' currents from the bias block. Its resistor is rsil and
rppd in series, about 1600 ppm/K, so each output gives 12.1 uA at tt, 10.5 uA at ss_cold,
10.4 uA at ss_hot and 14.8 uA at ff_hot (10.2 to 15.2 uA over the crossings). The stage 1 loop's
crossover follows that current, and its worst is 25.9 MHz (ss_hot, sample). Why the resistor is
a series pair is in "References and bias" in `doc/design_notes.rst`.

The one-cycle gain error is 216, 470, 235 and 11 ppm at tt, ss_cold, ss_hot and ff_hot. At
ss_hot the common-mode buffer runs at about five times its current while cm_preset is high, so
the first conversion after power-up samples on a settled VCM ("Power-up" in
`doc/design_notes.rst`). A width sweep of the summing-node switches against the loop rows put
stage 2's unity switches at 6u/6u and the join switches at 4u/4u, the smallest that keep every
loop row at every corner, while stage 1's unity switches stay at 36u/36u because its sample
crossover falls under 25 MHz at ss_hot at half that width ("Summing-node switch widths"). At
ss_cold most of what is left is stage 1's own frozen charge, which width cannot reach and which
grows as the OTA slows, so the row stays open; the
two-step opening of stage 1's unity switch is the next remedy. With C2 5% off C1 the gain error
moves by at most 17 ppm, which shows the ratio independence of the multiply-by-two on
transistors. The residue deck runs at `reltol=5e-4`, which moved the gain error by at most 26 ppm
from a run at `5e-5` ("Bench time").

The offset row is met: the worst of five seeds is 0.44, 0.36, 0.33 and 0.59 LSB. The drawn stage
had added a systematic offset, because every net shared by both halves had its trunk on the P
side. With the shared nets drawn alike over both halves, the offset deck without mismatch gave
0.09 LSB at tt and 0.16 LSB at ff_hot on the circuit of 39f4308, before the bias change, against
0.24 and 0.52 LSB before (one run each, "Offset under mismatch"), so ff_hot was still over the
0.1 LSB that the plan gives the drawn stage. That deck was not rerun on the present bias.

The model meets INL and DNL at every corner (worst 0.16 and 0.13 LSB at ss_cold). ENOB misses at
ss_hot (9.26 bit) and ff_hot (9.29 bit) through noise: the estimate from `.noise` is 0.29 to
0.39 LSB rms of code noise against the 0.25 LSB of the plan's budget, because the sampled
summing-node noise is about three times kT/C of the summing node and each later cycle adds
stage 2's copy and the frozen summing-node noise of refuge and store. The noise also follows the
OTA output stage's current, and the 14.8 uA of bias at ff_hot costs about 0.02 bit there. The
model's codes for the four DC inputs agree with the transistors' at every corner.

The C2 coupling row of stage 1 misses again at 0.82 fF: with the join switch at 4u its
short-contact drawing couples more than at 12u (0.37 fF), which is not analysed yet. At 20 to
50 ppm of gain error per fF the 0.3 fF over the row costs far less than the narrow switch saves.

The crossings table (`doc/crossings.rst`) ran on bb37264 at the eight crossings of
`benches/crossings.toml`, which include tt at 3.0 V and 125 C and ss at 3.6 V and 125 C with
worst-case passives (`make crossings`, `make crossings-convert` and `signoff sim
benches/crossings.toml reset`). Every row held there, the conversions' codes and clamp codes
included. The stage 1 loop's worst crossover is 26.1 MHz (ss, 3.6 V, 125 C, add) and its worst
margin 63.7 deg (ss, bcs passives, 125 C, refuge).

A 50-seed shorted-input offset record on the extracted stage 1 ran at tt on the circuit of commit
5f0f128 only (`make mismatch` with its ss_cold half stopped, summarised by `scripts/mismatch.py`):
worst 0.539 LSB, mean -0.034 LSB, sigma 0.246 LSB. The record is not run on the present circuit,
nor at ss_cold, ss_hot and ff_hot on the extracted stage 1.

Still open in `signoff/pending`: the residue rows at ss_cold, ENOB at ss_hot and ff_hot, CI's
wall time, the six model test cases that fail, the 50-seed offset records and the C2 coupling row
of stage 1.

### Run time

The `.ci/run` of commit bb37264 on a clean clone, with an empty HOME, took 75.5 minutes of wall
time and 509 CPU minutes (user time) on the otherwise idle 8-core machine, over the plan's 45
minutes and 300 CPU minutes; the miss stands in `signoff/pending`. `signoff run
signoff/adc.toml` spent 61.5 minutes on its spec phase and 13.6 minutes on its planted faults,
and `signoff run signoff/stage1.toml` ran beside it. The `convert` bench ran 47 to 50 minutes a
corner, against about 40 in the CI run of 39f4308 (63.3 minutes and 430 CPU minutes), which had
the rsil bias. The conversion decks run on the KLU solver, which took a fifth less CPU time for
the same figures ("Bench time" in `doc/design_notes.rst`). Earlier runs took 75.2 minutes and
509 CPU minutes (9519231), 76.6 and 525 (d2faa7d), 48.5 and 325 (678af8f) and 51.9 and 346
(68bccf8).

The table gives single ngspice runs of the CI run of 39f4308: their end within `signoff run
signoff/adc.toml` and their own CPU time, sampled every 10 s from the process list. The run of
bb37264 was not sampled this way. The machine carried up to 12 runs at once in the first
30 minutes, so the CPU times include some contention.

| run | corners | ends at (min) | CPU each (min) | CPU budget of the plan |
|---|---|---|---|---|
| convert, rails deck (four conversions) | 4 | 32.6 to 35.8 | 21.7 to 24.1 | 30 min for the bench |
| convert, edges deck (four conversions, after the cycle deck) | 4 | 39.0 to 42.8 | 21.5 to 23.6 | |
| convert, cycle, threshold and noise decks | 4 | 8.1 to 36.3 | 5.6 to 6.3, under 0.5 | |
| testmodes | tt | 26.1 | 17.2 | 20 min |
| residue, C2/C1 of 1 | 4 | 9.2 to 20.4 | 6.2 to 7.1 | 10 min |
| residue, C2/C1 of 0.95 and 1.05 | 4 | 46.7 to 51.6 | 6.3 to 7.1 | 10 min |
| offset, each of five seeds | 4 | 15.0 to 39.7 | 2.3 to 3.3 | 5 min |
| model (cycle deck; threshold and noise decks beside it) | 4 | 43.8 to 45.1 | 5.6 to 6.3 | 10 min |
| reset, comparator | 4 | 47.9 to 51.0 | 0.6 to 1.5 | |
| loop1, loop2, cmfb, refbuf, cmbuf, startup, drivers | 4 | 37.5 to 47.2 | under 0.2 | 1 to 2 min |
| comparator fault, model bench | 4 | 57.3 to 62.5 | 5.0 to 5.6 | |

Each overrange input is a whole conversion, so `convert` simulates eight conversions a corner in
two decks, each about 22 CPU minutes, and the comparator fault runs the model bench two corners
at a time after the spec phase. Every conversion costs about 25,000 time points, most of them in
the bursts after each clock edge, and 79% of the time goes to device load. A looser truncation
tolerance for the XSPICE devices (`xtrtol=4`) cut a further quarter in copies but stopped the
convert bench at tt, so it is not kept.

## Error model

The model (`model/adc_model.py`) follows the converter's residue recursion. The first residue is
r(1) = a·vin + s, each decision d(k) compares r(k) with the two comparator thresholds, and each
later residue is r(k+1) = G·r(k) - d(k)·R + e, with R+ after d = +1 and R- after d = -1.
Gaussian noise is added to the first residue and to each later one. The code is formed from the
eleven decisions exactly as `rtl/sequencer.sv` forms it, and the logic bench checks that bit for
bit on the 841 decision sequences of `tests/cases/corrections.txt`, which `model/corrections.py`
writes from the model.

The ten parameters are measured on transistors at each corner by three decks, which the `model`
bench (`model/bench.py`) runs through signoff's header and netlist with the extracted stage 1.
No parameter is typed in or kept between runs.

| deck | what it simulates | parameters |
|---|---|---|
| `benches/model_cycle.sp` | the whole converter for one conversion of 0.4191 V, then the first cycle of a shorted-input conversion | G, R+, R- and e by least squares over the ten cycles, a and s from the two first residues |
| `benches/model_thresholds.sp` | both comparators on the converter's tap wiring, taps at 1.4 and 1.6 V through 1 kohm, trip points by bisection from 0 to 0.8 V | both thresholds |
| `benches/model_noise.sp` | both stages with static switches in each phase, `.noise` from 10 kHz to 10 GHz | noise of the first residue and of each later one (an estimate) |

The cycle deck drives the sequencer's decision inputs with the ideal decisions of its input
(+1 -1 +1 0 -1 0 +1 -1 +1 0 -1), so each value comes at least three times and the residues stay in
range whatever the comparators do. The noise of the first residue is the charge frozen on the
summing node and on C0's plates at the end of sample. Each later residue adds the summing node's
noise at the ends of refuge and store, times (C0 + C1)/C1, and the noise of stage 2's copy. The
summing node's wiring capacitance is left out of these factors. The noise deck also runs one kit
switch, held on, in front of a C0 unit, and the bench fails unless its integrated noise times the
unit's capacitance lies between 0.8 and 1.25 kT, because the kit can give an on switch negative
thermal noise.

From these parameters the model finds every code transition by bisection and gives INL and DNL
against the line through the first and last transition. ENOB comes from a coherent full-scale sine
of 4096 samples with 1021 cycles at 0.999 Vref, and the code noise from 4096 shorted-input
conversions. Noise figures are estimates from `.noise`. `convert` runs the same three decks beside
its conversion deck and prints the model's codes for the four inputs that the deck sampled.

`tests/test_model.py` holds the model to known answers: ideal parameters give INL and DNL of 0
and ENOB within 0.05 bit of 10 bits at 0.999 Vref, a gain error of 2,000 ppm gives the INL of a
hand calculation (0.64 LSB), thresholds beyond the redundant range give missing codes, and a known
noise comes back within 5%. Six cases fail and stay in as expected failures, listed in
`signoff/pending`: a comparator offset inside the redundant range does change codes when it moves
the lower threshold, because the eleventh decision has nothing after it to correct it (0.094 LSB
of edge shift for 0.15 V).

## Tester procedure

`model/tester.py` turns a record of mode-01 codes into the input-referred offset and the noise,
each with a 95% interval, by a maximum-likelihood fit of a Gaussian seen through the quarter-LSB
quantizer, and a mode-10 and a mode-11 record into gain and mid-scale offset. It refuses an empty,
garbled, clipped or out-of-range record. `tests/test_tester.py` feeds it quantized Gaussian
records of known offset (-3 to +3 LSB) and noise (0.05 to 1.2 LSB rms), a constant record, a
record with a wild code and bad files. The procedure, with the number of codes and the confidence
it gives, is in the datasheet (`doc/datasheet.rst`).

## Sequencer flow

`make flow` (`flow/flow.py`) takes `rtl/sequencer.sv` through the kit's OpenROAD-flow-scripts on
ihp-sg13g2 at 5 MHz, in `build/flow/`. The die is 150 by 150 um, because the platform's power
ring needs a core of about 100 um, and the logic (410 cells, 53 registers) fills about half of it.
The routed design is then timed in OpenSTA with one corner loaded at a time, slow (1.08 V, 125 C)
and fast (1.32 V, -40 C), with the flow's extracted parasitics and 5% early and late derates on
cells and nets. `cm1` and `cm2` are the clock itself and carry no output delay. The self-checking
bench then runs on the routed netlist in Icarus with the kit's cell models, without delays, with
the correction lines included. The power figure is OpenSTA's `report_power` of the routed netlist
at the typical Liberty (1.2 V, 25 C), 5 MHz and the default activity, so it is an estimate.

## Stage 1 layout

Stage 1 is drawn by `layout/stage1.py` from the kit's PCells (nmosHV, pmosHV, cmim, rsil, ntap1,
ptap1). The P and N halves mirror about the axis with the OTA on it, C0 and C1 of both halves
share one array with a dummy ring, and C2 sits in a group of its own beyond a grounded Metal4
shield. In the array each of C0p, C0n, C1p and C1n has its centroid at the centre, and off the
axis every unit faces its partner of the other half. Every size and net comes from the cells'
netlists (`cells/stage1.spice`, `cells/ota.spice`, `cells/tgate.spice`), so a resize reaches the
layout through `make`, and the script stops on a device that it cannot place.

The wiring follows one fixed scheme. Devices stand in rows, every terminal takes a Metal2 stub up
to its net's Metal3 track in the channel above the row, and a net used in more than one row gets
a Metal4 trunk in a bundle beside the rows. The bundle between the arrays and the switches holds
xp, xn and the plate nets, with xp and xn innermost. The switches face the arrays with their plate
net and leave their gate strap on the outer side, so the control lines run outward to the far
bundle and cross neither xp nor xn. Nets with a trunk on both sides are joined in a channel above
C2. A net that both halves share (the supplies, the controls, the OTA's bias, CMFB and clock nets)
is drawn as if each of its points had a partner across the axis, so its tracks run over both
halves alike. The shared OTA nets have one trunk each, outside the mirrored trunks, except md,
whose trunk runs on the axis to keep the CMFB amplifier's output light. In the OTA's rows its
clocks and inverter outputs take the lowest tracks under a grounded shield, and the input pair's
drains run side by side between shields where they cross. Every PMOS sits in its own n-well,
tied to its own bulk net, and dummies are shorted to their rail.

The always-off switches xsxp and xsxn are copies of the unity switches from xp to o1n and from xn
to o1p. They cancel the unity switches' own drain-source coupling, which otherwise lies across the
feedback capacitor and cost 0.5% of gain in the extracted netlist. Every xp and xn track runs
between two grounded shield tracks, so no OTA node or far plate runs beside a summing node, and in
the channel above C2, where every control line crosses from one side to the other, o1p and o1n
run between shields as well: there s1u had lain beside o1p alone, and its edge, sampled as the
unity switch opened, gave a 2.2 mV offset at out1. The join switch's source and drain stripes
carry Metal1 and contacts on their top micron only, because along the full width they faced each
other across C2's path to the summing node (1.23 fF of each half). From the extracted netlist of
commit 201bafa:

| coupling | P half | N half |
|---|---|---|
| s1u to o1p (P half), to o1n (N half) | 2.09 fF | 2.09 fF |
| x to own output, x to other output | 5.426 / 5.423 fF | 5.419 / 5.423 fF |
| x to d1 of either input device, at most | 1.13 fF | 1.13 fF |
| x to the far half's C0 plate | 0.20 fF | 0.20 fF |
| vctrl to hp (P half), to hn (N half) | 1.02 fF | 0.81 fF |
| tail to d1p (P half), to d1n (N half) | 7.20 fF | 6.78 fF |
| C2's nets to xp and xn (row at most 0.5 fF), join switch at 12u | 0.357 fF | 0.373 fF |
| the same with the join switch at 4u, as drawn now | 0.799 fF | 0.815 fF |

`signoff run signoff/stage1.toml` in the CI runs of 7cd3e6f, 68bccf8, d2faa7d, 9519231, 39f4308
and bb37264 passed DRC with no error, LVS matched (dummies dropped) on the netlist with joined
fingers, and the loop rows held on it, with its OTA on the bias block's current (figures of
bb37264):

| stage 1 loop, extracted | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| UGB, sample / add / refuge / store (MHz) | ≥ 25 | 38.3 / 35.2 / 39.7 / 45.6 | 34.1 / 33.3 / 36.2 / 40.7 | 25.9 / 27.7 / 27.0 / 31.8 | 41.7 / 38.4 / 43.3 / 50.4 |
| PM, sample / add / refuge / store (deg) | ≥ 60 | 72.1 / 77.7 / 72.9 / 81.5 | 72.8 / 80.3 / 72.3 / 81.2 | 77.7 / 84.3 / 69.1 / 85.6 | 71.4 / 76.7 / 70.6 / 80.7 |

With the join switch at 12u (afad699) `signoff run signoff/stage1.toml` ended SIGNOFF PASS, the
C2 coupling row met. With the 4u join switch of the width sweep that row misses again and is
listed in `signoff/pending`; the CI run of bb37264 ended SIGNOFF OPEN for `stage1`. The picture
below is written by `make picture` (`layout/picture.py`).

![Stage 1 layout](doc/stage1_layout.png)

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project. In the CI runs of
68bccf8 and 678af8f four of the five were caught, one of each kind that the plan asks for (a loop
slip, a slip that moves the model, a layout slip and a logic slip), and the fifth is a listed miss.
In the CI run of d2faa7d the comparator fault was not caught: its model bench stopped at ss_cold,
where the cycle deck hit a time step too small at the first strobe. The cycle deck now runs at
`reltol=1e-3`, and in the CI run of 9519231 four of the five were caught again, the fifth being
a listed miss. In the CI runs of 39f4308 and bb37264 all six were caught, the four of
`signoff/adc.toml` and the two of `signoff/stage1.toml`. The table gives the figures of the run of
bb37264.

| fault | slip | caught by |
|---|---|---|
| `logic_decision_swap` | the sequencer reads a residue between the thresholds as d = -1 | `logic_bench`: 1,024 failures |
| `comparator_input_pair` | the comparators' input pair takes its channel length as its width (0.5u for 3u), which moves the trip points to 0.56 to 0.67 V, beyond the 0.4 V that the decisions can correct | `dnl` at every corner: 91.2 to 138.6 LSB |
| `stage2_feedback_switch` | stage 2's feedback switches lose a decimal place of width (1.2u/2u for 12u/20u) | `loop2_pm_hold` at 57.6 deg at ss_hot (four values from 57.6 to 61.9 deg) |
| `layout_tie_strip` | long fingers lose their second tie strip | stage 1 DRC: 4 errors of the latch-up rule LU.a |
| `ota_nulling_resistor` | the OTA's nulling resistors at 13 um for 130 um, redrawn and re-extracted in its build | `loop1_pm_sample` in `signoff/stage1.toml` at 47.5 to 53.5 deg over the four corners |
| `ota_miller_bypass` | the Miller capacitors skip the nulling resistors, redrawn and re-extracted in its build | `loop2_pm_hold` at 54.0 to 57.9 deg over the four corners |

`ota_miller_bypass` was caught (`loop2_pm_hold` at 55.2 to 57.9 deg) while the converter benches
simulated the stage 1 schematic. Once they simulated its extracted netlist, a patch to
`cells/ota.spice` changed stage 1's schematic too, signoff found that the extracted netlist no
longer matched it, and no bench holding stage 1 gave a value (CI run of 8163b8e). Since the layout
script reads its sizes and nets from the netlists, the two OTA faults redraw and re-extract stage 1
in their build, so the extracted netlist follows the patch.

## Running it

The project needs `signoff`, the sign-off command of this flow (`signoff help`), besides ngspice
with d_cosim, Icarus Verilog, KLayout and Python 3 with numpy and scipy. The last line of `signoff run`
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

On a fresh machine, from the project's root:

```
make convert     # converts the four DC inputs at the typical corner and prints the codes
bash .ci/run     # everything CI runs: build, tests and `signoff run` on each configuration in signoff/
```

`make test` runs the Python tests (figure scripts, model, tester, flow reports, finger merging)
and the sequencer's self-checking bench on their own. `make flow` runs the sequencer's flow alone,
and `make plots` writes the datasheet's plots from the last `signoff run signoff/adc.toml` and
`make mismatch`. The tester procedure runs on code records as `python3 model/tester.py shorted
FILE` and `python3 model/tester.py gain FILE10 FILE11`, and the model on a parameter file as
`python3 model/adc_model.py FILE`.
`make layout` writes `build/gds/stage1.gds`, and `make extracted` writes Magic's extraction of it
(`signoff extract layout/extract.toml stage1`) and the same netlist with the fingers of each
transistor joined (`scripts/merge_fingers.py`), which the converter benches simulate. Three longer
records run outside CI:

| target | what it runs |
|---|---|
| `make crossings` | the short benches at the eight crossings of `benches/crossings.toml`, logs in `build/crossings/` |
| `make crossings-convert` | one conversion at each crossing, about half an hour a corner |
| `make mismatch` | the shorted-input offset over 50 mismatch seeds at tt and at ss_cold |

## Layout of the project

- `cells/` holds one block a file, as hand-written SPICE.
- `benches/` holds the ngspice decks, the converter bench include and the d_cosim wrapper.
- `rtl/` holds the sequencer; `tests/logic/` its self-checking bench around an ideal charge model.
- `scripts/figures.py` turns the conversion decks' raw files into figures; `tests/` tests it.
- `model/` holds the error model, the benches that run its parameter decks (`model/bench.py`) and
  the tester procedure; `model/corrections.py` writes `tests/cases/corrections.txt`, the decision
  sequences with which the logic bench checks the sequencer's correction bit for bit.
- `flow/` holds the sequencer's flow script and its settings.
- `doc/datasheet.rst` is the datasheet, with its plots in `doc/` (`scripts/plots.py`).
- `layout/stage1.py` draws stage 1 with the sizes that `layout/netlist.py` reads from `cells/`;
  `signoff/stage1.toml` holds its DRC, LVS, extraction and loop rows.
- `tests/faults/` holds the planted faults, each a patch that signoff applies to a copy.
- `signoff/adc.toml` lists the cells and benches and includes the specification's limits;
  `benches/crossings.toml` adds the crossing corners for `make crossings`.
- `doc/design_review.rst` tables the review findings, `doc/design_notes.rst` the design failures.
