Design notes
============

Each entry is a design failure met while building the converter, with its cause and the fix.

Sequencer
---------

- The first bench run flagged overlapping plate switches on every clock, yet the controls were
  right. Cause: Icarus mis-evaluated ``$countones`` of a concatenation inside an ``if``. Fix: the
  bench adds the switch states as integers.
- The bench's check for unknown outputs could not be trusted. Cause: Icarus 13 returns 1 from
  ``$isunknown`` on some concatenations of known bits (``{1'b1, 1'b0}`` gives 1), which showed
  once a 33-bit output vector flagged every clock. Fix: the bench finds an unknown bit by the XOR
  reduction of the outputs compared with ``1'bx``, and still reports no unknown output.
- Back-to-back conversions read the old input. Cause: with start held high the next conversion
  samples in the same clock in which done rises, so an input changed after done comes too late.
  Fix: the bench changes the input during the conversion before.
- Shorted-input codes with a quarter-LSB step missed their ideal by up to 0.7 steps. Cause: the
  ideal assumed the 1/8 LSB edge shift of the normal codes, but the quarter-LSB code rounds with
  no shift. Fix: the ideal shorted code is 512 plus four steps per LSB of offset.
- The planted sequencer fault was not caught, although the bench printed 208 failures. Cause:
  the bench ended with ``$fatal`` on any failure, and a command that exits non-zero gives no
  figure. Fix: with ``+figures`` the bench prints its figures and finishes normally, and
  ``make test`` still stops on a failure.

- In the first routed sequencer the clock tree builder left the whole clock net unbuffered, with
  55 sinks on the input port. Cause: ``cm1`` leaves through a port buffer (sg13g2_buf_1) on the
  clock net itself, and with an inferred buffer list the builder took that buffer for a clock
  buffer. Fix: ``CTS_BUF_LIST`` names sg13g2_buf_4 and sg13g2_buf_8 only.
- The logic bench read the sample clock from ``dut.count``, which the routed netlist does not
  have. Fix: the bench finds the sample clock from its ports, as the only clock of a conversion
  with both unity switches closed.
- vvp of Icarus 13 crashed on a byte cast to a string and on queues inside an automatic task,
  and a function may have no output argument. Fix: the correction lines are parsed by a task
  that copies characters with ``substr``, and the check is a static task.

References and bias
-------------------

- The bias stayed at zero current at tt and ss_cold. Cause: with no current the cascode gate
  floats to AVDD and holds the cascodes off, so a start-up kick on the PMOS gate alone did
  nothing. Fix: a second start-up device pulls the cascode gate down too.
- Plain Newton iteration failed from a zero start on the PSP devices, so every operating point
  went to gmin stepping. Fix: node sets written relative to ``vdd``, ``itl1=1000``, and stepping
  turned off.
- With stepping turned off, ngspice still falls back to a transient operating point, and the
  ``optran`` command then returned an unsettled point. Fix: no ``optran`` in the decks. Each AC
  deck of the reference and common-mode buffers prints a phase margin of 0 when an output is
  more than 10 mV off its input, and the conversion benches fail when their log shows a
  stepping or transient-op note.
- The VREFP buffer took 173 ns to settle at ss_hot on the 7 uA that the bias gives there. Fix:
  follower current raised from 150 to 200 uA and the compensation capacitor cut from 2.5 to
  2 pF.
- The VREFN buffer took 140 ns at ss_hot with 4.5 MHz of UGB. Fix: its compensation capacitor
  cut from 2.5 to 1.6 pF.
- A single-stage buffer would lose about I/gm (4.5 mV per side) to the ladder current. Fix: a
  source follower inside each buffer's loop, which leaves at most 0.31 mV of DC error.
- Decoupling capacitors on taps 3 and 9 slowed their settling, because the charge-sharing step
  then recovers with the ladder's Thevenin resistance. Fix: no tap decoupling.
- Stage 1's loop crossed unity at 20.4, 20.5, 21.4 and 24.3 MHz in sample, add, refuge and store
  at ss_hot once ``loop1`` took its current from the bias block, and at 19.7 MHz in add at ss,
  3.6 V, 125 C (``signoff sim signoff/stage1.toml loop1`` and ``signoff sim
  benches/crossings.toml loop1``). The loop, buffer, noise and reset decks had fed the OTAs and
  buffers from ideal 10 uA sources, so no loop row saw the 7.02 uA that the bias gave at ss_hot.
  Cause: the constant-gm loop sets gm to about 1/R, and the rsil resistor sits 14% high at wcs and
  rises 3100 ppm/K, so R at ss_hot was about 1.5 times its tt value. Every deck that had an ideal
  source now takes its current from the bias block.
- With the bias block in ``loop1``, the operating point at ss_cold went through gmin stepping into
  the bias block's zero-current state (A0 of -237 dB), because the guesses for its inner nodes
  (vn at 0.78 V, ns and su) sat too far from the running point (vn at 0.88 V there). Fix: guesses
  for vbp and vcp relative to ``vdd`` and vn at 0.83 V only, which converge by plain Newton at
  the four corners and eight crossings in every deck that holds the block.
- The first fix, an rppd resistor (170 ppm/K, 10% corner) of the same value, met every loop row
  (worst 26.8 MHz, ss_hot sample) but gave 7.7 uA at ss_cold, where ``residue`` read 1,386 ppm
  against 551 ppm with rsil. The cycle gains at ss_cold were 1.9973 for the small residues and
  2.0001 for the largest one, and every residue had settled within 10 ns of its read point, so the
  charge frozen at ss_cold grows as the OTA slows. It also raised the code noise at ff_hot, where
  it gave 14.6 uA. In copies of the noise deck at ff_hot with ideal sources, the model's code
  noise was 0.381 LSB rms at 10 uA and 0.390 at 14.6 uA on the extracted stage 1. On the
  schematic stage 1 at 14.6 uA, output devices of 110u for 160u took it from 0.459 to 0.441, under
  the 0.449 of 10 uA, and a tail of 44u for 64u left it at 0.460. The noise follows the output
  stage's current.
- Fix: rsil and rppd in series, 4.5 kohm each at tt, about 1600 ppm/K, at which the current at ss
  is 10.5 uA at -40 C and 10.4 uA at 125 C (12.1 uA at tt, 10.2 to 15.2 uA over every corner and
  crossing). In the CI run of bb37264 ``loop1`` meets every row, worst 25.9 MHz (ss_hot, sample),
  and so does ``make crossings`` on the same commit at the eight crossings. ``residue`` reads 216,
  470, 235 and 11 ppm at tt, ss_cold, ss_hot and ff_hot (CI run of bb37264). ENOB at ff_hot falls
  under its row, to 9.29 bit with 14.8 uA. The kit's resistors all move together between wcs and
  bcs, and rppd, the tightest, still moves 10% each way, so a current high enough at ss with wcs
  passives is about 1.4 times higher with bcs passives. Output devices at 120u for 160u, which
  would hold the noise, lowered the sample-phase margin at ff, 3.6 V, -40 C by 5 deg and the
  ss_hot crossover by 5% (schematic stage 1, rppd resistor), so they are not used.

OTA and stages
--------------

- A0 was 79 dB at ss_hot with the input pair in triode. Cause: the cascode gate came from an
  NMOS diode that did not track the PMOS pair. Fix: the cascode gate comes from a PMOS level
  shifter referred to VCM.
- The output common mode sat 250 mV low. Cause: the two parts of the load mirror saw different
  drain voltages. Fix: low-voltage cascode references for both parts and a wider CMFB pair.
- A0 was 85 dB at ff_hot with the NMOS cascode near triode. Fix: output device lengthened to
  0.7 um, the cascode bias lowered and the loads lengthened to 1.5 um.
- The operating point did not converge with cc_hi open. Cause: the switched compensation
  capacitor's plate floated. Fix: the switch sits on the output side, and the open plate is held
  at VCM through an inverter.
- Sample-phase UGB was 24.9 MHz at ss_hot and PM 59.7 deg at ff_hot. Fix: nulling resistor
  raised from 500 ohm to 1 kohm.
- In a 20 us reset with the CMFB control node preset to VCM, both outputs of a stage in unity
  feedback ran to AVDD and stayed there after the preset ended, with the PMOS input pair off.
  Cause: the preset opens the common-mode loop while the unity switches close a non-inverting
  common-mode path of gain above 1. Fix: the preset ties the control node to both outputs, so
  the common-mode loop stays closed in reset. The outputs then held 1.522 V within 2 mV for
  20 us at tt and were within 1.5 mV two clocks after the preset fell (scratch run at tt only).
- The ``reset`` bench, with AVDD ramped from 0 V over 2 us and both stages then held 20 us in
  reset, ended reset with every output at AVDD at all four corners (common-mode error 1,801 mV
  at tt, 1,501 mV at ss_cold and ss_hot, 2,102 mV at ff_hot), and the first residue after reset
  was zero (error 6.667 mV against the 1.6 mV row). Cause: at low supply the PMOS output devices
  conduct before the cascoded first stage can drive the NMOS output devices, so the outputs
  follow AVDD up the ramp. The closed unity switches carry them to the inputs, and at full
  supply the input pair has no gate drive left, which is the latched state that the preset was
  meant to prevent. The NMOS preset switches cannot conduct with their outputs at AVDD. With a
  0.4 us ramp, or with the unity switches held open until 1 us after a 2 us ramp, both stages
  came out of reset at tt with 26 mV of common-mode error.
- The fix is a start-up clamp in the OTA, active only while cm_preset is high. On each side a PMOS
  (8u/0.5u) with its gate at the cascode bias vcp (about 0.9 V) runs from the output to the
  first-stage output through an NMOS switch on cm_preset. At tt it passes 10 uA at 1.7 V out and
  the 85 uA of the first-stage load at 2.1 V (scratch DC sweep), so an output near AVDD turns its
  own NMOS output device on and pulls the inputs down into the pair's range, where the normal
  and common-mode loops take over. At VCM the clamp passes about 1 uA, which the CMFB takes up. Once cm_preset
  falls the switch is open, and the clamp carries no current in a conversion. Results of the
  ``reset`` bench with the fix (``signoff sim signoff/adc.toml reset --corner C``):

  =========  =========================  ==============================
  Corner     Common-mode error (mV)     First residue error (mV)
  =========  =========================  ==============================
  tt         21.2                       0.00055
  ss_cold    14.7                       0.00058
  ss_hot     13.0                       0.00042
  ff_hot     21.0                       0.00045
  =========  =========================  ==============================

  The clamp's junctions on the outputs
  moved the sample-phase loop at tt from 36.06 to 36.04 MHz and from 72.04 to 71.95 deg
  (``loop1`` before and after). ``loop1``, ``loop2`` and ``cmfb`` meet every
  row at tt and ff_hot with the fix, with plain operating points, and the shorted-input offset
  at tt is 0.36 LSB at worst over its five seeds (``offset --corner tt``).
- An input beyond full scale latched both stages at ss_cold and ss_hot (AVDD 3.0 V). With
  +2.0 V at ss_cold the residue doubled its excess every cycle until stage 1's outputs sat at
  3.000 V and 0.289 V. In the next store clock the unity switches closed on them: the low output
  rose faster than the high one fell, both inputs passed the PMOS pair's upper limit, and all
  four outputs went to AVDD with the AVDD current down from 2.8 to 0.8 mA. The overrange
  conversion read 960 and every later one 512 (scratch copy of the conversion deck, inputs
  +2.0, +0.37, rails of the negative sign and -0.043 V). At ss_hot the same deck read 1023, 669,
  64 and 512. Cause: in unity feedback the pair's inputs are the outputs, and at 3.0 V the pair
  has only about 0.2 V of common-mode room above VCM, so nothing pulls a stage back once both
  outputs are high. The start-up clamp does, but it acted only in reset.
- A first fix, two PMOS devices on the tail with their gates at tap 9/12 (VCM + 0.3 V) that take
  the tail current when both inputs rise and share it between the pair's drains, cost the loop
  its margin: stage 1's add-phase UGB fell from 25.7 to 24.31 MHz at ss_hot on the extracted
  stage (``signoff run signoff/stage1.toml``), because at ss_hot the pair's overdrive is about
  as large as the 0.3 V offset and the devices take tail current at VCM. Not kept.
