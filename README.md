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

Every figure below comes from the transistor schematics with estimated wire loads. The extracted
stage 1 has its own loop figures in the "Stage 1 layout" section, and the Python model is not
built yet. Unless a row says otherwise, the figures are from one `.ci/run` on a clean clone
of commit a46d87f, with an empty HOME (`signoff run` on both configurations). The verdicts were
SIGNOFF OPEN for `adc` and for `stage1`: everything that failed stands in `signoff/pending`.
Figures that miss their limit are in bold.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| DC codes, worst of four inputs (LSB) | ≤ 1.5 | 0.83 | 0.83 | 0.83 | 1.17 |
| test modes, worst of three (LSB) | ≤ 1.5 | 0.50 | | | |
| one-cycle residue gain error (ppm) | ≤ 300 | **482** | **1407** | **443** | **378** |
| the same with C2/C1 at 0.95 and 1.05 (ppm) | ≤ 300 | **482**, **475** | **1395**, **1394** | **441**, **435** | **371**, **382** |
| shorted-input offset, worst of five seeds (LSB) | ≤ 1 | 0.36 | 0.37 | 0.43 | 0.48 |
| power, both supplies (mW) | ≤ 20 | 9.95 | | | |
| stage 1 loop UGB, sample / add / refuge / store (MHz) | ≥ 25 | 36.0 / 35.2 / 41.9 / 42.0 | 34.6 / 35.7 / 41.3 / 40.7 | 26.5 / 29.5 / 32.7 / 32.1 | 34.9 / 33.5 / 40.4 / 40.7 |
| stage 1 loop PM, sample / add / refuge / store (deg) | ≥ 60 | 71.9 / 77.4 / 81.4 / 83.7 | 73.5 / 80.6 / 81.4 / 84.3 | 78.8 / 84.2 / 82.3 / 89.9 | 69.3 / 74.9 / 79.6 / 81.2 |
| stage 2 loop PM, sample / hold (deg) | ≥ 60 | 90.6 / 73.4 | 91.4 / 74.4 | 97.6 / 75.6 | 88.2 / 71.1 |
| CMFB loop PM, worst phase (deg) | ≥ 45 | 77.9 | 89.1 | 90.9 | 70.2 |
| reference buffer PM, worse of two (deg) | ≥ 60 | 64.6 | 64.7 | 66.1 | 64.7 |
| common-mode buffer PM (deg) | ≥ 60 | 89.1 | 89.2 | 89.2 | 89.0 |
| bias start-up after a 10 us ramp (us) | ≤ 10 | 0 | 0 | 0 | 0 |
| output common mode after a 20 us reset (mV) | ≤ 50 | 21.2 | 14.7 | 13.0 | 21.0 |
| first residue after that reset, error (mV) | ≤ 1.6 | 0.0006 | 0.0006 | 0.0004 | 0.0005 |
| switch order E1 - E0 / E2 - E1 (ns) | ≥ 3 | 3.54 / 3.89 | 3.79 / 3.24 | 5.87 / 4.44 | 3.83 / 4.56 |
| slowest driver (ns) | ≤ 15 | 10.1 | 10.3 | 13.9 | 10.8 |
| comparator decision at 1 mV overdrive (ns) | ≤ 20 | 0.79 | 0.73 | 1.28 | 0.97 |
| comparator kickback (mV) | ≤ 5 | 2.91 | 2.72 | 2.03 | 2.92 |
| sequencer bench failures / unknown outputs | 0 | 0 / 0 | | | |

The DC inputs are +1.1 V, -1.1 V, +0.37 V and -0.043 V, with ideal codes of 980.8, 42.2, 669.4
and 493.2. The test modes give 512 (shorted, in quarter-LSB steps), 768 and 256. The power row
counts the co-simulated sequencer as zero, since its RTL carries no current; the logic is
budgeted below 0.1 mW. The rows on the long reset, the comparator and the switch order are the
project's own.

The one-cycle gain error misses its limit at every corner. It is charge frozen at the E0 edges of
the unity-feedback switches. A diagnostic run at tt measured summing-node steps of 470 ppm of the
held signal at stage 1's store edge and 736 ppm at stage 2's sample edge, and how these two
combine into the 482 ppm of the residue figure is not resolved yet. Four attempts are recorded in
`doc/design_notes.rst`, and the row stays in `signoff/pending`. With C2 5% off C1 the gain error moves by at most 13 ppm,
which shows the ratio independence of the multiply-by-two on transistors.

The short benches also ran once at the six crossings of the specification's ranges
(`make crossings`, table in `doc/crossings.rst`). The plate-switch margin misses 3 ns at the two
cold crossings with AVDD at 3.6 V, and the loop decks give no figure at ff, 3.6 V, -40 C. The
conversion at the crossings and the 50-seed offset record (`make mismatch`) have not been run.

