Sourceprobe ADC datasheet
=========================

Sourceprobe is a 10-bit cyclic analog-to-digital converter for DC housekeeping measurement
inside a microcontroller on IHP SG13G2. It converts a differential input of ±1.2 V
(1 LSB = 2.34 mV) at 151.5 kS/s from a 5 MHz clock. The analog part runs on sg13_hv devices from
AVDD and the sequencer on sg13g2_stdcell logic from DVDD. A test mode lets a production tester
read offset, gain and noise from the converter's own codes.

The core is the ratio-independent multiply-by-two of Onodera, Tateishi and Tamaru ("A cyclic A/D
converter that does not require ratio-matched components", IEEE Journal of Solid-State
Circuits, February 1988), as described in "Design and measurement of a cyclic ADC in 65 nm CMOS"
(section 2.1.2). Each cycle doubles the residue whatever the ratio of its capacitors, the
amplifier offset is cancelled by correlated double sampling, and two comparators give 1.5 bits a
cycle, which the sequencer corrects into the 10-bit code.

Block diagram
-------------

::

   vip, vin --1k--> C0 switches --> STAGE 1 ----out1----> STAGE 2 ----out2----+--> comparators --> lvldn --+
                     ^  ^  ^        OTA, C0, C1, C2        OTA, C3            |    (taps 5/12, 7/12)        |
                     |  |  |        C2 join switch                            +--> C1 in store              |
                     |  |  +-- taps 3/12, 9/12 (test modes)                                                  |
   vrefp, vrefn --1k--> refbuf --> vrefp, vrefn --> ladder (12 x rsil) --> tap 6/12 --> cmbuf --> VCM        |
                                                                                                            |
   bias (constant gm) --> OTAs, refbuf, cmbuf                                                               |
                                                                                                            |
   clk --1k--> sequencer --> sg13g2 buffers --> level shifters and drivers --> switch gates <---------------+

Pins
----

============================  ========  =========  ==================================================
pin                           domain    direction  function and range
============================  ========  =========  ==================================================
vip, vin                      AVDD      in         differential input, ±1.2 V, common mode 1.5 V ± 0.15 V
vrefp_ext, vrefn_ext          AVDD      in         reference, 2.1 V and 0.9 V, buffered on chip
avdd, avss                              supply     3.0 to 3.6 V
dvdd                                    supply     1.08 to 1.32 V, ground shared with avss
clk                           DVDD      in         5 MHz clock
rst_n                         DVDD      in         asynchronous reset, active low
start                         DVDD      in         starts a conversion; held high, conversions follow back to back
tm[1:0]                       DVDD      in         test mode, latched at start
code[9:0]                     DVDD      out        result, valid from done until the next done
done                          DVDD      out        one-clock pulse at the end of a conversion
busy                          DVDD      out        high from start to done
============================  ========  =========  ==================================================

Operating conditions
--------------------

========================  ====================  =================================================
quantity                  range                 note
========================  ====================  =================================================
AVDD                      3.0 to 3.6 V          sg13_hv devices
DVDD                      1.08 to 1.32 V        sg13g2_stdcell logic
temperature               -40 to 125 C
clock                     5 MHz                 33 clocks a conversion, 151.5 kS/s
reference                 2.1 V and 0.9 V       each through up to 1 kohm
input source              up to 1 kohm          each side
========================  ====================  =================================================

The signed-off corners are tt (3.3 V, 1.2 V, 27 C), ss_cold (3.0 V, 1.08 V, -40 C), ss_hot
(3.0 V, 1.08 V, 125 C) and ff_hot (3.6 V, 1.32 V, 125 C), with the kit's worst-case passives at
the ss corners and best-case passives at ff_hot.

Conversion
----------

A conversion starts at the first rising clock edge at which ``start`` is seen high and takes
33 clocks. The input is sampled in the first clock, so it must be settled at that edge. ``busy``
rises with the first clock, and ``done`` pulses for one clock when the code is ready. With
``start`` held high the next conversion samples in the clock in which ``done`` rises. After
``rst_n`` is released, two clocks pass before ``start`` is seen.

After power-up, ``rst_n`` may be released 0.45 us after AVDD and DVDD reach full value and
``start`` raised at 0.75 us, and the first code is valid at ``done``, 7.5 us after the supplies
reach full value (ss_hot, the slowest corner, with a 0.4 us supply ramp). While cm_preset is
high the common-mode buffer runs at about five times its current, so VCM settles within the
reset. ``rst_n`` must not be released earlier.

