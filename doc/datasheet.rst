saccade-ring datasheet
======================

saccade-ring is a crystal-less clock generator on SKY130 1.8 V devices. It makes eight
CMOS phases at 192 MHz, 45 degrees apart, for the 651 ps timing step of a hybrid digital
PWM. A replica-biased ring of four symmetric-load delay cells runs from one control
current, the sum of a 7-bit frequency DAC fed from an outside 10 uA reference and two
5-bit DACs that weight a PTAT and a CTAT current. A two-point trim at 20 and 80 C sets the
three codes, so that the weighted currents cancel the ring's own temperature coefficient.

This edition holds the figures of the CI run on commit 22c0986.
The plots and the code-step table come from the CI run on commit 577c05c, with the released
PMOS-array DAC. Rows still open are marked open and stand among the caveats.

Features
--------

* 192 MHz, eight phases 45 degrees apart (P[k] leads P[k+1], P7 leads P0)
* No crystal and no logic in the IP, with the trim codes on static pins
* Two-point trim at 20 and 80 C and 1.8 V, done by Python product code on the tester
* 7-bit frequency code spanning at least 25% either side of 192 MHz at tt
* 5-bit PTAT and CTAT weights for a temperature coefficient of either sign
* 1.62 to 1.98 V, 0 to 100 C
* 1.60 mW at tt, 1.8 V and 27 C with F = 64 and every output loaded, once the bias has
  settled (Power)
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
                     least 0.4 V above VSS. It sits at 0.67 V at tt (0.44 V at slow,
                     0.97 V at fast)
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

* CI: ``make test`` on a clean clone of commit 22c0986, the model's rows and its phase part
  included. Every whole-circuit figure comes
  from the drawn core, extracted with its capacitance, beside the schematics of the bias
  and the DACs (extracted core). The converter bench runs one schematic converter.
