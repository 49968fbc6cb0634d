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
| bias | `cells/bias.spice` | constant-gm reference with start-up, four 10 uA outputs |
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
are from one `.ci/run` on a clean clone of commit 9519231, with an empty HOME (`signoff run` on
both configurations). It ended SIGNOFF OPEN for `stage1` and SIGNOFF FAIL for `adc`. `adc` failed
on the offset row, where one of the five seeds read 1.054 LSB at ff_hot, and on two rows of
`signoff/pending` under which nothing failed any more (the overrange clamp code and the comparator
fault). Those two rows are removed and the offset miss is listed there now. The run was not
repeated after that change of the list. Figures that miss their limit are in bold.

| row | source | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| DC codes, worst of four inputs (LSB) | transistors | ≤ 1.5 | 0.83 | 0.83 | 0.83 | 1.17 |
| overrange inputs against their clamp codes, worst of four (codes) | transistors | 0 | 0 | 0 | 0 | 0 |
| in-range input after an overrange input, worst of four (LSB) | transistors | ≤ 1.5 | 0.83 | 0.83 | 0.83 | 1.17 |
| test modes, worst of three (LSB) | transistors | ≤ 1.5 | 0.50 |  |  |  |
| one-cycle residue gain error (ppm) | transistors | ≤ 300 | **509** | **1519** | **1218** | **405** |
| the same with C2/C1 at 0.95 and 1.05 (ppm) | transistors | ≤ 300 | **503**, **505** | **1506**, **1509** | **1273**, **1235** | **407**, **415** |
| shorted-input offset, worst of five seeds (LSB) | transistors | ≤ 1 | 0.55 | 0.27 | 0.67 | **1.05** |
| power, both supplies (mW) | transistors and flow | ≤ 20 | 10.27 |  |  |  |
| INL, full ramp (LSB) | model | ≤ 0.5 | 0.30 | **0.56** | 0.30 | 0.04 |
| DNL, full ramp (LSB) | model | ≤ 0.5 | 0.21 | 0.43 | 0.24 | 0.04 |
| ENOB, full-scale sine (bit) | model, noise estimated | ≥ 9.3 | 9.39 | 9.34 | **9.23** | 9.34 |
| shorted-input code noise, stretch (LSB rms) | model, noise estimated | ≤ 0.35 | 0.32 | 0.28 | **0.38** | **0.37** |
| model against transistor codes, four inputs (LSB) | model and transistors | ≤ 1 | 0 | 1 | 1 | 1 |
| stage 1 loop UGB, sample / add / refuge / store (MHz) | extracted | ≥ 25 | 34.6 / 30.5 / 35.6 / 40.3 | 33.5 / 31.5 / 36.2 / 39.4 | 25.6 / 25.4 / 28.1 / 30.9 | 33.2 / 28.7 / 33.7 / 38.7 |
| stage 1 loop PM, sample / add / refuge / store (deg) | extracted | ≥ 60 | 68.3 / 73.0 / 77.2 / 78.9 | 70.6 / 76.5 / 77.9 / 80.5 | 74.9 / 79.7 / 77.8 / 85.0 | 65.1 / 70.2 / 74.7 / 75.8 |
| stage 2 loop PM, sample / hold (deg) | schematic | ≥ 60 | 90.4 / 72.9 | 91.3 / 74.1 | 97.3 / 75.0 | 87.9 / 70.4 |
| CMFB loop PM, worst phase (deg) | extracted | ≥ 45 | 66.2 | 79.3 | 78.3 | 57.3 |
| reference buffer PM, worse of two (deg) | schematic | ≥ 60 | 64.6 | 64.7 | 66.1 | 64.7 |
| common-mode buffer PM (deg) | schematic | ≥ 60 | 89.1 | 89.2 | 89.2 | 89.0 |
| bias start-up after a 10 us ramp (us) | schematic | ≤ 10 | 0 | 0 | 0 | 0 |
| output common mode after a 20 us reset (mV) | extracted | ≤ 50 | 25.7 | 19.6 | 17.0 | 24.2 |
| first residue after that reset, error (mV) | extracted | ≤ 1.6 | 0.25 | 0.14 | 0.0002 | 0.42 |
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
give 512 (shorted, in quarter-LSB steps), 768 and 256. The power row is the 10.220 mW that
`convert` measures on both supplies over its eight conversions, where the co-simulated sequencer
draws nothing, plus the flow's 0.050 mW estimate of the routed sequencer. The slack figures are
the worse of the flow's slow and fast corners.

Every overrange input gave its clamp code at every corner, and every conversion after one met its
row (worst 1.17 LSB, at ff_hot). In the CI run of d2faa7d the negative rail at ss_cold (vip at
0 V, vin at 3.0 V) had read 34 for 0. The output-side refresh switches of the CMFB were NMOS only
then, and after the saturated cycles they stored a false common mode ("OTA and stages" in
`doc/design_notes.rst`). The same two decks ran at the six crossings too (`doc/crossings.rst`).