- The fix kept is a clamp for the unity phases. The start-up clamp closed in the first half of
  every clock in which the stage's unity switches are closed, and open at the falling edge so
  that each unity phase settles for 100 ns without it, held the latch off at ss_hot (codes 1023,
  668, 0 and 492 for the inputs above) but not at ss_cold: at 8u/0.5u it held both outputs at
  1.87 V, above the pair's range, and the stage latched again at mid-clock. At 32u/0.5u it holds
  them at 1.66 V, the pair takes over, and the +2.0 V conversion at ss_cold read 1023 with the
  next conversion starting from normal levels (64u gave the same). These were scratch copies of
  the conversion deck with the clamp controls from ideal gates.
- A 32u start-up clamp closed in reset too pulled the output common mode 87.5 mV low at the end
  of the ``reset`` bench at ff_hot, against the 50 mV row (21.1 mV before). So the 8u start-up
  clamp stays on cm_preset alone, and a second clamp of 32u/0.5u on each side closes only in the
  first half of each unity clock outside reset (``s1_clamp``, ``s2_clamp`` from the sequencer).
  ``reset`` then gave 21.1 mV and 0.84 mV at ff_hot and 15.5 mV and 0.17 mV at ss_cold
  (``signoff sim``). The ``convert`` bench holds the overrange case with the sequencer's controls
  at every corner (rows ``overrange_clamp`` and ``overrange_next``).
- In the CI run of d2faa7d every overrange input gave its clamp code except the negative rail at
  ss_cold, which read 34 for 0; the conversion after it read 980 for 980.8. A scratch run of the
  rails deck at ss_cold with the negative rail first gave 34 again: in three of the ten store
  clocks stage 1 was still near AVDD when its unity-phase clamp opened at mid-clock (both outputs
  at 2.985 V at the end of the clock, after its summing node had reached 2.0 V in refuge), so
  stage 2 then held both outputs at 3.0 V and those decisions were 0. The stage came back in the
  next unity clock each time.
- Cause of that miss, read from the same run's common-mode nodes: the refresh switches on the
  output side of the switched-capacitor CMFB were NMOS only (1u/0.45u). After the saturated
  cycles an output above about AVDD - 1 V was not passed, so the refresh capacitor stored a false
  common mode. The CMFB then drove the output common mode to 1.8 to 2.0 V, and stage 1 ended at
  AVDD in the store clocks. Fix: a PMOS half (1u/0.45u, on the inverse of cm2 from a minimum
  inverter) beside each output-side refresh switch, so the switch passes the whole swing. Stage 1
  was redrawn with the four devices (DRC, LVS and extraction passed, ``signoff run
  signoff/stage1.toml --only drc,lvs,pex``). ``signoff sim signoff/adc.toml convert --corner
  ss_cold`` then gave 1023, 43, 0 and 980 in the rails deck, where 34 had stood for 0, and the
  stage 1 loop rows at the four corners moved by under 0.1 MHz and 0.1 deg from the CI run of
  d2faa7d, while the CMFB margin rose by 0.2 to 1.3 deg (57.0 to 58.3 deg at ff_hot).
- The first ``reset`` deck printed 31.3 mV of common-mode error at ff_hot, where the worst end
  of the window was 21.0 mV. Cause: ``compose`` read the two negative ends as a subtraction.
  Fix: the deck takes the larger size as (a + b + abs(a - b))/2.
- The first common-mode loop measurement showed 180 deg at DC in the unity phases. Cause: the
  reference run still held the positive path through the tail. Fix: that run grounds both
  first-stage outputs, so the figure covers both common-mode loops.
- Holding floating nodes through 1 Tohm moved them by volts. Cause: ngspice's gmin across the
  junctions draws more than the hold resistor. Fix: the loop decks hold through 1 Gohm.
- The loop gain cannot be broken by Middlebrook's or Tian's injection, because the stage has no
  node that can be split from outside and cc_hi follows the unity switch. The loop decks use
  Blackman's formula at the output ports, T = Zdead/Zlive - 1, with every switch and capacitor in
  place.

Switches, shifters and comparator
---------------------------------

- The operating point of the drivers bench failed. Cause: ``sg13g2_buf_1`` was wired with A
  and X swapped. Fix: port order X A VDD VSS.
- Newton iteration failed from the zero guess with the shifters at full supply, partly through
  a floating NAND stack node. Fix: the drivers and comparator benches ramp every source from
  0 V, and so do the conversion benches.
- Delay chains loaded by cap_cmim gave 15.35 ns at ss_hot, because the MIM capacitance moves by
  10% with the corner. Fix: MOS gate capacitors.
- The comparator output inverter loaded one latch node only and made more than 1 mV of offset.
  Fix: equal inverters on both latch nodes, then the output buffer.
- Kickback was 4.8 mV at the evaluation edge. Fix: weak tail switches and weak precharge
  devices, which give 3.1 mV and a decision time of 0.77 ns at tt.
- The switch order held at the four corners but missed both 3 ns margins by 0.2 to 0.7 ns at the
  crossings (ss, sf and ff at -40 C with AVDD 3.6 V). Cause: the delay chains vary about 2.4
  times between ff at -40 C and ss_hot. Fixed below with resistor delays.
- The present 14-transistor shifter was run at the six crossings by ``make crossings`` on
  commit 36a4d5c. E1 - E0 is 2.57 ns at ff, 3.6 V, -40 C and 2.68 ns at sf with AVDD 3.6 V and
  DVDD 1.08 V at -40 C, against 3 ns, and 3.33 ns at ss there. Every other order and delay
  figure is met.
- Cause: every late edge came from a weak transistor charging or discharging the delay node,
  and those currents vary about 2.4 times between ff at -40 C and ss_hot. Delaying only the late
  turn-off is not enough, because the first closing edge (E2) comes from a late=0 driver, and at
  ff, 3.6 V, -40 C the late=0 edges leave 5.7 ns for both margins and the spread of the late
  openings. Fix: the late=1 charge (rppd of 35 kohm) and every discharge (22 kohm, and 19 kohm for
  late=0, whose strong PMOS holds the node up until shift is nearly high) run through rppd behind
  a wide switch, so the late edges are RC delays that follow the resistor's spread. Attempts on
  the way, run with ``signoff sim`` of ``drivers`` at the four corners and six crossings: the
  late=1 charge alone through 40 um of rppd (E1 - E0 1.85 to 2.71 ns) and through 68 um (E2 - E1
  2.07 ns at ff, 3.6 V, -40 C), and one 44 um discharge resistor for all drivers (late=0 closing
  1.1 to 1.7 ns slower than late=1, setting the slowest driver at 13.94 ns). With the kept sizes,
  over the ten corners E1 - E0 is 3.60 to 4.92 ns, E2 - E1 is 3.54 to 4.70 ns and the slowest
  driver is 9.7 to 12.0 ns (13.9 ns before). The late=0 opening moved by 0.03 ns and its
  closing by +0.7 ns at tt. ``testmodes`` at tt gave the same codes as before, and ``comparator``
  at the four corners moved by under 0.02 ns and 0.1 mV.
- In the same run the AC decks of ``loop1``, ``loop2`` and ``cmfb`` fell back to gmin stepping
  at ff, 3.6 V, -40 C and gave no figure. Cause, read from the operating point that gmin stepping
  found (copy of the ``loop1`` deck as ``signoff sim benches/crossings.toml loop1 --corner
  ff_cold`` wrote it with the extracted stage 1 of 8d77320): both outputs and both summing nodes of each stage sit at AVDD with the
  PMOS input pair off, the latched state that the start-up clamp keeps the transient out of, so
  the loop gain never crosses 0 dB. Plain Newton iteration fails there even from the nodesets.
  Two tries, neither kept: the bp nodeset taken relative to AVDD ({vdd-1.4} and {vdd-1.05}, the
  node sits at 2.58 V there) still fell back to gmin stepping; an operating point first solved
  with cm_preset high and then again with it low found the right state (outputs at 1.524 V, every
  OTA node within 0.12 V of its nodeset but bp), but the first solve itself needed stepping, which
  the ``*_plain_op`` rows refuse.
- Third try, kept. An operating point at ff, 3.6 V, -40 C was found by sweeping one DC source
  that held all four summing nodes (1.40 to 1.70 V) and taking the point where it carried no
  current (1.5176 V). With a nodeset on every one of the 197 nodes from that point, Newton
  converged plainly. Removing them by group showed that the nodes that matter are the bias diodes
  ``ib1`` and ``ib2``, which had no nodeset and start at 0 V, together with a nodeset on every OTA
  node. Fix: the three loop decks set ``ib1`` and ``ib2`` to 0.86 V, bp to ``{vdd-1.05}`` and every
  other OTA node to a fixed guess. ``signoff sim`` of ``loop1``, ``loop2`` and ``cmfb`` then
  converged by plain Newton at the four corners and all six crossings, with every loop row met
  and the figures at the four corners unchanged to the fourth digit. At ff, 3.6 V, -40 C the
  sample phase of ``loop1`` has 62.4 deg at 44.7 MHz and ``cmfb`` 56.5 deg.
- The model's noise deck carried the same partial guesses, and ``make crossings-convert`` stopped
  there at ff, 3.6 V, -40 C ("the noise deck's operating point fell back to stepping"). Fix: the
  same guesses as the loop decks. A copy of the deck as that run wrote it then converged by plain
  Newton at ff, 3.6 V, -40 C, and at ss with bcs passives it gave the same noise figures to five
  digits.

Co-simulation
-------------

- Under d_cosim the sequencer counted two phases at every rising clock edge, so the first
  conversions ran add, store, refuge instead of sample, add, refuge, store. Cause: d_cosim hands
  each input change to Icarus through an unknown value, and 0 to x and x to 1 are both posedge
  events. Fix: the bench-side wrapper passes only known levels to the sequencer. A digital-only
  deck with an ideal clock then gave done 33 clocks after start, as the RTL bench does.
- The co-simulated outputs read 0 at the operating point, before Icarus first runs, so the
  operating point saw every switch open and the summing nodes floating. Fix: the wrapper sends
  the controls that are high in reset inverted, and the deck inverts them back on the d_cosim
  ports, so the operating point sees the reset state. The conversion decks also ramp every
  source from 0 V, so the operating point is the trivial one.
- With the two clamp controls added, the wrapper's output vector grew to 34 bits and the
  conversion decks stopped advancing at the first clock edge (an offset run did not reach
  0.502 us in 110 s, against 0.65 us in 13 s before). Cause: the Icarus shim of d_cosim passes at
  most 32 bits a port, so the two top controls, the unity switches, were lost. Fix: the clamps
  leave on a second output port of two bits, listed after the first on the d_cosim instance.
- A transient at 1,000 PSP transistors cost about 25 ms per time point, and a 4 us offset run took
  over 10 minutes. Cause: the 20 shifters held 680 transistors with slow internal edges. Fix: a
  14-transistor shifter, a 5 ns step limit in the flat part of each clock, and ``reltol=1e-3`` in
  the code benches; the offset run then took 5.5 minutes at tt.

Residue gain
------------

- The first transistor runs gave a one-cycle gain of 1.9966 at tt, 1,707 ppm of gain error
  against the 300 ppm row (residue run at tt). The residue lost 0.21% in stage 2 and 0.06% in
  stage 1. Cause: when a unity-feedback switch opens (E0), the current of its gate edge flows
  through the sampling capacitor and the plate switch that still joins it to the signal. The
  plate switches (6u/10u for C3, 12u/20u for C1 on out2) were NMOS-heavy, so their resistance
  differed between the two halves by an amount that follows the signal, and the summing node
  froze a signal-dependent share of that current. Halving the unity switch halved the error,
  and half-size dummy switches on the summing node changed nothing, which points to the edge
  current rather than the channel charge.
- Fix, second attempt: C3's input switch and C1's switch to out2 became balanced 12u/36u
  tgates. The gain error at tt fell to about 510 ppm (scratch transient of one conversion, five
  cycles). A third attempt at 24u/72u gave about 455 ppm, so most of what is left has another
  cause; the 12u/36u sizes were kept for their smaller load on the OTA outputs. The residue
  row stays open in ``signoff/pending``.
