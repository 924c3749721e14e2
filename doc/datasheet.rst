saccade-ring datasheet
======================

saccade-ring is a crystal-less clock generator on SKY130 1.8 V devices. It makes eight
CMOS phases at 192 MHz, 45 degrees apart, for the 651 ps timing step of a hybrid digital
PWM. A replica-biased ring of four symmetric-load delay cells runs from one control
current, the sum of a 7-bit frequency DAC fed from an outside 10 uA reference and two
5-bit DACs that weight a PTAT and a CTAT current. A two-point trim at 20 and 80 C sets the
three codes, so that the weighted currents cancel the ring's own temperature coefficient.

This first issue holds the figures of the CI run on commit 577c05c. Rows still open are
marked open and stand among the caveats.

Features
--------

* 192 MHz, eight phases 45 degrees apart (P[k] leads P[k+1], P7 leads P0)
* No crystal and no logic in the IP, with the trim codes on static pins
* Two-point trim at 20 and 80 C and 1.8 V, done by Python product code on the tester
* 7-bit frequency code spanning at least 25% either side of 192 MHz at tt
* 5-bit PTAT and CTAT weights for a temperature coefficient of either sign
* 1.62 to 1.98 V, 0 to 100 C
* 1.84 mW at tt, 1.8 V and 27 C with every output loaded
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

* CI: ``make test`` on a clean clone of commit 577c05c; the CI run on commit cca0922 gave
  the same transistor figures, and the model's rows and its phase part come from it. Every whole-circuit figure comes
  from the drawn core, extracted with its capacitance, beside the schematics of the bias
  and the DACs (extracted core). The converter bench runs one schematic converter.
* trim-mismatch: ``make trim-mismatch`` on commit e5bc13a (the same circuit), ten
  fixed-seed tt samples, each trimmed on its own. It is recorded outside CI.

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
     - 199.05
     - 
     - MHz
     - 182.4 to 201.6
     - CI, extracted core
     - met
   * - Frequency at F = 0
     - TN = TP = 0, tt
     - 
     - 126.40
     - 
     - MHz
     - at most 144
     - CI, extracted core
     - met
   * - Frequency at F = 127
     - TN = TP = 0, tt
     - 
     - 256.06
     - 
     - MHz
     - at least 240
     - CI, extracted core
     - met
   * - Trimmed error, 1.8 V
     - 0 to 100 C, each corner trimmed on its own
     - 
     - 0.26
     - 0.30
     - %
     - at most 1.0
     - CI, extracted core
     - met
   * - Trimmed error, full range
     - 1.62 to 1.98 V, 0 to 100 C
     - 
     - 1.97
     - 1.97
     - %
     - at most 2.5
     - CI, extracted core
     - met
   * - Trimmed error on mismatch samples
     - 10 tt samples, 1.8 V / full range
     - 
     - 
     - 0.58 / 2.26
     - %
     - 1.0 / 2.5
     - trim-mismatch, extracted core
     - met
   * - Adjacent-phase spacing error
     - 40 tt samples, from 45 deg
     - 
     - 
     - 9.66
     - deg
     - at most 3
     - CI, extracted core
     - open
   * - Duty cycle
     - every output, 40 tt samples
     - 47.87
     - 
     - 53.72
     - %
     - 46 to 54
     - CI, extracted core
     - met
   * - Adjacent-phase spacing sigma
     - kit threshold mismatch, tt / slow / fast
     - 2.79
     - 3.14
     - 4.23
     - deg
     - 
     - CI, model (moves from the extracted core)
     - 
   * - Duty-cycle sigma
     - kit threshold mismatch, tt / slow / fast
     - 0.99
     - 0.99
     - 1.18
     - %
     - 
     - CI, model (moves from the extracted core)
     - 
   * - Outputs that run
     - F = 64 after a supply ramp
     - 
     - 8
     - 
     - 
     - 8 at every corner
     - CI, extracted core
     - open at slow
   * - Start-up and bracket
     - slow, 40 samples, F = 0 and 127
     - 
     - 
     - 
     - 
     - 38 of 40
     - CI, extracted core
     - open, no figure
   * - Power
     - F = 64, tt, outputs loaded
     - 
     - 1.84
     - 
     - mW
     - at most 2.2
     - CI, extracted core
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
     - 88.7 / 62.7 / 76.9 / 63.1
     - 
     - 
     - deg
     - at least 45
     - CI, schematic (replica: extracted core)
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
     - 349
     - 
     - ps
     - at most 150
     - CI, schematic converter
     - open
   * - Converter delay sigma
     - rising output, 40 tt samples
     - 
     - 21.9
     - 
     - ps
     - at most 6
     - CI, schematic converter
     - open
   * - Converter rise/fall skew
     - every corner
     - 
     - 2.6
     - 26.2
     - ps
     - at most 25
     - CI, schematic converter
     - open
   * - Core phase spacing error
     - core alone near 192 MHz, every corner
     - 
     - 
     - 0.058
     - deg
     - at most 3
     - CI, extracted
     - met
   * - Ring-node capacitance spread
     - 32.7 fF a ring node
     - 
     - 
     - 0.15
     - %
     - at most 0.9
     - CI, extracted
     - met
   * - Model against transistors
     - trimmed frequency, 0 to 100 C, 1.8 V
     - 
     - 0.041
     - 0.041
     - %
     - at most 0.5
     - CI, model
     - met
   * - Phase noise at 1 MHz (stretch)
     - upper estimate from .noise
     - 
     - -88.1
     - -88.1
     - dBc/Hz
     - -105
     - CI, model
     - missed
   * - Period jitter, RMS (stretch)
     - upper estimate from .noise
     - 
     - 6.53
     - 7.44
     - ps
     - 2.5
     - CI, model
     - missed

