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
| OTA | `cells/ota.spice` | two-stage Miller OTA with switched CMFB and switched compensation |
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

D is the sum of the eleven decisions d(k)·2^(11-k). In the normal mapping every code edge sits
1/8 LSB below its ideal place, so the offset figure carries +1/8 LSB. With the input shorted the
code carries D itself about 512, so a tester can read offset and noise well below one LSB.

## Results

The converter benches (convert, testmodes, residue, offset, reset, loop1, loop2 and cmfb) simulate
stage 1 from its extracted layout: Magic's extraction with the fingers of each transistor joined
by `scripts/merge_fingers.py`, the netlist that `signoff/stage1.toml` holds to the schematic by
LVS. Every other block is its transistor schematic, and the benches of the reference buffer, the
common-mode buffer, the bias, the drivers and the comparator hold no stage 1. The Python model is
not built yet. The figures are from one `.ci/run` on a clean clone of commit 7cd3e6f, with an empty
HOME (`signoff run` on both configurations). The verdicts were SIGNOFF OPEN for `adc` and for
`stage1`: everything that failed stands in `signoff/pending`. Figures that miss their limit are
in bold.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| DC codes, worst of four inputs (LSB) | ≤ 1.5 | 0.83 | 0.83 | 0.83 | 0.37 |
| test modes, worst of three (LSB) | ≤ 1.5 | 0.50 |  |  |  |
| one-cycle residue gain error (ppm) | ≤ 300 | **609** | **1624** | **1351** | 298 |
| the same with C2/C1 at 0.95 and 1.05 (ppm) | ≤ 300 | **602**, **604** | **1610**, **1612** | **1397**, **1387** | 291, **303** |
| shorted-input offset, worst of five seeds (LSB) | ≤ 1 | 0.49 | 0.24 | 0.52 | 0.92 |
| power, both supplies (mW) | ≤ 20 | 10.03 |  |  |  |
| stage 1 loop UGB, sample / add / refuge / store (MHz) | ≥ 25 | 34.7 / 30.8 / 36.1 / 40.5 | 33.6 / 31.8 / 36.7 / 39.6 | 25.7 / 25.7 / 28.4 / 31.0 | 33.4 / 29.0 / 34.3 / 38.9 |
| stage 1 loop PM, sample / add / refuge / store (deg) | ≥ 60 | 68.6 / 73.4 / 77.8 / 79.4 | 70.7 / 76.6 / 78.0 / 80.7 | 75.3 / 80.1 / 78.3 / 85.5 | 65.5 / 70.6 / 75.3 / 76.3 |
| stage 2 loop PM, sample / hold (deg) | ≥ 60 | 90.8 / 73.4 | 91.6 / 74.4 | 97.8 / 75.6 | 88.5 / 71.1 |
| CMFB loop PM, worst phase (deg) | ≥ 45 | 69.5 | 80.7 | 82.4 | 61.2 |
| reference buffer PM, worse of two (deg) | ≥ 60 | 64.6 | 64.7 | 66.1 | 64.7 |
| common-mode buffer PM (deg) | ≥ 60 | 89.1 | 89.2 | 89.2 | 89.0 |
| bias start-up after a 10 us ramp (us) | ≤ 10 | 0 | 0 | 0 | 0 |
| output common mode after a 20 us reset (mV) | ≤ 50 | 21.6 | 15.5 | 13.7 | 21.3 |
| first residue after that reset, error (mV) | ≤ 1.6 | 0.41 | 0.10 | 0.07 | 0.84 |
| switch order E1 - E0 / E2 - E1 (ns) | ≥ 3 | 3.54 / 3.89 | 3.79 / 3.24 | 5.87 / 4.44 | 3.83 / 4.56 |
| slowest driver (ns) | ≤ 15 | 10.1 | 10.3 | 13.9 | 10.8 |
| comparator decision at 1 mV overdrive (ns) | ≤ 20 | 0.79 | 0.73 | 1.28 | 0.97 |
| comparator kickback (mV) | ≤ 5 | 2.91 | 2.72 | 2.03 | 2.92 |
| sequencer bench failures / unknown outputs | 0 | 0 / 0 |  |  |  |

The DC inputs are +1.1 V, -1.1 V, +0.37 V and -0.043 V, with ideal codes of 980.8, 42.2, 669.4
and 493.2. The test modes give 512 (shorted, in quarter-LSB steps), 768 and 256. The power row
counts the co-simulated sequencer as zero, since its RTL carries no current; the logic is
budgeted below 0.1 mW. The rows on the long reset, the comparator and the switch order are the
project's own.