- We measured the charge frozen at each E0 edge of the first cut in a copy of the residue
  deck that also saves both summing nodes and the unity gates (tt, with the step of the
  differential summing node taken 0.5 ns before and 2.5 ns after the gate edge). Both unity
  edges that see a signal leave a step proportional to it, and the sample edge leaves none:

  ======================  ====================  ============================  =============
  edge                    signal it holds       summing-node step              ratio
  ======================  ====================  ============================  =============
  s1u, end of sample      12 mV input           under 1 uV                     none
  s1u, end of store       out2, 8 to 64 mV      +4 to +30 uV                   470 ppm
  s2u, end of C3 sample   out1, 8 to 128 mV     +6 to +94 uV                   736 ppm
  ======================  ====================  ============================  =============

  The ratios are the same for both input signs and every cycle, so the frozen charge is a
  pure gain term, and stage 2 carries the larger share.
- Fix, fourth attempt: both unity switches start to open on the falling clock edge, half a
  clock before their phase ends, through a slow-off driver (``lvlup late=2``, en and enb ramp
  over 20 to 40 ns). The ``drivers`` bench times this driver at its real opening (NMOS gate at
  VCM + 0.8 V, PMOS gate at VCM - 0.8 V): 32, 30, 52 and 39 ns at tt, ss_cold, ss_hot and
  ff_hot, well inside the 100 ns half clock. The other driver rows and ``loop1`` at tt did
  not move. The one-cycle gain became 2.0012 at tt and 2.0016 at ss_cold, so the error changed
  sign. It grew to 607 ppm at tt and fell to 819 ppm at ss_cold (``signoff sim
  signoff/adc.toml residue --corner tt --at c2_scale=1``, and the same with ``--corner
  ss_cold``). The other corners and the C2 ratio runs were not simulated. The change was taken
  out of the design again, because it made tt worse and its effect on ``offset`` and ``dc_codes``,
  where each stage now runs open-loop for half a clock, was not simulated.
- A faster ramp (en over about 9 ns, xoutn 0.3u/1u, xoutbp 1u/0.45u) gave 2,784 ppm at tt with the
  same command, so the error falls as the ramp slows, and an even slower ramp is worth a run.
- Cause, likely: out1 settles within 80 ns of add (to 2 uV on 128 mV at 95 ns), but about
  20 ns after the falling edge it takes a kick of +0.27 mV on 128 mV that decays by 150 ns.
  That is while s2u opens and C3 still samples out1. As the switch resistance rises through a
  few kohm its pole with the summing node falls near the loop crossover, so the stage 2 loop
  rings during the edge and pushes signal-dependent charge through C3. The waveforms of stage 2
  itself were not saved in this run, so this is not yet confirmed. The two-step
  opening (a small switch that keeps the loop stable while the large one opens) addresses it
  directly and is the next remedy to try.

- Error budget at three corners, from copies of the residue deck as signoff writes it for
  commit 35f95d3 (``signoff sim signoff/adc.toml residue --corner C --at c2_scale=1``), with
  both stages' summing nodes, plates and switch gates saved, run with ``ngspice -b``. The ss_cold
  copy ran with ``rshunt=1e12`` (see Bench time). The one-cycle gain splits exactly into the
  stage 2 copy (out2 at the end of store over out1 at the end of add) and the rest, which is
  stage 1. Each island's frozen charge is the change of C(v_x - v_plate) + Cx·v_x across the
  edge, in ppm of the signal the island holds. Cx/C is taken from the window between E0 and E1,
  where the island is isolated (0.12 to 0.13 for stage 2, 0.03 for C2). The stage 1 island's
  figure is less certain, because its fitted Cx/C moved from 0.36 at tt to 0.65 at ss_cold.

  ==============================================  ========  ========  ========
  term, ppm of the one-cycle gain of 2             tt        ss_cold   ff_hot
  ==============================================  ========  ========  ========
  stage 2 copy, out2/out1 - 1                      -450      -1491     +612
  of it: x2 island at the s2u E0 edge              -456      -1555     +634
  of it: x2 island after E1, to the end of hold    -4        +2        0
  stage 1 (store and add)                          -512      -1319     +142
  of it: C2 island at the join E0 edge             -354      -614      -188
  of it: x1 island at the s1u E0 edge of store     -44       -1018     +395
  one-cycle gain - 2                               -962      -2810     +757
  residue_gain_error (half of the above)           482       1405      378
  ==============================================  ========  ========  ========

  The E1 edges leave no charge on the islands, and the frozen charge changes sign between
  ss_cold and ff_hot in both stages. Finite gain and the rest of stage 1 make up the remainder
  (-114 at tt, +313 at ss_cold, -65 at ff_hot). Every term is proportional to the signal, with
  the same ratio for both input signs and every cycle.

- Fix, fifth attempt: the stage 2 unity switch in two steps. A 36u/36u switch on a new control
  opened on the falling clock edge, half a clock before the end of C3's sample, while a 6u/6u
  switch (1 kohm at ss_hot, a pole near 90 MHz with C3) held the loop and opened at the rising
  edge as before. The sequencer drove the large switch from a negedge flop ANDed with
  ``s2_unity``. In ``loop2`` the loop with the small switch alone had 83.5 deg and 40.7 MHz at tt
  and 84.3 deg and 29.5 MHz at ss_hot. The residue deck at tt then did not finish within its
  40-minute limit, against 11 minutes before (``signoff sim signoff/adc.toml residue --corner tt
  --at c2_scale=1 --schematic``), and a copy stopped at 2.4 us had not finished after 14 minutes.
  So no figure was obtained. The cause of the slow run was not analysed. The change was taken
  out and is kept on the local branch ``two-step-stage2``. By the budget above, stage 2 alone
  cannot close the row at ss_cold, where stage 1's two E0 terms add up to about -1,600 ppm of the
  gain of 2. The row stays pending with its best figure.

- With the extracted stage 1 in place of the schematic, the residue deck at tt gave 5,528 ppm
  (gain 1.98896 a cycle) against 482 ppm (copy of the deck of commit 8332dd2 with the sequencer of
  35f95d3, ``ngspice -b``). Cause: the extracted netlist holds 7.44 fF between xp and o1p (7.43 fF
  between xn and o1n), mostly the drain-source coupling of the 36u/36u unity switches, which the
  schematic's transistor models do not carry. It lies across the feedback capacitor in add, so
  the gain falls by about 7.4 fF/C1, 0.5%. The extra plate capacitance of C1 (10 fF) and C2
  (11 fF) is nearly equal and moves the ratio by under 0.1%. Fix: an always-off copy of each
  unity switch from xp to o1n and from xn to o1p, drawn like the unity switch, cancels the
  coupling in differential operation and follows it over the corners, because both are the same
  extracted structure.
- On the extracted stage 1 the residue row at ss_hot is 1,351 ppm, and it comes from the first
  cycle alone: the four gains are 2.0027, 1.9984, 1.9988 and 1.9989 (CI run of 7cd3e6f; the
  schematic gave 499 ppm in the CI run of ccdcc8f). Read from that run's raw file: out1 still moves
  at the read point at ss_hot, by 5 to 13 uV in the last 10 ns and by up to 0.19 mV over the
  last 40 ns, and part of that movement does not scale with the residue and differs between the
  two conversions (0.19 mV in the first cycle of the +12 mV conversion, 0.10 mV in that of the
  -12 mV one); at tt the movement over 40 ns is about 0.01 mV in every cycle. So the first
  cycle's gain at ss_hot carries a settling or drift term that the two conversions do not share.
  Whether it is the first conversion starting 0.45 us after reset or a slow tail of the
  extracted stage's loop at ss_hot is not found; nothing was changed.
- In the CI run of 9519231 the one-cycle gain error at ss_hot rose to 1,218 ppm from 775 ppm in
  the CI run of d2faa7d, while tt, ss_cold and ff_hot moved by under 50 ppm. The residue deck at
  ss_hot on the same circuit with the switch drivers of 9a1898e put back gave 786 ppm (``signoff
  sim``, one run), so the rise comes with the resistor delays of the drivers. At ss_hot those
  moved E1 - E0 from 5.87 to 4.56 ns and the slowest driver from 13.9 to 12.0 ns. How the new
  edges raise the frozen charge is not broken down yet.

Summing-node switch widths
~~~~~~~~~~~~~~~~~~~~~~~~~~

We swept the width of each summing-node switch to find the smallest widths that keep every loop
row and to see what each does to ``residue_gain_error``. Stage 1's unity switch moved together
with its always-off cross copy. Each switch ran at 1, 1/2, 1/3 and 1/6 of its width with the other
switches at full width, and the combinations that the loop rows allow ran after.

- Every residue figure below comes from a copy of the residue deck as ``signoff sim
  signoff/adc.toml residue --corner C --at c2_scale=1`` writes it on commit bc0dd9c, with both
  summing nodes of each stage, C0's, C1's, C2's and C3's plates, out2 and the switch gates added
  to ``.save`` and ``write``, run with ``ngspice -b`` on one thread and the deck's own seed. Every
  loop figure comes from a copy of the deck as ``signoff sim signoff/adc.toml loop1 loop2 cmfb
  --corner C`` writes it on the same commit, run the same way. The one-cycle gains are those of
  ``scripts/figures.py residue`` on the copy's raw file. The full-width copies gave the CI figures
  again (509 ppm at tt, 1,519 at ss_cold, 1,218 at ss_hot, 405 at ff_hot, and ``loop1``, ``loop2``
  and ``cmfb`` to the last digit).
