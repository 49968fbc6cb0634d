Corner crossings
================

The short benches ran once at the crossings of the specification's ranges, on the schematic,
with ``make crossings`` on commit 36a4d5c (before the start-up clamp in the OTA). The corners are
in ``benches/crossings.toml``. Each figure is the worst of its rows at that corner, and the
figures that miss their limit are in bold.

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
     - **2.56**
     - 4.44
     - 3.33
     - **2.68**
     - 5.87
     - 3.83
   * - E2 - E1 (ns)
     - ≥ 3
     - 3.11
     - 5.09
     - 3.04
     - 3.49
     - 4.46
     - 4.55
   * - slowest driver (ns)
     - ≤ 15
     - 7.62
     - 12.3
     - 9.55
     - 8.88
     - 13.9
     - 10.8
   * - stage 1 loop UGB, worst phase (MHz)
     - ≥ 25
     - **no figure**
     - 33.6
     - 35.1
     - 38.9
     - 31.1
     - 29.7
   * - stage 1 loop PM, worst phase (deg)
     - ≥ 60
     - **no figure**
     - 70.6
     - 72.5
     - 69.0
     - 71.0
     - 78.0
   * - stage 2 loop PM, worse phase (deg)
     - ≥ 60
     - **no figure**
     - 69.5
     - 75.9
     - 72.7
     - 68.8
     - 77.8
   * - CMFB loop PM (deg)
     - ≥ 45
     - **no figure**
     - 80.1
     - 75.9
     - 71.2
     - 86.4
     - 77.1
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
     - 0.53
     - 1.04
     - 0.67
     - 0.63
     - 1.28
     - 0.97
   * - comparator kickback (mV)
     - ≤ 5
     - 3.85
     - 2.65
     - 3.01
     - 3.23
     - 2.02
     - 2.92

The ``reset`` bench and one conversion of the four DC inputs then ran at each crossing, on the
stage 1 schematic of commit c179c32 (``signoff sim benches/crossings.toml reset`` and
``make crossings-convert``, whose commands ran by hand two at a time):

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
     - 0.63
     - 0.83
     - 0.83
     - 0.63
     - 0.83
     - 1.17
   * - power, both supplies (mW)
     - ≤ 20
     - 16.8
     - 9.27
     - 11.5
     - 13.8
     - 9.34
     - 8.40
   * - output common mode after a 20 us reset (mV)
     - ≤ 50
     - 13.0
     - 22.0
     - 15.1
     - 13.9
     - 12.9
     - 20.9
   * - first residue after that reset, error (mV)
     - ≤ 1.6
     - 0.00001
     - 0.0009
     - 0.004
     - 0.0002
     - 0.0007
     - 0.0004

The conversions at ss with bcs passives and at ff with wcs passives first timed out at 80 minutes
after they had been set to the lowest priority beside a CI run; they were rerun from their own
decks with ``ngspice -b`` and ``scripts/figures.py convert``. Every conversion meets its rows.

Two failures are open and listed in ``signoff/pending``:

- The plate switches open 2.56 ns and 2.68 ns after the summing-node switches at the two cold
  crossings with AVDD at 3.6 V (ff, and sf with DVDD at 1.08 V), against 3 ns.
- At ff, 3.6 V, -40 C the AC decks of ``loop1``, ``loop2`` and ``cmfb`` fall back to gmin
  stepping and print no figure, so the loops there are not measured. The operating point that
  gmin stepping finds is the latched one, with both outputs of each stage at AVDD (see the design
  notes).