Frequency and trim
------------------

The control current is I_CTL = I_F(F) + TN I_P(T) + TP I_C(T), and the ring's frequency
rises roughly as I_CTL^0.6 at tt. The ring alone falls with temperature at a constant
current (-150, -215 and -68 ppm/K at tt, slow and fast), so TN does the main correction
and TP covers a part whose slope comes out positive.

=========== ======= ======== =============================================================
Code        Range   Centre   Step near 192 MHz (model of the CI run)
=========== ======= ======== =============================================================
F[6:0]      0..127  64       0.58%, 0.60% and 0.56% of frequency at tt, slow and fast
TN[4:0]     0..31   0        +21.7, +18.6 and +26.6 ppm/K of slope
TP[4:0]     0..31   0        -16.3, -14.1 and -19.5 ppm/K of slope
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
slope was -155, -224 and -37 ppm/K at tt, slow and fast, and the trim chose F = 48, 47
and 51 with TN = 7, 12 and 1 and TP = 0.

.. figure:: f_temperature.png

   Frequency against temperature before trim (model of the CI run) and after trim at
   1.62, 1.8 and 1.98 V (trim bench of the CI run, extracted core), from ``make plots``.

.. figure:: f_code.png

   Frequency against F with TN = TP = 0 at 27 C, from the model of the CI run
   (``make model-records`` and ``make plots``).

Phases and duty cycle
---------------------

P0 to P3 are the positive outputs of ring stages 1 to 4 and P4 to P7 their negative
outputs, each through its own converter. The spacing error is the worst distance of an
adjacent-phase spacing from 45 degrees, P7 to P0 included, over every sample of a
40-run fixed-seed mismatch set. The duty cycle is met on every output over the set. The
spacing is open, because each converter takes 349 ps with a rising-delay sigma of 21.9 ps,
while the extracted ring nodes alone, without mismatch, stay within 0.06 deg at every
corner.