- A stage 1 switch was scaled in the copy's ``cells.spice`` by multiplying w, ad and as of its
  joined transistors by the factor and cutting pd and ps by twice the removed diffusion width. The
  devices are X97, X146, X31 and X231 (unity), X45, X16, X25 and X160 (cross, always at the unity
  switch's width) and X53, X163, X189 and X208 (join). The wiring capacitance that Magic extracted
  around the 36u and 12u devices stays in every copy, so a narrow stage 1 switch still carries the
  wiring of the wide one. A stage 2 switch was scaled by wn and wp of ``xsup`` and ``xsun`` in the
  copy's ``run.sp``, where stage 2 is a schematic.

Settling
^^^^^^^^

- To test settling, the copies at ss_cold and ss_hot ran with a clock of 400 ns (199 ns high)
  instead of 200 ns, so every phase, and with it the phase before each E0 edge, is twice as long.
  Every control time after the first clock edge at 0.5 us was moved to 0.5 us + 2(t - 0.5 us):
  reset released at 1.204 us, start from 1.804 to 2.3 us, the input reversed at 4.5 us, reset
  again from 7.904 to 8.4 us, start from 9.004 to 9.5 us, and the transient run to 15.1 us with a
  print step of 10 ns. The first conversion then samples from 2.1 us instead of 1.3 us, which also
  gives power-up 0.8 us more. A third copy at ss_hot separates the two: the same 400 ns clock
  starts at 0.3 us, reset is released at 0.652 us so that it ends on the 1.1 us edge as in the CI
  deck, and the first conversion samples from 1.5 us (start from 1.152 to 1.7 us, input reversed
  at 3.9 us, reset from 7.304 to 7.8 us, start from 8.404 to 8.9 us, transient to 14.5 us with a 5
  ns print step).

- Settling is not the term of the steady error. At ss_cold the doubled phases move the worst cycle
  by 17 ppm. At ss_hot the CI figure is the first cycle alone, +1,218 ppm against -536 to -860 ppm
  for the others, and it is gone with doubled phases, also in the copy whose first conversion
  samples only 0.2 us later than the CI deck's. So the first cycle at ss_hot does not settle
  within 200 ns phases so soon after reset (R22), while the -500 ppm of the later cycles holds
  with twice the time. The same effect is smaller at ss_cold, where the first cycles of the CI
  deck read up to 340 ppm less than the later ones and the doubled phases flatten them.

  =======  ============  ============  ============================  =========
  corner   clock period  first sample  G/2 - 1, cycles 1 to 4 (ppm)  CI figure
  =======  ============  ============  ============================  =========
  ss_cold  200 ns        1.3 us        -1177, -1383, -1495, -1519    1519
  ss_cold  400 ns        2.1 us        -1528, -1506, -1500, -1536    1536
  ss_hot   200 ns        1.3 us        +1218, -860, -580, -536       1218
  ss_hot   400 ns        2.1 us        -466, -487, -504, -508        508
  ss_hot   400 ns        1.5 us        -121, -371, -479, -504        504
  =======  ============  ============  ============================  =========

Loop rows
^^^^^^^^^

- Each width set below was run through ``loop1``, ``loop2`` and ``cmfb`` at tt, ss_cold, ss_hot
  and ff_hot (copies of the decks, widths as described above). The table gives the worst of the
  four corners for every row, in MHz or degrees, and marks a missed row with an asterisk. The
  columns are stage 1's crossover and margin in sample, add, refuge and store (``loop1``), stage
  2's margins in sample and hold (``loop2``) and the worst common-mode margin (``cmfb``). Every
  UGB minimum lies at ss_hot. Every operating point came from plain Newton iteration, so the three
  ``*_plain_op`` rows hold throughout.

  ==================================  =======  ======  =======  ======  =======  ======  =======  ======  ========  =========  =======
  width set                           UGB smp  PM smp  UGB add  PM add  UGB ref  PM ref  UGB sto  PM sto  2 PM smp  2 PM hold  CMFB PM
  ==================================  =======  ======  =======  ======  =======  ======  =======  ======  ========  =========  =======
  limit                               25       60      25       60      25       60      25       60      60        60         45
  all at full width                   25.58    65.11   25.41    70.17   28.09    74.71   30.88    75.81   87.92     70.44      57.33
  stage 2 unity 18u/18u               25.52    65.12   25.32    70.19   28.09    74.71   30.88    75.81   87.25     70.66      57.74
  stage 2 unity 12u/12u               25.46    65.13   25.22    70.22   28.09    74.71   30.88    75.80   86.10     70.73      58.16
  stage 2 unity 6u/6u                 25.27    65.19   24.97*   70.31   28.09    74.71   30.88    75.80   82.06     70.81      59.47
  stage 1 unity and cross 18u/18u     24.46*   63.19   25.50    70.25   28.33    75.00   29.62    74.28   87.91     71.04      57.61
  stage 1 unity and cross 12u/12u     23.44*   61.18   25.52    70.28   28.40    75.09   28.47    72.47   87.91     71.57      57.70
  stage 1 unity and cross 6u/6u       20.89*   55.72*  25.53    70.31   28.47    75.19   25.54    67.24   87.91     72.70      57.79
  join 6u/6u                          25.56    65.72   26.38    71.49   27.24    72.34   30.88    75.84   87.87     70.44      57.49
  join 4u/4u                          25.58    66.24   27.38    72.73   26.32    69.11   30.89    75.85   87.83     70.44      57.63
  join 2u/2u                          25.87    67.66   30.31    75.92   23.72*   59.88*  30.89    75.85   87.71     70.44      58.02
  stage 2 12u, join 4u                25.46    66.26   27.13    72.77   26.32    69.11   30.89    75.84   85.99     70.74      58.46
  stage 2 6u, join 4u                 25.26    66.31   26.79    72.86   26.32    69.11   30.89    75.84   81.93     70.82      59.76
  stage 2 6u, join 4u, stage 1 31.5u  25.11    66.08   26.78    72.87   26.41    69.39   30.72    75.67   81.92     70.91      59.84
  stage 2 6u, join 4u, stage 1 27u    24.91*   65.74   26.76    72.87   26.50    69.67   30.47    75.41   81.92     71.03      59.91
  stage 2 6u, join 3u                 25.32    66.79   27.73    74.00   25.47    65.87   30.89    75.84   81.89     70.82      59.90
  ==================================  =======  ======  =======  ======  =======  ======  =======  ======  ========  =========  =======

- The stage 1 unity switch cannot shrink by a grid step. At half width the sample crossover falls
  to 24.46 MHz at ss_hot, as R26 expected from the switch's pole with the 4.3 pF it drives. With
  stage 2 at 6u and the join at 4u its floor lies between 27u (24.91 MHz) and 31.5u (25.11 MHz,
  0.4% margin).
- The stage 2 unity switch alone can go down to 12u. At 6u the stage 1 add crossover at ss_hot
  falls to 24.97 MHz, because in add stage 1 drives C3 through this switch. A narrower join switch
  raises the add crossover (27.38 MHz at 4u), since C2 then loads the summing node less in add, so
  stage 2 at 6u passes together with the join at 4u.
- The join switch can go down to 4u, or 3u with 1.9% margin (refuge crossover 25.47 MHz at
  ss_hot). At 2u it misses both refuge rows, because in refuge it lies in series with C2's
  feedback switch (R27).

Residue
^^^^^^^

- Each figure is from one copy of the residue deck with the width set of its row and all other
  switches at full width. CI figure is ``residue_gain_error`` as ``scripts/figures.py residue``
  computes it, the largest absolute value of G/2 - 1 over the four cycles. The signed columns are
  means over the four cycles, in ppm: stage 2 copy is out2 at the end of store over out1 at the
  end of add, less 1, and stage 1 is G/(2 x copy) - 1, so that to first order the two add up to
  G/2 - 1.
- The last three columns give the charge frozen at an E0 edge as a fraction of the charge the
  island holds, for stage 2's summing node at the s2u edge that ends C3's sample, for C2's top
  plate (c2tp, c2tn) at the join edge that starts store, and for stage 1's summing node at the s1u
  edge that ends store. Each is the change of C(v_x - v_plate) + Cx·v_x on the differential
  voltages, from 0.2 ns before the E0 gate leaves 97% of AVDD to 0.1 ns before the plate gate
  crosses AVDD/2 (E1). Cx/C is fitted in the window from the end of E0 (gate at 5% of AVDD) to
  that E1 point, and the proportional part is the slope of a straight-line fit of the change
  against the held charge over the edges of both conversions (10 s2u edges, 8 join edges, 8 s1u
  edges). Fitted Cx/C was 0.10 to 0.13 for x2, 0.05 to 0.06 for the C2 island and 0.50 to 0.61 for
  x1.
- The x1 figure cannot be trusted. On the full-width copy at ss_cold it reads -619, +614, +1,747
  and +1,334 ppm with E1 taken where the plate gate falls to 97%, 85%, 70% and 50% of AVDD, while
  the x2 and C2 figures move by under 30 ppm. Stage 1's column is the one to use for that stage.

  ss_cold (ss, 3.0 V, -40 C):

  ==================================  =========  ============  =======  =========  ==========  =========
  width set                           CI figure  stage 2 copy  stage 1  x2 at s2u  C2 at join  x1 at s1u
  ==================================  =========  ============  =======  =========  ==========  =========
  all at full width                   1519       -1301         -92      -1644      -659        +1334
  stage 2 unity 18u/18u               1051       -373          -553     -694       -659        +1476
  stage 2 unity 12u/12u               904        -86           -691     -391       -659        +1524
  stage 2 unity 6u/6u                 779        +165          -819     -129       -659        +1579
  stage 1 unity and cross 18u/18u     1322       -1434         +233     -1633      -652        +1080
  stage 1 unity and cross 12u/12u     1264       -1497         +354     -1629      -649        +1025
  stage 1 unity and cross 6u/6u       1211       -1509         +418     -1625      -646        +980
  join 6u/6u                          1325       -1307         +104     -1636      -264        +1328
  join 4u/4u                          1272       -1304         +155     -1632      -156        +1330
  join 2u/2u                          1225       -1299         +195     -1627      -63         +1333
  stage 2 6u, join 4u (proposed)      537        +148          -563     -128       -156        +1584
  stage 2 6u, join 4u, stage 1 31.5u  490        +159          -526     -128       -156        +1530
  stage 2 12u, join 4u                661        -81           -456     -389       -156        +1532
  ==================================  =========  ============  =======  =========  ==========  =========

  ff_hot (ff, 3.6 V, 125 C):

  ==================================  =========  ============  =======  =========  ==========  =========
  width set                           CI figure  stage 2 copy  stage 1  x2 at s2u  C2 at join  x1 at s1u
  ==================================  =========  ============  =======  =========  ==========  =========
  all at full width                   405        +730          -388     +886       -216        +1836
  stage 2 unity 18u/18u               220        +351          -199     +500       -216        +1876
  stage 2 unity 12u/12u               153        +218          -132     +362       -215        +1891
  stage 2 unity 6u/6u                 83         +82           -66      +225       -216        +1906
  stage 1 unity and cross 18u/18u     336        +738          -469     +892       -205        +1141
  stage 1 unity and cross 12u/12u     311        +741          -496     +894       -201        +947
  stage 1 unity and cross 6u/6u       273        +744          -529     +894       -197        +775
  join 6u/6u                          469        +738          -335     +895       -101        +1834
  join 4u/4u                          492        +742          -317     +899       -62         +1834
  join 2u/2u                          512        +746          -302     +905       -23         +1835
  stage 2 6u, join 4u (proposed)      162        +82           +11      +227       -62         +1907
  stage 2 6u, join 4u, stage 1 31.5u  143        +82           -8       +227       -61         +1717
  stage 2 12u, join 4u                231        +219          -56      +367       -62         +1891
  ==================================  =========  ============  =======  =========  ==========  =========

  tt (3.3 V, 27 C):

  ==================================  =========  ============  =======  =========  ==========  =========
  width set                           CI figure  stage 2 copy  stage 1  x2 at s2u  C2 at join  x1 at s1u
  ==================================  =========  ============  =======  =========  ==========  =========
  all at full width                   509        -375          -108     -386       -335        +1611
  stage 2 unity 18u/18u               404        -174          -204     -175       -335        +1690
  stage 2 unity 6u/6u                 320        -10           -282     -2         -335        +1748
  join 4u/4u                          382        -363          +8       -369       -86         +1611
  stage 2 6u, join 4u (proposed)      197        -20           -152     -0         -86         +1749
  stage 2 6u, join 4u, stage 1 31.5u  194        +23           -190     +0         -85         +1612
  ==================================  =========  ============  =======  =========  ==========  =========

- Stage 2's term follows its width and crosses zero between 12u and 6u at ss_cold (-1,301, -373,
  -86 and +165 ppm at 36u, 18u, 12u and 6u), while at ff_hot it falls from +730 to +82 ppm. The C2
  island's term at ss_cold falls from -659 to -264 and -156 ppm at 6u and 4u.
- Stage 1's own part rises as its unity switch narrows at ss_cold (from -92 to +233, +354 and +418
  ppm at 18u, 12u and 6u) and falls at ff_hot (from -388 to -469, -496 and -529 ppm). The x1
  figure moves the opposite way (+1,334 to +980 ppm at ss_cold), a further reason to distrust that
  column.
- The terms do not add. Narrowing stage 2 alone moved stage 1's part at ss_cold from -92 to -819
  ppm, and at ff_hot the join switch's negative term had partly cancelled stage 2's positive one,
  so a narrow join alone makes ff_hot worse (405 to 492 ppm at 4u). Each width must therefore be
  judged on the whole residue deck, not by its own term.

Proposed widths
^^^^^^^^^^^^^^^

- We propose stage 2's unity switch at 6u/6u and the join switch at 4u/4u, with stage 1's unity
  switch and its cross copies kept at 36u/36u. Every loop row then holds at every corner (table
  above). The tightest rows are the sample crossover at ss_hot (25.26 MHz) and the refuge
  crossover at ss_hot (26.32 MHz). The floor of each switch lies a little lower, at about 31.5u
  for stage 1 and 3u for the join, but with under 2% margin on a crossover row. Stage 1 at 31.5u
  was run on the residue deck as well (rows at 31.5u), where it gains 47 ppm at ss_cold and 19 ppm
  at ff_hot against a sample crossover only 0.11 MHz above its row. Stage 2 at 12u instead of 6u,
  although its own term at ss_cold is closer to zero, gave 661 ppm at ss_cold and 231 ppm at
  ff_hot with the join at 4u, so the narrower switch is also the better one.

  =======  =============  =========  ========================  ============  =======
  corner   stage 1 unity  CI figure  G/2 - 1 in cycles 1 to 4  stage 2 copy  stage 1
  =======  =============  =========  ========================  ============  =======
  tt       36u            197        -129, -167, -195, -197    -20           -152
  tt       31.5u          194        -125, -163, -188, -194    +23           -190
  ss_cold  36u            537        -200, -402, -518, -537    +148          -563
  ss_cold  31.5u          490        -153, -356, -470, -490    +159          -526
  ss_hot   36u            1605       +1605, -557, -289, -244   +192          -62
  ff_hot   36u            162        +162, +93, +62, +58       +82           +11
  ff_hot   31.5u          143        +143, +74, +41, +38       +82           -8
  =======  =============  =========  ========================  ============  =======