The one-cycle gain error is 509, 1,519, 1,218 and 405 ppm, against 510, 1,567, 775 and 376 ppm in
the CI run of d2faa7d and 605, 1,603, 1,350 and 289 ppm in that of 68bccf8, before the unity-phase
clamps. The rise at ss_hot comes with the resistor delays of the switch drivers: with the
drivers of 9a1898e put back the residue deck gave 786 ppm there (one `signoff sim` run). How the
new edges raise it is not broken down yet ("Residue gain" in `doc/design_notes.rst`). The error is charge frozen at the E0
edges of the summing-node switches, with its error budget at tt, ss_cold and ff_hot in
`doc/design_notes.rst`. With C2 5% off C1 the gain error moves by at most 55 ppm (13 ppm at
ss_cold), which shows the ratio independence of the multiply-by-two on transistors. The residue deck runs at `reltol=5e-4`, which
moved the gain error by at most 26 ppm from a run at `5e-5` ("Bench time" in
`doc/design_notes.rst`).

The offset row misses at ff_hot, where the second of the five seeds reads 1.054 LSB. This
commit's new devices changed every seed's draw, so the five seeds are not those of earlier runs.
Nine seeds at ff_hot spread with a standard deviation of 0.42 LSB on this circuit against
0.26 LSB on that of 9a1898e, both over the 0.2 LSB of the plan's budget ("Offset under mismatch"
in `doc/design_notes.rst`). The miss is listed in `signoff/pending`.

The short benches, the `reset` bench and the `convert` bench (both conversion decks, with the
overrange inputs) also ran once at the six crossings of the specification's ranges, on the
circuit of 9519231 (`make crossings`, `make crossings-convert` and `signoff sim
benches/crossings.toml reset`); the table is in `doc/crossings.rst`. Every row holds at every
crossing: the plate switches now open at least 3.60 ns after the summing-node switches, since
their late edges are set by rppd resistors, and the loop decks at ff, 3.6 V, -40 C find their
operating point by plain Newton iteration.

The model misses INL at ss_cold (0.56 LSB) and ENOB at ss_hot (9.23 bit). Its INL comes from the
one-cycle gain that the cycle fit measures over the full swing: the same frozen charge as the
residue rows, seen at full scale. ENOB misses through noise. The estimate from `.noise` is 0.28
to 0.38 LSB rms of code noise against the 0.25 LSB of the plan's budget, because the sampled
summing-node noise is about three times kT/C of the summing node and each later cycle adds stage
2's copy and the frozen summing-node noise of refuge and store. Both rows stand in
`signoff/pending`. The model's codes for the four DC inputs agree with the transistors' within
1 LSB at every corner.

A 50-seed shorted-input offset record on the extracted stage 1 ran at tt on the circuit of commit
5f0f128, before the unity-phase clamps (`make mismatch` with its ss_cold half stopped, summarised
by `scripts/mismatch.py`): worst 0.539 LSB, mean -0.034 LSB, sigma 0.246 LSB. The earlier record
on the stage 1 schematic (commit c179c32) gave a worst of 1.045 LSB at tt (mean +0.120, sigma
0.276 LSB) and 0.770 LSB at ss_cold (mean +0.121, sigma 0.200 LSB). The record is not run on the
present circuit, nor at ss_cold, ss_hot and ff_hot on the extracted stage 1.

Still open in `signoff/pending`: the residue rows, the offset row at ff_hot, INL and ENOB of the
model, CI's wall time, the six model test cases that fail, the rest of the 50-seed offset record,
the C2 coupling row of stage 1, and the OTA fault that the extracted stage 1 keeps from being
caught.

### Run time

The `.ci/run` of commit 9519231 on a clean clone, with an empty HOME, took 75.2 minutes of wall
time and 509 CPU minutes (user time) on the 8-core machine, far over the plan's 45 minutes and
300 CPU minutes; the miss stands in `signoff/pending`. The machine was otherwise idle until one
crossing conversion (two ngspice runs) started beside the last 5 minutes of its fault phase.
`signoff run signoff/adc.toml` spent 62.0 minutes on its spec phase and 12.9 minutes on its
planted faults, and `signoff run signoff/stage1.toml` ran beside it. Earlier runs took
76.6 minutes and 525 CPU minutes (d2faa7d), 48.5 minutes and 325 CPU minutes (678af8f) and
51.9 minutes and 346 CPU minutes (68bccf8).

The table gives single ngspice runs of the CI run of d2faa7d: their start and end within the spec phase
and their own CPU time, sampled every 10 s from the process list. The machine carried up to 16
runs at once in the first 45 minutes, so CPU times include about a quarter of contention.