* trim-mismatch: ``make trim-mismatch`` on commit daa9721 (before the PTAT core's start-up branch changed), ten
  fixed-seed tt samples, each trimmed on its own. It is recorded outside CI. Sample 8 stalled
  in its sweep and has no figure.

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
     - 197.70
     - 
     - MHz
     - 182.4 to 201.6
     - CI, extracted core
     - met
   * - Frequency at F = 0
     - TN = TP = 0, tt
     - 
     - 125.33
     - 
     - MHz
     - at most 144
     - CI, extracted core
     - met
   * - Frequency at F = 127
     - TN = TP = 0, tt
     - 
     - 254.36
     - 
     - MHz
     - at least 240
     - CI, extracted core
     - met
   * - Trimmed error, 1.8 V
     - 0 to 100 C, each corner trimmed on its own
     - 
     - 0.24
     - 0.38
     - %
     - at most 1.0
     - CI, extracted core
     - met
   * - Trimmed error, full range
     - 1.62 to 1.98 V, 0 to 100 C
     - 
     - 2.08
     - 2.11
     - %
     - at most 2.5
     - CI, extracted core
     - met
   * - Trimmed error on mismatch samples
     - 10 tt samples, 1.8 V / full range
     - 
     - 
     - 0.32 / 2.17
     - %
     - 1.0 / 2.5
     - trim-mismatch, extracted core
     - 9 of 10 met, one without a figure
   * - Adjacent-phase spacing error
     - 40 tt samples, from 45 deg
     - 
     - 
     - 8.81
     - deg
     - at most 3
     - CI, extracted core
     - open
   * - Duty cycle
     - every output, 40 tt samples
     - 48.09
     - 
     - 53.52
     - %
     - 46 to 54
     - CI, extracted core
     - met
   * - Adjacent-phase spacing sigma
     - kit threshold mismatch, tt / fast
     - 2.79
     - 3.14
     - 
     - deg
     - 
     - CI, model (moves from the extracted core)
     - 
   * - Duty-cycle sigma
     - kit threshold mismatch, tt / fast
     - 0.99
     - 0.99
     - 1.00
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
     - met
   * - Start-up and bracket
     - slow, 40 samples, F = 0 after a ramp and F = 127
     - 
     - 
     - 
     - 
     - 38 of 40
     - CI, extracted core
     - open, 24 of 40
   * - Power
     - F = 64, tt, outputs loaded, mean over ten periods read 0.3 us after a 0.2 us ramp
     - 
     - 1.58
     - 
     - mW
     - at most 2.2
     - CI, extracted core
     - met
   * - Bias start-up (PTAT / CTAT)
     - 1 us supply ramp, to 1% of final current
     - 
     - 
     - 4.8 / 5.3
     - us
     - at most 20
     - CI, schematic
     - met
   * - Bias restart (PTAT)
     - 2 us at 0 V, 1 us ramp back, to 1% of the value before
     - 
     - 4.1
     - 4.6
     - us
     - at most 20
     - CI, schematic
     - met
   * - Start-up, untrimmed
     - 0.2 us ramp to 0.2% of final frequency, F = 64, TN = TP = 0
     - 
     - 0.110
     - 0.121
     - us
     - at most 0.5
     - CI, extracted core
     - met
   * - Start-up, trimmed
     - PTAT / CTAT DAC outputs at full scale to 0.3%, 1 us ramp
     - 
     - 4.84 / 3.77
     - 6.03 / 5.61
     - us
     - 
     - CI, schematic
     - 
   * - Frequency DAC settling
     - output to 1% after a 0.2 us ramp, F = 64 and 127
     - 
     - 0.074
     - 0.108
     - us
     - at most 0.2
     - CI, schematic
     - met
   * - Frequency DAC supply sensitivity
     - worst of F = 0, 64, 127, corner VDD +/- 0.18 V
     - 
     - 2.52
     - 9.71
     - %/V
     - at most 1.0
     - CI, schematic
     - open
   * - Loop phase margin
     - PTAT / CTAT / replica
     - 88.7 / 62.7 / 76.9
     - 
     - 
     - deg
     - at least 45
     - CI, schematic (replica: extracted core)
     - met
   * - Frequency DAC DNL
     - 3 sigma, 40 tt samples
     - 
     - 0.248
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
     - trimmed frequency, 0 to 100 C, 1.8 V, tt / fast
     - 
     - 0.079
     - 0.165
     - %
     - at most 0.5
     - CI, model
     - open, no figure at slow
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
Code        Range   Centre   Step near 192 MHz (model, CI on 577c05c)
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

On a tester the measurements come from a frequency counter. In the CI run on commit 9f08580 the
untrimmed slope at the first F was -16, -73 and +96 ppm/K at tt, slow and fast, and the trim
chose F = 57, 58 and 46 with TN = 1, 5 and 0 and TP = 0, 0 and 4.

.. figure:: f_temperature.png

   Frequency against temperature before trim (model of the CI run on commit 577c05c) and
   after trim at 1.62, 1.8 and 1.98 V (trim bench of that run, extracted core), from ``make plots``.

.. figure:: f_code.png

   Frequency against F with TN = TP = 0 at 27 C, from the model of the CI run on commit
   577c05c (``make model-records`` and ``make plots``).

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

   Spacing error and duty-cycle range of each sample over the mismatch set (CI run on
   commit 577c05c, extracted core), from ``make plots``.

Start-up and settling
---------------------

The bias cores start on their own from a supply ramp, and the frequency DAC, whose ladder
gates sit at VDD, reaches 1% of its final current 0.07 to 0.11 us after the ramp. With
TN = TP = 0 the whole circuit is within 0.2% of its final frequency 0.110, 0.117 and
0.121 us after the end of a 0.2 us ramp at tt, slow and fast, and within 0.1 us of a code
step (CI run). A trimmed part starts more slowly, because the PTAT and CTAT currents follow
their bias loops: at full scale they reach 0.3% of their final values 4.8 and 3.8 us (tt)
and 6.0 and 5.6 us (slow) after VDD reaches 90% of a 1 us ramp. The bias also restarts
after a short interruption, whatever charge it left on the bias nodes. With VDD at 0 V for
2 us and a 1 us ramp back, the PTAT DAC's output is within 1% of its earlier value 4.1,
4.6 and 2.7 us after VDD reaches 90% (tt, slow and fast). A count on a tester should start
no earlier than 0.1 us after a code change and, for a trimmed part, about 7 us after
power-up.

At ss, 1.62 V and 0 C with the F = 127 current (TN = TP = 0, about 29 uA), the ring can
rest from its operating point in a stuck state with alternate stages off; this happened in
16 of 40 mismatch samples, and in every sample of the core alone at the highest code
current (F = 127, TN = TP = 31). At the currents that the trim chooses it starts from a
small asymmetry.

Power
-----

The clock bench reads 1.58 mW at tt, 1.8 V and 27 C with F = 64, TN = TP = 0 and every
output loaded, against the specification's 2.2 mW (CI run). That is the mean over the ten
P0 periods that end at the F = 64 read, 0.32 to 0.37 us after the end of a 0.2 us supply
ramp, while the CTAT core is still starting. A scratch copy of the clock deck at tt from
the CI run on 9fb0bd9 (the same circuit, extracted core), held at F = 64 for 4 us, reads
the same 1.58 mW in that window and 1.60 mW from 3 us on, once vbc has settled; 1.60 mW is
the settled draw. Of it the four ring tails, near 100 uA each, take about 0.72 mW, and the
eight converters about 0.47 mW (32.4 uA each with its load in the converter bench of the
CI run on 9fb0bd9, schematic converter). The other 0.4 mW goes to the replica bias, the
bias cores, the DACs and the output flip-flops. At fast the clock bench reads 2.11 mW in
the same window (CI run).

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
* At the trimmed codes the frequency moves 7.9 to 9.8%/V over the corners, against the
  4%/V that the plan allows, though the full-range row is met. The frequency DAC alone
  moves 2.4 to 9.7%/V of its current, against its 1%/V row.

Open items
----------

The rows below are open, and stand in ``signoff/pending`` under these names:

* ``phase_spacing`` (converter mismatch)
* ``slow_start_bracket``, ``latch_free`` and ``ring_low_level`` (latch at high current)
* ``conv_delay``, ``conv_delay_sigma`` and ``conv_skew``
* ``ring_spacing`` and ``ring_duty_max`` (core alone at slow and fast)
* ``freq_dac_supply`` and ``model_agreement`` at slow (the frequency DAC against supply)
* ``node_wire_cap`` (drawn core)

The items ``supply``, ``temperature_window``, ``trim_false_root``, ``ci_cost`` and
``trim_mismatch`` are listed there too.