The model's phase part sums the move of every spacing and duty cycle that each
transistor's kit threshold mismatch makes, read on the extracted core alone at 192 MHz
(design notes, Model, Phases and duty). In the CI run on commit cca0922 (model with moves
from the extracted core) it gives a spacing sigma of 3.14, 4.23 and 2.79 deg at tt, slow
and fast. At tt it puts the median worst of 40 instances at 9.59 deg and 93.5% of
instances over 3 deg, against 9.66 deg and 37 of 40 samples in the phases bench of the
same run, and the duty cycles at 48.32 to 53.90% (medians of the lowest and highest of
40) against 47.87 to 53.72%. The converters give 94 to 96% of the spacing variance, most
of it from their first-inverter NMOS (43 to 69%) and their input XMPA (18 to 22%).

.. figure:: phases.png

   Spacing error and duty-cycle range of each sample over the mismatch set (CI run,
   extracted core), from ``make plots``.

Start-up and settling
---------------------

The bias cores start on their own from a supply ramp. The frequency is planned to settle
within 0.2% of its final value 0.3 us after the end of a 0.2 us supply ramp and 0.1 us
after a code step. The clock bench reads each code at those times and refuses a read
that differs by more than 0.2% from the same code started from its operating point. At
tt and fast the reads after the ramp at F = 64 and after each code step agreed within
0.03%. At slow the read at F = 64 was 23.0% low (149.47 against 194.09 MHz), because the
reference line of the frequency DAC is still settling after the ramp, and at tt a read
at the F = 0 current 0.3 us after a ramp is 0.59% low. A count on a tester should start
no earlier than 0.1 us after a code change. How long the slow corner takes after a ramp
has not been measured.

At ss, 1.62 V and 0 C with the F = 127 current and TN = TP = 0 (about 30 uA), the ring can
rest in a stuck state from its operating point, with alternate stages off. At the
currents that the trim chooses it starts from a small asymmetry.

Power
-----

The IP draws 1.84 mW at tt, 1.8 V and 27 C with F = 64 and every output loaded, against
the specification's 2.2 mW. The four 100 uA ring tails take about 0.72 mW of it, and the
converters with their loads most of the rest. At fast the clock bench reads 2.46 mW.

Phase noise and jitter
----------------------

ngspice has no periodic noise analysis and its devices make no noise in a transient, so
the phase noise at 1 MHz and the period jitter are estimates from the delay cell's
``.noise`` and the ring's waveform, through the impulse-sensitivity model. The CI run
gives -88.1 to -89.1 dBc/Hz at 1 MHz and 6.5 to 7.4 ps RMS of period jitter over the
corners. Both are upper estimates, because the closed-form ISF overstates the sensitivity
on the flat parts of the drawn cell's wave. Both rows are stretch rows, printed and gating
nothing, and both are missed.

Caveats
-------

* ngspice drops the temperature coefficient of ``res_xhigh_po`` (the PDK gives a tc1
  near -2.5e-3 /K), because the device's body is a behavioural resistor. On silicon the
  CTAT current falls only a few hundred ppm/K while the PTAT current rises near
  +5800 ppm/K, so TN is smaller and TP does little. The model's silicon case carries the
  PDK's tc1 and tc2 and closes the trim within 0.46% at 1.8 V at every corner. A part
  whose ring comes out positive at fast would have little TP to correct it.
* The phase noise and jitter are upper estimates from ``.noise``, not from a periodic
  analysis.
* The output load is an estimate of 50 um of met1 and one flip-flop clock pin.
* At the trimmed codes the frequency moves 6.4 to 8.6%/V over the corners, against the
  4%/V that the plan allows, though the full-range row is met.

Open items
----------

The rows below are open, and stand in ``signoff/pending`` under these names:

* ``phase_spacing`` (converter mismatch)
* ``slow_start_bracket`` and ``function_corners`` at slow (settling after the ramp)
* ``conv_delay``, ``conv_delay_sigma`` and ``conv_skew``
* ``ring_spacing`` and ``ring_duty_max`` (core alone at slow and fast)
* ``freq_msb_inverted`` (a planted fault that is not caught while its read is refused)

The items ``supply``, ``settling_slow``,
``ring_stuck_slow``, ``temperature_window`` and ``trim_false_root`` are listed there too.