- The combination still misses the 300 ppm row at ss_cold and at ss_hot. At ss_cold most of what
  is left is stage 1 (-563 ppm), which width cannot reach, so the next remedies in the
  architecture's order (two-step opening of the stage 1 unity switch, then far paths whose
  resistance does not follow the signal) remain. At ss_hot the figure is the first cycle alone
  (+1,605 ppm against +1,218 ppm at full width), the term that the doubled phases removed in the
  settling copies, while cycles 2 to 4 read -557, -289 and -244 ppm.
- Not run on the residue deck: stage 2 unity 12u/12u at tt; stage 1 unity and cross 18u/18u at tt;
  stage 1 unity and cross 12u/12u at tt; stage 1 unity and cross 6u/6u at tt; join 6u/6u at tt;
  join 2u/2u at tt; stage 2 12u, join 4u at tt; any single-switch width and stage 1 at 31.5u at
  ss_hot; the join at 3u. Nor were the C2 ratio runs (``residue_c2_ratio``), ``offset``,
  ``reset``, ``drivers`` and the conversion decks run for any of these widths.
- The design takes that combination: stage 2's unity switches at 6u/6u and the join switches at
  4u/4u, with stage 1's unity switches and their cross copies at 36u/36u, and stage 1 redrawn
  and re-extracted from the netlists with the power-up fix and the symmetric wiring in place. On
  93a2da5 (``signoff sim``, one run a corner) ``residue_gain_error`` reads 198, 551, 205 and
  47 ppm at tt, ss_cold, ss_hot and ff_hot (C2/C1 of 1), so only ss_cold misses, and every
  ``loop1``, ``loop2``, ``cmfb`` and ``drivers`` row holds at the four corners, the tightest
  being stage 1's sample crossover at 25.30 MHz and its refuge crossover at 26.44 MHz, both at
  ss_hot. With the join switch at 4u its short-contact drawing couples 0.80 and 0.82 fF from
  C2's top plates to the summing nodes, against 0.36 and 0.37 fF at 12u (``signoff run
  signoff/stage1.toml``), so ``c2_coupling`` misses its 0.5 fF row again. At 20 to 50 ppm per
  fF that is worth 9 to 23 ppm of gain error, well under what the narrow join saves, and why
  the narrow stripes couple more is not analysed yet. Redrawn copies with the join switch at
  12u, 8u, 6u and 4u (``make layout extracted``, ``scripts/coupling.py``) gave 0.373, 0.593,
  0.704 and 0.815 fF on the N half, so the coupling grows as the device gets shorter. Every
  device of a row stands on one baseline and its terminals take Metal2 stubs up to the channel
  above the row's tallest device, so the two stubs of a short join switch run side by side for
  longer. That is the likely cause, not yet confirmed by a redraw.

Power-up
--------

- On the extracted stage 1 the first cycle of the residue deck's first conversion at ss_hot had a
  gain of 2.0024 against 1.9983 to 1.9989 for the later cycles (CI run of 9519231). We ran copies
  of the residue deck at ss_hot as ``signoff sim signoff/adc.toml residue --corner ss_hot --at
  c2_scale=1`` writes it for commit bc0dd9c, with reset release, start and inputs moved by whole
  clocks and with the bias lines, VREFP, VREFN, VCM, both CMFB control nodes and both stages'
  outputs saved, one ``ngspice -b`` run each. CPU is user time on a shared machine.

  ======================  ====================================  ==========  ==========  =======
  first conversion's      cycle gains                           gain        first       CPU
  start after supplies                                          error       cycle step
  ======================  ====================================  ==========  ==========  =======
  0.75 us (as in CI)      2.00244, 1.99828, 1.99884, 1.99893    1218 ppm    1877 ppm    504 s
  2.95 us                 1.99896, 1.99899, 1.99895, 1.99895    526 ppm     2.6 ppm     604 s
  9.95 us                 1.99896, 1.99898, 1.99895, 1.99895    527 ppm     1.6 ppm     935 s
  ======================  ====================================  ==========  ==========  =======

  The first cycle step is the first cycle's gain against the mean of the later cycles, in ppm of
  the gain of 2. The 2.95 and 9.95 us runs agree within 2 ppm in every cycle, so a slow tail of
  the extracted loop is ruled out, and the first conversion simply starts before the blocks have
  settled.
- Cause: VCM settles last. In the 9.95 us run, with reset held, the clock means of the bias core
  and the OTA bias lines stay within 1 mV of their final value from 0.3 us after the supplies
  reach full value, the reference and common-mode bias lines, VREFP and VREFN from 0.5 us, and
  VCM only from 1.7 us (0.1 mV from 2.1 us). Both stages' CMFB control nodes and output common
  modes follow VCM. The common-mode buffer slews its 20 pF with its folded current, 28 uA at
  ss_hot or 1.1 V/us, and starts only once the ladder tap rises with the reference buffers. In the 0.75 us run VCM was 0.79 V when cm_preset fell and 1.26 V at the end
  of the first sample. At the other corners VCM was still slewing when cm_preset fell, at 1.39 V
  (tt), 1.46 V (ss_cold) and 1.38 V (ff_hot), from copies of the same deck stopped at 2.6 us.
- Fix: the buffer runs at about five times its current while cm_preset is asserted. Its
  reference diode is split into 1u and 3.8u parts, and a switch driven by cm_preset_enb takes the
  larger part out in reset, so every mirror in the buffer scales together. Copies of the deck at
  ss_hot stopped at 2.6 us compared the variants with the 2.95 us run at the same clock:

  ==================================================  ===========  ===========  ===========
  variant                                             VCM when     VCM after    VCM at end
                                                      preset falls the release  of sample
  ==================================================  ===========  ===========  ===========
  none                                                -718 mV      -598 mV      -256 mV
  buffer at five times, 1u and 4u diode               +0.75 mV     +1.7 mV      +0.10 mV
  buffer at five times, 1u and 3.8u diode (kept)      +0.75 mV     +1.7 mV      +0.05 mV
  buffer at three times                               -20 mV       -3.1 mV      -0.32 mV
  four more bias units into the buffer's diode        +0.65 mV     +3.8 mV      -0.04 mV
  ==================================================  ===========  ===========  ===========

  The bias-side variant turned its extra units off through a drain switch, whose gate charge
  kicked the shared PMOS gate line, so the OTA bias line dipped 7.5 mV just before the first
  sample. Four more units into the reference buffers as well settled VCM by 0.4 us after the
  supplies, but VREFP fell 50 mV when they were switched off. Both were dropped.
- The 1u part carries more current per width than the former single 5u diode, so 1u and 4u lowered
  the buffer's current by 1.5% at tt and 3.2% at ss_cold. With 3.8u the ``cmbuf`` bench gives at
  least the former current at every corner (``signoff sim signoff/adc.toml cmbuf --corner C``):

  ==========  ===============  ===============  ==============  ==============
  corner      current before   current after    UGB before      UGB after
  ==========  ===============  ===============  ==============  ==============
  tt          123.9 uA         126.6 uA         2.39 MHz        2.42 MHz
  ss_cold     122.7 uA         123.1 uA         2.38 MHz        2.38 MHz
  ss_hot      122.4 uA         126.9 uA         1.75 MHz        1.79 MHz
  ff_hot      124.9 uA         129.4 uA         2.25 MHz        2.31 MHz
  ==========  ===============  ===============  ==============  ==============

  The phase margin stays at 89.0 to 89.2 deg and the VCM error at 0.08 to 0.11 mV. In reset the
  buffer draws about five times its 0.12 mA. The power row is read over conversions and the loop
  decks use a bench VCM, so neither moves.
- The row ``first_conversion`` holds the residue deck's first conversion, whose second conversion
  runs on settled blocks. Its figure is the worst difference of stage 1's output common mode
  between the two conversions, clock by clock from the sample clock to the end of the first
  cycle. The first cycle step is printed too but gates nothing, because at ss_cold the one-cycle
  gain falls from cycle to cycle in a settled conversion as well (141 ppm in a copy of the deck
  with the first conversion at 2.95 us and the 1u and 4u diode). Figures before the fix are from
  the raw files of the CI run of 9519231, after it from ``signoff sim signoff/adc.toml residue
  --corner C --at c2_scale=1`` on commit f703b1d (ff_hot on dbdf858, the same circuit):

  ==========  =================  =================  =================
  corner      gain error         first cycle step   first_conversion
  ==========  =================  =================  =================
  tt          509 to 510 ppm     54 to 0.4 ppm      5.9 to 0.34 mV
  ss_cold     1519 to 1519 ppm   289 to 131 ppm     3.1 to 0.29 mV
  ss_hot      1218 to 528 ppm    1877 to 5.8 ppm    352 to 0.26 mV
  ff_hot      405 to 317 ppm     84 to 6.1 ppm      7.1 to 0.37 mV
  ==========  =================  =================  =================

  Against the runs after the fix (at ss_cold, against the settled copy) the first cycle step
  moved by about 47 ppm per mV of this difference at ss_cold and by 5 to 11 ppm per mV at the
  other corners, so the 1 mV limit keeps the power-up
  share within the 50 ppm of the budget for settling and the reference. The row needs no
  simulation of its own.
- The offset deck's only conversion is also the first after power-up. Without mismatch
  (``signoff sim signoff/adc.toml offset --corner C --samples 0`` on commit f703b1d, and a copy
  of the same deck with the former buffer) the offset moved from +0.195 to -0.061 LSB at ss_hot,
  from -0.116 to -0.120 LSB at tt and from -0.393 to -0.397 LSB at ff_hot. The two new devices
  change the order of the mismatch draws, so the five seeds of CI are new draws.
- With this fix a conversion started 0.75 us after AVDD and DVDD reach full value, with rst_n
  released 0.45 us after them, meets the row at every corner, and its code is valid at done,
  7.5 us after the supplies reach full value. The boost ends when cm_preset falls, two clocks
  after rst_n rises, and VCM at ss_hot is within 1 mV only from 0.6 us after the supplies, so
  rst_n must not be released earlier.

Error model
-----------

- The first parameter deck let the comparators make the decisions of its whole conversion. With
  the comparators' thresholds moved past the redundant range (the planted comparator fault), the
  residues ran to the rail within three cycles, no decision of -1 came, and the cycle fit had
  nothing to solve, so the model gave no figure at all. Fix: the bench drives the sequencer's
  decision inputs with the ideal decisions of its input, so the residues stay in range whatever
  the comparators do, and the comparators are characterised on their own by the threshold deck.
  The gain fitted at tt moved from 1.9977 to 1.9979.
- The threshold search first bisected 40 mV on each side of the nominal trip point, so a trip
  point outside that span read as the span's end. Fix: the search spans 0 to 0.8 V of either
  sign and first tries both ends, and the deck stops with an error when they give the same
  decision.
- ``onoise_total`` was empty after every ``noise`` run of the noise deck. Cause: its input
  source had no AC value, and ngspice then skips the analysis with a warning only. Fix: the
  input source carries ``ac 1``.
- The kit switch check first read 353 pF for a C0 unit, because the switch was on and its
  conductance dominated the impedance. Fix: the capacitance is the imaginary part of the
  admittance over the angular frequency. A switch held on in front of one unit then gives
  0.93 kT of integrated noise energy at tt, from 10 kHz to 10 GHz.
- The first noise sum took stage 1's output noise in refuge as the noise that C2 keeps. At the
  end of refuge the join switch freezes the charge of the summing node, which follows the
  summing node's noise times (C0 + C1)/C1, not the output's. Fix: the refuge and store terms use
  the summing node, and stage 2's copy adds its output noise at the end of add, its sampled
  summing node and its hold noise.
