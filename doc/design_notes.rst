Design notes
============

These notes keep the sizing runs, the measured figures and every design failure
met while building the blocks, with its cause and fix. Figures come from the
schematic (no layout is drawn yet) and name the command that made them.

Bias core
---------

The bias is two cells, ``ptat_core`` and ``ctat_gen``. Both are schematics with
estimated wire loads, judged by the loop benches ``ptat_loop`` and ``ctat_loop``
(``saccade_ring/loop_bench.py`` with ``benches/ptat_loop.sp`` and
``benches/ctat_loop.sp``) and by ``benches/startup.sp``. Every figure below comes from
ngspice on the schematic, with the bench loads in place: 31 unit devices on vbp and 31
on vbc (the DAC mirrors, drains held near 0.8 V by an NMOS diode), the CTAT generator's
tail mirror on vbp, and 5 fF of estimated wiring on vbp, vbc and vbe.

PTAT core
~~~~~~~~~

Q1 (one unit) and Q2 (eight units) of ``pnp_05v5_W3p40L3p40`` sit in a 3 x 3 array with
Q1 in the centre. Each branch is fed by ten unit devices (``pfet_01v8`` W = 1 um,
L = 8 um) with their gates on vbp, so one unit device on vbp carries a tenth of the
branch current. R1 is one ``res_xhigh_po`` of W = 0.69 um, L = 8.6 um, 27.1 kOhm at tt
(measured from the operating point, because the model is behavioural). The
five-transistor OTA forces Q1's emitter (vbe) equal to the top of R1 (e2), so that the
branch current is VT ln 8 / R1.

- Pair: ``pfet_01v8_lvt`` W = 48 um, L = 8 um, 0.5 uA each, bulk at VDD.
- Load mirror: ``nfet_01v8`` W = 2 um, L = 8 um.
- Tail: five unit devices on vbp, 1 uA at tt.
- e2 drives the diode side of the mirror. A higher e2 raises vbp and lowers the current,
  and the R1 branch's incremental resistance (R1 plus 1/gm of Q2) exceeds Q1's, so the
  loop is negative.

The start-up branch copies a small share of the branch current through four long
pfets onto a node (sg) loaded by a stack of four NMOS diodes. With the core off, sg is
low, an inverter drives y high and an NMOS pulls vbp to VSS. Once the core runs, sg sits
near VDD. The stack then carries almost nothing and the inverter's pfet is off, so the
branch draws at most 2 nA, 0.06% of the PTAT current, at every corner.

CTAT generator
~~~~~~~~~~~~~~

A second five-transistor OTA (``pfet_01v8_lvt`` W = 16 um, L = 4 um) holds the top of
R2 (node r) at vbe. The current source is again ten unit devices, with their gates on
vbc. R2 is four ``res_xhigh_po`` segments of W = 0.35 um, L = 11.9 um in series,
350 kOhm at tt. The OTA's tail is five unit devices on vbp. A tail on vbc could follow
VDD up at power-up together with the source, which would leave the loop with no current
at all. Node r drives the diode side, so with the tail running, a low r always pulls
vbc down from VDD.

The pair's gate capacitance (0.15 pF) on r at 350 kOhm puts the second pole near
1.5 MHz. Eight pfet gate capacitors (W = L = 10 um, gate on vbc, 5 pF in all) to VDD
make vbc the dominant pole and bring the crossover to 1 MHz.

Operating point
~~~~~~~~~~~~~~~

Currents and node voltages at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - PTAT branch (uA)
     - CTAT (uA)
     - OTA tails (uA)
     - Bias total (uA)
     - vbp (V)
     - vbc (V)
     - vbe (V)
     - R1 (kOhm)
     - R2 (kOhm)
   * - tt, 1.8 V, 27 C
     - 2.00
     - 1.99
     - 1.00 + 1.00
     - 7.99
     - 0.624
     - 0.624
     - 0.698
     - 27.1
     - 350
   * - slow (ss, 1.62 V, 0 C)
     - 1.55
     - 1.84
     - 0.76 + 0.76
     - 6.47
     - 0.419
     - 0.400
     - 0.745
     - 31.2
     - 403
   * - fast (ff, 1.98 V, 100 C)
     - 3.01
     - 1.92
     - 1.50 + 1.50
     - 10.95
     - 0.861
     - 0.927
     - 0.566
     - 23.0
     - 298

At tt the PTAT core draws 5.0 uA (two branches and its OTA) and the CTAT generator
3.0 uA. The DAC mirrors are not counted.

The OTAs' systematic offsets follow from their finite gain, because the output (vbp or
vbc) does not sit at the mirror's diode voltage. The PTAT core's offset is 0.16 mV at tt,
1.2 mV at slow and -1.5 mV at fast (about 2% of the PTAT current at slow and fast). The
CTAT loop's offset is -0.24 mV, -2.2 mV and 6.1 mV (1% of VEB at fast).

Temperature coefficients
~~~~~~~~~~~~~~~~~~~~~~~~

A ``.dc temp 0 100`` sweep at tt, 1.8 V, with the bench loads, gives the following.
The coefficient is the slope of a straight-line fit over 0 to 100 C, divided by the
current at 27 C.

.. list-table::
   :header-rows: 1

   * - Current
     - 0 C (uA)
     - 27 C (uA)
     - 100 C (uA)
     - Coefficient (ppm/K)
   * - PTAT branch
     - 1.815
     - 2.002
     - 2.510
     - +3470
   * - CTAT (VEB / R2)
     - 2.126
     - 1.992
     - 1.618
     - -2550

VEB falls by 1.79 mV/K at 2 uA, which sets the CTAT coefficient. It is weaker than the
-3000 ppm/K that the temperature plan assumed. R1 and R2 stay flat within 0.1% over the
sweep, which confirms that ngspice drops res_xhigh_po's temperature coefficient. On
silicon, VEB / R2 will therefore fall far less than this.

Stability and start-up
~~~~~~~~~~~~~~~~~~~~~~

