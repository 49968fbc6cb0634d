Corner crossings
================

The short benches ran once at the crossings of the specification's ranges with ``make crossings``
on commit bda7dbd, whose circuit is that of 9519231; the corners are in ``benches/crossings.toml``.
The three loop decks (loop1, loop2 and cmfb) simulate the extracted stage 1, and the other short
benches hold no stage 1. Each figure is the worst of its rows at that corner, and figures that miss their
limit are in bold.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ff, 3.6 V, -40 C
     - ff, 3.0 V, 125 C
     - ss, 3.6 V / 1.08 V, -40 C
     - sf, 3.6 V / 1.08 V, -40 C
     - ss, bcs passives
     - ff, wcs passives
   * - E1 - E0 (ns)
     - ≥ 3
     - 3.60
     - 3.96
     - 3.92
     - 3.92
     - 3.63
     - 4.92
   * - E2 - E1 (ns)
     - ≥ 3
     - 4.11
     - 4.07
     - 4.16
     - 3.62
     - 3.54
     - 4.70
   * - slowest driver (ns)
     - ≤ 15
     - 9.7
     - 10.8
     - 11.1
     - 10.1
     - 10.8
     - 11.9
   * - stage 1 loop UGB, worst phase (MHz)
     - ≥ 25
     - 37.3
     - 29.2
     - 31.3
     - 34.0
     - 28.3
     - 25.9
   * - stage 1 loop PM, worst phase (deg)
     - ≥ 60
     - 62.4
     - 66.3
     - 69.2
     - 65.5
     - 66.6
     - 74.0
   * - stage 2 loop PM, worse phase (deg)
     - ≥ 60
     - 69.0
     - 68.5
     - 75.4
     - 72.1
     - 67.8
     - 76.9
   * - CMFB loop PM (deg)
     - ≥ 45
     - 55.7
     - 65.2
     - 67.3
     - 61.2
     - 70.2
     - 65.2
   * - reference buffer PM (deg)
     - ≥ 60
     - 63.2
     - 64.5
     - 64.9
     - 64.6
     - 64.8
     - 66.0
   * - common-mode buffer PM (deg)
     - ≥ 60
     - 89.0
     - 89.0
     - 89.2
     - 89.1
     - 89.0
     - 89.2
   * - operating points by plain Newton, steps taken
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - bias start-up (us)
     - ≤ 10
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator decision (ns)
     - ≤ 20
     - 0.48
     - 1.04
     - 0.63
     - 0.61
     - 1.28
     - 0.95
   * - comparator kickback (mV)
     - ≤ 5
     - 3.67
     - 2.63
     - 2.89
     - 3.12
     - 2.02
     - 2.83

The ``reset`` bench and the ``convert`` bench then ran at each crossing on the same circuit
(``signoff sim benches/crossings.toml reset`` at each corner, and ``make crossings-convert``). Each
conversion run holds the two decks of ``convert``: each pin at a rail, then -1.1 V and +1.1 V, and
4% beyond full scale of both signs, then -0.043 V and +0.37 V.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ff, 3.6 V, -40 C
     - ff, 3.0 V, 125 C
     - ss, 3.6 V / 1.08 V, -40 C
     - sf, 3.6 V / 1.08 V, -40 C
     - ss, bcs passives
     - ff, wcs passives
   * - DC codes, worst of four inputs (LSB)
     - ≤ 1.5
     - 0.83
     - 0.83
     - 0.83
     - 0.83
     - 0.83
     - 1.17
   * - overrange inputs against their clamp codes, worst of four (codes)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - in-range input after an overrange input, worst of four (LSB)
     - ≤ 1.5
     - 0.83
     - 0.83
     - 0.83
     - 0.83
     - 0.83
     - 1.17
   * - model against transistor codes (LSB)
     - ≤ 1
     - 0
     - 1
     - 0
     - 0
     - 0
     - 0
   * - power, both supplies (mW)
     - ≤ 20
     - 17.71
     - 9.03
     - 12.06
     - 14.58
     - 8.91
     - 9.26
   * - output common mode after a 20 us reset (mV)
     - ≤ 50
     - 17.9
     - 25.9
     - 19.9
     - 19.2
     - 17.2
     - 24.4
   * - first residue after that reset, error (mV)
     - ≤ 1.6
     - 0.673
     - 0.061
     - 0.475
     - 0.502
     - 0.011
     - 0.380

The conversion run at ff, 3.6 V, -40 C first stopped in the model's noise deck, whose operating
point fell back to gmin stepping. It ran again on commit 9519231, which gives that deck the loop
decks' guesses, and the other five ran on bda7dbd. The power row counts both supplies over the
eight conversions, as in ``convert``.

Every row holds at every crossing. The switch order at the cold crossings with AVDD at 3.6 V,
which missed 3 ns before (2.56 ns at ff and 2.68 ns at sf on commit 36a4d5c), now has 3.60 ns and
3.92 ns, with the late edges set by rppd resistors. The loop decks at ff, 3.6 V, -40 C, which fell
into the latched state before, now find their operating point by plain Newton iteration.