- The cycle deck at reltol 1e-3 took 523 s of CPU at ss_cold on a loaded machine. reltol 2e-3
  took 414 s and moved the fitted gain by 38 ppm, which moves INL by about 0.01 LSB, and the
  trapezoidal rule took 396 s within 7 ppm. The deck uses reltol 2e-3 with gear, since the
  trapezoidal rule stopped ``convert`` at ss_cold before.
- A model test asks that comparator offsets inside the redundant range change no code. Moving
  the lower threshold moves every code edge by 0.625 LSB a volt (0.094 LSB for 0.15 V), because
  the eleventh decision has no redundancy after it, so up to 37,000 of 400,001 ramp points
  change by one code. The six cases stay in ``tests/test_model.py`` as expected failures, and a
  companion test holds the edges within 0.094 LSB and INL and DNL within 0.094 LSB.

Bench time
----------

- In the first CI run the conversion at ss_cold did not finish within its 45-minute limit, and
  the residue and offset runs there came within a minute or two of theirs. Cause: at -40 C the
  PSP transistors take about twice the time points and iterations of tt, so one conversion
  bench runs 2.5 to 5 times over the plan's CPU budget. Fix: limits of 80, 40 and 25 minutes
  for convert, residue and offset. Run alone with the new limit, convert at ss_cold took
  49 minutes and gave a worst code error of 0.83 LSB. The budgets themselves are still missed,
  as the README's run-time table shows.
- The offset deck ran at the global ``reltol=1e-4``, ten times tighter than the code benches,
  and spent about 80% of its time in device load at tt. Fix: ``reltol=1e-3`` in the offset deck.
  Each setting was checked against the present ``reltol=1e-4`` as the reference, and a figure
  must move by less than a tenth of its limit. The runs below are the decks as signoff writes
  them (header and cells from ``signoff sim signoff/adc.toml offset --corner tt`` on commit
  c7ff9a3), run one at a time with ``ngspice -b`` under ``/usr/bin/time``, on a machine shared
  with other runs. CPU is user time.

  ==========================  ============  ============  =============  =============
  run                         CPU at 1e-4   CPU at 1e-3   figure, 1e-4   figure, 1e-3
  ==========================  ============  ============  =============  =============
  offset, tt, seed 1          4.1 min       2.3 min       0.103 LSB      0.102 LSB
  offset, ss_cold, seed 1     12 min (a)    5.6 min       not run        0.168 LSB
  residue, tt                 9.2 min       4.5 min       513 ppm        508 ppm
  residue, tt, C2/C1 0.95     not run       4.5 min       521 ppm (a)    507 ppm
  residue, ss_cold            25 min (a)    11.1 min      1404 ppm (a)   1366 ppm
  ==========================  ============  ============  =============  =============

  (a) from the CI run of commit 52e30d8, the wall time of one run among eight in parallel.

  The residue at ss_cold moved by 38 ppm, more than a tenth of its 300 ppm limit, so the
  residue deck keeps ``reltol=1e-4`` and its 40-minute limit. The offset limit is now
  20 minutes, which leaves room for a machine loaded by eight runs. The offset seeds 2 and 3
  at tt gave 0.309 and 0.249 LSB at the reference setting and were not rerun. The 0.95 ratio run adds a cap_cmim across C1 instead of shrinking C2,
  so its figure moved with the circuit as well as with the tolerance.
- At ss_cold the offset run spent 174 of its 336 s factoring the matrix (14 of 139 s at tt)
  with about the same number of time points. Sparse 1.3 in place of KLU took 369 s with the
  same figure, so the solver is not the cause. Not fixed yet. The convert and testmodes decks
  already ran at ``reltol=1e-3`` and are unchanged, and convert at ss_cold still needs its
  80-minute limit.

- At ss_cold the conversion benches spent over half their CPU time factoring the matrix, with
  about the same time points as tt. Fix: ``.option rshunt=1e12`` in ``benches/converter.inc``. The
  comparison was run on copies of the decks as signoff writes them (commit 35f95d3, ``ngspice -b``,
  ``rusage all``) on a shared machine:

  ==========================  ================  ================  ==============  ==============
  run                         CPU without       CPU with          figure without  figure with
  ==========================  ================  ================  ==============  ==============
  offset, ss_cold, no seed    460 s (263 s      207 s (24 s       0.125 LSB       0.125 LSB
                              factoring)        factoring)
  residue, tt                 659 s             696 s             482.49 ppm      482.36 ppm
  residue, ss_cold            1,627 s           723 s             1406.80 ppm     1406.85 ppm
  ==========================  ================  ================  ==============  ==============

  The residue figure moved by at most 0.13 ppm, against a tenth of the 300 ppm limit.
- ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices are present (the
  d_cosim sequencer and its bridges), and prints so in every run log. ``set xtrtol=7`` gave it
  back in copies of the residue deck at tt and ss_cold, and both ran longer than at trtol 1
  (over 19 minutes of CPU against 11.6 and 12 minutes) before they were stopped. trtol stays at 1.
- What holds the step down, measured on a copy of the residue deck at tt as ``signoff sim`` writes
  it (commit c179c32, stage 1 schematic, ``rusage all``, every accepted time point written to the
  raw file): 48,886 time points in 7.8 us, of which 14,128 were rejected, 3.3 Newton iterations a
  point, and 687 of the 843 s in device load, about 4.2 ms an iteration for some 860 PSP
  transistors. Folded onto the 200 ns clock, 90% of the accepted points lie in the 15 ns after
  each clock edge, in bursts at 1.5 to 3 ns (the sequencer's outputs through the kit buffers,
  the shifters and the fast-off switches), at 6 to 7 ns and at 11 to 12 ns (the late drivers),
  at steps of about 10 ps; the flat part of each half clock takes steps of 2 to 5 ns. So the
  cost is set by the number of switching events per clock and by the load of each iteration,
  not by the 5 ns limit or the settling between edges.
- The trapezoidal rule in place of the kit's gear in the conversion decks (``.option method=trap``
  in ``benches/converter.inc``) was tried and taken out. Pairs of runs on the extracted stage 1 at
  the same moment (``signoff sim``, same seeds, other runs sharing the machine):

  ==========================  ==============  ==============  ==============  ==============
  run                         wall, gear      wall, trap      figure, gear    figure, trap
  ==========================  ==============  ==============  ==============  ==============
  residue, tt                 16.0 min        11.3 min        609.15 ppm      610.66 ppm
  residue, ss_cold            14.8 min        12.1 min        1624.48 ppm     1629.89 ppm
  offset, ss_cold, 2 seeds    5.7, 6.0 min    4.2, 4.4 min    0.174, 0.111    0.179, 0.109 LSB
  convert, ss_cold            30.7 min        stopped         0.83 LSB        no figure
  ==========================  ==============  ==============  ==============  ==============

  The figures moved by at most 5.4 ppm and 0.005 LSB, but ``convert`` at ss_cold stopped with
  "timestep too small" at 1.81 us, in the first conversion, as the kit's notes warn for its MOS
  models. The gear run of the residue deck at tt started 15 minutes before the others.
  A bench that can stop at some corner is no saving, so the decks keep gear.
- The threshold deck of the model took 113 s of CPU at ss_cold for its 28 transients of 80 ns,
  because a print step of 20 ps also caps the time step at 20 ps. Fix: a step limit of 0.2 ns
  (``tran 20p 80n 0 0.2n``). Copies of the deck as the model bench writes it, run one at a time
  beside other runs, gave the same trip points to the last digit at ss_cold (+0.200684 and
  -0.201074 V) and ff_hot (+0.200489 and -0.200684 V) in 39 and 36 s against 113 and 107 s. A
  1 ns limit took 39 s as well, so the deck keeps 0.2 ns.
- With the model's decks added, the residue deck's twelve runs were the largest share of CI's CPU
  time. Fix: ``reltol=5e-4`` in ``benches/residue.sp`` in place of the global ``1e-4``. Copies of
  the deck as ``signoff sim`` writes it (commit a46c1cf, extracted stage 1, C2/C1 of 1), run
  with ``ngspice -b`` beside up to seven other runs on an 8-core machine:

  ==========  ===========  ===========  ===========  ============  ============  ============
  corner      CPU 5e-5     CPU 1e-4     CPU 5e-4     ppm, 5e-5     ppm, 1e-4     ppm, 5e-4
  ==========  ===========  ===========  ===========  ============  ============  ============
  tt          not run      772 s        490 s        not run       609.15        605.46
  ss_cold     989 s        791 s        518 s        1628.65       1624.48       1602.63
  ss_hot      not run      727 s        475 s        not run       1351.35       1350.20
  ff_hot      not run      742 s        487 s        not run       297.95        289.07
  ==========  ===========  ===========  ===========  ============  ============  ============

  The largest move is 26 ppm at ss_cold against the run ten times finer, under a tenth of the
  300 ppm limit, and every run takes about 35% less CPU. The ratio runs (C2/C1 at 0.95 and
  1.05) were not compared on their own. The 1e-4 runs give the figures of the CI run of a46c1cf
  (609, 1624, 1351 and 298 ppm).

- The CI run of 68bccf8 took 51.9 minutes against 45. Cause: ``convert`` and ``model`` started
  all their decks at once (four and three ngspice runs) while signoff ran eight benches on eight
  cores, so up to 20 runs shared the machine, and a run pays for that in CPU time. Sixteen copies
  of the offset deck (ss_cold, seed 3, reltol 2e-3) started together took 200.9 to 211.7 s of CPU
  each, mean 206.4 s, against 167.6 s for the same deck among eight runs. Fix: each bench runs
  its decks in two lanes (``model/parameters.py``), the conversion deck beside the three parameter
  decks in ``convert``, and the cycle deck beside the threshold and noise decks in ``model``. The
  model bench at tt (``signoff sim``, commit 678af8f) gave the figures of the CI run of 68bccf8
  to the last digit in 5.7 minutes of wall time.
- Looser tolerances in the conversion decks, tried on copies of the decks as ``signoff sim``
  writes them (commit a446b42), run with ``ngspice -b`` beside up to seven other runs:

  ======================================  ============  ============  ============
  run                                     reltol        CPU           figure
  ======================================  ============  ============  ============
  offset, ss_cold, seed 3                 2e-4          338 s         0.2471 LSB
  offset, ss_cold, seed 3                 1e-3          222 s         0.2424 LSB
  offset, ss_cold, seed 3                 2e-3          168 s         0.2411 LSB
  offset, ff_hot, seed 2                  2e-4          305 s         0.9260 LSB
  offset, ff_hot, seed 2                  1e-3          199 s         0.9181 LSB
  offset, ff_hot, seed 2                  2e-3          153 s         0.9156 LSB
  testmodes, tt                           2e-3          859 s         511, 767, 255
  convert, tt, ss_hot and ff_hot          2e-3          1036-1114 s   codes of the CI run
  convert, ss_cold                        1e-3          1345 s        980 43 669 493
  convert, ss_cold                        2e-3          stopped       no figure
  model cycle deck, ss_cold               2e-3          354 s         (the deck as it is)
  model cycle deck, ss_cold               4e-3          stopped       no figure
  ======================================  ============  ============  ============

  The offset at 2e-3 lies within 0.011 LSB of the run ten times finer, and all 20 seeds at the
  four corners ran to the end at 2e-3 (``signoff sim``, worst 0.483, 0.241, 0.521 and 0.916 LSB
  against 0.486, 0.242, 0.516 and 0.918 LSB in the CI run of 68bccf8). The test modes gave the
  codes of the reltol 1e-3 run. So the offset and test-mode decks run at 2e-3. ``convert`` at
  2e-3 stopped at ss_cold with "timestep too small" at 9.01 us, and the cycle deck at 4e-3 at
  4.81 us (node vrefp_ext), so both keep their tolerances (1e-3 and 2e-3). The test modes were
  not run ten times finer.
- With the start-up clamps added, one of the five offset seeds at tt stopped at 2e-3 with
  "timestep too small" at 1.81 us, at the comparator strobe of the first refuge clock
  (``signoff sim signoff/adc.toml offset --corner tt``). The offset and test-mode decks are back
  at ``reltol=1e-3``, where every CI run before 678af8f finished, at about a third more CPU time.