An input beyond full scale, up to either pin at a rail, gives the clamp code, 1023 or 0, and the
next conversion is unaffected, with no reset. Each OTA has a clamp that acts in the first half of
every clock in which its stage is in unity feedback and brings a saturated stage back into the
input pair's range, and the output-side refresh switches of each CMFB pass the whole output swing,
so a saturated output stores no false common mode. Inputs with each pin at a rail and 4% beyond
full scale gave their clamp codes at the four corners (CI run of bb37264) and at the eight
crossings of the operating ranges (``make crossings-convert`` on bb37264).

Test modes
----------

=======  ===========================  ==========================================  =============
tm[1:0]  input sampled                code                                        ideal code
=======  ===========================  ==========================================  =============
00       vip - vin                    (D + 2048) >> 2, 0 to 1023
01       shorted (both plates on      D + 512, clamped to 0 to 1023, a quarter    512
         VCM)                         LSB a step
10       +Vref/2 from taps 9/12 and   normal mapping                              767.5
         3/12
11       -Vref/2 from taps 3/12 and   normal mapping                              255.5
         9/12
=======  ===========================  ==========================================  =============

D is the sum of the eleven decisions d(k)·2^(11-k). In the normal mapping every code edge sits
1/8 LSB below its ideal place, so a normal code reads 1/8 LSB high on average. The shorted mode
carries D itself, so its codes step a quarter LSB and round with no shift.

Tester procedure
----------------

The tester takes 1024 consecutive codes in mode 01 (6.8 ms at 151.5 kS/s) and 1024 codes in
each of modes 10 and 11, and runs ``model/tester.py`` on them::

   python3 model/tester.py shorted codes01.txt
   python3 model/tester.py gain codes10.txt codes11.txt

A record is a text file of decimal codes, one a line. The shorted codes are fitted by maximum
likelihood with a Gaussian of mean μ and standard deviation σ (in codes) seen through the
quantizer, so no separate quantization correction is needed. The results are:

- the input-referred offset, (μ - 512)/4 LSB, and the offset that normal codes show,
  (μ - 512)/4 + 1/8 LSB;
- the noise, σ/4 LSB rms;
- the gain, (m10 - m11)/512 from the mean codes of modes 10 and 11 (ideal 1);
- the mid-scale offset, (m10 + m11)/2 - 511.5 LSB.

Every figure comes with a profile-likelihood interval at 95% confidence. For noise σn of 1/8 LSB
or more the offset interval is ±1.96·√(σn² + 1/192)/√N LSB and the noise interval is
±1.96·(1 + 1/(192·σn²))/√(2N) of its value. With N = 1024 and 0.1 to 0.35 LSB rms of noise, the
offset is known to ±0.008 to ±0.022 LSB and the noise to ±6.5% to ±4.5%. 256 codes would give
±0.015 to ±0.044 LSB and ±13% to ±9%. A record with one or two distinct codes gives an upper
bound on the noise in place of a figure (0.042 LSB for a constant record of 1024 codes).

Below 0.5 LSB rms of noise the mean code of a fixed input is itself quantized, so the gain is
known only to ±1/512 and the mid-scale offset to ±0.5 LSB, whatever the number of codes. The
offset from mode 01 does not have this limit, because its steps are a quarter LSB.

The tester refuses a record that is empty, holds a line that is not a whole number or a code
outside 0 to 1023, has fewer than 16 codes, or holds a clipped code (0 or 1023). A code further
from the median than 8 codes or 8 robust standard deviations is excluded and counted, up to 1% of
the record, and more refuse it.

Results
-------

Every row of the specification, with its worst figure over the corners tt, ss_cold, ss_hot and
ff_hot, from one ``.ci/run`` on a clean clone of commit bb37264 (``signoff run`` on
``signoff/adc.toml`` and ``signoff/stage1.toml``), which ended SIGNOFF OPEN for both, every
miss being listed in ``signoff/pending``. Transistor figures simulate stage 1 from its
extracted layout and every other block from its schematic. Model figures come from the Python
model with parameters measured on those transistors at the same corner. Noise figures are
estimates from ``.noise``, because ngspice has no periodic noise analysis. Rows marked open stand
in ``signoff/pending``. The residue deck runs at ``reltol=5e-4``, whose gain error lies within 26 ppm
of a run ten times finer.