Rows of the specification that are not built yet (INL, DNL, ENOB, code noise and the model
agreement, which need the Python model, and the sequencer's OpenROAD flow) stand in
`signoff/pending`, with the LVS and extracted loop rows of stage 1, the model fault, the corner
crossings and the tester procedure.

### Run time

The `.ci/run` of commit a46d87f took 49 minutes of wall time and 338 CPU minutes on 8 cores,
against the plan's 45 minutes and 300 CPU minutes. Each ngspice run is single-threaded. The
times below are those of one run in that CI run, from the file times of its run folder, with
eight runs sharing the machine:

| bench | tt | ss_cold | ss_hot | ff_hot | budget of the plan |
|---|---|---|---|---|---|
| convert | 19 min | 45 min | 19 min | 18 min | 15 min |
| testmodes | 15 min | | | | 12 min |
| residue, each of three runs | 8 to 9 min | 20 to 23 min | 8 min | 7 to 9 min | 5 min |
| offset, each seed | 2 min | 6 min | 2 min | 2 min | 3 min |
| reset | under 1 min | under 1 min | under 1 min | under 1 min | |
| loop1, loop2, cmfb, refbuf, cmbuf, startup, drivers, comparator | under 2 min | under 2 min | under 2 min | under 2 min | 1 to 2 min |

The offset deck now runs at `reltol=1e-3`, as the code benches do, and takes about half its
earlier CPU time with its figure within 0.002 LSB at tt. The residue deck keeps `reltol=1e-4`,
because `reltol=1e-3` moved its ss_cold figure by 38 ppm. convert at ss_cold is still the
longest run and is over the plan's 30-minute cap for one run; its time limit stays at
80 minutes. The comparisons are in the "Bench time" section of `doc/design_notes.rst`.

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

The always-off switches xsxp and xsxn are copies of the unity switches, placed just outside them
in the same rows, with the same fingers and the same wiring of their xp or xn stripe. Their outer
stripe goes to the other output, so each output has a trunk on both sides of the axis, and in the
switch rows the two outputs take mirrored tracks. The extracted coupling then balances within
0.03 fF:

| half | C(x, own output) | C(x, other output) | difference |
|---|---|---|---|
| P (xp to o1p, o1n) | 6.119 fF | 6.094 fF | 0.025 fF |
| N (xn to o1n, o1p) | 6.105 fF | 6.090 fF | 0.015 fF |

`signoff run signoff/stage1.toml` passes DRC with no error, LVS matches (dummies dropped), and the
loop rows hold on the extracted netlist:

| stage 1 loop, extracted | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| UGB, sample / add / refuge / store (MHz) | ≥ 25 | 34.9 / 31.7 / 37.4 / 40.7 | 33.8 / 32.8 / 37.9 / 39.8 | 25.8 / 26.6 / 29.4 / 31.2 | 33.6 / 30.0 / 35.5 / 39.2 |
| PM, sample / add / refuge / store (deg) | ≥ 60 | 68.9 / 73.6 / 77.9 / 79.7 | 71.0 / 76.8 / 78.1 / 81.1 | 75.7 / 80.4 / 78.5 / 85.9 | 65.8 / 70.7 / 75.3 / 76.7 |

The coupling from C2's nets to xp and xn is 1.47 fF on the P half and 1.46 fF on the N half,
against 0.5 fF. Most of it (1.23 fF) is the source and drain stripes of the join switch's two
12 um transistors, and the wiring adds 0.23 fF. The converter benches still simulate the
schematic of stage 1 (see `signoff/pending`). The picture below is written by `make picture`
(`layout/picture.py`).

![Stage 1 layout](doc/stage1_layout.png)

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project. All three
were caught in the CI run of commit a46d87f.

| fault | slip | caught by |
|---|---|---|
| `logic_decision_swap` | the sequencer reads a residue between the thresholds as d = -1 | `logic_bench` (failures) |
| `ota_miller_bypass` | the Miller capacitors skip the nulling resistors | `loop2_pm_hold`, 55.2 to 57.9 deg at the four corners |
| `layout_tie_strip` | long fingers lose their second tie strip | stage 1 DRC (latch-up rule LU.a) |

The fault that must move a model figure waits for the model.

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

`make test` runs the figure-script tests and the sequencer's self-checking bench on their own.
`make layout` writes `build/gds/stage1.gds`. Three longer records run outside CI:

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
- `layout/stage1.py` draws stage 1; `signoff/stage1.toml` holds its DRC, LVS, extraction and loop rows.
- `tests/faults/` holds the planted faults, each a patch that signoff applies to a copy.
- `signoff/adc.toml` lists the cells and benches and includes the specification's limits;
  `benches/crossings.toml` adds the crossing corners for `make crossings`.
- `doc/design_review.rst` tables the review findings, `doc/design_notes.rst` the design failures.