- Each overrange input in ``convert`` is a whole conversion, because its clamp code comes only at
  the end. The four overrange inputs and the four DC inputs run as two decks of four
  conversions, each as long as the former four-input deck, so no single run grows. The second
  deck shares a lane with the cycle deck, the first with the threshold and noise decks. In the
  CI run of d2faa7d each conversion deck took 27.6 to 31.3 CPU minutes with the machine carrying
  up to 16 runs, and the edges decks ended 53.5 minutes into the spec phase.
- In that run the comparator fault's model bench stopped at ss_cold: its cycle deck, at
  ``reltol=2e-3``, hit a time step too small at 1.81 us, at the first strobe. The cycle deck now
  runs at ``1e-3``; the patched model bench at ss_cold then ran to the end with a DNL of
  166.6 LSB (``signoff sim`` on a patched copy). Not yet run in CI.
- Charge tolerance tried in the conversion decks, on a 3 us window of the rails deck at ss_cold as
  ``signoff sim`` writes it (commit d2faa7d, ``ngspice -b``, beside other runs):

  ==================================  ============  ===============  =======================
  setting                             CPU           iterations       outcome
  ==================================  ============  ===============  =======================
  as it is                            181 s         33,310           ran
  ``chgtol=1e-13``                    104 s         45% fewer        ran
  ``xtrtol=4``                        119 s         not counted      ran
  ``xtrtol=2``                        145 s         not counted      ran
  looser ``abstol`` and ``vntol``     no gain       not counted      ran
  ``chgtol=1e-12``                    not given     not given        time step too small
  ``chgtol=1e-13`` and ``xtrtol=4``   not given     not given        time step too small
  ==================================  ============  ===============  =======================

  The whole negative-rail deck at ss_cold with ``chgtol=1e-13`` gave the same codes (34 and 980)
  in 578 s against 1,018 s. In ``benches/convert.inc`` it stopped the rails deck at tt with
  "timestep too small" at 4.81 us (node vrefp_ext), so it is not kept. This is the fourth
  attempt on the run time, and CI stays near 77 minutes.
- Fifth attempt on the run time: the solver and the truncation tolerance. With ``rusage all`` and
  a stop at each conversion boundary, the edges deck at tt spent 79% of its time loading the
  devices and 8% factoring, and every conversion cost about the same (25,500, 23,900, 24,700
  and 24,900 time points for the four conversions, 2,900 for the power-up). 28% of the time
  points were rejected. Copies of the decks as signoff wrote them in the CI run of 9519231, run
  with ``ngspice -b`` beside 6 to 20 other runs (CPU is user time):

  =====================================  ===========  ===========  ===========================
  run                                    Sparse 1.3   KLU          figure, Sparse and KLU
  =====================================  ===========  ===========  ===========================
  edges deck, tt                         1,837 s      1,441 s      the same codes and power
  edges deck, ss_cold                    1,857 s      1,486 s      the same codes and power
  residue, tt                            562 s        441 s        508.881 and 508.853 ppm
  offset, ff_hot, seed 2                 236 s        183 s        -1.054 and -1.054 LSB
  =====================================  ===========  ===========  ===========================

  Both solvers took the same time points and iterations to within 0.1%. So every deck that
  includes ``benches/converter_base.inc`` runs on KLU. ``itl4`` at 6, 20 and 40 changed
  nothing in a one-conversion copy at tt (105,859 iterations each), so no point is rejected for
  want of Newton iterations and the rejections come from the truncation error, which ngspice
  holds at ``trtol=1`` for the XSPICE devices. ``set xtrtol=4`` cut that copy from 415 to 299 s,
  the residue deck at tt to 328 s (500.9 ppm) and the offset seed to 127 s (-1.045 LSB), but
  the whole convert bench at tt (``signoff sim`` on a copy of d2df667 with the setting in every
  conversion deck) stopped with "timestep too small" in both conversion decks at 10.21 us and
  in the cycle deck at 7.21 us (node vrefp_ext), so it is not kept. ``xtrtol=2`` saved only 8
  to 10% in the same copies and was not run on the whole benches.


Stage 1 layout
--------------

- The first placement failed DRC with 47 LU.a and 57 LU.b errors. Cause: the kit's nmosHV and
  pmosHV PCells draw no well or substrate tie, and both rules allow at most 20 um from any part
  of a source or drain to a tie. Fix: every device sits in a cell of its own with a ptap1 or
  ntap1 strip under its full width, 0.8 um away, and the PMOS strip shares one NWell with the
  device.
- Eight LU.a errors stayed on the single-finger switch PMOS (36 um fingers), and four of them
  were still there with a strip at both ends. Cause: the middle of a 36 um finger lies 18 um from
  either end, so a 1.5 um gap took it past 20 um. Fix: fingers over 16 um get a second strip
  above, and the gap is 0.8 um.
- Without ``KLAYOUT_PATH`` the SG13_dev library is never loaded, so ``create_cell`` returned
  nothing and the script stopped. Fix: ``make layout`` sets the path itself.
- LVS stopped with "the schematic of stage1 has no .subckt ota" when the OTA and switch decks
  were given under ``spice.include``. Fix: the stage's ``[[cell]]`` lists all three files as its
  schematic, so the OTA and the switches need no layout of their own.
- The kit's nmosHV and pmosHV PCells with ng above 1 join neither their gates nor their source
  and drain stripes, so the first wired layout left fingers open. Fix: poly contacts below each
  device with a Metal1 gate strap, and the stripes joined through the channel tracks. LVS then
  matched 146 devices and 43 ports, with the 18 MOS dummies and 34 dummy MIM units dropped.
- The extracted coupling from C2's nets to xp and xn is 1.48 fF on the P half and 1.50 fF on
  the N half against the 0.5 fF row (``coupling`` bench of ``signoff/stage1.toml``, layout of
  2af4297). About 1.23 fF of each is the join switch's own source and drain stripes, measured by
  extracting its two PCells alone. Not fixed. A join switch contacted on part of each stripe
  would cut it, and is not drawn yet.
- A residue run on the extracted stage 1 gave 5,528 ppm at tt (see Residue gain). The cross
  switches cut it to 688 ppm at tt and 1,729 ppm at ss_cold (``signoff sim signoff/adc.toml
  residue --corner tt --at c2_scale=1`` and the same at ss_cold, layout of 1b6a9e4 in
  ``signoff/adc.toml``), against 482 and 1,407 ppm on the schematic. The rest of the difference
  is not broken down yet.
- On the extracted stage 1 the ``reset`` bench gave a first residue 2.2 mV off at tt, against
  0.0007 mV on the schematic, and it is a constant: 2.20 mV at out1 with 0 mV in, and a gain of
  0.672 from -10 to +10 mV (``signoff sim signoff/adc.toml reset --corner tt --at
  vdiff=0,-0.01``). That is 1.4 LSB at the input, more than the offset row allows. The extracted
  netlist held 12.95 fF from xn to the OTA's d1n against 0.34 fF from xp to d1p, and 7.8 fF from
  xp to C0's N plate against 0.5 fF from xn to the P plate. Fix, first attempt: grounded shield
  tracks on both sides of every xp and xn track (layout of 2af4297), which brought every coupling
  from the summing nodes to d1p, d1n and the far C0 plate under 1.2 fF and each mirror pair
  within 0.2 fF. The offset did not move (2.26 mV error, same command at tt), so its cause is
  elsewhere and not found yet. ``signoff/adc.toml`` therefore still simulates the stage 1
  schematic, now without its estimated wire loads, and the extracted stage 1 is signed off in
  ``signoff/stage1.toml`` alone.
- Cause of that offset, found by probing the summing nodes of the ``reset`` deck at each edge
  (copies of the deck as ``signoff sim`` writes it, tt): the differential step of xp - xn
  appears at the falling edge of s1u, -0.68 mV on the extracted stage 1 against under 1 uV on
  the schematic. The extracted netlist held 29.6 fF from s1u to o1p against 11.0 fF to o1n, and
  18.9 fF from join_b to o1n against 0.2 fF to o1p. A scan of the GDS for shapes of one net
  within 0.4 um of another found both in the crossing row above C2, where every control line
  runs from one side's trunk to the other's beside its neighbours in name order: s1u lay next
  to o1p and join_b next to o1n over 130 um. The unity switch is still partly on while the edge
  of s1u kicks one output, so part of the kick is sampled onto one summing node. Fix: in the
  crossing row the outputs take tracks of their own between grounded shields, as the summing
  nodes do elsewhere. s1u now couples 10.89 fF to o1n and 10.85 fF to o1p, and the first
  residue error at tt fell from 2.26 mV to 0.40 mV (limit 1.6 mV); out1 reads -0.47 mV with
  0 mV in (0.69 mV at the input) and the slope from -10 to +10 mV is 0.673 against
  C0/C1 = 0.667, the 1% that the plate parasitics add to C0 (runs of the ``reset`` deck with
  vdiff 0, 10 mV and -10 mV). cm1 still couples 2.46 fF to o1n and 0.02 fF to o1p in the OTA's
  switch row; removing that capacitor from the netlist moved the error from 0.40 to 0.54 mV, so
  it is not the rest of the offset, and the rest is not broken down.
- The extracted stage 1 holds 191 MOS instances against 106 in the schematic, because Magic
  extracts every finger and every dummy as a device of its own. The residue deck at tt took
  1,095 s against 696 s on the schematic, with the same number of time points. In the ``reset``
  deck the flat extraction had 2,159 circuit equations against 1,486 and took 99 s against 39 s.
  Fix: ``scripts/merge_fingers.py`` joins transistors in parallel (same model, nets and length)
  into one instance with the kit's ng and the summed width, areas and perimeters, which the
  kit's subcircuit passes to PSP as given, and drops the shorted dummies and the dummy MIM
  units; every wiring capacitor stays. That leaves 108 transistors and 1,488 equations, and the
  ``reset`` deck took 58 s with the first residue error at 0.41 mV against 0.40 mV on Magic's
  flat netlist. Both ``signoff/adc.toml`` and ``signoff/stage1.toml`` name the joined netlist as
  stage 1's ``extracted``, so the LVS of ``signoff/stage1.toml`` holds it to the schematic; the
  loop rows there moved by under 0.03 MHz and 0.03 deg against Magic's flat netlist.
- ``make`` stopped in the first CI run with the joined netlist: ``signoff extract
  signoff/stage1.toml`` refused to run while that configuration named an ``extracted`` file that
  did not exist yet. Fix: Magic's extraction comes from ``layout/extract.toml``, a configuration
  that only ``signoff extract`` reads.
- On the extracted stage 1 the ``cmfb`` bench printed phase margins of 421 to 442 deg (CI run of
  8163b8e). Cause: ``cph`` unwraps the phase from 10 Hz, where the common-mode loop gain now starts
  a turn away, so every margin came out 360 deg high and the row passed on a wrong number. Fix:
  each margin is folded into -180 to 180 deg; the bench then gives 69.5 deg at tt and 61.2 deg at
  ff_hot for the worst phase (``signoff sim signoff/adc.toml cmfb --corner tt,ff_hot``), against
  78.6 and 70.9 deg on the schematic.
- With the PMOS halves of the CMFB refresh switches and their inverter drawn, the ``reset`` bench's
  common-mode error rose from 21.6 to 64.8 mV at tt and to 74.4 mV at ff_hot, against 50 mV
  (``signoff sim``). The same deck with the two PMOS halves taken out of the extracted netlist
  still gave 64.8 mV, and with the couplings of cm2_b to ct, md, jp, jn, kp and cc_lo taken out it
  gave 20.8 mV. Cause: tracks in a channel are taken in name order, so cm2_b, which swings rail to
  rail at every CMFB clock edge, ran beside ct, the tail of the CMFB amplifier (21.5 fF). Fix:
  cm2_b and cc_lo take the tracks just above the summing nodes and C2's plates, beside the
  supplies. cm2_b then couples 1.2 fF to ct and 3.4 fF to md, and ``reset`` gave 25.7 mV at tt,
  24.2 mV at ff_hot and 17.0 mV at ss_hot.