.. list-table::
   :header-rows: 1
   :widths: 34 10 12 10 22 12

   * - row
     - limit
     - worst
     - corner
     - source
     - status
   * - codes of four DC inputs against the ideal transfer (LSB)
     - ≤ 1.5
     - 0.83
     - ss_cold, ss_hot
     - transistors
     - met
   * - overrange inputs (each pin at a rail, 4% beyond full scale) against their clamp codes
     - 0 codes
     - 0
     - every corner
     - transistors
     - met
   * - in-range input converted right after an overrange input (LSB)
     - ≤ 1.5
     - 0.83
     - ss_cold, ss_hot
     - transistors
     - met
   * - test modes against their ideal codes (LSB)
     - ≤ 1.5
     - 0.50
     - tt only
     - transistors
     - met
   * - one-cycle residue gain error (ppm)
     - ≤ 300
     - 470
     - ss_cold
     - transistors
     - open (tt 216, ss_hot 235, ff_hot 11)
   * - one-cycle residue gain error with C2/C1 at 0.95 and 1.05 (ppm)
     - ≤ 300
     - 471
     - ss_cold
     - transistors
     - open (tt 215, ss_hot 233, ff_hot 10)
   * - first conversion's output common mode against the second's, a row of our own (mV)
     - ≤ 1
     - 0.034
     - ff_hot
     - transistors
     - met
   * - shorted-input offset before trim, worst of five seeds (LSB)
     - ≤ 1
     - 0.59
     - ff_hot
     - transistors
     - met (tt 0.44, ss_cold 0.36, ss_hot 0.33)
   * - power, both supplies (mW)
     - ≤ 20
     - 12.11
     - tt only
     - transistors, and the flow's estimate for the sequencer (0.050 mW)
     - met
   * - stage 1 loop unity-gain frequency, worst phase (MHz)
     - ≥ 25
     - 25.9
     - ss_hot
     - extracted layout
     - met
   * - stage 1 loop phase margin, worst phase (deg)
     - ≥ 60
     - 69.1
     - ss_hot
     - extracted layout
     - met
   * - stage 2 loop phase margin, worst phase (deg)
     - ≥ 60
     - 72.3
     - ff_hot
     - schematic
     - met
   * - common-mode loop phase margin, worst phase (deg)
     - ≥ 45
     - 72.8
     - ff_hot
     - extracted layout
     - met
   * - reference buffer phase margin (deg)
     - ≥ 60
     - 64.4
     - ff_hot
     - schematic
     - met
   * - common-mode buffer phase margin (deg)
     - ≥ 60
     - 88.9
     - ff_hot
     - schematic
     - met
   * - bias start-up after a 10 us supply ramp (us)
     - ≤ 10
     - 0
     - every corner
     - schematic
     - met
   * - INL over the full ramp (LSB)
     - ≤ 0.5
     - 0.16
     - ss_cold
     - model
     - met (tt 0.10, ss_hot 0.09, ff_hot 0.03)
   * - DNL over the full ramp (LSB)
     - ≤ 0.5
     - 0.13
     - ss_cold
     - model
     - met
   * - ENOB, full-scale sine (bit)
     - ≥ 9.3
     - 9.26
     - ss_hot
     - model, noise estimated
     - open (tt 9.41, ss_cold 9.49, ff_hot 9.29)
   * - shorted-input code noise, stretch row (LSB rms)
     - ≤ 0.35
     - 0.39
     - ss_hot
     - model, noise estimated
     - missed, gates nothing (tt 0.33, ss_cold 0.29, ff_hot 0.39)
   * - model against transistor codes, four DC inputs (LSB)
     - ≤ 1
     - 0
     - every corner
     - model and transistors
     - met
   * - sequencer bench failures and unknown outputs
     - 0
     - 0 and 0
     - no corner
     - RTL
     - met
   * - routing violations of the sequencer
     - 0
     - 0
     - no corner
     - routed sequencer
     - met
   * - setup and hold slack at the slow and fast corners with 5% derate (ns)
     - ≥ 0
     - 16.44 and 0.128
     - slow, fast
     - routed sequencer
     - met

The shorted-input offset over 50 mismatch seeds on the extracted stage 1 at tt (``make
mismatch``, circuit of commit 5f0f128, before the unity-phase clamps) has a worst of 0.539 LSB,
a mean of -0.034 LSB and a sigma of 0.246 LSB. The record is not run on the present circuit, nor
at the other corners.

Plots
-----

The INL, spectrum and loop plots are written by ``scripts/plots.py`` from the run folder of the
CI run of bb37264, the offset histogram by the same script from the 50-seed record on the
circuit of commit 5f0f128, and the layout picture by ``make picture``.

.. figure:: linearity.png

   INL and DNL of the model against code at the four corners.

.. figure:: spectrum.png

   Spectrum of the model's full-scale sine at ss_hot, the corner with the lowest ENOB.

.. figure:: loop_margins.png

   Phase margin of each loop in each phase at the four corners.

.. figure:: offset_histogram.png

   Shorted-input offset of 50 mismatch seeds at tt.

.. figure:: stage1_layout.png

   Stage 1 as drawn by ``layout/stage1.py``.