The OTA outputs drive vbp and vbc directly, and the cells hold no probe. The loop
bench breaks the loop in its own copy of the cells that signoff supplies. In that copy
the drains of the output-side pair device and the mirror device (``xpb`` and ``xnb``) are
moved off vbp (or vbc) onto an extra port, and the bench joins the two nets again
through a 0 V source (``vloop``). A voltage injection and a current injection at that
source give the loop gain with every load in place (Tian's method). The bench fails if
either device is missing or its drain is not on the gate line, so a renamed device
cannot leave the loop closed. It also fails on a false operating point, on a loop gain
below 10 at 10 Hz, and on a loop gain that is not negative feedback at 10 Hz (which would
otherwise read as a margin above 180 deg).

The phase margin is computed in ``saccade_ring/loop_bench.py`` from the loop-gain
vectors, at the first fall of the magnitude through 1, interpolated in log frequency and
log magnitude. Its tests are in ``tests/test_loop_bench.py`` (``python3 -m pytest
tests``). The earlier benches used ngspice's ``meas`` with linear interpolation on the
same 20 points a decade, which read the margins up to 0.05 deg lower and the crossovers
up to 0.4% higher. Linear interpolation on the new vectors gives the former margins
to 0.001 deg at all three corners, so the loop gain itself did not change with the move
of the probe.

An inductor break at the CTAT current source's gates, with the loads kept on the OTA
side, gave 62.5 deg at tt against 64.0 deg from Tian's method. The start-up bench ramps
VDD from 0 in 1 us and times the 31-unit mirror currents from 90% of the ramp to within
1% of their final value. It fails the run if the bias ends below a third of its nominal
current or is still moving at the end.

.. list-table::
   :header-rows: 1

   * - Corner
     - PTAT phase margin (deg)
     - PTAT crossover (kHz)
     - CTAT phase margin (deg)
     - CTAT crossover (MHz)
     - settle_us
     - ctat_settle_us
   * - tt
     - 88.7
     - 230
     - 64.0
     - 1.06
     - 3.3
     - 1.5
   * - slow
     - 88.9
     - 189
     - 62.7
     - 0.98
     - 4.3
     - 2.0
   * - fast
     - 89.6
     - 283
     - 67.0
     - 1.07
     - 2.7
     - 1.3

The columns come from ``signoff sim signoff/saccade_ring.toml BENCH --corner CORNER``
with BENCH one of ``ptat_loop``, ``ctat_loop`` and ``startup`` (schematic). Every row
(45 deg minimum, 20 us maximum) is met at the three corners. The same three
benches were also run once at the crossings of the ranges: ss at 1.62 and 1.98 V and
100 C, ss at 1.98 V and 0 C, ff at 1.62 V and 0 or 100 C, ff at 1.98 V and 0 C, tt at
1.62 V and 0 C and at 1.98 V and 100 C. The worst figures there were a PTAT margin of
87.4 deg, a CTAT margin of 62.5 deg and a settling time of 3.8 us. These crossing runs
used the earlier probe inside the cells and were not repeated after the move.

Headroom at ss, 1.62 V, 0 C (DR5)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

VDS (or VSD) against the model's saturation voltage, from the operating point with the
bench loads:

.. list-table::
   :header-rows: 1

   * - Stack
     - Device
     - VDS (V)
     - Vdsat (V)
   * - PTAT branches
     - unit source, Q1 side / R1 side
     - 0.875 / 0.876
     - 0.173
   * - PTAT OTA
     - tail (unit devices)
     - 0.225
     - 0.173
   * -
     - pair, e2 side / vbe side
     - 0.719 / 0.976
     - 0.057
   * -
     - mirror, diode / output
     - 0.676 / 0.419
     - 0.105
   * - CTAT source
     - unit source
     - 0.877
     - 0.187
   * - CTAT OTA
     - tail (unit devices)
     - 0.216
     - 0.173
   * -
     - pair, r side / vbe side
     - 0.728 / 1.003
     - 0.065
   * -
     - mirror, diode / output
     - 0.676 / 0.400
     - 0.105

Both tails keep more than 0.2 V, 43 to 52 mV above saturation. The unit device needs a
VSG of 1.20 V here, so a DAC unit on vbp or vbc stays saturated while its drain is below
about 1.4 V. The fast corner is the tight one for the OTA outputs: vbp rises to 0.86 V
and vbc to 0.93 V, so the output-side pair device keeps only 0.20 V (PTAT) and 0.15 V
(CTAT) against a Vdsat of 0.10 to 0.12 V. That is the source of the fast-corner offsets
above.

Notes from the design
~~~~~~~~~~~~~~~~~~~~~

- PTAT OTA gain. The first pair (W = 16 um, L = 2 um) with an L = 4 um mirror gave a gain
  of 75 at slow and a 3 mV offset, 6% of the PTAT current. L = 8 um on the pair and the
  mirror brought the offset to 1.5 mV or less. The wider pair (W = 48 um) keeps the tail
  above 0.2 V at slow.
- CTAT loop margin. A small pair (W = 8 um, L = 1 um) gave 51 deg but a 15 mV offset at
  fast. The longer pair cut the offset to 6 mV, but its gate capacitance on r dropped the
  margin to 21 deg. The 5 pF of MOS capacitance on vbc restored 63 to 67 deg.
- Start-up, first version. A pfet from vbp to VSS, gated by the diode stack with its bulk
  at VDD, was held nearly off by body effect. The core then crept up on its own OTA's
  nanoamps and settled after 37 us at tt. An lvt pfet with its bulk on vbp reached 5.7 us
  at tt but 17.9 us at slow, because a pfet can only pull vbp down to its threshold
  above sg, about 0.7 V at slow, where the branch carries 10 nA. The NMOS switch driven
  by an inverter pulls vbp to VSS instead.
- Start-up, inverter threshold. With a low-threshold inverter (pfet L = 4 um, nfet
  L = 1 um), sg sat at the threshold during the ramp at ff, 1.98 V, 0 C. The switch
  released before the core had current, and start-up took 13 us. A high-threshold
  inverter (pfet L = 1 um, nfet L = 4 um) gives 4.3 us or less at every corner and
  crossing.
- False operating points. res_xhigh_po is a behavioural resistor whose resistance turns
  negative at kilovolts, and the operating point landed at -4.3 kV on R2 (with the bench
  loads) and -10.5 kV on R1 (slow corner, core alone). The loop benches set
  ``.nodeset`` on e2, the bottom of R1, vbe and r, and fail the run if e2 or r lies
  outside 0.3 to 1.2 V. Any bench that starts from the operating point with these cells
  needs the same nodesets.
- Loop probe inside the cells. The first cells held the 0 V probe ``vloop`` between the
  OTA output and vbp or vbc, so an ideal source stood inside the IP's analog blocks. We
  now connect the OTA outputs straight to the gate lines, and the loop benches split the
  net in their own copy of the cells.
- Ammeter ringing. With trapezoidal integration the mirror currents in the start-up
  bench rang by up to 2.5% between adjacent time points at fast. The settling time then read 39.6 us.
  The bench uses Gear integration.

Not yet done: no mismatch run (the bias rows are judged at the corners only), no
``.noise`` of the bias, and no layout.

Current DACs
------------

``idac_ptat``, ``idac_ctat`` and ``idac_freq`` (``spice/idac_*.spice``) are transistor-level
schematics. The bench is ``benches/dac.sp``, bench ``dac`` in ``signoff/saccade_ring.toml``.
All figures below are from the schematics. No layout exists yet.

Structure
~~~~~~~~~

All three DACs use the same scheme: PMOS unit mirrors, then a PMOS switch pair per bit that sends
the bit's current to ``out`` or to a dump.

- Bit k is 2^k unit devices. Every kit device is written out as its own instance, with no ``m=``,
  so each one draws its own mismatch. Every MOSFET has ``as/ad/ps/pd``. Diffusion is 0.29 um long.
- Switches are ``pfet_01v8`` with l=1 and w = 1 um per unit of current (bit k: w = 2^k um). So
  every switch runs at the same current density. With its gate at 0 V, each on switch sits in
  saturation as a cascode (VSD - Vdsat is 0.27 V or more at ss, 1.62 V, 0 C). So its source,
  which is the units' drain, is set by the switch's own VSG (1.1 to 1.2 V) and not by ``out`` or
  the dump. The units therefore see the same VDS at every code.
- The pin drives the dump switch. A CMOS inverter in the block (``pfet`` 0.84/0.15, ``nfet``
  0.42/0.15) drives the out switch. A high pin turns the bit on.
- Dump: an NMOS diode to vss, near ictl's voltage at the currents it takes. In ``idac_ptat`` and
  ``idac_ctat`` it is one ``nfet`` w=1 l=1, at 0.7 to 0.86 V for 3 to 6 uA. In ``idac_freq`` it is
  2 x ``nfet`` w=4 l=1, the same as the ictl load, for 0 to 19.8 uA.

``idac_ptat`` / ``idac_ctat`` unit: ``pfet_01v8`` w=1 l=8, which matches the
10-unit diode of the bias core (0.2 uA per unit at tt). With the kit's sigma(Vt) =
5.856 mV/sqrt(WL), that is 2.07 mV. At gm/Id 8.4 /V this gives sigma(I)/I = 1.7% per unit. The
mismatch runs measured 1.76% (ptat) and 2.2% (ctat) on the LSB.

``idac_freq`` unit: ``pfet_01v8`` w=1 l=20, at 0.15625 uA. In strong inversion at a fixed current,
sigma(I)/I = 2 sigma(Vt)/Vov = 2 A / (L sqrt(2 I / k')). So at a given current only L improves
matching, and W trades only headroom. A characterisation deck (kit models, tt) gave:

====================  =========  =========  ==============
unit at 0.156 uA      VSG (tt)   gm/Id      sigma(I)/I
====================  =========  =========  ==============
w=1 l=4               1.077 V    11.9 /V    3.5%
w=1 l=8               1.148 V    9.3 /V     1.9%
w=1 l=16              1.235 V    6.9 /V     1.0%
w=1 l=20 (chosen)     1.269 V    6.2 /V     0.81%
w=2 l=20              1.212 V    8.6 /V     0.80%
lvt w=2 l=20          0.720 V    7.3 /V     1.25%
====================  =========  =========  ==============

The worst step is 63 to 64. Its sigma is sqrt(127) x sigma_unit: 0.09 LSB at l=20, so 3 sigma is
0.27 LSB against the 0.45 LSB target. l=4 would give 1.2 LSB. l=20 is the top of the longest
length bin (8 to 20.2 um) of the kit's continuous ``pfet_01v8`` model.

The reference (64 units) drains through an always-on switch like the others (gate on vss),
so it sees the output units' VDS. Its gates are on the driven line and no longer on the pin
(see below). The output/reference ratio is 1.0000 at every corner: the ``freq_i0_ua`` excess
over 10 uA is exactly the bench's 10 MOhm current at the pin's voltage.

IREF line driver
~~~~~~~~~~~~~~~~

The 255 unit gates of ``idac_freq`` make a line of about 43 pF. The outside 10 uA alone
settles it with C/gm near 0.7 us and cannot pull it down after it rides up with VDD during
a ramp, so the line is driven. The pin no longer touches the gates.

- Line driver. A flipped-voltage follower: ``xm1`` (nfet w=8 l=0.5, 19 uA) follows ``u`` with
  its source on the line, and the current it leaves in the ``y`` stack is mirrored 40 times by
  ``xm2`` onto the line. The line sees about 40 gm1, so it sits near 4 mS, and ``xm2`` sinks
  up to 40 times the stack bias. An lvt diode on top of the stack keeps ``y`` above the line
  (the line is at 0.30 V at slow and 0.82 V at fast). ``xmfu``, a plain follower beside ``xm1``,
  lifts a low line fast, because the flipped follower only sources its bias.
- Tracking. ``u`` is built as VDD - VSG(unit) + VGS(xm1) from a pfet w=2 l=1 at 5 uA, which
  has the l=20 unit's VSG within 15 mV at every corner, and a half-size copy of ``xm1``. The
  line therefore starts near its final voltage, and the reference loop only trims it.
- Reference loop. The pin is a gate node: ``xms`` (degenerated by 37 kOhm of res_high_po)
  senses it and steers current into ``u``. The pin sits at 0.71 V (slow), 0.82 V (tt) and
  0.91 V (fast), 0.4 V above VSS with margin, and the reference's switch keeps 0.19 V or more
  of VSD (saturated). The loop's dominant pole is the pin, 1 pF of bench plus a 3.2 pF MIM cap.
- Pin helpers. ``xmdis`` drains the pin while ``xms`` carries more than about twice its
  operating current, and ``xmchg`` (pfet w=4 l=1) charges it while ``xms`` carries less than
  about half of it (2 uA, set by ``xmqs2`` against a copy of the ``z`` current). ``xmcl`` stops
  ``sd`` from floating far below VSS. All three are off at the operating point (the DAC's
  output current is the same to five digits without them, at every corner).
- Ramp hold. A 2 pF MIM cap from VDD into 50 kOhm drives ``xmpo`` (w=60 l=0.5) while VDD rises
  near 9 V/us, and releases with a time constant of 100 ns. ``xmpo`` pulls the line through a
  pfet follower (``xmh``, w=200 l=1, gate ``hb``), so the line stops one VSG of ``xmh`` above
  VSS (near 0.55 V at tt) and not at VSS. The rising line lifts ``hb`` through the 1.7 pF gate
  of ``xmh``, and ``xmhs`` (nfet w=4 l=1 on ``nb``) drains it again, so the hold engages only
  near the end of the ramp. At the operating point ``hb`` is at VSS and ``xmpo`` is off.
- Bias. 108 kOhm of res_high_po into an NMOS diode, about 10 uA at tt.

The driver draws 77 uA at tt (0.14 mW, against the architecture's 0.3 mW), 56 uA at slow and
105 uA at fast (supply current of a scratch ``.op`` of the block, less the output and pin
currents).

Reference loop
~~~~~~~~~~~~~~

``benches/iref_loop.sp`` (bench ``iref_loop``, ``python3 -m saccade_ring.loop_bench iref``)
works like the other loop benches. In its copy of the cells the drain of the reference's
switch (``xmsr``) moves off ``iref`` onto the extra port, ``vloop`` joins the two again, and
Tian's method gives the loop gain at the pin with the line driver's own loop closed. The bench
fails when the pin is below 0.4 V, when the switch has less than 0.15 V of VSD, when ictl is
outside 15 to 25 uA at F = 64, or on a loop gain below 10 at 10 Hz.

``signoff sim signoff/saccade_ring.toml iref_loop --corner CORNER`` (schematic):

======  ============  =========  ======  ======  ===========
corner  phase margin  crossover  iref    line    switch VSD
======  ============  =========  ======  ======  ===========
tt      66.4 deg      1.42 MHz   0.816   0.529   0.368 V
slow    63.2 deg      1.33 MHz   0.714   0.299   0.485 V
fast    64.3 deg      1.49 MHz   0.913   0.815   0.195 V
======  ============  =========  ======  ======  ===========

The table is from the cell with the pfet follower hold. The hold is off at the operating
point, and the figures equal those taken before it, as does ``ictl`` at F = 64 (20.163 uA at
tt, 20.143 uA at slow, 20.183 uA at fast).

The crossover cannot go much higher. The reference units' channel charge is shared with their
drain, so the line's voltage reaches the pin through about 3 pF as well as through gm. That is a
right-half-plane zero near gm_ref / (2 pi 3 pF) = 3.4 MHz, and the loop gain flattens at the
forward gain times 3 pF over the pin's capacitance. The first driver, with 1.8 pF at the pin and
no degeneration, had a plateau of 1.6 and crossed over at 23 MHz with a negative margin.

Bench
~~~~~

``benches/dac.sp`` runs all three DACs in one ngspice process.

- vbp and vbc come from stand-ins: 2 uA into 10 units of w=1 l=8.
- iref is 10 uA sunk, with 10 MOhm and 1 pF across it.
- Codes come from behavioural sources at 0 or vdd, each through 1 kOhm.
- Each ``out`` drives 2 x ``nfet`` w=4 l=1 through a 0 V ammeter.
- One dc sweep of 128 points sets F = n. For n = 0..6 it also sets TN = TP = 0, 1, 2, 4, 8, 16, 31.

The worst-of figures are ``vecmax(abs(...))``, so the order of the values does not matter. A sweep
that stops short prints no figure. A failed point is also an ngspice error, which voids the run.
``.nodeset`` hints cover the line driver's nodes, and no point needs gmin stepping.

The bench was checked with planted faults on a copy of the cells:

- ``tn0`` and ``tn1`` swapped inside ``idac_ptat`` gives ``ptat_bit_error_pct = 100.04``.
- ``idac_ctat`` bit 2 with its switch gates exchanged gives 234.8.
- ``idac_freq`` bit 3's out switch drained into the dump gives ``freq_dnl_lsb = 8.60``.
- A 127-point sweep prints nothing.

Figures
~~~~~~~

Command: ``signoff sim signoff/saccade_ring.toml dac --corner CORNER --samples 0``, one corner at
a time. This is schematic, with no mismatch, at each corner's own supply. At each corner the ctat
figures equal the ptat ones, because the bench's stand-ins for vbp and vbc are identical.

=======================  ==========  ==========  ==========
figure                   tt          slow        fast
=======================  ==========  ==========  ==========
ptat_zero_ua             8.7e-6      7.2e-6      4.6e-5
ptat_lsb_ua              0.19951     0.19908     0.19995
ptat_fs_ua               6.1819      6.1660      6.1951
ptat_bit_error_pct       0.0410      0.0870      0.0311
freq_i0_ua               10.082      10.071      10.092
freq_i64_ua              20.163      20.143      20.183
freq_i127_ua             30.088      30.058      30.117
freq_dnl_lsb             0.0024      0.0091      0.0015
freq_inl_lsb             0.0016      0.0062      0.0010
=======================  ==========  ==========  ==========

Headroom at ss, 1.62 V, 0 C: the ``idac_freq`` units have VSD 0.42 V against Vdsat 0.26 V, the
switches 0.27 V or more beyond Vdsat, and the driver's stack bias (``xmib``) 0.19 V of VSD.

Mismatch
~~~~~~~~

Command: ``signoff sim signoff/saccade_ring.toml dac --corner tt --samples 40 -j 2``, fixed
seeds 1 to 40, schematic.

======================  ===================  =======  ============
figure                  range                sigma    row
======================  ===================  =======  ============
freq_dnl_lsb            0.015 to 0.235       0.048    3 sigma 0.231 LSB (at most 0.45), met
freq_inl_lsb            0.012 to 0.129       0.026
freq_i64_ua             20.104 to 20.231     0.030
ptat_bit_error_pct      0.57 to 3.98         0.89
ctat_bit_error_pct      0.72 to 4.71         0.92
======================  ===================  =======  ============

The run was repeated with ``xmchg`` in place, and again with the pfet follower hold, and
gave the same row each time (3 sigma 0.2315 LSB, ``freq_i64_ua`` 20.163 uA at tt without
mismatch).

One corner takes about 3 s, and 40 samples about a minute at ``-j 2``.

Settling
~~~~~~~~

The code steps settle at every corner. The read after the ramp settles at tt and fast, and not
at slow.

``signoff sim signoff/saccade_ring.toml clock --corner tt,fast -j 2`` (schematic), every read
against the same code started from its operating point:

======  ===================  ===================  ===================  =======  ========
corner  F = 64               F = 0                F = 127              outputs  power
======  ===================  ===================  ===================  =======  ========
tt      193.32 MHz, +0.020%  123.24 MHz, -0.002%  246.21 MHz, -0.004%  8        1.154 mW
fast    193.62 MHz, +0.026%  130.90 MHz, -0.000%  240.64 MHz, -0.000%  8        1.550 mW
======  ===================  ===================  ===================  =======  ========

At slow (``--corner slow``) the run fails at the F = 64 read, where the window holds too few
periods (the ring is still far from its frequency).

A scratch deck of the DAC alone (the bench reference, an ictl load of 2 x ``nfet`` w=4 l=1, the
clock bench's ramp and code sequence, schematic) gives the output current averaged over each
read window of the clock bench, against the operating point of the same deck:

======  ==========================  ==========================  ==========================
corner  F = 64, 0.3 us after ramp   F = 0, 0.1 us after step    F = 127, 0.1 us after step
======  ==========================  ==========================  ==========================
tt      20.170 uA (+0.03%)          10.082 uA (+0.00%)          30.088 uA (0.00%)
slow    19.818 uA (-1.61%)          9.662 uA (-4.07%)           30.045 uA (-0.04%)
fast    20.195 uA (+0.06%)          10.092 uA (+0.00%)          30.118 uA (0.00%)
======  ==========================  ==========================  ==========================

The code steps settle because the line driver restores the line within tens of nanoseconds
and ``u`` does not move. After the ramp at tt the sequence is as follows. The line rides up
with VDD, because ``hb`` rides up with it. The reference is then nearly off and the pin ends
the ramp near VSS, so ``xms`` is off and ``u`` sits at its floor. ``xmchg`` charges the pin
in about 30 ns, with an overshoot near 0.1 V. Meanwhile ``xmhs`` drains ``hb`` and the hold
brings the line down to about 0.55 V, just above its 0.53 V target. While the line is above
its target the reference carries less than the outside 10 uA, so the pin comes back down,
and about 100 ns after the ramp the line is at its target and the pin within a few
millivolts of its operating voltage.

At slow the follower's pull fades as the line nears 0.7 V, about one pfet threshold above VSS
at 0 C, against a 0.30 V target, and ``xm2`` pulls the rest at its limit of 40 times the
stack bias (about 7 mV/ns on 43 pF). While the line falls, the units' channel charge drags
``sd`` and the output switches' sources to VSS, so the reference and the output carry almost
nothing until the line stops, about 250 ns after the ramp. The loop then settles with about
100 ns, too late for the F = 64 read, and the F = 0 read that follows is still 4% off.

Start-up variants in the same scratch deck (schematic, the F = 64 read against the operating
point):

=============================================================  ========  ========  ========
variant                                                        tt        slow      fast
=============================================================  ========  ========  ========
pfet follower hold (as drawn)                                  +0.03%    -1.61%    +0.06%
same with two pfet diodes (w=2 l=1) from VDD to ``hb``         +0.03%    -1.97%    +0.06%
``hb`` on VSS                                                  -0.61%    -0.72%    -0.65%
``xmpo`` straight to VSS (the hold before the follower)        -0.56%    +1.52%    -1.13%
hold cut to zero 5 ns after the ramp (behavioural)             -0.49%    -0.19%    -0.42%
no hold                                                        +0.02%    -3.93%    +0.05%
no hold, ``xm2`` m=80                                          -2.66%    +0.26%    -1.07%
no hold, stack bias doubled (``xmib`` w=16)                    +0.47%    -13.6%    +0.14%
comparator of line against ``a`` gating a switch under xmpo    -1.40%    -4.84%    -1.03%
same, and ``ym`` clamped while the line is below ``a``         -1.79%    -6.06%    -0.67%
line pushed and pulled to ``a`` while ``det`` is high          +1.63%    +1.52%    not run
comparator pull to VSS, enabled once the pin is charged        -3.14%    -37.3%    not run
follower, and a comparator pull to VSS enabled by ``det``      -0.67%    +0.24%    not run
and ``hb`` low
follower, and a comparator pull enabled by ``hb`` low,         -0.60%    +0.22%    not run
switching near 60 mV above ``a``
=============================================================  ========  ========  ========

The comparator in these rows is a pfet_01v8_lvt pair (w=2 l=0.5) with a 2.5 uA tail from
``pb``, an nfet mirror and one ratioed inverter, and its pull is an nfet w=20 to 60, l=0.15.

What they show:

- The hold is needed at slow only. Without it tt and fast settle within 0.05%, because the
  line comes down from above while ``xmchg`` charges the pin.
- A hold that pulls to VSS, or that acts while VDD is still rising, leaves the line below its
  target while the pin is still low. The driver, whose ``u`` is at its floor, then keeps the
  line low, and the reference charges the pin to 1.0 V or more, which the loop (66 ns at tt,
  about 100 ns at slow) cannot recover by the read.
- A comparator against ``a`` does not fix this. At the end of the ramp ``a`` still lags its
  final value by about 90 mV at tt, so the pull takes the line too low, and once the pull has
  stopped the driver takes the line down further. A pull held back until the pin is charged
  starts too late, and the falling line switches the reference and the output off for as
  long as it falls.
- The reads near 0.2% at slow (last rows) come with -0.6% at tt, and they depend on the race
  between the pin and the line, so we do not take them as a margin.

The settling is bounded by the loop. Near the operating point 1 mV at the pin moves the output
current by about 0.5%, so for 0.2% at the read the pin must be within a few millivolts of its
operating voltage early after the ramp. At slow that needs the pin near its operating voltage
already at the end of the ramp, and not a faster loop, because the right-half-plane zero keeps
the crossover near 1.4 MHz.

Design failures, causes and fixes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. **Unit of idac_freq too short.** The suggested w=1 l=4 unit gives sigma(I)/I = 3.5%, so
   3 sigma DNL is near 1.2 LSB, because at a fixed 0.156 uA matching depends on L alone. Fixed
   with l=20 (see the table above).

2. **A narrow long candidate fails at ss.** w=0.42 l=20 stops ngspice at ss with "Fatal: Pclm =
   -0.001 is not positive" (bin ``pshort_model.41``). Widths of 1 um or more in the long bin.

3. **Bench slow, and points needing gmin stepping.** 128 separate ``op`` analyses took 31 s at
   tt, and 43 of 129 operating points needed gmin stepping, because signoff runs ngspice with
   ``ngbehavior=hsa`` (every point of a dc sweep starts afresh). Fixed with one dc sweep of
   behavioural code sources and ``.nodeset`` hints at the blocks' inner nodes.

4. **Unit shrunk for start-up.** With the w=1 l=20 unit on the pin, the line rode up with VDD
   and the 10 uA took microseconds to pull it down, so the unit was cut to w=0.5 l=8. The DNL
   then read 0.59 LSB worst of 40, 0.56 LSB at 3 sigma. Fixed by driving the line and putting
   the l=20 unit back.

5. **dac bench always at 1.8 V.** The deck set ``.param vdd=1.8`` after signoff's header, and
   the later value wins in ngspice, so the slow and fast columns were taken at 1.8 V. The deck
   now takes the corner's vdd.

6. **Reference loop unstable.** The first driver, with the pin straight into ``xms``, crossed
   over at 23 MHz with a margin of -129 deg at tt, against an expected 6 MHz. The reference
   units' charge partition feeds the line into the pin (the right-half-plane zero above).
   Fixed with 37 kOhm of degeneration on ``xms`` and the MIM cap at the pin (63.2 to 66.4 deg with ``xmchg``).
   More degeneration (74 kOhm) raised the pin to 1.1 V at fast, above the reference switch's
   saturation.

7. **Line rode up with VDD.** The stack bias needs VDD near 1.4 V before ``xm2`` can sink,
   and the line's coupling to VDD takes near 390 uA at 9 V/us, so the line followed VDD and
   then had to fall 1.3 V. Fixed with the ramp hold.

8. **sd dragged to -18 V.** With the pin near VSS the reference's switch is off, and a falling
   line pulled the floating ``sd`` tens of volts negative through the units' channel charge.
   The pin then stayed low for 100 ns. Fixed with ``xmcl``.

9. **Pin charged late after the ramp.** The pin ends the ramp near VSS, because ``sd`` is
   dragged to VSS while the hold pulls the line down. The reference alone then charged it
   over 150 ns (tt) to 200 ns (slow), and the F = 64 read was 52% low at slow in the DAC's
   scratch deck. Fixed with ``xmchg``, which charges the pin while ``xms`` carries less than
   2 uA.

10. **A closer discharge threshold leaked at fast.** ``xmqs`` at w=2 (5 uA, 1.4 times the
    operating current) let ``xmdis`` conduct at the fast operating point, and the output at
    F = 64 read 24.8 uA instead of 20.2 uA. Kept at w=3 (7.5 uA).

11. **A current-mode ramp detector did not help.** An NMOS diode beside ``xrd``, mirrored 30
    times onto the line, still held ``det`` near 0.5 V for 60 ns after the ramp and read -2.8%
    at tt. The hold's release is set by the time constant of ``xcd`` and ``xrd``, and its
    height by the same product, so neither change of R or C alone moves it.

12. **Pin stuck high after the ramp.** Held low, the line let the reference charge the pin to
    1.4 V, and the outside 10 uA brought it down over 0.4 us. ``xmdis`` now drains it above
    about twice the operating current of ``xms``. A threshold below the operating current
    (``xmqs`` w=1) stayed on at the operating point and moved the output by 50%.

13. **A narrower hold made the ramp worse.** ``xmpo`` at w=30, 15 or 8 left the F = 64
    read between -15% and +3.5% at slow and between -0.7% and -2.9% at tt and fast. Kept at w=60.

14. **A stronger line driver alone did not replace the hold.** Without ``xmpo``, doubling
    ``xm2`` or the stack bias changed the read at slow from -3.9% to +0.3% and -13.6%, and
    moved tt and fast by up to 2.7%, because the start-up then depends on the race between the
    falling line and the charging pin.

15. **A pfet hold follower has no headroom at slow.** The hold through ``xmh`` stops the line
    one pfet VSG above VSS, which is the line's target within tens of millivolts at tt and fast
    but near 0.7 V against 0.30 V at slow, where the read is -1.6%. Open (see Settling). A
    small direct hold beside it (``xmpd`` w=8 or 20 to VSS) brought slow no closer than -0.54%
    and put tt back at -1.1% or worse.

16. **A hold to VSS overcharged the pin.** With ``xmpo`` straight on the line, the line was
    held near VSS for about 80 ns after the ramp, the reference charged the pin to about 1.1 V,
    and the F = 64 read was -0.56% (tt), +1.52% (slow) and -1.13% (fast). Fixed at tt and fast
    with the pfet follower, which stops the line near its target.

17. **Two diodes on the follower's gate did nothing.** The first follower had ``hb`` two pfet
    diodes (w=2 l=1) below VDD. They cannot carry the current of ``xmhs`` at any corner, so
    ``hb`` sits at VSS, and during the ramp it is set by the gate coupling of ``xmh`` and by
    ``xmhs``. Removed; the tt and fast reads are the same to four digits.

18. **A comparator hold against ``a`` did not settle.** A pfet_01v8_lvt comparator of the line
    against ``a``, gating the hold, stops the pull at ``a``, but the line still went 0.1 to
    0.2 V below its target. The pin is near VSS at the end of the ramp, so ``u`` is at its
    floor and the driver itself takes the line down once the hold lets go, and ``a`` still
    lags its final value by about 90 mV at the end of the ramp (tt). The reference then
    charged the pin to 1.0 V or more. Gating the pull until the pin is charged, clamping
    ``ym``, a push-pull to ``a`` and an offset comparator all failed at one corner or more
    (table in Settling). Not adopted.

Open points
~~~~~~~~~~~

- Settling after the ramp at slow (see Settling). The line ends the ramp 1.2 V above its
  0.30 V target with the pin near VSS, and every hold tried either leaves the line high too
  long or takes it below its target while the pin is still low. The next step is to bring the
  pin near its operating voltage by the end of the ramp, for example from a replica of
  ``xms`` and its resistor, so that the loop only trims after the ramp.
- ``a`` sits 24 mV (tt), 32 mV (slow) and 23 mV (fast) above the line at the operating point
  (scratch ``.op``, schematic), so a comparator against ``a`` stops that far above the target.
- One output did not toggle in an earlier slow clock run (``outputs_ok = 7``); not yet traced.
- ``ptat_bit_error_pct`` and ``ctat_bit_error_pct`` under mismatch reach 4 to 5% (worst of 40
  samples), from the given w=1 l=8 unit at 1.7% per unit.

Ring core
---------

First cut at transistor level of ``delay_cell``, ``replica_bias``, ``diff2cmos`` and
``ring_core`` (files in ``spice/``; ``ring_core.spice`` includes the other three by bare
name). Benches: ``benches/cell.sp``, ``benches/replica_loop.sp``, ``benches/ring.sp``. Every
figure below names the command that made it; ``signoff sim`` runs from the project's root.

Circuit as drawn
~~~~~~~~~~~~~~~~

* ``delay_cell``: nfet_01v8 pair W/L 3/0.3; tail = 3 instances of the unit nfet_01v8 4/1
  (the unit is the ``ictl`` diode, so the tail is 3 x I_CTL = 60 uA); symmetric loads of
  pfet_01v8_lvt 4.5/1 (a diode beside a device at ``vctl``, on each side); one
  pfet_01v8_lvt 3.4/2 MOS capacitor on each output, gate on the output, source, drain and
  body at VDD. 11 MOSFETs. ``inp`` high gives ``outp`` high (non-inverting), so four
  stages and one crossed return make the inverting loop, T = 8 stage delays.
* ``replica_bias``: nfet_01v8 4/1 diode at ``ictl`` (drain ``ictl``, gate ``vbn``; the two
  ports are one net, joined by a 1 um short of met1, ``sky130_fd_pr__res_generic_m1``, about
  1 Ohm). Half-cell replica at a quarter of the tail current: tail nfet 3/1 (3/4 of the unit,
  15 uA), pair device 0.75/0.3 with its gate at VDD, loads 1.125/1 (all W/4 of the cell's).
  5-transistor OTA: pfet_01v8_lvt pair 4/1 (+ input ``vrep``, - input ``vctl``), nfet
  mirror 2/2, lvt tail = 2 instances of the 4/2 bias diode, bias branch from ``vbn``
  (nfet 0.42/1, 1/10 of the unit, about 2 uA). Decoupling: ``vctl`` to VDD with a
  pfet_01v8_lvt 4x4 MOS capacitor (in inversion), ``vbn`` to VSS with an nfet_01v8 5x5. 15
  MOSFETs.
* ``diff2cmos``: pfet_01v8_lvt inputs 0.84/0.35 with their sources at VDD, an nfet_01v8
  1/0.5 mirror, then two inverters (P 0.84 / N 0.42, then P 1 / N 0.8, L = 0.15 um). 8
  MOSFETs, no bias port (see Converter below).
* ``ring_core``: replica_bias, stages xs1..xs4, dummies xd0 and xd5 (tail gate, inputs at
  VSS and ``vctl`` at VDD: off, on no ring node, so every ring node carries the same load;
  they stand for the row's end cells in the layout), eight converters (P[k] from stage k+1's
  (outp, outn), P[k+4] from the same pair swapped), and 3 fF to VSS on each ring node as an
  *estimated* wire load. 145 MOSFETs and one met1 short.
* Output load in the benches (not in ring_core): ``sky130_fd_sc_hd__dfxtp_1`` clock pin and
  50 um of met1 in 3 RC segments. The met1 figure is an estimate: 0.125 Ohm/sq at 0.14 um
  width gives 50/0.14 = 357 squares = 45 Ohm (not 6 Ohm), and ~0.1 fF/um gives 5 fF.

One-cell delay (DR1)
~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/saccade_ring.toml cell --corner tt``: delay_ps = 640.4 (rise 641.6,
fall 639.2), swing 0.880 V, against 651 ps for T/8 at 192 MHz. The cell is driven by a first
delay_cell (so it sees the ring's own edge), loaded by the next cell, two converter inputs
and the wire estimate, biased from replica_bias at 20 uA. The whole ring gives 650 ps per
stage (192.36 MHz). The swing is 0.87 V at tt (0.97 V at ss/1.62 V/0 C, 0.72 V at
ff/1.98 V/100 C), larger than the plan's 0.7 V: the load devices' overdrive was raised for
the temperature coefficient (below), and C x Vsw per node is about 45 fC as planned.

Frequency and power at tt, I_CTL = 20 uA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/saccade_ring.toml ring --corner tt``:
freq_mhz = 192.36 (target 192, within 0.2%), power_mw = 0.756, duty_p0_pct = 51.61,
spacing_p0p1_deg = 45.00, spacing_p7p0_deg = 45.00, ring swing 0.873 V, vctl 0.876 V,
vbn 0.780 V. These figures, the power split and the two tables below were taken with
the first converter. With the present one the same command gives freq_mhz = 192.10 and
power_mw = 0.735.

Power split at tt (0.756 mW total from VDD, the bench's 20 uA I_CTL source included):
I_CTL 20 uA (0.036 mW); ring tails 4 x 59.7 uA (0.430 mW); replica 14.9 uA and OTA 4.0 uA
plus its 2.1 uA bias (together 21 uA, 0.038 mW); converters with their flip-flop clock
pins and wires 0.252 mW (about 17.5 uA each) by difference. Device currents from a scratch
``.op`` of replica_bias and one cell (``print @m.xb.xmrt...[id]`` etc.).

f against I_CTL at tt
~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/saccade_ring.toml ring --corner tt --at ictl=10u,15u,20u,25u,30u``:

====== ======== ========
I_CTL  f (MHz)  P (mW)
====== ======== ========
10 uA  121.30   0.488
15 uA  159.63   0.623
20 uA  192.36   0.756
25 uA  221.26   0.887
30 uA  247.35   1.016
====== ======== ========

f rises as I_CTL^0.65 (10 to 30 uA). 0.75 x and 1.25 x of 192 MHz need about 0.64 x and
1.41 x of 20 uA, as the plan assumed.

Temperature coefficient at fixed I_CTL = 20 uA (DR4)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/saccade_ring.toml ring --corner tt,slow,fast --at temp=0,27,80,100``
and ``signoff sim signoff/saccade_ring.toml ring --corner tt --at vdd=1.62,1.98 --at temp=0,100``
(frequencies in MHz; the coefficient is (f100 - f0) / f27 / 100 K):

=================== ======= ======= ======= ======= ============
corner              0 C     27 C    80 C    100 C   ppm/K
=================== ======= ======= ======= ======= ============
tt, 1.8 V           193.82  192.36  189.36  188.24  -290
ss, 1.62 V (slow)   186.91  185.94  183.23  182.02  -263
ff, 1.98 V (fast)   200.53  198.43  195.12  194.18  -320
tt, 1.62 V          192.76                  186.34  -339
tt, 1.98 V          196.09                  190.09  -311
=================== ======= ======= ======= ======= ============

All inside the -150 to -500 ppm/K window, with the spread between corners kept small
(-263 to -339). The spread of f at fixed current over the three corners is 182 to 201 MHz.
Supply sensitivity at tt, 0 C: +9.3 MHz/V (4.8%/V).

How it was tuned (scratch runs of the ring without flip-flops, tt/ss/ff at 0 and 100 C):

* nfet_01v8 MOS capacitor (to VSS, always inverted, flat C) with lvt loads 2/0.5: +1100
  ppm/K at every corner. The swing VDD - vctl = |Vt| + Vov of the loads falls with
  temperature (|Vt| falls faster than Vov rises), so f rises.
* Smaller pair (0.6/0.5): near -50 ppm/K but the swing collapses at 100 C (incomplete
  switching); rejected.
* pfet_01v8_lvt MOS capacitor to VDD: its gate sees Vsg from 0 to the swing, so it is
  partly in depletion; as |Vt| falls with temperature more of the swing is in inversion
  and C rises. About -1200 ppm/K with short loads: a strong lever of the right sign.
  Regular pfet_01v8 and hvt capacitors (|Vt| near 1 V, mostly depletion): +350 and +560.
* Load L 0.5 um gave a 550 ppm/K spread between ss and ff; load L 1 um cut it to about
  230 ppm/K (the diode load's own gate capacitance behaves as a second lvt PMOS capacitor
  that tracks the load's Vt). Load W then sets the level: W 4 -> -430/-140/-400
  (tt/ss/ff), W 4.5 with a 4/2 capacitor -> -400/-230/-380; the capacitor (3.4/2) then set
  192 MHz.

Replica loop (DR5 headroom)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The replica loop bench works like the PTAT and CTAT loop benches. It takes the netlist
that signoff supplies and, in its own copy, moves the drains of the OTA output devices
(``XMO2`` and ``XMOM2``) of ``replica_bias`` off vctl onto an extra port. The one instance
of ``replica_bias`` in ``ring_core`` gets the extra node, and ``ring_core`` brings vctl and
the new node out as two extra ports. ``benches/replica_loop.sp`` instantiates the whole
core with 20 uA into ictl (10 MOhm || 1 pF), joins the two nets through ``vloop`` and
takes the loop gain by Tian's method. vctl and vbn therefore carry the replica's own
decoupling and the four delay cells as drawn. The dummies' gates sit on vss and
vdd, so they load neither net. A ring has no DC state other than its balanced one, so the
cells are linearised there. The bench refuses a missing or duplicated output device, a
drain that is not on vctl, and an instance whose node count does not match. It fails on an
operating point where vctl and vrep differ by more than 50 mV or vbn is outside 0.4 to
1.2 V, and on a loop gain below 10 at 10 Hz.

``signoff sim signoff/saccade_ring.toml replica_loop --corner CORNER``, one corner at a time:

====== ============ ========= ============= ==============
corner phase margin crossover vctl - vrep   OTA tail Vsd
====== ============ ========= ============= ==============
tt     80.3 deg     19.7 MHz  -4.1 mV       0.291 V
slow   78.2 deg     17.3 MHz  +2.4 mV       0.275 V
fast   80.5 deg     19.7 MHz  -12.5 mV      0.323 V
====== ============ ========= ============= ==============

The earlier bench held a hand-copied ``replica_bias`` with the feedback net renamed, broke
the loop with 1 MH and 1 F, and loaded vctl with four cells frozen in one switched state.
It read 80.8, 81.1 and 80.7 deg at tt, slow and fast. Tian's method on that earlier
circuit gave 81.6 deg at slow (scratch deck), so the 3 deg lower margin at slow comes from
the loads of the balanced core and not from the method. The row (45 deg minimum) is met at
the three corners. The vctl - vrep column is the OTA's regulation error at the operating
point. It is largest at the fast corner, where vctl sits near 1.2 V.

Headroom at ss, 1.62 V, 0 C (scratch ``.op``): vctl = 0.598 V, vrep = 0.595 V; OTA tail
node 1.345 V, so the lvt tail has Vsd 0.275 V (Vdsat 0.16 V); the lvt pair has Vsg 0.747 V
against |Vt| 0.667 V (moderate inversion) and Vsd 0.64 V; ring tail node 0.499 V. The
OTA works at the slow corner with at least 0.2 V on its tail.

Start-up from a 0.2 us supply ramp (scratch deck, ring_core with I_CTL from an ideal 20 uA
source with 10 MOhm || 1 pF, no .ic, VDD ramped 0 to full in 0.2 us): the ring is within 1%
of its final frequency by 154 ns (tt), 202 ns (ss, 1.62 V, 0 C) and 161 ns (ff, 1.98 V,
100 C) from the start of the ramp, so it runs well within 0.3 us of the ramp's end.

Ring start in the benches: ``.ic v(xring.a1)=1.8 v(xring.b1)=0.9`` without ``uic``; the bias
solves in the operating point: the ring bench prints ``op_vctl_v`` and ``op_vbn_v`` (the
t = 0 values) next to the replica_loop ``.op`` figures (0.876 V, 0.780 V at tt), and the logs
show the operating point converged (by gmin stepping at some corners).

Converter
~~~~~~~~~

The ring's nodes swing down from VDD by the swing that the replica sets (|Vt| plus the
overdrive of the lvt loads). The converter uses that directly. Two pfet_01v8_lvt input
devices have their sources at VDD, so each is off at the top of the swing and on at the
bottom, with no tail and no bias. XMPA (gate ``inn``) pulls the internal node ``ca`` up;
XMPB (gate ``inp``) feeds an nfet 1:1 mirror that pulls ``ca`` down. ``ca`` swings rail to
rail into two inverters. Static current flows only while XMPB is on, half of each period.
The input devices are lvt PMOS like the ring's loads, so their on-current follows the
replica from corner to corner.

The input width (0.84 um) also sets the ring nodes' load. With 0.84/0.35 the ring at tt,
20 uA runs at 192.10 MHz against 192.36 MHz with the first converter.

Figures from ``benches/ring.sp`` (schematic), all eight outputs loaded by
``output_load``. Commands: ``signoff sim signoff/saccade_ring.toml ring --corner tt``,
``... --corner slow --at ictl=20.8u`` and ``... --corner fast --at ictl=19.6u``. Skew is the
largest departure of an output's high time from half a period; current is the mean of
``xc0`` and ``xc4``, load charging included.

======  =======  ========  ===========  ===========  =========  ==========
corner  I_CTL    f (MHz)   duty min %   duty max %   skew (ps)  current uA
======  =======  ========  ===========  ===========  =========  ==========
tt      20 uA    192.10    49.92        49.93        4          15.1
slow    20.8 uA  192.29    51.10        51.11        57         11.7
fast    19.6 uA  190.42    48.64        48.64        72         23.0
======  =======  ========  ===========  ===========  =========  ==========

The first converter on the same bench (``--at ictl=21u`` at slow and ``19.1u`` at fast):

======  =======  ========  ===========  ===========  =========  ==========
corner  I_CTL    f (MHz)   duty min %   duty max %   skew (ps)  current uA
======  =======  ========  ===========  ===========  =========  ==========
tt      20 uA    192.36    51.61        51.61        84         16.6
slow    21 uA    193.34    47.97        47.97        105        8.6
fast    19.1 uA  189.21    53.10        53.10        164        31.9
======  =======  ========  ===========  ===========  =========  ==========

Sizing was done on a scratch bench: one converter with its load, driven by the ring's
own (a1, b1) waveforms recorded at each corner. It reproduces the ring's duty within
0.05%. Mismatch (the 40-sample duty rows) has not been run with this converter.

Design failure, first converter. NMOS pair, lvt PMOS mirror and a tail gated by the
mirror node, then a skewed inverter. Cause: the tail gate sits at VDD - Vsg, so the
current rose with the supply (8.6 uA slow, 31.9 uA fast), and ``ca`` rose through the
mirror but fell directly, into an inverter whose threshold is fixed while the stage's
levels move with the corner. Duty went from 48.0% (slow) to 53.1% (fast). Fix: the
VDD-referred lvt PMOS input stage above, whose current follows the ring's swing.

Design failure, first PMOS-input sizing. Inputs 0.42/0.35 with a 0.5/0.3 mirror gave
49.3% (tt), 50.8% (slow) and 47.2% (fast) on the scratch bench, and the ring ran at
196.97 MHz. Cause: at the fast corner the mirror turned off slowly through its diode
and fought XMPA, so ``ca`` rose 164 ps later than it fell; and the small inputs loaded
the ring nodes less than the old NMOS pair. Fix: inputs 0.84 um wide (more current, the
ring back at 192.10 MHz) and mirror L = 0.5 um. A 0.7:1 mirror flattened the corners
further but put duty 3% high, and the first inverter's ratio moved the corners apart, so
the 1:1 mirror with a weaker output pull-up (P 1 / N 0.8, about -0.4%) was kept.

CPU rate
~~~~~~~~

Scratch ngspice deck of ring_core with the eight flip-flop loads (153 + 192 MOSFETs, 1852
equations), 10 ps max step, ``rusage all``: 60 ns in 23.1 s of transient time, i.e. about
385 CPU s per simulated us (6008 points, 3.3 iterations a point, 75% of the time in
device evaluation). With a 20 ps max step: 240 s/us. ring_core alone (no flip-flops), from
the start-up runs: 160 to 190 s/us. Measured while the 8-core machine was loaded (load
average 9), so these are upper figures; the ring bench (150 ns) takes about 60 s of CPU.
This is about 3x DR7's planning figure (120 s/us for the whole circuit) and must be
budgeted or cut (fewer converter devices, a 20 ps step, shorter windows). These figures
were taken with the first converter (9 MOSFETs); the present one has 8.

Design failures, causes and fixes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. First ring (lvt loads 2/0.5, nfet capacitor to VSS): 214 MHz and +1160 ppm/K. Cause:
   swing set by |Vt| of the loads, which falls with temperature. Fix: lvt PMOS capacitor to
   VDD and longer loads (above).
2. Replica devices under the minimum width when the cell's were narrow (W/4 < 0.42 um).
   Fix: cell devices kept at W >= 1.68 um so the replica is an exact W/4 copy.
3. Ring measured "not oscillating" at ss: only the measurement window was too short for
   the slower corner. Fix: windows sized for 10 periods down to 110 MHz (150 ns run,
   measured from 50 ns).
4. Supply ramp: vctl followed VDD through its decap to VDD and the OTA (1 uA tail) slewed it
   down at under 1 V/us; vbn, fed through a pass nfet from ictl, was left high at ss (the
   pass device apparently cut off), so the ring was still 3% off at 0.5 us. Fix: OTA tail 4 uA (two
   instances of the bias diode), vctl decap 0.85 pF -> 0.14 pF (UGF 3 -> 20 MHz, phase
   margin 88 -> 81 deg), vbn decap smaller, and ictl/vbn joined by a met1 short.
5. vctl decap first drawn as a regular pfet_01v8 (|Vt| near 1 V, Vsg 0.93 V: in depletion,
   little capacitance). Fix: pfet_01v8_lvt.
6. Converter first drawn with a regular-Vt PMOS mirror: 6 uA and 2.4 ns delay at ss, duty
   57.6%. Fix: lvt mirror, wider stage, skewed first inverter. A PMOS-input variant was
   slower and worse; not kept.

Open items (first cut)
~~~~~~~~~~~~~~~~~~~~~~

* Converter duty over 40 mismatch samples not yet run with the PMOS-input converter.
* Replica plus OTA draw 21 uA against "under 15 uA": a half-cell at a quarter of the 60 uA
  tail is 15 uA by itself, so the two requirements conflict; the plan's 0.05 mW for the
  replica (28 uA) is met.
* CPU rate above DR7's figure (see above).
* The dummies are electrically off; if the layout needs them biased, their tails can take
  vbn at the cost of 120 uA.
* ``.noise`` of the delay cell (DR8) not yet run.


Whole circuit
-------------

The top ``saccade_ring`` only joins the blocks and carries estimated wire loads on
vbp, vbe, vbc and ictl. Every whole-circuit bench loads each output with the kit's
``sky130_fd_sc_hd__dfxtp_1`` clock pin behind 50 um of met1 (three RC sections, 45 Ohm
and 5 fF, an estimate), feeds IREF from the bench reference and drives the codes
through 1 kOhm.

Simulation cost
~~~~~~~~~~~~~~~

We measured about 0.5 CPU-s per simulated ns for the whole circuit at a 25 ps maximum
step and 0.36 CPU-s/ns at 50 ps, from 60 ns transients started at the operating point
(tt, KLU, one thread). That is 6 to 8 CPU-minutes per simulated us, about four times
the 2 CPU-minutes that the architecture assumed. The eight flip-flops carry about half
of it, and the rest is device evaluation of the sky130 models; KLU saved a quarter
over the default solver, and device bypass was rejected because it moved the period by
1.3%. A 10 ps step changes the period by 0.15% against 50 ps and by 0.03% against
25 ps, so the trim and phases benches use 25 ps and the ramp benches 50 ps.

Collapsing the DACs' parallel unit instances into one kit device with ``m=N mult=N``
took the circuit from 517 to 166 transistors of our own. The kit's mismatch terms are
divided by ``sqrt(mult)``, so one such device draws the same spread as N separate
units, and a check with mismatch off gave the same current to seven digits.

Design failures
~~~~~~~~~~~~~~~

* Bench reference pulled the IREF pin to -27 V. The ideal 10 uA sink kept its current
  while the supply ramped, with nothing yet able to supply it, and the DAC's gates then
  saw 28 V. We gave the bench reference the compliance of a real sink (its current
  falls away below about 0.1 V).
* Ring did not start after the supply ramp. ``vctl`` stayed at VDD and ``iref`` near
  VDD - 0.35 V for microseconds. The 255 idac_freq unit gates (w=1 l=20, about 43 pF
  on iref) follow VDD up during the ramp with every mirror off, and only the outside
  10 uA can pull them down, at 0.23 V/us. We tried a start-up branch on iref like the
  PTAT core's, which fired but did not release in the ramp run, and then shrank the
  unit, which cost the DNL. The unit is now back at w=1 l=20 with a driven line (see
  "Current DACs"), and the settling after the ramp stays open.
* Trim chose TP for a negative slope. The first procedure probed TN = 16 at the F
  found for 192 MHz, which raised the frequency to 210 MHz, where the ring's own slope
  is steeper, so the learnt TN gain came out at half its value near 192 MHz. The fit
  then over-corrected and the correction step swung to TP. The probes now lower F to
  hold the frequency near the target, at the cost of one measurement per DAC (12 in
  all), and a unit test with a ring whose slope moves with its current fails the old
  procedure.
* Trim bench read a dead TP DAC at the slow corner. TP = 16 gave exactly the TP = 0
  frequency at 20 C. The operating point, reached through gmin stepping, had put
  ctat_gen's R2 node on a false root of res_xhigh_po's behavioural body near -11 kV, so
  vbc sat at 1.38 V and both the CTAT branch and its DAC were off. Nodesets on R2's
  nodes and on vbc did not move it. The trim deck now sets ``gminsteps=0``, so a point
  that direct iteration cannot solve goes to source stepping, which rises from zero
  and cannot pass through kilovolts. The bench keeps its refusal of a point with TP on
  whose R2 node is more than 50 mV from VEB. With this route the same point (F = 68,
  TP = 16, 20 C) solves at 209.2 MHz, and the trim at slow reads 0.19% at 1.8 V and
  1.70% over the full range (``signoff sim signoff/saccade_ring.toml trim --corner slow``,
  schematic, before the converter and reference-line changes).
* Bracket sample 35 stopped with "timestep too small" at a Q2 base. The cause was the
  ramp benches' operating point at t = 0, where VDD is still zero. Direct iteration
  there converged to a false root with R1's top (e2) at -17 kV and Q2's emitters at
  0.88 V, a state that res_xhigh_po's negative body resistance at kilovolts holds up
  with no supply. The transient then started from it, and in sample 35 the step
  collapsed as the state unwound. Every ramp run (clock, bracket, startup) now starts
  unpowered with ``uic``, which is the physical state at t = 0. Sample 35 then runs to
  the end in 72 CPU-s and returns its figures. The startup figures did not move
  (3.3, 4.3 and 2.7 us at tt, slow and fast).
* Trim bench ran without the kit's compatibility mode. libngspice reads no start-up
  file, so the first runs used two threads and no ``ngbehavior=hsa``. The session now
  issues signoff's start-up lines before it loads the circuit.

Figures
~~~~~~~

The whole-circuit figures of every row stand in the README's results table, with the
run that made them. Two block figures moved when the circuit was joined: with the bench
reference the F = 64 frequency reads 185.0 MHz 0.3 us after the supply ramp (clock
bench) and 193.8 MHz from the operating point at 20 C (trim bench), against 192.1 MHz
for the ring core alone at 20 uA. In a scratch run of the clock netlist vctl was still
moving by about 25 mV between 400 and 480 ns, so the clock bench reads the ring before
the replica loop has fully settled. The difference stays open.

