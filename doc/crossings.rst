Corner crossings
================

The short benches ran once at the crossings of the specification's ranges with ``make crossings``
on commit bb37264; the corners are in ``benches/crossings.toml``. The three loop decks (loop1,
loop2 and cmfb) simulate the extracted stage 1, and the other short benches hold no stage 1.
Every deck takes the OTAs' and buffers' currents from the bias block. Each figure is the worst of
its rows at that corner, and figures that miss their limit are in bold.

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
     - tt, 3.0 V, 125 C
     - ss, 3.6 V / 1.08 V, 125 C, wcs passives
   * - E1 - E0 (ns)
     - ≥ 3
     - 3.60
     - 3.96
     - 3.92
     - 3.92
     - 3.63
     - 4.92
     - 4.27
     - 4.33
   * - E2 - E1 (ns)
     - ≥ 3
     - 4.11
     - 4.07
     - 4.16
     - 3.62
     - 3.54
     - 4.70
     - 4.03
     - 4.35
   * - slowest driver (ns)
     - ≤ 15
     - 9.7
     - 10.8
     - 11.1
     - 10.1
     - 10.8
     - 11.9
     - 11.4
     - 12.0
   * - stage 1 loop UGB, worst phase (MHz)
     - ≥ 25
     - 48.2
     - 39.7
     - 33.1
     - 40.1
     - 37.6
     - 26.8
     - 31.8
     - 26.1
   * - stage 1 loop PM, worst phase (deg)
     - ≥ 60
     - 68.0
     - 67.2
     - 71.2
     - 69.5
     - 63.7
     - 75.3
     - 68.4
     - 73.9
   * - stage 2 loop PM, worse phase (deg)
     - ≥ 60
     - 71.6
     - 70.5
     - 76.4
     - 73.8
     - 70.4
     - 77.5
     - 73.5
     - 77.6
   * - CMFB loop PM (deg)
     - ≥ 45
     - 70.4
     - 82.4
     - 77.6
     - 73.9
     - 89.2
     - 76.8
     - 88.5
     - 81.3
   * - reference buffer PM (deg)
     - ≥ 60
     - 63.2
     - 64.3
     - 64.9
     - 64.6
     - 64.6
     - 66.0
     - 65.3
     - 66.2
   * - common-mode buffer PM (deg)
     - ≥ 60
     - 88.9
     - 88.9
     - 89.2
     - 89.1
     - 89.0
     - 89.2
     - 89.1
     - 89.2
   * - operating points by plain Newton, steps taken
     - 0
     - 0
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
     - 1.16
     - 1.19
   * - comparator kickback (mV)
     - ≤ 5
     - 3.67
     - 2.63
     - 2.89
     - 3.12
     - 2.02
     - 2.83
     - 2.30
     - 2.23


The ``reset`` bench and the ``convert`` bench then ran at each crossing on the same commit
(``signoff sim benches/crossings.toml reset`` at the eight corners, and ``make
crossings-convert``). Each conversion run holds the two decks of ``convert``: each pin at a rail,
then -1.1 V and +1.1 V, and 4% beyond full scale of both signs, then -0.043 V and +0.37 V. The
power row counts both supplies over the eight conversions, as in ``convert``, and its limit holds
at tt alone.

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
     - tt, 3.0 V, 125 C
     - ss, 3.6 V / 1.08 V, 125 C, wcs passives
   * - DC codes, worst of four inputs (LSB)
     - ≤ 1.5
     - 0.37
     - 0.83
     - 0.37
     - 0.37
     - 0.83
     - 0.37
     - 0.83
     - 0.37
   * - overrange inputs against their clamp codes, worst of four (codes)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - in-range input after an overrange input, worst of four (LSB)
     - ≤ 1.5
     - 0.37
     - 0.83
     - 0.37
     - 0.37
     - 0.83
     - 0.37
     - 0.83
     - 0.37
   * - model against transistor codes (LSB)
     - ≤ 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - power, both supplies (mW)
     - ≤ 20
     - 17.18
     - 12.20
     - 12.46
     - 14.65
     - 12.21
     - 12.51
     - 10.23
     - 12.03
   * - output common mode after a 20 us reset (mV)
     - ≤ 50
     - 4.8
     - 40.3
     - 15.6
     - 11.8
     - 7.9
     - 23.1
     - 14.7
     - 15.0
   * - first residue after that reset, error (mV)
     - ≤ 1.6
     - 0.085
     - 0.046
     - 0.073
     - 0.071
     - 0.079
     - 0.078
     - 0.052
     - 0.060


Every row holds at every crossing. The stage 1 loop's worst crossover is 26.1 MHz, in the add
phase at ss, 3.6 V, 125 C, and its worst margin 63.7 deg, in refuge at ss with bcs passives. The
switch order at the cold crossings with AVDD at 3.6 V, which missed 3 ns on commit 36a4d5c
(2.56 ns at ff and 2.68 ns at sf), has held since the late edges were set by rppd resistors.