The one-cycle gain error misses its limit at tt, ss_cold and ss_hot, and meets it at ff_hot
(298 ppm). It is charge frozen at the E0 edges of the summing-node switches, and its error budget
at tt, ss_cold and ff_hot is in `doc/design_notes.rst`: at ss_cold the stage 2 sample edge, the
join edge and stage 1's store edge each give 600 to 1,600 ppm of the gain of 2, and the terms
change sign between ss_cold and ff_hot. Five attempts are recorded there, and the rows stay in
`signoff/pending`. With C2 5% off C1 the gain error moves by at most 46 ppm, which shows the ratio
independence of the multiply-by-two on transistors. On the stage 1 schematic the same rows gave
508, 1,544, 499 and 394 ppm (CI run of ccdcc8f). With the extracted stage 1 the four gains of the
cycles at ss_hot are 2.0027, 1.9984, 1.9988 and 1.9989: the first differs from the rest by 0.2%,
which gives the 1,351 ppm there, while the other cycles stand at about 600 ppm; that first cycle
is not analysed yet. The offset at ff_hot rose from 0.49 to 0.92 LSB for the worst of the five
seeds, still under 1 LSB.

The short benches also ran once at the six crossings of the specification's ranges
(`make crossings` on commit 36a4d5c), and the `reset` bench and one conversion of the four DC
inputs at each crossing on the stage 1 schematic of commit c179c32; the table is in
`doc/crossings.rst`. The conversions give codes within 1.17 LSB of ideal at every crossing (limit 1.5 LSB). The
plate-switch margin misses 3 ns at the two cold crossings with AVDD at 3.6 V, and the loop decks
give no figure at ff, 3.6 V, -40 C, where their operating point falls into the latched state.

The 50-seed shorted-input offset record (`make mismatch` on the stage 1 schematic of commit
c179c32, summarised by `scripts/mismatch.py`) gave a worst of 1.045 LSB at tt (mean +0.120 LSB,
sigma 0.276 LSB) and 0.770 LSB at ss_cold (mean +0.121 LSB, sigma 0.200 LSB). One seed of fifty
misses the 1 LSB offset limit at tt, which the five seeds of the CI row do not show.

Rows of the specification that are not built yet (INL, DNL, ENOB, code noise and the model
agreement, which need the Python model, and the sequencer's OpenROAD flow) stand in
`signoff/pending`, with the C2 coupling row of stage 1, the model fault, the OTA fault that the
extracted stage 1 keeps from being caught, the misses at the corner crossings, the 50-seed offset
record and the tester procedure.

### Run time

The `.ci/run` of commit 7cd3e6f took 34.7 minutes of wall time and 267 CPU minutes (user time)
on 8 cores, within the plan's 45 minutes and 300 CPU minutes, with no run over 30 minutes. Two
crossing conversions ran beside it at the lowest priority. Each ngspice run is single-threaded.
The times below are those of one run in that CI run, from the file times of its run folder:

| bench | tt | ss_cold | ss_hot | ff_hot | budget of the plan |
|---|---|---|---|---|---|
| convert | 19.8 min | 20.4 min | 18.6 min | 18.7 min | 15 min |
| testmodes | 14.3 min | | | | 12 min |
| residue, each of three runs | 9.6 to 10.1 min | 10.0 to 10.3 min | 8.8 to 9.3 min | 9.1 to 9.3 min | 5 min |
| offset, each seed | 2.5 to 2.8 min | 2.9 to 3.1 min | 2.5 to 2.6 min | 2.6 min | 3 min |
| reset | 0.8 min | 1.0 min | 0.7 min | 0.7 min | |
| loop1, loop2, cmfb, refbuf, cmbuf, startup, drivers, comparator | under 1 min | under 1 min | under 1 min | under 1 min | 1 to 2 min |

The bench times depend on what else runs on the machine: the CI run of 8163b8e, on the same
benches but for the loop fault, took 61 minutes and 377 CPU minutes with up to five other
ngspice runs beside it, three of them at normal priority, and the CI run of ccdcc8f (stage 1
schematic) took 53 minutes and 408 CPU minutes; what ran beside that one is not recorded. The
conversion decks carry `.option rshunt=1e12`, which halved the residue deck's time at ss_cold,
and simulate the extracted stage 1 with its fingers joined: Magic's flat netlist had made the
residue deck at tt take 1.6 times the schematic's CPU time, and in the `reset` deck the joined
netlist took 58 s against 99 s flat and 39 s on the schematic; the conversion decks were not
compared with the schematic under equal load. The trapezoidal rule was tried and taken
out, because `convert` stopped at ss_cold ("Bench time" in `doc/design_notes.rst`).

## Stage 1 layout

Stage 1 is drawn by `layout/stage1.py` from the kit's PCells (nmosHV, pmosHV, cmim, rsil, ntap1,
ptap1). The P and N halves mirror about the axis with the OTA on it, C0 and C1 of both halves
share one array with a dummy ring, and C2 sits in a group of its own beyond a grounded Metal4
shield. In the array each of C0p, C0n, C1p and C1n has its centroid at the centre, and off the
axis every unit faces its partner of the other half.