| run | corners | ends at (min) | CPU each (min) | CPU budget of the plan |
|---|---|---|---|---|
| convert, rails deck (four conversions) | 4 | 43.2 to 46.6 | 28.5 to 31.3 | 30 min for the bench |
| convert, edges deck (four conversions, after the cycle deck) | 4 | 49.8 to 53.5 | 27.6 to 29.7 | |
| convert, cycle, threshold and noise decks | 4 | 10.3 to 47.6 | 6.7 to 7.1, under 1 | |
| testmodes | tt | 33.8 | 22.1 | 20 min |
| residue, C2/C1 of 1 | 4 | 12.8 to 25.8 | 8.4 to 9.2 | 10 min |
| residue, C2/C1 of 0.95 and 1.05 | 4 | 59.6 to 63.5 | 7.2 to 8.4 | 10 min |
| offset, each of five seeds (reltol 1e-3) | 4 | 19.1 to 51.6 | 3.2 to 4.3 | 5 min |
| model (cycle deck; threshold and noise decks beside it) | 4 | 55.1 to 55.6 | 5.2 to 5.8 | 10 min |
| reset, comparator | 4 | 61.0 to 63.4 | 0.7 to 1.4 | |
| loop1, loop2, cmfb, refbuf, cmbuf, startup, drivers | 4 | 48.0 to 60.2 | under 0.2 | 1 to 2 min |

Each overrange input is a whole conversion, so `convert` now simulates eight conversions a corner
where it simulated four, and the conversion decks are on the critical path. The offset and
test-mode decks went back to `reltol=1e-3` after a seed stopped at 2e-3, and the cycle deck too
after the comparator fault's run stopped there ("Bench time" in `doc/design_notes.rst`); the
cycle deck's change is not yet in a CI run. The conversion decks carry `.option rshunt=1e12` and
simulate the extracted stage 1 with its fingers joined. The CI run of 7cd3e6f, before the model,
took 34.7 minutes and 267 CPU minutes. Shorter power-up and reset in every conversion deck are not
tried, because the first conversion at ss_hot already samples before stage 1's common mode has
settled.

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
| C2's nets to xp and xn (row at most 0.5 fF) | 0.357 fF | 0.373 fF |

`signoff run signoff/stage1.toml` in the CI runs of 7cd3e6f, 68bccf8, d2faa7d and 9519231 passed DRC with no error, LVS matched
(dummies dropped) on the netlist with joined fingers, and the loop rows held on it (figures of 9519231):

| stage 1 loop, extracted | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| UGB, sample / add / refuge / store (MHz) | ≥ 25 | 34.6 / 30.5 / 35.6 / 40.3 | 33.5 / 31.5 / 36.2 / 39.4 | 25.6 / 25.4 / 28.1 / 30.9 | 33.2 / 28.7 / 33.7 / 38.7 |
| PM, sample / add / refuge / store (deg) | ≥ 60 | 68.3 / 73.0 / 77.2 / 78.9 | 70.6 / 76.5 / 77.9 / 80.5 | 74.9 / 79.7 / 77.8 / 85.0 | 65.1 / 70.2 / 74.7 / 75.8 |

On 201bafa `signoff run signoff/stage1.toml` passed DRC and LVS and met every loop row and the
C2 coupling row, within 0.4 MHz and 0.2 deg of the figures above, and failed only on the row of
`signoff/pending` for the C2 coupling, under which nothing fails any more. The picture below is
written by `make picture` (`layout/picture.py`).

![Stage 1 layout](doc/stage1_layout.png)

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project. In the CI runs of
68bccf8 and 678af8f four of the five were caught, one of each kind that the plan asks for (a loop
slip, a slip that moves the model, a layout slip and a logic slip), and the fifth is a listed miss.
In the CI run of d2faa7d the comparator fault was not caught: its model bench stopped at ss_cold,
where the cycle deck hit a time step too small at the first strobe. The cycle deck now runs at
`reltol=1e-3`, and in the CI run of 9519231 four of the five were caught again, the fifth being
the listed miss. The table gives the figures of the run of 9519231.

| fault | slip | caught by |
|---|---|---|
| `logic_decision_swap` | the sequencer reads a residue between the thresholds as d = -1 | `logic_bench`: 1,024 failures |
| `comparator_input_pair` | the comparators' input pair takes its channel length as its width (0.5u for 3u), which moves the trip points to 0.56 to 0.67 V, beyond the 0.4 V that the decisions can correct | `dnl` at every corner: 90.7 to 137.4 LSB |
| `stage2_feedback_switch` | stage 2's feedback switches lose a decimal place of width (1.2u/2u for 12u/20u) | `loop2_pm_hold` at 55.6 deg at ss_hot, and under 60 deg at one more corner (four values from 55.6 to 61.1 deg) |
| `layout_tie_strip` | long fingers lose their second tie strip | stage 1 DRC: 4 errors of the latch-up rule LU.a |
| `ota_nulling_resistor` | the OTA's nulling resistors at 13 um for 130 um, redrawn and re-extracted in its build | `loop1_pm_sample` in `signoff/stage1.toml` at 45.4 to 51.3 deg over the four corners (`signoff run signoff/stage1.toml` on 17f34ad with the entry moved there; not yet in CI) |
| `ota_miller_bypass` | the Miller capacitors skip the nulling resistors, redrawn and re-extracted in its build | `loop2_pm_hold` at 54.8 to 57.8 deg over the four corners (not yet in CI; `signoff sim signoff/adc.toml loop2` on a patched and rebuilt copy) |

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
| `make crossings` | the short benches at the six crossings of `benches/crossings.toml`, logs in `build/crossings/` |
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
