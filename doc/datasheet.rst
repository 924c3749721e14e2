saccade-ring datasheet (draft)
==============================

saccade-ring is a crystal-less clock generator on SKY130 1.8 V devices. It makes eight
CMOS phases at 192 MHz, 45 degrees apart, for the 651 ps timing step of a hybrid digital
PWM. A replica-biased ring of four symmetric-load delay cells runs from one control
current, the sum of a 7-bit frequency DAC fed from an outside 10 uA reference and two
5-bit DACs that weight a PTAT and a CTAT current. A two-point trim at 20 and 80 C sets the
three codes, so that the weighted currents cancel the ring's own temperature coefficient.

This draft holds the figures of the CI run on commit dc5c694. They will be replaced by
those of the final CI run, and no row is marked met here that is not met in that run.

Features
--------

* 192 MHz, eight phases 45 degrees apart (P[k] leads P[k+1], P7 leads P0)
* No crystal and no logic in the IP, with the trim codes on static pins
* Two-point trim at 20 and 80 C and 1.8 V, done by Python product code on the tester
* 7-bit frequency code spanning at least 25% either side of 192 MHz at tt
* 5-bit PTAT and CTAT weights for a temperature coefficient of either sign
* 1.62 to 1.98 V, 0 to 100 C
* 1.15 mW at tt, 1.8 V and 27 C with every output loaded (schematic)
* Drawn core (replica bias, ring with two dummy cells and eight converters) in Magic,
  built from the PDK's device generators

Block diagram
-------------

::

   IREF (10 uA out of pin)        F[6:0]
     |                              |
     +--> idac_freq ---------------+|                     ring_core
                                   v|
   ptat_core --vbp--> idac_ptat --TN[4:0]--> ICTL --> replica_bias --vbn,vctl--> 4 x delay_cell
      |vbe                                   ^                                    (+2 dummies)
      v                                      |                                        | 8 phases
   ctat_gen  --vbc--> idac_ctat --TP[4:0]----+                                   8 x diff2cmos --> P[7:0]

The structure follows "A 8 Phases 192 MHz Crystal-Less Clock Generator with PVT
Calibration" (T.-C. Lu et al., IEICE Trans. Fundamentals, 2017), Section 2.

Pins
----

========== ========= =====================================================================
Pin        Direction Description
========== ========= =====================================================================
VDD, VSS   supply    one domain, 1.62 to 1.98 V
IREF       input     10 uA reference, sunk by the outside source. The pin must stay at
                     least 0.4 V above VSS. It sits at 0.82 V at tt (0.71 V at slow,
                     0.91 V at fast)
F[6:0]     input     frequency code, binary, F = 64 at the centre
TN[4:0]    input     weight of the PTAT current, which corrects a negative temperature
                     coefficient
TP[4:0]    input     weight of the CTAT current, which corrects a positive temperature
                     coefficient
P[7:0]     output    CMOS phases, P[k] leads P[k+1] by 45 degrees
========== ========= =====================================================================

Every code pin is static and must be held at VDD or VSS. Nothing clocks the codes in.

Operating conditions
--------------------

Every figure below was simulated with each output driving the clock pin of a
``sky130_fd_sc_hd__dfxtp_1`` behind 50 um of met1 (an RC estimate), IREF fed by a 10 uA
sink with 10 MOhm and 1 pF, and the codes driven through 1 kOhm. The corners are:

====== ======= ======= ====== ========
Corner Process VDD     Temp   Passives
====== ======= ======= ====== ========
tt     tt      1.8 V   27 C   typical
slow   ss      1.62 V  0 C    high R, C
fast   ff      1.98 V  100 C  low R, C
====== ======= ======= ====== ========

Electrical characteristics
--------------------------

Typ is the tt figure and min or max the worst over the corners or samples named. The
runs are:

* CI: ``make test`` on a clean clone of commit dc5c694. Whole-circuit figures come from
  the schematic with an estimate of 3 fF on each ring node. Figures marked extracted
  come from the drawn core alone (``signoff/ring_core.toml``).
* trim-mismatch: ``make trim-mismatch`` on commit dc5c694, ten fixed-seed tt samples,
  each trimmed on its own (schematic). It is recorded outside CI.