- The ``reset`` bench's first-residue error on the extracted stage 1 was 0.248 mV at tt,
  0.139 mV at ss_cold, 0.0002 mV at ss_hot and 0.418 mV at ff_hot (CI run of 9519231), against
  0.156 mV, the 0.1 LSB at the input that the budget gives the drawn stage's systematic offset.
  We ran copies of the ``reset`` deck at tt on the extracted netlist of 17f34ad with its
  capacitors summed per pair of nets. With every pair set to the mean of itself and its mirror
  pair the error was 0.010 mV. Done for one group at a time, this moved the residue by +0.29 mV
  for the pairs joining an OTA node to a CMFB net or clock (vctrl, md, mds, ct, the refresh
  plates, cm1, cm2, cm2_b, cc_lo, cm_preset), +0.11 mV for the C0 and C1 array and the
  references, -0.10 mV for pairs with o1p or o1n and -0.02 mV for pairs with xp or xn. Cause: a
  near net shared by both halves had its trunk on the P side among the mirrored trunks, and its
  tracks ran from there over the P half alone (vctrl 14.2 fF to hp and 0.66 fF to hn, bp 13.0 fF
  to rap and none to ran, md 8.8 fF to kp and none to kn). A far net took a track only on the side
  of its points, and the input pair's drains, which cross in the pair's channel, had the tail
  beside d1p alone (22.3 fF against 7.5 fF). Fix: a shared net's track in each row is drawn as if
  each point had a partner across the axis, the shared trunks stand outside the mirrored ones,
  and the drains run side by side between grounded shields. Outside the C0 and C1 array and the
  references no coupling now differs from its mirror by 0.3 fF or more.
- Two side effects were fixed on the way. A second trunk on the N side for each shared net (2e1730d) met the
  offset but nearly doubled md's capacitance (99 to 184 fF), and the ``cmfb`` margin fell to
  45.6 deg at ff_hot, against 57.3 deg in the CI run of 9519231. Taking md's capacitors out of
  that netlist gave 72.8 deg (copy of the ``cmfb`` deck at ff_hot), so md's trunk now runs on the
  axis and md carries 38.8 fF. On an uncommitted step md then shared a track with cm2_b, and the
  ``reset`` common-mode error rose from 25.7 to 29.0 mV at tt, or 19.0 mV with that 3.0 fF taken
  out. The OTA's clocks and inverter outputs (cm_preset, clamp, cm1, cm2, cm2_b, s1u, cc_lo) now
  take the lowest tracks of the OTA's rows under a grounded shield, with their trunks outermost.
  On 201bafa (``signoff sim signoff/adc.toml`` at each corner, and ``signoff run
  signoff/stage1.toml`` for the loop rows, which moved by under 0.4 MHz and 0.2 deg):

  ================================  ======  =======  ======  ======
  on 201bafa                        tt      ss_cold  ss_hot  ff_hot
  ================================  ======  =======  ======  ======
  ``reset`` first-residue (mV)      0.020   0.037    0.057   0.065
  ``reset`` common mode (mV)        20.1    14.0     12.1    20.7
  ``cmfb`` worst margin (deg)       74.8    85.9     85.7    67.1
  ================================  ======  =======  ======  ======

- ``c2_coupling`` was 1.485 fF (P half) and 1.501 fF (N half) against 0.5 fF. A lone 12 um
  sg13_hv_nmos PCell extracted by Magic has 0.614 fF between its Metal1 stripes, which face each
  other 0.67 um apart over the whole finger, so 1.23 fF of each half is the join switch's own
  stripes. Fix: each stripe of the join switch keeps Metal1 and contacts (three) on its top micron
  only, at any width, which left 0.051 fF in the lone PCell. ``c2_coupling`` is now 0.357 fF and
  0.373 fF, with DRC clean and LVS matched (``signoff run signoff/stage1.toml`` on 201bafa). The
  salicided diffusion carries the current along the rest of each stripe. At an assumed 7 ohm per
  square (the kit's process specification gives that for salicided gate poly and nothing for
  salicided Activ) this adds about 75 ohm at each terminal of each transistor, against 530 ohm
  for the switch at ss_hot, which the capacitance-only extraction does not show. A copy of the
  ``loop1`` deck at ss_hot with 75 ohm there moved refuge from 28.21 MHz and 77.6 deg to 28.07 MHz
  and 76.8 deg and sample from 25.60 to 25.58 MHz, and 150 ohm gave 27.94 MHz, 76.1 deg and
  25.57 MHz. The share of this resistance falls with the square of the width.
- Neither change helps the residue row. The ``residue`` deck at tt gave 536 ppm on 201bafa,
  against 509 ppm in the CI run of 9519231. The same deck with the join switch contacted over
  its full width gave 524 ppm, and with the layout of 17f34ad plus the short contacts alone
  524 ppm (``signoff sim signoff/adc.toml residue --corner tt`` on d6969ed, then copies of its
  deck with stage 1's extracted subcircuit swapped), so each adds about 13 to 15 ppm at tt. Why
  is not broken down yet.

Planted faults
--------------

- ``ota_miller_bypass`` was not caught in the CI run of 8163b8e, the first with the extracted
  stage 1 in the converter benches. Cause: ``cells/ota.spice`` is part of stage 1's schematic, so
  the patch changes it, and signoff then finds that the extracted netlist no longer matches and
  gives no value for any bench holding stage 1 (the same with a nulling resistor of 13 um for
  130 um, a change of size only). Fix: the loop fault moved to stage 2's own file.
  ``stage2_feedback_switch`` narrows stage 2's feedback switches to a tenth, which gave
  ``loop2_pm_hold`` 56.2 deg at ss_hot and under 60 deg at two corners (``signoff sim
  signoff/adc.toml loop2`` on a patched copy). Two other stage 2 slips were tried on such copies
  and not caught: the extra compensation taken from s2u_b (sample PM 69.7 to 74.8 deg) and the
  unity switches at 4u/4u (sample PM 78.5 deg and more). ``ota_miller_bypass`` stays in as a
  listed miss in ``signoff/pending``.
- The fault that must move a model figure was first tried in the bias block: stage 2's bias
  output at a tenth of its current (a channel of 20 um for 2 um). The fitted gain at tt went from
  1.9977 to 1.9981 and INL from 0.37 to 0.32 LSB, so it was not kept. Slips of the comparator
  were then tried on the threshold deck at tt: a threshold pair ten times wider moved the trip
  points to 0.28 V, an input pair of 1 um to 0.37 V, and a threshold tail three times wider, an
  input pair of 0.3 um or 2 um long, and the input pair's width and length swapped left no trip
  point below 0.8 V. The input pair at 0.5 um wide moves them to 0.56 to 0.67 V at the four
  corners, beyond the 0.4 V that the decisions can correct, and is the fault
  ``comparator_input_pair``.
- A size slip in the OTA could still not reach the layout, because ``layout/stage1.py`` kept a
  copy of every size. Fix: the script now takes each device's size and nets from
  ``cells/stage1.spice``, ``cells/ota.spice`` and ``cells/tgate.spice`` (read by
  ``layout/netlist.py``), and its tables hold only placement and drawing choices. A device that it
  places but cannot find, a netlist device with no place, or P and N halves of different sizes
  stop it with an error. The GDS rule depends on the three netlists. On the present sizes the new
  GDS has no XOR difference against the layout of bc0dd9c on any layer, and Magic's extraction is
  the same file (``make`` on 77bed38). The new fault ``ota_nulling_resistor`` puts both nulling resistors at
  13 um for 130 um and redraws and re-extracts stage 1 in its build. LVS matches, and
  ``loop1_pm_sample`` falls from 65.1 to 74.9 deg over the four corners to 45.4 to 51.3 deg
  against 60 (``signoff run signoff/stage1.toml`` on 77bed38, and the same command with
  ``--only faults`` on a copy of b31ba57 with the entry added to that file). The same build would
  let ``ota_miller_bypass`` be caught too: its patched wiring is drawn, LVS matches, and
  ``loop2_pm_hold`` reads 56.6 deg at tt against 72.9 deg without it (``signoff sim
  signoff/adc.toml loop2 --corner tt`` on patched and clean copies). Its entry now carries the
  same build. On a copy with the patch applied and stage 1 redrawn and re-extracted (``make -s
  layout extracted``), ``loop2_pm_hold`` read 56.6, 57.8, 55.2 and 54.8 deg at tt, ss_cold,
  ss_hot and ff_hot against 60 (``signoff sim signoff/adc.toml loop2`` at the four corners), so
  its row in ``signoff/pending`` was removed.

Offset under mismatch
---------------------

- The 50-seed record (``make mismatch`` on the stage 1 schematic of c179c32, summary by
  ``scripts/mismatch.py``) gave a worst shorted-input offset of 1.045 LSB at tt (mean +0.120,
  sigma 0.276 LSB) and 0.770 LSB at ss_cold (mean +0.121, sigma 0.200 LSB). Seed 19 is the worst
  at both corners and misses the 1 LSB limit at tt, which the five seeds of the CI row do not
  reach. Two ss_cold seeds (20 and 21) timed out in that run after it had been set to the lowest
  priority beside a CI run, and were rerun from their own decks with ``ngspice -b`` (0.169 and 0.008 LSB). The
  cause within the seed is not analysed, and the record on the extracted stage 1 is not run.
- In the CI run of 9519231 the offset row missed at ff_hot: the second of five seeds read
  1.054 LSB (0.53 LSB worst in the CI run of d2faa7d). Each seed's draw follows the list of
  devices, and that commit had added the PMOS refresh halves with their inverter and changed every
  driver's delay devices, so the seeds are new draws. Nine seeds at ff_hot (``signoff sim
  signoff/adc.toml offset --corner ff_hot --samples 16``, stopped after nine) gave a mean of
  -1.57 mV and a standard deviation of 0.99 mV (0.42 LSB) on that circuit, against -1.00 mV and
  0.61 mV (0.26 LSB) on the circuit of 9a1898e. Four seeds with the drivers of 9a1898e put back
  gave -2.36 to +0.26 mV, so the drivers alone do not explain it. The budget is a sigma of
  0.2 LSB. Which devices set the spread is not found yet, and the row is listed in
  ``signoff/pending``.
- Most of the mean of those seeds is systematic. The offset deck of the CI run of 9519231 with
  the kit's plain model sections in place of the mismatch sections (``ngspice -b`` on copies,
  seed 1 of each corner, KLU) gives an input-referred offset of -0.564 mV at tt, -0.160 mV at
  ss_cold, +0.164 mV at ss_hot and -1.215 mV at ff_hot (-0.24, -0.07, +0.07 and -0.52 LSB
  before the quantizer's 1/8 LSB), against the 0.1 LSB budget for the drawn stage's
  systematic offset. The same deck with the mismatch sections but every device's ``mm_ok`` at 0
  gives -1.2146 mV at ff_hot, the plain figure. With the cmbuf preset current of the power-up
  fix the figures move by under 0.02 LSB at tt and ff_hot (see Power-up).
- Mismatch turned on by block group (``mm_ok=0`` on every device outside the group, ff_hot,
  seed 2, which gives -2.763 mV with every device drawn) gave -1.356 mV with stage 1's OTA
  alone, -0.074 mV with stage 1's switches alone, -1.225 mV with its capacitors alone, -0.939 mV
  with stage 2 alone and -1.217 and -1.219 mV with the comparators or the remaining blocks
  alone, and -1.910 mV with all of stage 1. Taken from the -1.215 mV without mismatch, the
  parts add up to +0.05 mV, not to the whole, so the draws of the remaining devices change with
  the group and each group run is a draw of its own. A sigma per group needs several seeds per
  group, which were not run.
- With the shared nets drawn alike over both halves ("Stage 1 layout") and the narrower stage 2
  unity and join switches, the offset deck without mismatch gives -0.213 mV (0.091 LSB) at tt
  and -0.372 mV (0.159 LSB) at ff_hot, against -0.564 and -1.215 mV before (copies of the decks
  as ``signoff sim`` writes them on 93a2da5 with the plain model sections, ``ngspice -b``). So
  tt meets the 0.1 LSB budget for the drawn stage's systematic offset and ff_hot still misses
  it. The five seeds of the offset row give a worst of 0.367, 0.251, 0.250 and 0.536 LSB at tt,
  ss_cold, ss_hot and ff_hot (``signoff sim signoff/adc.toml offset`` on 93a2da5), so the row is
  met and no longer listed in ``signoff/pending``. The 50-seed records on this circuit are not
  run.
