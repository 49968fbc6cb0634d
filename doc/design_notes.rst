Design notes
============

Each entry is a design failure met while building the converter, with its cause and the fix.

Sequencer
---------

- The first bench run flagged overlapping plate switches on every clock, yet the controls were
  right. Cause: Icarus mis-evaluated ``$countones`` of a concatenation inside an ``if``. Fix: the
  bench adds the switch states as integers.
- Back-to-back conversions read the old input. Cause: with start held high the next conversion
  samples in the same clock in which done rises, so an input changed after done comes too late.
  Fix: the bench changes the input during the conversion before.
- Shorted-input codes with a quarter-LSB step missed their ideal by up to 0.7 steps. Cause: the
  ideal assumed the 1/8 LSB edge shift of the normal codes, but the quarter-LSB code rounds with
  no shift. Fix: the ideal shorted code is 512 plus four steps per LSB of offset.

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