The wiring follows one fixed scheme. Devices stand in rows, every terminal takes a Metal2 stub up
to its net's Metal3 track in the channel above the row, and a net used in more than one row gets
a Metal4 trunk in a bundle beside the rows. The bundle between the arrays and the switches holds
xp, xn and the plate nets, with xp and xn innermost. The switches face the arrays with their plate
net and leave their gate strap on the outer side, so the control lines run outward to the far
bundle and cross neither xp nor xn. Nets with a trunk on both sides are joined in a channel above
C2. Every PMOS sits in its own n-well, tied to its own bulk net, and dummies are shorted to their
rail.

The always-off switches xsxp and xsxn are copies of the unity switches from xp to o1n and from xn
to o1p. They cancel the unity switches' own drain-source coupling, which otherwise lies across the
feedback capacitor and cost 0.5% of gain in the extracted netlist. Every xp and xn track runs
between two grounded shield tracks, so no OTA node or far plate runs beside a summing node, and in
the channel above C2, where every control line crosses from one side to the other, o1p and o1n
run between shields as well: there s1u had lain beside o1p alone, and its edge, sampled as the
unity switch opened, gave a 2.2 mV offset at out1. From the extracted netlist of commit 8d77320:

| coupling | P half | N half |
|---|---|---|
| s1u to o1p (P half), to o1n (N half) | 10.85 fF | 10.89 fF |
| x to own output, x to other output | 5.419 / 5.423 fF | 5.412 / 5.423 fF |
| x to d1 of either input device, at most | 1.13 fF | 1.13 fF |
| x to the far half's C0 plate | 0.20 fF | 0.20 fF |
| C2's nets to xp and xn (row at most 0.5 fF) | **1.485 fF** | **1.501 fF** |

`signoff run signoff/stage1.toml` in the CI run of 7cd3e6f passed DRC with no error, LVS matched
(dummies dropped) on the netlist with joined fingers, and the loop rows held on it:

| stage 1 loop, extracted | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| UGB, sample / add / refuge / store (MHz) | ≥ 25 | 34.7 / 30.8 / 36.1 / 40.5 | 33.6 / 31.8 / 36.7 / 39.6 | 25.7 / 25.7 / 28.4 / 31.0 | 33.4 / 29.0 / 34.3 / 38.9 |
| PM, sample / add / refuge / store (deg) | ≥ 60 | 68.6 / 73.4 / 77.8 / 79.4 | 70.7 / 76.6 / 78.0 / 80.7 | 75.3 / 80.1 / 78.3 / 85.5 | 65.5 / 70.6 / 75.3 / 76.3 |

The C2 coupling row misses: 1.23 fF of each half is the source and drain stripes of the join
switch's own 12 um transistors, which the kit's PCell contacts over their full width; a switch
contacted on part of each stripe is not drawn. The picture below is written by
`make picture` (`layout/picture.py`).

![Stage 1 layout](doc/stage1_layout.png)

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project. FAULTS_CAUGHT

| fault | slip | caught by |
|---|---|---|
| `logic_decision_swap` | the sequencer reads a residue between the thresholds as d = -1 | `logic_bench` (failures) |
| `comparator_input_pair` | the comparators' input pair takes its channel length as its width (0.5u for 3u), which moves the trip points to 0.56 to 0.67 V, beyond the 0.4 V that the decisions can correct | FAULT_MODEL |
| `stage2_feedback_switch` | stage 2's feedback switches lose a decimal place of width (1.2u/2u for 12u/20u) | FAULT_LOOP |
| `layout_tie_strip` | long fingers lose their second tie strip | stage 1 DRC (latch-up rule LU.a) |
| `ota_miller_bypass` | the Miller capacitors skip the nulling resistors | **not caught**: listed in `signoff/pending` |

`ota_miller_bypass` was caught (`loop2_pm_hold` at 55.2 to 57.9 deg) while the converter benches
simulated the stage 1 schematic. Since they simulate its extracted netlist, a patch to
`cells/ota.spice` changes stage 1's schematic too; signoff then finds that the extracted netlist
no longer matches it and gives no value for any bench that holds stage 1, so the fault cannot move
its row (CI run of 8163b8e). It stays in as a listed miss, and `stage2_feedback_switch` carries the
loop fault in stage 2's own file.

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
- `layout/stage1.py` draws stage 1; `signoff/stage1.toml` holds its DRC, LVS, extraction and loop rows.
- `tests/faults/` holds the planted faults, each a patch that signoff applies to a copy.
- `signoff/adc.toml` lists the cells and benches and includes the specification's limits;
  `benches/crossings.toml` adds the crossing corners for `make crossings`.
- `doc/design_review.rst` tables the review findings, `doc/design_notes.rst` the design failures.