.. list-table::
   :header-rows: 1
   :widths: 22 22 7 7 7 6 12 9 8

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run
     - State
   * - Frequency, untrimmed
     - F = 64, TN = TP = 0, tt
     -
     - 193.32
     -
     - MHz
     - 182.4 to 201.6
     - CI, schematic
     - met
   * - Frequency at F = 0
     - TN = TP = 0, tt
     -
     - 123.24
     -
     - MHz
     - at most 144
     - CI, schematic
     - met
   * - Frequency at F = 127
     - TN = TP = 0, tt
     -
     - 246.21
     -
     - MHz
     - at least 240
     - CI, schematic
     - met
   * - Trimmed error, 1.8 V
     - 0 to 100 C, each corner trimmed on its own
     -
     - 0.28
     - 0.30
     - %
     - at most 1.0
     - CI, schematic
     - met
   * - Trimmed error, full range
     - 1.62 to 1.98 V, 0 to 100 C
     -
     - 1.63
     - 1.75
     - %
     - at most 2.5
     - CI, schematic
     - met
   * - Trimmed error on mismatch samples
     - 10 tt samples, 1.8 V / full range
     -
     -
     - 0.37 / 1.64
     - %
     - 1.0 / 2.5
     - trim-mismatch, schematic
     - met
   * - Adjacent-phase spacing error
     - 40 tt samples, from 45 deg
     -
     -
     - 12.3
     - deg
     - at most 3
     - CI, schematic
     - open
   * - Duty cycle
     - every output, 40 tt samples
     - 45.85
     -
     - 55.19
     - %
     - 46 to 54
     - CI, schematic
     - open
   * - Outputs that run
     - F = 64 after a supply ramp
     -
     - 8
     -
     -
     - 8 at every corner
     - CI, schematic
     - open at slow
   * - Start-up and bracket
     - slow, 40 samples, F = 0 and 127
     -
     -
     -
     -
     - 38 of 40
     - CI, schematic
     - open, no figure
   * - Power
     - F = 64, tt, outputs loaded
     -
     - 1.15
     -
     - mW
     - at most 2.2
     - CI, schematic
     - met
   * - Bias start-up (PTAT / CTAT)
     - 1 us supply ramp, to 1% of final current
     -
     -
     - 4.3 / 2.0
     - us
     - at most 20
     - CI, schematic
     - met
   * - Loop phase margin
     - PTAT / CTAT / replica / reference loop
     - 88.7 / 62.7 / 78.2 / 63.1
     -
     -
     - deg
     - at least 45
     - CI, schematic
     - met
   * - Frequency DAC DNL
     - 3 sigma, 40 tt samples
     -
     - 0.231
     -
     - LSB
     - at most 0.45
     - CI, schematic
     - met
   * - Converter delay
     - one diff2cmos at its flip-flop load, tt
     -
     - 557
     -
     - ps
     - at most 150
     - CI, schematic
     - open
   * - Converter delay sigma
     - rising output, 40 tt samples
     -
     - 38.0
     -
     - ps
     - at most 6
     - CI, schematic
     - open
   * - Converter rise/fall skew
     - every corner
     -
     -
     - 72
     - ps
     - at most 25
     - CI, schematic
     - open
   * - Core phase spacing error
     - core alone at 123 / 116 / 132 MHz (tt / slow / fast)
     -
     -
     - 0.12
     - deg
     - at most 3
     - CI, extracted
     - met at those frequencies
   * - Ring-node capacitance spread
     - 32.2 fF a ring node
     -
     -
     - 0.13
     - %
     - at most 0.9
     - CI, extracted
     - met
   * - Model against transistors
     - trimmed frequency, 0 to 100 C, 1.8 V
     -
     -
     -
     - %
     - at most 0.5
     - no model yet
     - open
   * - Phase noise at 1 MHz (stretch)
     - estimate
     -
     -
     -
     - dBc/Hz
     - -105
     - no noise bench yet
     - open
   * - Period jitter, RMS (stretch)
     - estimate
     -
     -
     -
     - ps
     - 2.5
     - no noise bench yet
     - open

Frequency and trim
------------------

The control current is I_CTL = I_F(F) + TN I_P(T) + TP I_C(T), and the ring's frequency
rises roughly as I_CTL^0.7. The ring alone falls with temperature at a constant current,
so TN does the main correction and TP covers a part whose slope comes out positive.

=========== ======= ======== =============================================================
Code        Range   Centre   Step near 192 MHz (CI, schematic)
=========== ======= ======== =============================================================
F[6:0]      0..127  64       0.50% of frequency at tt and slow, 0.49% at fast
TN[4:0]     0..31   0        +19, +17 and +23 ppm/K of slope at tt, slow and fast
TP[4:0]     0..31   0        lowers the slope (its step is not printed by the trim bench)
=========== ======= ======== =============================================================

The trim (``saccade_ring/trim.py``) uses only frequencies measured at 20 and 80 C at
1.8 V, at most 12 of them:

