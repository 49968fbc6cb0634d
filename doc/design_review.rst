Design review
=============

The plan was reviewed before any design work, by reading and hand calculation only. A second
review of the plan and the specification followed later (cases S1 to S4), and a third one read
the measured first cut and the plan's later sections (cases R12 to R19), and a fourth one the
drawn stage 1 and its extraction (cases R20 to R30). Case R31 came from converting inputs beyond
full scale, and case R38 from running the loops on the bias block's own current. Each finding
below has its failing case, its severity, the fix now in the design, and the bench or run that
covers it.
The status column says what the latest runs show, and names what is still missing.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - C2's plate switch opens while C2 still touches the summing node, so a signal-dependent
       3 to 8 fF/V of channel charge reaches C1 (1,500 to 5,600 ppm of cycle gain).
     - serious
     - C2 reaches the summing node through its own join switch, which opens first at the end of
       refuge and closes again in add.
     - ``residue`` (inputs of both signs, every corner), ``convert``
     - see the results table in the README
   * - R2
     - At a 2 kohm unity-feedback switch the pole sits near the loop crossover and leaves 36 to
       44 deg of phase margin in sample and store.
     - serious
     - Unity-feedback switches at most 200 ohm at VCM at both ss corners, with balanced channel
       charge; feedback switches at most 1 kohm.
     - ``loop1`` sample and store rows, ``loop2`` sample row, with the real switches; ``offset``
     - see the results table in the README
   * - R3
     - Every control changes on one edge through equal drivers, so the widest switch opens last
       and its charge stays on C0 (8 LSB at full scale).
     - serious
     - Three ordered events per edge (summing-node switches open, plate switches open at least
       3 ns later, new switches close at least 3 ns after that), made by fast-off and late-off
       driver variants.
     - ``drivers`` (rows ``switch_order_plate``, ``switch_order_close``, ``driver_delay``),
       ``residue``, ``convert``
     - met at the four corners (CI run of 9519231) and at the six crossings (``doc/crossings.rst``), where the late edges now come from rppd resistors: E1 - E0 at least 3.60 ns and E2 - E1 at least 3.54 ns, and the conversion codes at every crossing within 1.17 LSB of ideal
   * - R4
     - Test modes 10 and 11 sampled a reference against VCM, so the common-mode buffer offset
       moved both codes.
     - serious
     - The half-scale inputs come from ladder taps 9/12 and 3/12, symmetric about the midpoint.
     - ``testmodes`` at the typical corner
     - met (``testmodes_tt``); the tester's gain procedure (``model/tester.py``) is built and
       tested on records of known gain in ``tests/test_tester.py``
   * - R5
     - The CMFB control node touches only capacitors and a gate, so ``op`` has no DC point and
       the first conversion is spoiled.
     - serious
     - The node is preset while reset is asserted and the CMFB clocks run in reset and idle.
       Transient decks ramp every source from 0 V in reset, and their figures fail when the log
       shows gmin, source or transient-op stepping. The AC decks hold the control node from a
       bench source at the output common mode, through 1 Gohm (1 Tohm lost volts to gmin), and
       each prints ``op_stepped``, held to 0 by a row of its own.
     - ``cmfb``, the AC decks, the first conversion of ``convert``
     - see the results table in the README
   * - R6
     - The noise budget left out the noise gain (C0 + C1 + C2 + Cp)/C0 of the sampled noise,
       which gave ENOB 9.24 at ff_hot.
     - serious
     - alpha = 2/3 with C0 = 1.0 pF and C1 to C3 = 1.5 pF, thresholds at 0.2 V from taps 5/12
       and 7/12.
     - ``model`` (ENOB and code noise) and a model test with a known noise answer
     - built; the model's noise, estimated from ``.noise`` of each phase with its noise gain, is
       0.28 to 0.38 LSB rms against the 0.25 LSB of the budget, and ENOB is 9.22 bit at ss_hot
       (CI runs of a46c1cf and 68bccf8), open in ``signoff/pending``
   * - R7
     - A model built from OTA gain and capacitors alone cannot see switch charge injection.
     - minor
     - The model takes one-cycle gain and offset from a short transient of both stages with
       their drivers.
     - ``convert`` model agreement, the model fault
     - built: the model takes G, R+, R-, e, a and s from one whole conversion on transistors with
       the extracted stage 1, and its codes agree with the transistors' within 1 LSB at every
       corner (CI runs of a46c1cf and 68bccf8)
   * - R8
     - The offset figure left out the fixed 1/8 LSB shift of the code mapping.
     - minor
     - ``offset.offset_abs_lsb`` adds the quantizer term with its sign.
     - ``offset``, ``tests/test_figures.py``
     - built
   * - R9
     - AVDD 3.6 V with DVDD 1.08 V at -40 C makes the shifters' cross-coupled PMOS strongest
       while the input NMOS has 0.3 V of overdrive.
     - minor
     - That pair at ss and sf joins the crossings, and the shifters keep 2x pull-down margin.
     - crossing run of ``drivers`` and one conversion
     - run (``doc/crossings.rst``): at ss the plate margin is 3.33 ns and at sf 2.68 ns against 3 ns (open); the conversions there give 0.83 and 0.63 LSB of worst code error
   * - R10
     - Faults run last and rerun their row at every corner, so a fault aimed at a long bench
       adds half an hour to CI.
     - minor
     - Circuit faults aim at loop rows, the model fault at the model bench; ``offset`` and
       ``residue`` stop after five cycles.
     - CI wall time recorded in the README
     - four faults built, aimed at ``loop2_pm_hold``, stage 1's DRC, ``logic_bench`` and the
       model's ``dnl``, and all four were caught in the CI run of 68bccf8; the model fault reruns
       the model bench at four corners, two at a time, and the fault phase took 9.8 minutes;
       CI took 51.9 minutes against 45, open in ``signoff/pending`` (README, run time)
   * - R11
     - The finite-gain arithmetic (5/A0 at 86 dB) did not close.
     - minor
     - 3/A0 with the summing-node parasitics counted, and A0 at least 88 dB at ss_hot.
     - ``residue`` at ss_hot, the OTA gain printed by ``loop1``
     - see the results table in the README
   * - S1
     - With the CMFB node preset in reset, the common-mode loop is open while the unity switches
       tie the OTA inputs to its outputs, so a long reset may run the outputs to a rail.
     - serious
     - The case held: in a 20 us reset at tt both outputs ran to AVDD and stayed there. The
       preset now ties the control node to both outputs, so the common-mode loop stays closed
       in reset.
     - scratch 20 us reset transient at tt (not a signoff bench); every conversion bench powers
       up from 0 V in reset
     - fixed at tt; the start-up bench still checks only the bias current

   * - S2
     - Noise far below one LSB cannot be read from 10-bit codes, since two codes give one ratio
       for two unknowns.
     - serious
     - In mode 01 the code output carries D + 512, clamped to 10 bits, so one step is 1/4 LSB.
       The tester's quantization correction is still to come.
     - ``logic`` (shorted codes with offsets of -20.4 to +5.1 LSB and the clamps); tester tests
       with quantized Gaussian codes of 0.15 to 0.35 LSB rms still to be written
     - sequencer built; tester not built yet
   * - S3
     - Every bench runs with C1 equal to C2, so a control slip that charges C2 from out1 gives a
       gain of exactly 2 and passes.
     - serious
     - The RTL bench converts with C2 5% above and below C1 on an ideal charge model;
       on transistors the ``residue`` deck adds a cap_cmim across C2 or across C1 of stage 1
       by hierarchical node names, chosen by its ``c2_scale`` parameter.
     - ``logic``; row ``residue_c2_ratio`` (``residue`` with C2 at 0.95 and 1.05 of C1, every
       corner)
     - built; the residue rows are still above 300 ppm
   * - S4
     - The ladder current pulls single-stage reference buffers off by about I/gm, 3.6 LSB at a
       1.1 V input.
     - serious
     - A source follower inside each buffer's loop; the DC error of VREFP - VREFN with the
       ladder connected is budgeted at 1 mV (0.31 mV at worst in the ``refbuf`` runs). Two
       ``convert`` inputs lie at plus and minus 1.1 V.
     - ``refbuf`` (``dc_error_mv``), ``convert``
     - see the results table in the README

   * - R12
     - A reset that opens the common-mode loop runs both outputs of a stage to AVDD, where the
       PMOS pair turns off and the stage stays latched. Only a scratch 20 us reset at tt showed the
       fix, and the conversion benches reset for 0.85 us.
     - serious
     - A bench of both stages held 20 us in reset after a supply ramp, at every corner, with rows
       of our own on the output common mode at the end of reset and the first residue after it.
     - ``reset`` (rows ``reset_common_mode``, ``reset_first_residue``)
     - fixed by a start-up clamp in the OTA, active only while cm_preset is high; met at every corner in the CI run of 7cd3e6f on the extracted stage 1 (common mode 13.7 to 21.6 mV, first residue error 0.07 to 0.84 mV) and at the six crossings on the schematic
   * - R13
     - The one-cycle gain error of the first cut (513 ppm at tt, 1,404 at ss_cold) is charge
       frozen at the E0 edges of the unity-feedback switches, equal in all four cycles.
     - serious
     - Measure the charge per edge and per stage, then remove it at its cause, sizing each remedy
       against the row that limits it.
     - ``residue`` and ``residue_c2_ratio`` at every corner
     - open at ss_cold only: 198, 551, 205 and 47 ppm at tt, ss_cold, ss_hot and ff_hot in the
       CI run of 39f4308, after the power-up fix (R22) and the switch widths of the sweep (R20);
       the error budget and the width table are in the design notes, and the attempts are
       recorded there
   * - R14
     - The first CI run took 65 minutes and 436 CPU-minutes before the extracted stage 1, the
       model, the flow and the faults were added, against a 120-minute limit.
     - serious
     - CI at most 45 minutes and under 300 CPU-minutes, no run over 30 minutes, with tolerances
       and steps chosen against a reference run.
     - CI wall time and the run-time table in the README
     - open: the CI run of 39f4308 took 63.3 minutes and 430 CPU minutes with the conversion
       decks on KLU; that of 9519231 took 75.2 minutes and 509 CPU minutes, and that of d2faa7d
       76.6 minutes and 525 CPU minutes, with eight conversions
       a corner in ``convert`` and its conversion decks at 27.6 to 31.3 CPU minutes each (README,
       run time); the CI run of 68bccf8 took 51.9 minutes and 346 CPU minutes, the longest run 28.5
       minutes (``convert`` at ss_cold), after the model's parameter decks (twelve runs at four
       corners) and the model fault were added; the CI run of 7cd3e6f, before them, took 34.7
       minutes and 267 CPU minutes. ``rshunt=1e12``, the joined fingers of the extracted stage
       1, the residue deck at ``reltol=5e-4`` and the threshold deck's step limit are the
       savings, and the README's run-time table gives each bench; listed in ``signoff/pending``
   * - R15
     - ``adc_core`` passed ``c2_scale`` to ``stage1``, and an extracted subcircuit takes no
       parameter, so every converter bench would stop once stage 1 is drawn.
     - serious
     - No parameter on ``stage1``. The ratio runs add a cap_cmim across C2 or C1 from the bench
       by hierarchical node names.
     - ``residue_c2_ratio``
     - built; stage 1 takes no parameter
   * - R16
     - In one interleaved array C2's straps couple 3 to 6 fF to the summing nodes, 20 to 53 ppm
       of gain error per fF, bypassing the join switch.
     - serious
     - C2 of both halves in a group of its own behind a grounded shield, with at most 0.5 fF of
       extracted coupling to xp or xn per half.
     - the extracted netlist of stage 1 and ``residue`` on it
     - stage 1 is drawn with C2 in its own group behind a grounded shield, and the converter benches simulate its extracted netlist; the ``coupling`` bench of ``signoff/stage1.toml`` gives 1.485 and 1.501 fF (layout of 8d77320), 1.23 fF of it the join switch's own stripes, so the row is open
   * - R17
     - The model's parameter transient covers at least what ``residue`` simulates and runs twice,
       so it cannot fit in 5 minutes.
     - serious
     - One ten-cycle conversion as the parameter deck, gain, offset and both reference terms
       fitted by least squares, 10 minutes at the slowest corner.
     - run-time table in the README
     - built: the parameter deck is one whole conversion of 8.3 us with the decisions driven by
       the bench; the model bench took 5.7 to 6.4 minutes at each corner in the CI run of 68bccf8,
       and 8.0 minutes at ss_cold alone on the machine
   * - R18
     - A fault in ``cells/ota.spice`` cannot move ``loop1`` once stage 1 is extracted, and a
       layout fault aimed at the extracted loop row voids the run.
     - minor
     - The loop fault aims at ``loop2``, the layout fault at LVS or DRC, and every inner net that
       a bench probes is labelled in stage 1's top cell.
     - ``[[fault]]`` entries in ``signoff/adc.toml``
     - the layout fault (``layout_tie_strip``) is aimed at stage 1's DRC and the probed inner
       nets are labelled. Once the converter benches simulate the extracted stage 1, a fault in
       ``cells/ota.spice`` changes stage 1's schematic as well, so signoff finds the extracted
       netlist no longer matching and voids every bench that holds stage 1: ``ota_miller_bypass``
       was not caught in the CI run of 8163b8e. ``stage2_feedback_switch`` carries a loop fault in
       stage 2's own file, and since the layout reads its sizes and nets from the netlists the OTA
       faults redraw stage 1 in their build and were caught in the CI run of 39f4308 (R23)
   * - R19
     - ``comparator`` was listed in the configuration, but no row read its figures, so its
       decision time and kickback were held nowhere.
     - minor
     - Rows of our own on the decision time at 1 mV overdrive (at most 20 ns) and on kickback
       (at most 5 mV) at every corner.
     - ``comparator`` (rows ``comparator_decision``, ``comparator_kickback``)
     - met at every corner in the CI run of 7cd3e6f (decision 0.73 to 1.28 ns, kickback 2.03 to 2.92 mV)
   * - R20
     - The plan's rule of at most 200 ohm made the summing-node switches 36u/36u, and their frozen
       charge at the E0 edges set most of the one-cycle gain error (609, 1,624, 1,351 and 298 ppm
       on the extracted stage 1).
     - serious
     - Each summing-node switch is the smallest that keeps every loop row at every corner, found
       by a width sweep: stage 2's unity switches at 6u/6u and the join switches at 4u/4u; stage
       1's unity switches stay at 36u/36u (R26).
     - ``residue`` and ``residue_c2_ratio`` at every corner, the loop rows, the width table in the
       design notes
     - residue 198, 551, 205 and 47 ppm at tt, ss_cold, ss_hot and ff_hot in the CI run of
       39f4308, so ss_cold still misses and stays in ``signoff/pending``; every loop row held at
       the four corners in the same run
   * - R21
     - The offset had no margin over 50 seeds (worst 1.045 LSB at tt on the schematic), and no
       50-seed record existed on the extracted stage 1.
     - serious
     - Sigma at most 0.2 LSB, the devices behind the worst seed found by turning mismatch on by
       block group and sized, and 50 seeds on the extracted stage 1 at every corner.
     - ``offset`` at every corner; ``make mismatch``
     - open: mismatch by block group was run for one seed at ff_hot, but the kit's ``mm_ok``
       changes the draws of the other devices, so each group run is a draw of its own (design
       notes); the 50-seed records at four corners are not run; listed in ``signoff/pending``
   * - R22
     - The first conversion after power-up sampled while the common-mode buffer was still
       slewing VCM, so at ss_hot its first cycle's gain was 2.0024 and set the residue row there.
     - serious
     - The common-mode buffer runs at about five times its current while cm_preset is high, so
       VCM settles within the present reset; a row of our own compares the first conversion's
       output common mode with the second's.
     - ``residue`` (row ``first_conversion``), the README's power-up time
     - first conversion within 0.05 mV of the second at ss_hot, and the first-cycle step 5.8 ppm
       against 1,877 ppm (``signoff sim`` on f703b1d); copies starting the first conversion at
       2.95 and 9.95 us agree within 2 ppm, so no slow loop tail is left
   * - R23
     - A fault in ``cells/ota.spice`` voided every bench holding the drawn stage 1, because the
       layout script held its own copy of every size.
     - minor
     - ``layout/stage1.py`` reads every size and net from the cells' netlists, and the OTA faults'
       builds redraw and re-extract stage 1.
     - ``[[fault]]`` entries ``ota_miller_bypass`` (``loop2_pm_hold``) and
       ``ota_nulling_resistor`` (``loop1_pm_sample``, in ``signoff/stage1.toml``)
     - both caught in the CI run of 39f4308: ``loop2_pm_hold`` 55.1 to 58.0 deg and
       ``loop1_pm_sample`` 46.5 to 53.3 deg against 60
   * - R24
     - C2's nets coupled 1.49 and 1.50 fF to the summing nodes against 0.5 fF, 1.23 fF of it the
       join switch's own facing stripes.
     - minor
     - The join switch's stripes carry Metal1 and contacts on their top micron only.
     - ``c2_coupling`` on the extracted stage 1
     - 0.36 and 0.37 fF with the 12u join switch; with the 4u join switch of R20 0.80 and 0.82 fF,
       so the row is listed in ``signoff/pending`` again
   * - R25
     - CI would pass 45 minutes once the model, its second run in ``convert`` and the model fault
       were added.
     - minor
     - The model's decks as short as their fit allows, the run-time table kept current, and the
       wall time of each CI run recorded.
     - the README's run-time table
     - open, see R14
   * - R26
     - Stage 1's unity switch drives about 4.3 pF and cannot shrink as far as stage 2's.
     - serious
     - The sweep judges the loop rows at all four corners on the extracted stage; the cross
       copies follow the unity switches; a two-step opening or signal-independent far paths come
       next.
     - ``loop1`` at every corner; ``residue``
     - at 18u the sample crossover fell to 24.46 MHz at ss_hot (limit 25), so stage 1 stays at
       36u; the two-step opening is not tried yet, and ss_cold misses with stage 1's part at
       about -560 ppm
   * - R27
     - Opening the join switch at VCM is no remedy, because both its terminals already sit at the
       virtual ground at the end of refuge.
     - serious
     - The remedy is dropped, and the join switch shrinks to what the refuge loop allows.
     - ``loop1`` refuge rows; ``residue``
     - join at 4u/4u; refuge crossover 26.44 MHz at ss_hot (``signoff sim`` on 93a2da5); 2u missed
       it (23.72 MHz)
   * - R28
     - The drawn stage 1 added systematic offset: every net shared by both halves had its trunk on
       the P side, and the input pair's tail ran beside one drain only.
     - serious
     - Shared nets drawn alike over both halves, the drains side by side between shields, the
       clock lines under a grounded shield; a budget of 0.1 LSB for the drawn stage's offset.
     - ``reset`` and ``offset`` at every corner
     - ``reset`` first-residue error 0.03 to 0.09 mV in the CI run of 39f4308, against 0.25 to
       0.42 mV before; ``offset`` met (worst of five seeds 0.54 LSB at ff_hot); the offset
       deck without mismatch gives 0.091 LSB at tt and 0.159 LSB at ff_hot (0.24 and 0.52 LSB
       before), so ff_hot still misses the 0.1 LSB budget
   * - R29
     - A wait before the first conversion would cost every conversion deck 15 to 30 CPU-minutes
       a microsecond.
     - serious
     - The cause found outside CI and fixed within the present reset (R22).
     - ``residue`` at ss_hot; the first-conversion row
     - no bench starts later than before
   * - R30
     - A patch to a file that a drawn cell includes voids every bench that holds the cell.
     - minor
     - Layout scripts read sizes and nets from the netlists, and faults on drawn cells carry a
       build that redraws and re-extracts.
     - ``[[fault]]`` entries
     - built for stage 1 (R23); ``stage2_feedback_switch`` stays in stage 2's own file, which is
       not drawn
   * - R31
     - An input beyond full scale doubles its excess every cycle until a stage's outputs
       saturate. When the unity switches then close, both outputs reach AVDD and the PMOS pair
       turns off: at ss_cold and ss_hot the overrange conversion read 7 to 16 LSB inside its
       clamp code and every later conversion read 512 until a reset.
     - serious
     - Each OTA has a second clamp beside its start-up clamp, 32u/0.5u, closed in the first half
       of every clock outside reset in which its stage's unity switches are closed (``s1_clamp``,
       ``s2_clamp`` from the sequencer). It holds a latched output at 1.66 V, within the pair's
       range, at ss_cold, and opens at mid-clock, before the unity phase's charge is stored. The
       output-side refresh switches of the CMFB have PMOS halves, so that a saturated output
       leaves no false common mode on the refresh capacitors.
     - ``convert``: inputs with each pin at a rail and 4% beyond full scale, both signs, each
       followed by an in-range input (rows ``overrange_clamp`` and ``overrange_next``, every
       corner); ``logic`` checks the clamp controls; ``make crossings-convert`` runs the same
       decks at the eight crossings
     - CI run of bb37264: every clamp code exact at the four corners and every conversion after
       an overrange input within 0.83 LSB; the same decks at the eight crossings (``make
       crossings-convert`` on bb37264) gave the clamp codes too. The negative rail at ss_cold,
       which read 34 for 0 in the CI run of d2faa7d, was closed by the full refresh switches
   * - R38
     - Loop decks used ideal 10 uA; the bias gave 7 uA at ss_hot, where stage 1 crossed 20 MHz.
     - serious
     - rsil and rppd in series as bias resistor; decks take the bias block's current.
     - ``loop1``, ``make crossings``
     - met, 25.9 MHz worst