1. F is found for about 192 MHz at 20 C with TN = TP = 0, because the temperature DACs'
   gains scale with the operating current.
2. At that F the untrimmed slope is measured, and each temperature DAC is probed at a
   code of 16 with F lowered to hold the frequency near the target.
3. TN is fitted for a negative slope or TP for a positive one, and F from the offset.
4. The fitted codes are measured once at 20 and 80 C, and the temperature code and F are
   corrected from the residual slope and offset.

On a tester the measurements come from a frequency counter. In the CI run the untrimmed
slope was -380, -326 and -341 ppm/K at tt, slow and fast, and the trim chose
F = 38, 47 and 37 with TN = 19, 19 and 15 and TP = 0.

.. figure:: f_temperature.png

   Frequency against temperature before trim (model records) and after trim at 1.62,
   1.8 and 1.98 V (trim bench), from ``make plots``. The caption line of the plot names
   its run and whether it is schematic or extracted.

.. figure:: f_code.png

   Frequency against F with TN = TP = 0 (model records), from ``make plots``.

Phases and duty cycle
---------------------

P0 to P3 are the positive outputs of ring stages 1 to 4 and P4 to P7 their negative
outputs, each through its own converter. The spacing error is the worst distance of an
adjacent-phase spacing from 45 degrees, P7 to P0 included, over every sample of a
40-run fixed-seed mismatch set. Both the spacing and the duty cycle are open today,
because the first-cut converter is slow (557 ps) and poorly matched (38 ps sigma).

.. figure:: phases.png

   Spacing error and duty-cycle range of each sample over the mismatch set, from
   ``make plots``.

Start-up and settling
---------------------

The bias cores start on their own from a supply ramp. The frequency is planned to settle
within 0.2% of its final value 0.3 us after the end of a 0.2 us supply ramp and 0.1 us
after a code step (the architecture, Budgets). The clock bench reads each code at those times and
refuses a read that differs by more than 0.2% from the same code started from its
operating point. At tt and fast the reads agreed within 0.03% (CI, schematic). At slow
the read at F = 64 was 23% low (144.8 against 188.6 MHz), because the reference line of
the frequency DAC overshoots after the ramp. A count on a tester should start no earlier
than 0.1 us after a code change.

Power
-----

The IP draws 1.15 mW at tt, 1.8 V and 27 C with F = 64 and every output loaded (CI,
schematic), against the specification's 2.2 mW. The four 60 uA ring tails take about
0.43 mW of it (``signoff sim signoff/saccade_ring.toml ring --corner tt``, schematic), and
the converters with their loads most of the rest.

Phase noise and jitter
----------------------

ngspice has no periodic noise analysis and its devices make no noise in a transient, so
the phase noise at 1 MHz and the period jitter will be estimates, taken from the delay
cell's ``.noise`` through the model. Neither estimate exists yet. Both rows are stretch
rows, printed and gating nothing.

Caveats
-------

* ngspice drops the temperature coefficient of ``res_xhigh_po`` (the PDK gives a tc1
  near -2.5e-3 /K), because the device's body is a behavioural resistor. On silicon the
  CTAT current will fall only a few hundred ppm/K while the PTAT current rises near
  +5800 ppm/K, so the trimmed codes will differ from the simulated ones, TN being
  smaller. The trim itself measures the part and does not depend on the model.
* The phase noise and jitter are estimates from ``.noise``, not from a periodic
  analysis.
* Every whole-circuit figure comes from the schematic with 3 fF of estimated wiring on
  each ring node. The drawn core extracts 32.2 fF a node and runs near 123 MHz at the
  schematic's current, so it is not yet in the whole circuit. The binding rows ask for
  the extracted core.
* The output load is an estimate of 50 um of met1 and one flip-flop clock pin.

Open items
----------

The rows below are open, and stand in ``signoff/pending`` under these names:

* ``phase_spacing``, ``duty_cycle_min`` and ``duty_cycle_max`` (first-cut converter)
* ``slow_start_bracket`` and ``function_corners`` at slow (settling after the ramp)
* ``conv_delay``, ``conv_delay_sigma`` and ``conv_skew``
* ``ring_spacing``, ``ring_duty_min`` and ``ring_duty_max`` (core alone at slow and fast)
* ``model_agreement`` (model not built)
* ``freq_msb_inverted`` (a planted fault that is not caught while its read is refused)

The parts ``model``, ``noise_bench``, ``datasheet``, ``faults``, ``extracted_core``,
``supply`` and ``settling_slow`` are listed there too. At the trimmed codes the frequency
moves 6.5 to 8.1%/V over the corners (trim bench sweeps, schematic), against the 4%/V of
the architecture, Budgets.
