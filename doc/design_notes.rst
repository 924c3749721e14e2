Design notes
============

These notes keep the sizing runs, the measured figures and every design failure
met while building the blocks, with its cause and fix. Figures come from the
schematic unless they say extracted, and name the command that made them.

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

Two of these stand in CI as planted faults (``[[fault]]`` in ``signoff/saccade_ring.toml``):
``tests/faults/tn_bits_swapped.patch`` and ``tests/faults/tn_msb_weight.patch``, whose
MSB keeps the eight units of bit 3. The second gives ``ptat_bit_error_pct = 34.8`` at tt
(``signoff sim signoff/saccade_ring.toml dac --corner tt --samples 0`` on a patched copy),
and both fail ptat_dac_bits at every corner in the CI run on commit 577c05c. The
second also moves the model's fitted PTAT zero-code current by eight units.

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

``delay_cell``, ``replica_bias``, ``diff2cmos`` and ``ring_core`` are in ``spice/``
(``ring_core.spice`` includes the other three by bare name). Benches: ``benches/cell.sp``,
``benches/conv.sp``, ``benches/replica_loop.sp`` and ``benches/ring.sp``. Every figure below
names the command that made it, and ``signoff sim`` runs from the project's root.

Every whole-circuit bench simulates the drawn core, extracted with its capacitance
(``ring_core`` has ``layout`` and ``parasitics = "c"`` in ``signoff/saccade_ring.toml``).
The drawn links and converter taps put 32 fF of wire on each ring node, against the 3 fF that
the schematic had assumed, and the first-cut cell ran at 123.4 MHz on it at 20 uA. The cell
was sized again on the extracted core for 192 MHz and a negative coefficient at fixed
current (Sizing for the drawn wiring, below).

Sizing for the drawn wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each variant was drawn by the layout script, extracted and run with ``signoff sim
signoff/saccade_ring.toml ring --corner tt --samples 0 --at temp=20,80`` (before
``ring_core`` got its layout key the same runs used ``signoff/ring_core.toml``), at 20 uA,
every output loaded. The coefficient is (f80 - f20) / f20 / 60 K. Units of the tail are the
``ictl`` diode's size.

=============================================  ============  =========  =======
tail units, loads (diode = vctl), capacitor     f at 20 C     ppm/K      swing
=============================================  ============  =========  =======
3 x 4/1, 4.5/1, 3.4/2 (first cut)               123.4         n/a        0.87 V
3 x 4/1, 4.5/1, 1/1                             170.4         +745
4 x 4/1, 6/1, 3.4/2                             152.4         +225       0.88 V
4 x 4/1, 6/1, 1/1                               205.5         +625       0.88 V
4 x 4/1, 3/2, 0.42/0.5                          150.8         -153       1.22 V
5 x 4/1, 4/2, 1/1                               160.2         -319       1.20 V
6 x 8/1, 4.4/1.5, 0.42/0.5                      248.6         -401       1.12 V
5 x 8/1, 3.7/1.5, 1.7/1                         200.8         -418       1.13 V
5 x 8/1, 3.7/1.5, 2.2/1                         194.3         -463       1.13 V
=============================================  ============  =========  =======

With 32 fF of wire that does not change with temperature, the lvt capacitor's rise with
temperature no longer outweighs the fall of the loads' ``|Vt|``, so a smaller capacitor turns the
coefficient positive. The loads' overdrive is the lever that is left. L = 1.5 to 2 raises it
to about half of the swing, and more tail current carries the larger swing and the wire. The
swing reaches about 1.24 V at ss, 1.62 V, where the node falls to about 0.3 V, so the tail
unit was widened to 8/1 (with the ``ictl`` diode) to keep its saturation voltage low.

That cell (regular nfet_01v8 pair 3/0.3, 2/1 capacitor) met the coefficient window, but the
trim at slow read 7.04% over the full range (179.3 MHz at 1.62 V, ``signoff sim
signoff/saccade_ring.toml trim --corner tt,slow,fast``), and 2.96% at tt. At ss and fixed
current the ring ran 187.2 MHz at 1.62 V and 207.3 MHz at 1.8 V (22 uA, ``... ring --corner
slow --samples 0 --at vdd=1.62,1.8 --at ictl=22u``), about 60%/V. The ring's common mode
sits about 0.6 V below VDD, and the pair's VGS at ss and 0 C left the tail node at 0.06 V
at each crossing (scratch copy of the ring deck with the tail node saved), so the tails
left saturation twice a period. An nfet_01v8_lvt pair gains about 0.2 V there. Its wider
choices trade the supply share against the coefficient, which came partly from the same
starved tails:

=====================================  ============  ============================
lvt pair, capacitor                    ss, %/V       ppm/K tt / slow / fast
=====================================  ============  ============================
regular 3/0.3, 2/1 (above)             +60           -406 / -470 / -323
lvt 3/0.3, 2/1                         +21.5         -322 / n/a / -258
lvt 6/0.3, 1.2/1                       +8.9          -59 / -179 / -23
lvt 4.5/0.3, 1.6/1                     +11.3         -178 / -297 / -125
=====================================  ============  ============================

(%/V at ss, 0 C, 22 uA between 1.62 and 1.8 V; ppm/K between 20 and 80 C at 19.3 uA at tt
and fast and 22 uA at slow, the same commands.) The cell took five 8/1 tail units, an
nfet_01v8_lvt pair 4.5/0.3, loads 3.7/1.5 and a 1.6/1 capacitor, with the replica's pair
device lvt 1.125/0.3. The wider converter inputs of the fourth converter design then took
the capacitor to 1.3/1 (Converter, fourth design). The coefficient at fast is short of
the -150 ppm/K that the architecture's temperature plan asks for, and the trim then needs
only TN = 2 there.

With the 1.6/1 capacitor and the first-cut converter the trim gave both rows at every corner (``signoff sim
signoff/saccade_ring.toml trim --corner tt,slow,fast``, extracted core):

======  ==============  ==============  ==================  ======================
corner  error at 1.8 V  full range      F, TN, TP           untrimmed slope
======  ==============  ==============  ==================  ======================
tt      0.30%           1.66%           46, 8, 0            -178 ppm/K
slow    0.08%           1.84%           46, 13, 0           -241 ppm/K
fast    0.43%           2.06%           50, 2, 0            -62 ppm/K
======  ==============  ==============  ==================  ======================

With the fourth converter and the 1.3/1 capacitor the same command gives:

======  ==============  ==============  ==================  ======================
corner  error at 1.8 V  full range      F, TN, TP           untrimmed slope
======  ==============  ==============  ==================  ======================
tt      0.26%           1.97%           48, 7, 0            -155 ppm/K
slow    0.17%           1.69%           47, 12, 0           -224 ppm/K
fast    0.30%           1.71%           51, 1, 0            -37 ppm/K
======  ==============  ==============  ==================  ======================

At fast the ring is nearly flat at the trimmed current, so TN = 1 is enough. A sample whose
ring comes out positive there needs TP, which the silicon case of the model shows to be
weak (DR4).

The ring bench's current for about 192 MHz at each corner is 19.1, 19.8 and 18.2 uA at tt,
slow and fast (the ``ictl`` parameter of ``benches/ring.sp``), where ``signoff sim
signoff/saccade_ring.toml ring --corner tt,slow,fast --samples 0`` reads 192.17, 192.17 and
191.93 MHz with swings of 1.09, 1.17 and 0.96 V.

The larger swing also turns the first-cut converter's lvt inputs on harder. ``signoff sim
signoff/saccade_ring.toml conv --corner tt,slow,fast --samples 0`` (schematic converter
driven by a schematic delay cell of the drawn sizes) gives 337, 413 and 301 ps of delay and
12.9, 41.0 and 17.2 ps of skew, against 557 ps and 72 ps with the first-cut cell.

A stuck state was found at ss, 1.62 V, 0 C and 30 uA (F = 127 with TN = TP = 0). Started
from its operating point with 10 mV between a1 and b1, the core alone holds a1 at 1.59 V
and does not oscillate (scratch copy of the ring deck, ``.ic`` of 0.975 and 0.965 V). The
swing there is 1.32 V, so a stage whose inputs both sit at the low level, about 0.3 V, has
its lvt pair below threshold and its outputs at VDD, and the next stage is held in turn.
At 15, 19.8 and 25 uA the same start oscillates. The bracket bench's F = 127 reference,
which starts from the operating point with a 2 uA kick, stays in this state in sample 1.
This is open: the swing at high current must stay below about VDD minus the pair's
threshold, or the ring needs a start that leaves this state.

Circuit as drawn
~~~~~~~~~~~~~~~~

* ``delay_cell``: nfet_01v8_lvt pair 4.5/0.3; tail = 5 instances of the unit nfet_01v8 8/1
  (the unit is the ``ictl`` diode, so the tail is 5 x I_CTL = 100 uA); symmetric loads of
  pfet_01v8_lvt 3.7/1.5, a diode beside a device at ``vctl``, on each side; one
  pfet_01v8_lvt 1.3/1 MOS capacitor on each output, gate on the output, source, drain and
  body at VDD. 13 MOSFETs. ``inp`` high gives ``outp`` high (non-inverting), so four
  stages and one crossed return make the inverting loop, T = 8 stage delays.
* ``replica_bias``: nfet_01v8 8/1 diode at ``ictl`` (drain ``ictl``, gate ``vbn``; the two
  ports are one net, joined by a 1 um short of met1, ``sky130_fd_pr__res_generic_m1``, about
  1 Ohm). Half-cell replica at a quarter of the tail current: tail nfet 10/1 (5/4 of the
  unit, 25 uA), nfet_01v8_lvt pair device 1.125/0.3 with its gate at VDD, loads
  0.925/1.5, all W/4 of the cell's. 5-transistor OTA: pfet_01v8_lvt pair 4/1 (+ input ``vrep``, - input ``vctl``), nfet
  mirror 2/2, lvt tail = 2 instances of the 4/2 bias diode, bias branch from ``vbn``
  (nfet 2.4/1, 3/10 of the unit, about 6 uA, for the slew of vctl after a ramp). Decoupling: ``vctl`` to VDD with a
  pfet_01v8_lvt 4x4 MOS capacitor (in inversion), ``vbn`` to VSS with an nfet_01v8 5x5. 15
  MOSFETs.
* ``diff2cmos``: lvt PMOS inputs 1.2/0.35 with their sources at VDD, a 1:1 nfet mirror
  1/0.5 and two inverters (see Converter, fourth design). 8 MOSFETs.
* ``ring_core``: replica_bias, stages xs1..xs4, dummies xd0 and xd5 (tail gate, inputs at
  VSS and ``vctl`` at VDD: off, on no ring node), eight converters (P[k] from stage k+1's
  (outp, outn), P[k+4] from the same pair swapped) and two static end converters xcd0 and
  xcd5 (inp at VDD, inn at VSS, no current), which give P0 and P6 the same neighbours in
  the layout as the others. ``ring_core`` is the LVS reference of the drawn core, so it holds
  no estimated wire load. The benches simulate its extraction.
* Output load in the benches (not in ring_core): ``sky130_fd_sc_hd__dfxtp_1`` clock pin and
  50 um of met1 in 3 RC segments. The met1 figure is an estimate: 0.125 Ohm/sq at 0.14 um
  width gives 50/0.14 = 357 squares = 45 Ohm (not 6 Ohm), and ~0.1 fF/um gives 5 fF.

The subsections from One-cell delay to Supply at fixed current hold the figures of the
first-cut cell (3 x 4/1 tail, 4.5/1 loads, 3.4/2 capacitor) and of the resized cell and
AC-coupled converter that were tried on the schematic with 3 fF per ring node. Neither is the
drawn cell. They are kept for their causes and fixes.

One-cell delay (DR1)
~~~~~~~~~~~~~~~~~~~~

These figures were taken with the first-cut cell on the schematic core.

``signoff sim signoff/saccade_ring.toml cell --corner tt``: delay_ps = 640.4 (rise 641.6,
fall 639.2), swing 0.880 V, against 651 ps for T/8 at 192 MHz. The cell is driven by a first
delay_cell (so it sees the ring's own edge), loaded by the next cell, two converter inputs
and the wire estimate, biased from replica_bias at 20 uA. The whole ring gives 650 ps per
stage (192.36 MHz). The swing is 0.87 V at tt (0.97 V at ss/1.62 V/0 C, 0.72 V at
ff/1.98 V/100 C), larger than the plan's 0.7 V: the load devices' overdrive was raised for
the temperature coefficient (below), and C x Vsw per node is about 45 fC as planned.

Frequency and power at tt, I_CTL = 20 uA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures were taken with the first-cut cell on the schematic core.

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

These figures were taken with the first-cut cell on the schematic core.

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

These figures were taken with the first-cut cell on the schematic core.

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
  ppm/K at every corner. The swing VDD - vctl = ``|Vt|`` + Vov of the loads falls with
  temperature (``|Vt|`` falls faster than Vov rises), so f rises.
* Smaller pair (0.6/0.5): near -50 ppm/K but the swing collapses at 100 C (incomplete
  switching); rejected.
* pfet_01v8_lvt MOS capacitor to VDD: its gate sees Vsg from 0 to the swing, so it is
  partly in depletion; as ``|Vt|`` falls with temperature more of the swing is in inversion
  and C rises. About -1200 ppm/K with short loads: a strong lever of the right sign.
  Regular pfet_01v8 and hvt capacitors (``|Vt|`` near 1 V, mostly depletion): +350 and +560.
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
vdd, so they load neither net. At the bench's 20 uA the ring's one DC state is its
balanced one, so the cells are linearised there (at ss and 30 uA there is a stuck state
too, see Sizing for the drawn wiring). The bench refuses a missing or duplicated output device, a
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

With ``ring_core`` extracted the bench first failed, because the flat extraction holds no
``replica_bias`` subcircuit and names no device. It now finds the two OTA output devices
in the flat netlist by their model, gate and the node at the other end of the channel, moves
their vctl side onto the extra port, and renames the deck's probes below ``xbias`` as the
extraction names them (``xring.xbias_vrep``). Unit tests cover both orders of source and
drain and a missing or doubled match. With the drawn cell and the tripled OTA bias the CI
run on commit 6569edb reads 77.5, 76.9 and 77.0 deg at tt, slow and fast on the extracted
core. The table above is the first cut's.

The earlier bench held a hand-copied ``replica_bias`` with the feedback net renamed, broke
the loop with 1 MH and 1 F, and loaded vctl with four cells frozen in one switched state.
It read 80.8, 81.1 and 80.7 deg at tt, slow and fast. Tian's method on that earlier
circuit gave 81.6 deg at slow (scratch deck), so the 3 deg lower margin at slow comes from
the loads of the balanced core and not from the method. The row (45 deg minimum) is met at
the three corners. The vctl - vrep column is the OTA's regulation error at the operating
point. It is largest at the fast corner, where vctl sits near 1.2 V.

Headroom at ss, 1.62 V, 0 C (scratch ``.op``): vctl = 0.598 V, vrep = 0.595 V; OTA tail
node 1.345 V, so the lvt tail has Vsd 0.275 V (Vdsat 0.16 V); the lvt pair has Vsg 0.747 V
against ``|Vt|`` 0.667 V (moderate inversion) and Vsd 0.64 V; ring tail node 0.499 V. The
OTA works at the slow corner with at least 0.2 V on its tail.

Start-up from a 0.2 us supply ramp (scratch deck, ring_core with I_CTL from an ideal 20 uA
source with 10 MOhm || 1 pF, no .ic, VDD ramped 0 to full in 0.2 us): the ring is within 1%
of its final frequency by 154 ns (tt), 202 ns (ss, 1.62 V, 0 C) and 161 ns (ff, 1.98 V,
100 C) from the start of the ramp, so it runs well within 0.3 us of the ramp's end.

Ring start in the benches: ``.ic v(xring.a1)={vdd} v(xring.b1)={vdd-0.6}`` without ``uic``; the bias
solves in the operating point: the ring bench prints ``op_vctl_v`` and ``op_vbn_v`` (the
t = 0 values) next to the replica_loop ``.op`` figures (0.876 V, 0.780 V at tt), and the logs
show the operating point converged (by gmin stepping at some corners).

Converter
~~~~~~~~~

This AC-coupled design was tried on the schematic core. The drawn converter is the
PMOS-input design of Converter, fourth design.

Each ring node drives a MIM coupling capacitor into a CMOS inverter whose input is held
at its own trip point by a poly resistor from its output. At DC the capacitor blocks the
ring's level, so the inverter sits where its input equals its output, whatever the
corner or its devices' mismatch, and the ring's swing is centred on that point. ``inp``
and ``inn`` each have their own half, so both ring nodes see the same capacitance, and
the converter has no bias port.

The self-bias does not put the trip point exactly on the signal's midpoint. It holds the
mean of the inverter's output equal to the mean of its input, so a trip point away from
half the supply moves the input off centre by a few tens of mV and shifts that half's
rising and falling edges in opposite directions. The two halves carry the same error
with opposite signs on any one output edge, so a cross-coupled pair on the second
inverters' outputs (``ya``, ``yb``) makes them switch together and the error cancels in
``out``. Equal L on the first inverter's devices keeps its trip point near half the
supply from corner to corner.

The resistor and the coupling capacitor give about 9 ns, long against the 5.2 ns
period. The bias follows the ring's mean within about 25 ns at tt and 55 ns at the slow
corner (a scratch run of the converter bench to 90 ns, edge by edge), so both benches
now read their figures after that.

The ring node sees the 29 fF capacitor in series with the inverter's input, which is
less than the first cut's lvt gates. The ring ran at 234.3 MHz at tt, 20 uA, and the
delay cell's capacitor was raised from 0.85/2 to 2.15/2 (196.2 MHz at 2.0/2, 190.5 MHz at
2.2/2): ``signoff sim signoff/saccade_ring.toml ring --corner tt --samples 0`` gives
191.91 MHz, 0.824 mW, spacing error 0.017 deg, duty 49.80% (schematic). The ring swing on
that bench reads 0.760 V against 0.873 V with the first cut; the cause has not been
looked at. The capacitor is the cell's temperature lever, so the coefficients under
Ring-node matching were taken with the 0.85/2 capacitor and must be taken again.

Converter figures, ``signoff sim signoff/saccade_ring.toml conv --corner tt,slow,fast
--samples 0`` (schematic, delay cell capacitor 2.15/2):

======  ==========  =========  =========  =========  ==========
corner  delay (ps)  rise (ps)  fall (ps)  skew (ps)  current uA
======  ==========  =========  =========  =========  ==========
tt      308.7       313.2      304.1      9.0        20.9
slow    704.2       716.5      692.0      24.6       14.6
fast    59.6        61.7       57.5       4.3        49.5
======  ==========  =========  =========  =========  ==========

``signoff sim signoff/saccade_ring.toml conv --corner tt --samples 40 -j 2`` (schematic,
taken with the 0.85/2 capacitor, nominal 312 ps): rising-delay sigma 21.2 ps, mean-delay
sigma 12.1 ps, falling-delay sigma 17.0 ps, skew up to 92 ps in one sample, current 18.9
to 24.3 uA.

The skew row is met at the three corners. The delay (tt), its sigma and the current at
the fast corner are not. The delay spreads from 60 to 700 ps over the corners, because
the first inverter's transconductance at its trip point follows VDD - Vtn - ``|Vtp|``, and
its output must be slewed from a ring node moving only about 0.45 mV/ps. With 0.3 mS at
the trip point it needs about 200 ps to move its output by 0.9 V, so 150 ps at tt needs
several times the current, which the fast corner's 40 uA limit does not leave. The
self-bias time constant also gives some phase lead, which grows at the fast corner (the
first inverter's gain is higher there) and there at 290 kOhm carries the output to
within 60 ps of the crossing. A bias that tracks the ring (the first inverters' current
set from ``vctl`` or ``vbn``) would hold the gain across corners, but needs a bias port
that the architecture's port list does not give ``diff2cmos``.

Sizing runs on a scratch copy of the converter bench (tt / slow / fast, delay and skew in
ps, current in uA, schematic, 0.85/2 cell capacitor):

==========================================================  ==================  ===================  ===============
variant                                                     delay               skew                 current
==========================================================  ==================  ===================  ===============
regular 0.42/0.15 and 1/0.15, 1 MOhm, pair 0.42/0.3         378 / 744 / 223     3 / 356 / 19         20 / 15 / 73
the same without the pair                                   312 / 730 / 151     14 / 490 / 27        16 / 10 / 67
the same, 510 kOhm, lvt first inverter 0.42/0.15, 1/0.35    180 / 398 / 65      29 / 336 / 52        29 / 12 / 82
regular 0.42/0.15 and 1/0.15, 290 kOhm, no pair             168 / 498 / lead    40 / 104 / lead      20 / 13 / 77
regular 0.42/0.25 and 1/0.25, 290 kOhm, pair 0.42/0.15      312 / 611 / 95      12 / 5 / 2           21 / 13 / 46
==========================================================  ==================  ===================  ===============

"lead" means the output edge came before the ring's crossing, which the bench then
reads as a delay of nearly a period. The last row is drawn. Its slow figures in this
table were read at 25 ns, before the bias had settled, which the bench now avoids.

Ring-node matching
~~~~~~~~~~~~~~~~~~

The ring nodes' spacing is read in a scratch copy of the ring bench from the
differential crossings of the eight ring nodes (a1 - b1 to a4 - b4 and their
negatives), with ``saccade_ring.measure.phase_figures``. To find the devices that
dominate, the delay cells kept the kit's mismatch in one device group while every other
MOSFET used a copy of the kit model with the mismatch term set to zero. Schematic, tt,
20 uA, the first-cut cell, 10 samples (80 spacings) a group:

==================  ================  ===========
group in the cell   node sigma (deg)  worst (deg)
==================  ================  ===========
all                 0.85              1.85
pair 3/0.3          0.48              0.98
loads at vctl       0.53              1.43
diode loads         0.30              0.92
capacitors          0.10              0.22
tail                0.05              0.14
==================  ================  ===========

The pair and both load devices carry it. The device at ``vctl`` was enlarged most,
because its gate hangs on ``vctl`` and adds nothing to the ring node. The diode's gate
and the pair's gate do, so those grew less and the capacitor shrank to hold 651 ps. The
diode's W stays with the capacitor as the lever of the temperature coefficient.

================================================  ==========  =========  =====================
cell (pair / diode / vctl load / capacitor)       node sigma  worst      f at tt, 20 uA (MHz)
================================================  ==========  =========  =====================
first cut 3/0.3, 4.5/1, 4.5/1, 3.4/2              0.85 (10)   1.85       192.1
4.2/0.42, 4/1, 8/2, 2/2                           0.54 (12)   1.15       189.6
5/0.5, 4/1, 10/2.5, 0.9/2                         0.41 (20)   0.99       190.5
5/0.5, 4/1, 10/2.5, 0.85/2                                                191.9
================================================  ==========  =========  =====================

With the 4.2/0.42 pair the groups read 0.27 (pair), 0.27 (diode), 0.28 (``vctl``
load) and 0.07 deg (capacitors). The drawn cell meets the 0.45 deg budget at 0.41 deg
over 20 samples. A pair of 6/0.6 with 6.75/1.5 diodes and no capacitor ran at 161 MHz
with a positive coefficient (+245 ppm/K at tt), and a 6/1.33 diode without a capacitor
ran at 208 MHz at +110 ppm/K: the lvt capacitor cannot be dropped.

The ``vctl`` net now carries 4 x 2 x 25 um2 of lvt gate. The replica loop reads
86.8, 84.9 and 87.5 deg at tt, slow and fast with its crossover at 5.1 to 5.4 MHz
(``signoff sim signoff/saccade_ring.toml replica_loop --corner CORNER``), against 80 deg
and 20 MHz before; the OTA tail keeps 0.31 V at slow. The start-up from a 0.2 us ramp
has not been repeated with the larger load on ``vctl``.

Temperature coefficient of the drawn cell, ``signoff sim signoff/saccade_ring.toml ring
--corner CORNER --samples 0 --at temp=0,27,100 --at ictl=I`` (schematic, MHz):

=========================  =======  =======  =======  ========
corner, I_CTL              0 C      27 C     100 C    ppm/K
=========================  =======  =======  =======  ========
tt, 1.8 V, 20 uA           193.55   191.89   187.40   -320
ss, 1.62 V, 22 uA          191.54   190.27   186.54   -263
ff, 1.98 V, 19.4 uA        200.09   197.90   192.39   -389
=========================  =======  =======  =======  ========

Supply at fixed current (DR12)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/saccade_ring.toml ring --corner CORNER --samples 0 --at
vdd=1.62,1.8,1.98 --at ictl=I`` at each corner's own temperature (schematic):

=================  =========  =========  =========  ======
corner, I_CTL      1.62 V     1.8 V      1.98 V     %/V
=================  =========  =========  =========  ======
tt, 27 C, 20u      189.17     191.89     194.13     7.2
ss, 0 C, 22u       191.54     194.80     197.74     8.8
ff, 100 C, 19.4u   189.01     190.91     192.39     4.9
=================  =========  =========  =========  ======

The first-cut cell read 6.3%/V at tt, 27 C, on the same bench. An ideal 60 uA tail in
place of the three unit devices (scratch deck, tt) leaves 2.6%/V, so the tails' VDS,
which follows VDD while the ``ictl`` diode's does not, carries about two thirds of it.
The remainder comes with the load and capacitor levels that move with VDD. Two longer
units were tried, with the ``ictl`` diode, the replica tail and the OTA bias device
scaled with them (scratch runs, capacitor W retuned for 192 MHz at tt):

=================  ===================  ======================  =================
unit               %/V tt / ss / ff     ppm/K tt / ss / ff      f at tt (MHz)
=================  ===================  ======================  =================
4/1 (drawn)        7.2 / 8.8 / 4.9      -320 / -263 / -389      191.9
6/1.5, cap 1.1/2   3.1 / 1.1 / 3.5      -528 / -575 / -571      192.1
8/2, cap 1.3/2     0.3 / -2.9 / 2.3     -698 / -776 / -719      192.2
=================  ===================  ======================  =================

Both longer units bring the ring's share well under 4%/V but push the temperature
coefficient past the -500 ppm/K limit of the temperature plan, and they widen the spread
of f at fixed current between corners (the 8/2 unit reads 204 MHz at slow and 184 MHz at
fast). The drawn cell keeps the 4/1 unit. The 6/1.5 unit with part of the lvt
capacitor moved to a flat capacitor is the next step; it is not done.

Converter, second round
~~~~~~~~~~~~~~~~~~~~~~~

``benches/conv.sp`` drives one delay cell from an ideal trapezoid with the ring's swing
at the corner, so the cell under test gives the converter the ring's own edge. The
drive starts balanced and opens to the full swing over 1 ns, so the converters' bias
starts where the ring's does, and the figures are read on edges after 55 ns. The
converter hangs on that cell's outputs beside the next cell, a second converter with
swapped inputs and a wire capacitor on each node, and drives ``output_load``. The wire was
3 fF in this round and is 32 fF since the core was drawn. It prints
``delay_ps`` (mean of rise and fall), ``delay_rise_ps``, ``delay_fall_ps``, ``skew_ps``
(their difference) and ``current_ua`` (its own supply, load charging included). The
sigma row is on the rising delay, because the phase spacing is taken on rising edges
and an input offset moves rise and fall in opposite directions, which the mean hides.
A run takes about 4 s.

Before the present converter, the first cut was drawn. ``signoff sim signoff/saccade_ring.toml conv
--corner tt,slow,fast --samples 0`` gives 607, 769 and 512 ps, skew 45, 105 and 38 ps,
and 14.1, 10.9 and 21.8 uA. Over 40 tt samples the rising delay has a sigma of 34.4 ps,
the mean delay 26.7 ps, and the skew reaches 194 ps. No design of this round met the
targets. Figures from a scratch copy of the bench (schematic, tt / slow / fast, delay
and skew in ps, current in uA; sigma over 12 to 20 tt samples):

1. **NMOS pair with lvt PMOS diodes, three mirrors to a push-pull node.** Tail 20 uA
   from ``vbn``, pair 2/0.15, diodes and copies 0.42/0.35 and 0.84/0.35, then two
   inverters: 372 / 424 / 355 ps, skew 15 / 49 / 18, 38 uA, rising-delay sigma 88 ps.
   With ideal 100 ps input edges it still took 351 ps, so the time is in the
   converter, not in the ring's slope. The diodes of the off side sit near cut-off, and
   the push-pull node slews 0.9 V on about 5 fF at the copy current. Larger devices
   for matching (pair 4/0.5, lvt 2/0.5) gave 724 ps and 34.7 ps sigma.
2. **The same with a bleed on each diode and a self-biased inverter (res_xhigh_po
   feedback) at the push-pull node.** 321 ps, 64 uA. The stage count (pair, two
   mirrors, two or three inverters at tens of uA) keeps it above 300 ps.
3. **NMOS pair with one lvt mirror (5-transistor) and an lvt common-source stage with
   a sink from ``vbn``.** The rising edge failed to appear within the period: with the
   ring's 0.87 V swing the pair switches fully, the high-side device drops into triode,
   the output low follows the low input down to 0.35 V, and the mirror then recovers it
   at a few mV/ps.

In every variant the lvt PMOS mirror sets the matching: its Vt coefficient is
10.9 mV um against 3.4 mV um for nfet_01v8, and a mirror small enough to be fast gives
20 to 30 mV of offset at the ring's slope of about 1 mV/ps (differential, at the
crossing), which is 20 ps and more. The converter needs gain ahead of any lvt mirror,
or a structure without one. An AC-coupled inverter with resistive self-bias cancels its
own trip-point offset. It was the next design (Converter, above).

Converter, fourth design
~~~~~~~~~~~~~~~~~~~~~~~~

The fourth design keeps the first cut's topology and widens its inputs. Two lvt PMOS
(1.2/0.35) have their sources at VDD and their gates on the ring nodes. ``inn`` pulls
``ca`` up directly, and ``inp`` pulls it down through a 1:1 nfet mirror (1/0.5). Two
inverters (0.42/0.84 and 0.8/1 at L = 0.15) drive ``out``. The ring nodes swing from
about 0.6 V to 1.72 V at tt, so each input turns fully on at its low level and needs no
bias, and ``diff2cmos`` keeps its five ports. Both inputs see one 1.2/0.35 gate.

The converter bench (``benches/conv.sp``) now carries 32 fF on each node of the driven
cell, as the drawn core does, and drives that cell with the ring's present swing (1.17,
1.09 and 0.96 V at slow, tt and fast). With 3 fF the cell under test crossed at
2.39 mV/ps (differential), against 1.36 mV/ps with 32 fF, so the bench read the first cut
as faster and better matched than it is in the core. The figures below are all taken
with 32 fF.

Converter figures, ``signoff sim signoff/saccade_ring.toml conv --corner tt,slow,fast
--samples 0`` (schematic converter and delay cell):

===========================  ======  =========  =========  =========  ==========
converter                    corner  delay ps   rise ps    fall ps    current uA
===========================  ======  =========  =========  =========  ==========
first cut (inputs 0.84)      tt      395.7      396.6      394.8      25.0
first cut (inputs 0.84)      slow    503.4      487.6      519.2      17.6
first cut (inputs 0.84)      fast    337.6      356.1      319.2      37.6
fourth design (inputs 1.2)   tt      349.4      348.0      350.7      32.4
fourth design (inputs 1.2)   slow    443.5      430.4      456.6      22.9
fourth design (inputs 1.2)   fast    298.8      310.0      287.6      47.6
===========================  ======  =========  =========  =========  ==========

The skew is 1.8, 31.6 and 36.9 ps for the first cut and 2.6, 26.2 and 22.4 ps for the
fourth design at tt, slow and fast. The first cut's row was taken with the 1.6/1 delay
cell capacitor.

Over 40 tt samples, ``signoff sim signoff/saccade_ring.toml conv --corner tt --samples
40 -j 2`` (schematic, the same seeds for both):

===========================  ===========  ===========  ===========  ==========
converter                    rise sigma   fall sigma   mean sigma   worst skew
===========================  ===========  ===========  ===========  ==========
first cut (inputs 0.84)      25.96 ps     28.18 ps     10.19 ps     165.6 ps
fourth design (inputs 1.2)   21.91 ps     23.18 ps     8.56 ps      142.5 ps
===========================  ===========  ===========  ===========  ==========

Rise and fall move in opposite directions in each sample, so the spread is an input
offset. A 10 mV source in series with ``inp`` (scratch copy of the bench, tt) moves the
rising delay by -5.6 ps and the falling delay by +10.4 ps in the first cut. The inputs'
Vt mismatch (10.9 mV um for pfet_01v8_lvt) gives 28 mV of pair offset at 0.84/0.35 and
24 mV at 1.2/0.35, which accounts for most of the measured sigma. Halving it needs four
times the gate area on the ring nodes, which the delay cell's capacitor cannot give
back.

Sizing runs on a scratch copy of the bench (tt, no mismatch, schematic, current over
50 to 60 ns; the last column is the shift of the rising and falling delays for 10 mV on
``inp``):

===================================================================  =============  ==========  ================
variant                                                              rise / fall    current     10 mV on inp
===================================================================  =============  ==========  ================
first cut: lvt inputs 0.84/0.35, mirror 1/0.5                        397 / 395 ps   24.3 uA     -5.6 / +10.4 ps
lvt inputs 1.2/0.35 (drawn)                                          350 / 352 ps   31.6 uA     -5.9 / +10.1 ps
lvt inputs 1.5/0.5                                                   428 / 440 ps   24.6 uA
mirror 2/0.5                                                         463 / 456 ps   25.4 uA
first inverter 0.84/1.68                                             446 / 448 ps   24.9 uA
nfet_01v8 inputs 0.42/1 at VSS, lvt PMOS mirror 0.84/0.5             461 / 422 ps   23.5 uA     -11.4 / +5.6 ps
nfet_01v8 inputs 0.84/1, lvt mirror 1.68/0.5                         408 / 378 ps   41.7 uA
nfet_01v8_lvt inputs 0.42/0.5, lvt mirror 0.84/0.5                   334 / 276 ps   41.8 uA
nfet_01v8 inputs 0.84/1, pfet_01v8 mirror 1.68/0.5                   478 / 381 ps   30.9 uA
nfet_01v8_lvt pair 2/0.5, tail 8/1 from ``vbn``, lvt mirror 1/0.5    305 / 400 ps   22.1 uA     -9.3 / +8.9 ps
===================================================================  =============  ==========  ================

Every variant slews its high-impedance node (``ca``, or the pair's output) over most of
the supply with 10 to 40 uA into a few fF, and that takes 300 ps or more. The NMOS pair
with its tail from ``vbn`` has the better matching (5.46 mV um and a pair in moderate
inversion). Its output falls to near VSS, because once the mirror is off nothing holds
the output and the tail node up against the tail device, and it showed 95 ps of skew. It
needs a ``vbn`` port and was not drawn.

Ring retune
^^^^^^^^^^^

The wider inputs add about 0.25 um2 of lvt gate to each ring node, which took the ring
from 192.49 to 188.46 MHz at tt, 20 C. The delay cell's capacitor (``XMCP``, ``XMCN``)
went from 1.6/1 to 1.3/1 (192.27 MHz). The coefficient at fixed current, ``signoff sim
signoff/saccade_ring.toml ring --corner tt,slow,fast --samples 0 --at temp=20,80``
(extracted core, at 19.1, 19.8 and 18.2 uA), is (f80 - f20) / f20 / 60 K:

======  ==================================  ==================================
corner  first cut, capacitor 1.6/1          fourth design, capacitor 1.3/1
======  ==================================  ==================================
tt      192.49 / 190.50 MHz, -172 ppm/K     192.27 / 190.54 MHz, -150 ppm/K
slow    191.05 / 188.40 MHz, -231 ppm/K     190.81 / 188.35 MHz, -215 ppm/K
fast    193.14 / 192.06 MHz, -93 ppm/K      192.96 / 192.17 MHz, -68 ppm/K
======  ==================================  ==================================

The smaller capacitor is the cell's temperature lever, so the coefficient moves toward
zero. The fast corner was already outside the -150 to -500 ppm/K of the temperature plan
with the first cut, and tt now sits on its edge.

Layout and whole-circuit figures
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Only the device table of the layout script changed (``mpa`` and ``mpb`` at 1.2/0.35,
``mcp`` and ``mcn`` at 1.3/1), so the converter row and its equal-length taps are as
before. ``signoff run signoff/ring_core.toml`` passes DRC, LVS and the node capacitance
row (spread 0.147%, mean 32.7 fF of wire a node).

``signoff sim signoff/saccade_ring.toml ring --corner slow,fast --samples 10 -j 2``
(extracted core) gives a worst spacing of 11.97 deg (18 of 20 samples over 3 deg), and
duty from 47.63 to 54.03% (one sample over 54%, at slow).

``signoff sim signoff/saccade_ring.toml phases --corner tt --samples 40 -j 2`` (whole
circuit, extracted core) gives:

===========================  ========================  ==================
converter                    worst spacing error       duty
===========================  ========================  ==================
first cut (inputs 0.84)      14.2 deg, 38 of 40 over   47.2 to 55.0%
fourth design (inputs 1.2)   9.66 deg, 37 of 40 over   47.87 to 53.72%
===========================  ========================  ==================

The spacing error over the 40 samples has a sigma of 1.99 deg. The fourth design meets
both duty rows and misses the spacing row. It is better than the first cut on both
figures, and it is the design in ``spice/diff2cmos.spice``.

Design failures
^^^^^^^^^^^^^^^

1. The converter bench read 337 ps and 17.2 ps of rising-delay sigma for the first cut,
   while the whole circuit showed about four times that spread. Cause: the bench put
   3 fF on each ring node against the drawn core's 32 fF, so its crossing was nearly
   twice as steep. Fix: 32 fF on every node and the ring's present swing in the drive.
2. Wider inputs (1.2/0.35) lowered the ring to 188.46 MHz at tt. Fix: delay cell
   capacitor 1.6/1 to 1.3/1.
3. The fourth design draws 47.6 uA at the fast corner, over the 40 uA of the
   architecture, and its skew at slow is 26.2 ps. Open.
4. No variant of this round reaches 150 ps or 6 ps of sigma. Cause: a rail-to-rail
   high-impedance node slewed by tens of uA, and the lvt PMOS inputs' Vt mismatch. Open.

Ring bench
~~~~~~~~~~

``benches/ring.sp`` holds ``ring_core`` alone with every output on ``output_load``. It
picks I_CTL for about 192 MHz from the supply (20 uA at tt, 22 uA at slow, 19.4 uA at
fast), which ``--at ictl=...`` overrides for sweeps at fixed current. It starts from the
operating point with ``a1`` at VDD and ``b1`` 0.6 V below, without ``uic``, runs 120 ns
at a 20 ps maximum step, and writes the eight outputs to ``phases.data``. The post script
of the phases bench (``saccade_ring.figures phases``) then gives ``spacing_error_deg``,
``duty_min_pct``, ``duty_max_pct`` and ``freq_mhz`` over the last 10 periods, from
about 68 ns on, after the converters' self-bias has settled. The deck itself prints
power and ring swing over the last 40 ns, and the bias at t = 0. A run takes about
18 CPU-s. The run was 80 ns with the PMOS-input converter, which has no bias to settle.

With the PMOS-input converter, ``signoff sim signoff/saccade_ring.toml ring --corner
tt,slow,fast --samples 0`` (schematic) read 191.89, 191.54 and 192.39 MHz, and over 20
samples (``--corner slow,fast --samples 20``) the worst spacing was 8.3 deg at slow and
9.3 deg at fast and the duty spanned 46.1 to 55.7%.

With the AC-coupled converter, ``signoff sim signoff/saccade_ring.toml ring --corner
slow,fast --samples 20 -j 2`` (schematic) gives:

======  ====================  ====================  ===============
corner  spacing error (deg)   duty (%)              f (MHz)
======  ====================  ====================  ===============
slow    3.16 to 10.58         47.36 to 51.34        185.8 to 190.8
fast    0.98 to 4.47          48.24 to 51.40        179.3 to 185.3
======  ====================  ====================  ===============

The duty rows are met in every sample. The spacing row is not (24 of 40 samples
outside 3 deg), because of the converter's delay sigma. The bench's I_CTL per corner
was picked with the PMOS-input converter and now gives about 188 MHz at slow and 182 MHz
at fast, so it must be picked again.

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

Converter on vbn
~~~~~~~~~~~~~~~~

The architecture's converter takes the replica's ``vbn`` and decides on the ring's
crossing with an nfet_01v8 pair, ahead of a small-swing stage and inverters. We tried
three families of it on the conv bench and drew the best one into a redrawn core
(Redrawn core, below). Drawn, it spread the phases more than the released converter
does, so the released circuit and layout stay, and this section keeps the record. The
designs are in the history: the mirror design on commit f1c2ae8, the core with it on
commit 3fa92e2.

Mirror and transimpedance stage
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The converter takes ``vbn``, so its tail follows I_CTL. An nfet_01v8
pair (4/0.5, 2 um2 a device) with an 8/1 tail from ``vbn`` (one I_CTL unit, about 20 uA)
drives a pfet_01v8 mirror (2/0.15). The diode sits on ``inp``'s drain (``d``) and the copy
on ``inn``'s drain (``w``), so ``w`` receives the difference of the two drain currents and
has no share of the tail. An nfet 1/1 from ``vbn`` bleeds about 2.5 uA from each of ``d``
and ``w``, which keeps the diode on while ``inp``'s device is off.

``w`` is the input of a transimpedance stage: an inverter (0.6/1.2 at L = 0.15) with a
transmission gate (nfet and pfet, 0.42/0.5, gates at the rails) from its output ``f``
back to ``w``. The feedback keeps ``w`` near the inverter's own trip point (0.83 to 1.16 V at
tt), so the inverter's threshold mismatch moves ``w`` and ``f`` together, while ``f``
swings from 0.55 to 1.39 V. The inverter's nfet has a 12/1 footer from
``vbn``, which limits its crowbar current at the fast corner. The driver (0.5/3.2 at
L = 0.15) decides on ``f`` and drives the flip-flop load. Its trip point is set above the
stage's own to take back the slower turn-on of the mirror, and the footer moves the
stage's trip point up at the fast corner by about as much as the driver's. With ``vbn``
at VSS (the end converters ``xcd0`` and ``xcd5`` of ``ring_core``) the tail, the bleeds
and the footer are off and the converter draws no static current.

The driver's pfet was later widened from 3.2 to 3.6 um, which brought the nominal skew
inside 25 ps at every corner. Figures are from the schematic converter on
``benches/conv.sp``, whose wiring is now the drawn core's 26.5 fF a ring node, with the
delay cell of the drawn core. ``signoff sim signoff/saccade_ring.toml conv --corner
tt,slow,fast --samples 0`` on commit 3fa92e2 with the 3.6 um driver gives:

======  ==========  =========  =========  =========  ==========
corner  delay (ps)  rise (ps)  fall (ps)  skew (ps)  current uA
======  ==========  =========  =========  =========  ==========
tt      315.6       324.7      306.5      18.2       40.8
slow    510.6       499.8      521.5      21.7       33.0
fast    245.0       237.7      252.3      14.6       97.5
======  ==========  =========  =========  =========  ==========

With the 3.2 um driver and 20 fF of wiring, over the 40 fixed-seed samples,
``signoff sim signoff/saccade_ring.toml conv --corner CORNER --samples 40 -j 2`` gave:

======  ===========  ===========  ===========  ===============  ==============
corner  rise sigma   fall sigma   mean sigma   skew             current uA
======  ===========  ===========  ===========  ===============  ==============
tt      14.1 ps      18.7 ps      10.5 ps      0.1 to 73.7 ps   36.9 to 44.0
slow    22.5 ps      36.3 ps      23.1 ps      2.3 to 91.3 ps   31.3 to 35.5
fast    11.8 ps      18.4 ps      5.3 ps       0.8 to 59.2 ps   79.3 to 107.3
======  ===========  ===========  ===========  ===============  ==============

The skew row (taken on the nominal run) and the current row are met at each corner
where they are judged. The delay (312 ps against 150 ps) and the rising-delay sigma
(14.1 ps against 6 ps) are not, and single samples reach 74 ps of skew at tt.
The converter draws 95 uA at the fast corner, where the stage's inverter sits at its
trip point with the lowest thresholds.

Each device's share of the rising-delay sigma was taken on a scratch copy of the bench
at tt: a 10 mV source in series with the device's gate, the delay's shift scaled to the
kit's threshold sigma of that device. The sum in quadrature is 15.4 ps against the
14.1 ps of the 40 samples. Devices under 1% are left out.

=============  =============  ===========  ============  =====
device         size           Vt sigma     rise (ps)     share
=============  =============  ===========  ============  =====
stage nfet     0.6/0.15       35.3 mV      -9.3          36%
mirror copy    pfet 2/0.15    10.8 mV      8.4           30%
mirror diode   pfet 2/0.15    10.8 mV      -7.1          21%
bleed on d     1/1            4.5 mV       -2.5          3%
pair, each     4/0.5          2.8 mV       2.0 to 2.2    4%
tail           8/1            1.3 mV       -1.8          1%
feedback nfet  0.42/0.5       16.1 mV      -1.8          1%
driver pfet    3.2/0.15       8.5 mV       1.8           1%
=============  =============  ===========  ============  =====

The pair is inside its budget. The mirror sets half the variance, because its devices
are small and short for speed. The stage's nfet is not cancelled by the feedback as
far as expected. Its threshold moves ``w``, and the mirror copy (L = 0.15) and the pair
see that through their output conductance, and a shift of the stage's trip point against
the driver's is divided only by the transimpedance times the pair's gm.

A scratch deck at tt with the converter alone, its output on ``output_load`` and ``vbn``
from an 8/1 diode at 20 uA, gives an input capacitance of 8.3 fF (``.ac`` at 10 MHz
with both inputs at 1.255 V) and 7.7 fF from the charge into ``inp`` over a 1.09 V rising
edge. Each ring node carries one ``inp`` and one ``inn``, so about 16 fF a node. The ring's
frequency and temperature coefficient with this load are under Redrawn core.

Most of the delay is in the mirror. At tt the diode node falls from 1.16 to 0.86 V as
the pair steers its current across, over about 200 ps, and ``w`` only starts to move
100 ps after the ring's crossing. ``f`` crosses the driver's trip point about 300 ps
after the crossing.

Variants that failed
^^^^^^^^^^^^^^^^^^^^

Sizing runs on the conv bench at tt, schematic, unless they say otherwise.

1. Half-tail PMOS sources on both drains, each drain held by a self-biased inverter
   (0.5/1 at L = 0.5) and followed by an identical one: 1129 ps, skew 497 ps. The sources
   (one 2/1 nfet from ``vbn`` into a pfet 2/1 diode, copies 4/1) gave 7.8 uA against
   9.9 uA from the pair at balance, and a pfet_01v8 inverter at its trip point near
   0.87 V carries only 0.9 uA, so both nodes sat 0.18 V below the follower's trip point.
2. Pfet mirror with NMOS cascodes (gates at VDD) into a self-biased inverter at ``w``:
   990 to 1070 ps. Below the trip point only the inverter's pfet holds ``w``, and near
   0.9 V it is barely on, so ``w`` fell to 0.31 V and the pair's tail left saturation.
   A 4/0.5 pfet held ``w`` above 0.55 V but put about 40 fF on it.
3. The same clamp and follower at L = 0.15 with bleeds: 347 ps at 69 uA. Over 40 samples
   the rising delay reached 5 ns, because ``w`` swung only 0.1 V and the trip points of
   the clamp and the follower differ by about 20 mV sigma, so edges were lost.
4. Transimpedance feedback of one nfet_01v8_lvt (gate at VDD) or two anti-parallel lvt
   diodes: 430 to 480 ps. The device saturates near 20 uA, so the stage could not hold
   ``w``, which fell to 0.24 V.
5. No mirror: ``inn``'s drain on the transimpedance stage with a half-tail source of
   matched units (tail four nfet 2/1 units, one unit into a pfet diode, two pfet units
   as the source), ``inp``'s drain on an nfet diode to VDD. At balance the source was
   within 0.34 uA, but rise 14 ps and fall 251 ps. The tail node follows the higher ring
   input and falls about 0.24 V before each crossing, so the device that is on loses
   several uA to the tail's capacitance and the stage decides early. A 3 to 10 fF
   capacitor from the tail to ``w`` left 117 to 213 ps of skew.
6. Pair on nfet diode loads to VDD (``x``, ``y`` near 0.85 V) into two inverters with a
   weak cross-coupled pair: 1000 to 1900 ps. The load on the side that turns off goes
   into weak inversion and takes hundreds of ps to recover.
7. The driver at the stage's own ratio (1/2): skew 82, 76 and 23 ps at tt, slow and fast,
   from the mirror's turn-on. A skewed driver without the footer met skew at tt and slow
   but gave 107 to 221 ps at fast, where the stage drew 118 uA.
8. Resistor loads (a separate design pass): the nfet pair on two
   ``res_high_po_0p35`` loads of 10 um (about 11 kOhm) to VDD, a second nfet pair 2/0.5
   on those nodes with an lvt PMOS mirror 2/0.5, and three inverters. 582, 722 and 552 ps
   at tt, slow and fast, skew 297, 224 and 384 ps, 49.6 uA at tt, and a rising-delay
   sigma of 20.3 ps over 40 samples. The resistor nodes stay within 0.25 V of VDD, so the
   second stage's output only falls to its tail node (about 0.65 V) and the first inverter
   decides at a fixed level on a slow node. The first stage alone crossed 61 ps after the
   ring at 4.9 kOhm and 80 ps at 17 kOhm, and 115 to 120 ps with the second pair on it.
   Two resistor stages took 197 ps at 66 uA, and cross-coupled lvt PMOS on the second
   stage either never switched or took 170 ps.
9. Mirror-free transimpedance stage on ``inp``'s drain alone, fed by a pfet 1/2 source at
   half the tail (an nfet 4/1 from ``vbn`` into a pfet 1/2 diode), ``inn``'s drain at VDD,
   stage and driver both 1.2/2.4 at L = 0.15 with 12/1 footers. The rising delay's
   sensitivities summed in quadrature to 6.3 ps (each device moved by its kit sigma in
   turn on the nominal bench), but the falling one to 23 ps, with skew of 3, 191 and 6 ps
   at tt, slow and fast and 56 uA at tt. The single-ended reference does not follow the
   tail's displacement current (failure 5), and at slow the stage's pfet near its trip
   point is too weak to hold ``w``.
10. In the redrawn core, a footer of 3/0.25 in place of 12/1, to take gate area off
    ``vbn``, left the stage without current and the outputs never switched; 6/0.5 gave
    140 ps of skew at fast. The 12/1 footer stayed.

Shares of the released converter
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

For comparison, the share of the spacing variance that each transistor of the released
(fourth) converter and of the delay cell gives, from the model's phase part on the
extracted core: ``signoff sim signoff/saccade_ring.toml model --corner tt`` on commit
2dedba5 (spacing sigma 3.14 deg, the same as the CI run on commit cca0922). Each kind of
transistor counts with all its copies in the ring.

============================  ==============  =======
transistor                    size            share
============================  ==============  =======
converter XMI1N               nfet 0.42/0.15  55.6%
converter XMPA                lvt 1.2/0.35    21.1%
converter XMNA                nfet 1/0.5      6.7%
converter XMNB                nfet 1/0.5      6.5%
converter XMPB                lvt 1.2/0.35    4.5%
delay cell XMT1 (tail unit)   nfet 8/1        2.2%
delay cell XM1 (pair)         lvt 4.5/0.3     1.5%
delay cell XMLCP (vctl load)  lvt 3.7/1.5     1.3%
converter XMI2P               pfet 1/0.15     0.4%
delay cell XMLDP (diode)      lvt 3.7/1.5     0.2%
others                                        under 0.1% each
============================  ==============  =======

The mirror design above has no such table on the extracted core: its model bench run
was stopped with the rest of that CI run. Its shares of the rising-delay sigma on the
schematic converter are in the table of its own subsection.

Redrawn core
~~~~~~~~~~~~

The architecture places each stage's two converters beside it, every converter in one
orientation with a dummy converter at each end of the row, and allows at most 20 fF of
wire on a ring node. The released core extracts 32.7 fF, and the project row
``node_wire_cap`` (``node_caps`` bench, ``signoff/ring_core.toml``) now holds the mean to
20 fF. We redrew the core in three passes (commits 3aac1c6 to 231bdb0):

* The cell builder takes any device list, packs a converter into half a pitch and
  places kit resistors. The converters sit under their stage in one orientation, P[k-1]
  on the left and P[k+3] on the right, with a static converter under each dummy cell and
  every output straight down to the lower edge. A 3.6 um tap band replaced the 9.6 um
  channel, and the inner link shields and the vss stripes between the ports went.
  27.2 fF, but a spread of 4.07%: the b nodes took about 0.8 fF more from the vbn line.
* Link tracks at 3.2 um, each with a line on both sides, and the vbn line 3 um below
  the b bus: 26.9 fF and a spread of 0.44%, with the planted fault still caught (7.49%).
* Each input transistor of the delay cell between its input and output ports, and guard
  rings with met1 on the middle 30% of each side only: 26.5 fF, spread 0.46%.

DRC and LVS passed through ``signoff/ring_core.toml`` after each pass. A ring node then
carried 10.1 fF inside its own delay cell, 1.3 fF in the next one, 3.0 fF of converter
inputs, about 3.3 fF in the tap band and about 8.8 fF on its link with its neighbours and
risers. A bare met4 line costs about 77 aF/um in Magic's rules, so the 51.4 um link alone
is 4.0 fF. Links drawn over the cells gave 26.9 fF at a spread of 1.19%. The rest of the
way to 20 fF has to come from the delay cell's own output wiring.

With the mirror converter drawn in, its 16 fF of input a node slowed the core to 173 MHz
at 19.1 uA, and the capacitor alone could not take that back: at 0.42/0.5 the core reached
187 MHz and its coefficient at fixed current turned positive (+108, +79 and +130 ppm/K
at tt, slow and fast, ring bench at 20 and 80 C). We made the tail units 9.6/1 (120 uA
at 20 uA of I_CTL), the replica's tail 12/1 and the capacitor 2.3/1. The extracted core
alone then read (``signoff sim signoff/ring_core.toml ring --corner tt,slow,fast
--samples 0``, commit 3fa92e2; the coefficient from ``--at temp=20,80``):

======  ==========  ==========  ===============  ==========
corner  I_CTL       f (MHz)     spacing error    ppm/K
======  ==========  ==========  ===============  ==========
tt      19.8 uA     191.7       1.16 deg         -240
slow    23.6 uA     189.5       0.88 deg         -321
fast    19.0 uA     191.9       0.96 deg         -178
======  ==========  ==========  ===============  ==========

The coefficient lay inside the architecture's window at every corner, and the clock
bench read 194.3, 124.5 and 247.9 MHz at F = 64, 0 and 127 and 2.02 mW at tt. The
systematic spacing error without mismatch rose from 0.06 deg to about 1 deg, against
0.0005 deg on the schematic core, so it comes from the drawing (P3 to P4 and P7 to P0 carry
most of it). At F = 0 the clock bench's reference from the operating point still drifted
after 130 ns, and that commit ran it for 230 ns.

A clean-clone CI run on that commit was stopped before it finished, once its phases
bench had run: over the 40 tt
samples the worst spacing error was 12.96 deg (36 of 40 over 3 deg) and the lowest duty
cycle 42.9%, against 9.66 deg and 47.87% with the released converter. The drawn
converter's inner nodes carry 11.3 fF (``d``), 16.0 fF (``w``) and 10.0 fF (``f``) of
wire, read from the extraction. The same capacitors on the schematic converter in the
conv bench give 628 ps of rising delay at tt and a rising-delay sigma of 33 ps from the
devices' sensitivities, twice the schematic's. A converter that is to beat the released
one must therefore be drawn compactly, with its decision nodes short, and be sized with
its drawn wiring in the bench.

Design failures, causes and fixes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. First ring (lvt loads 2/0.5, nfet capacitor to VSS): 214 MHz and +1160 ppm/K. Cause:
   swing set by ``|Vt|`` of the loads, which falls with temperature. Fix: lvt PMOS capacitor to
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
5. vctl decap first drawn as a regular pfet_01v8 (``|Vt|`` near 1 V, Vsg 0.93 V: in depletion,
   little capacitance). Fix: pfet_01v8_lvt.
6. Converter first drawn with a regular-Vt PMOS mirror: 6 uA and 2.4 ns delay at ss, duty
   57.6%. Fix: lvt mirror, wider stage, skewed first inverter. A PMOS-input variant was
   slower and worse; not kept.
7. Ring-node spacing sigma 0.85 deg over 10 tt samples with the first-cut cell, against
   0.45 deg. Cause: the 3/0.3 pair and the 4.5/1 lvt loads (10.9 mV um). Fix: pair
   5/0.5 and the load at ``vctl`` 10/2.5, 0.41 deg (see Ring-node matching).
8. Ring at 7.2 to 8.8%/V at fixed current after the matching change. Cause: the tails'
   VDS follows VDD. Longer units fix it but break the temperature window; open.
9. Once the project rows with ``samples`` existed, ``signoff sim`` ran every point of a
   sweep as 20 mismatch samples. Sweeps at the corners are run with ``--samples 0``.
10. First converter (NMOS pair, lvt PMOS mirror, tail gated by the mirror node, skewed
    inverter): duty 48.0% at slow and 53.1% at fast on the ring bench. Cause: the tail
    current rose with the supply (8.6 to 31.9 uA), and the mirror node rose through the
    mirror but fell directly. Replaced by a VDD-referred lvt PMOS input pair.
11. PMOS-input converter (lvt inputs 0.84/0.35 at VDD, nfet mirror 1/0.5, two
    inverters): 607 / 769 / 512 ps and 34.4 ps rising-delay sigma. Cause: the ring
    crosses only about 0.45 V below VDD, near the lvt ``|Vt|``, so the inputs are starved.
    An earlier sizing (0.42/0.35 inputs, 0.5/0.3 mirror) also put duty at 47.2% at fast,
    where the mirror turned off slowly and fought the pull-up. Replaced by the
    AC-coupled converter.
12. AC-coupled converter with 1 MOhm (about 30 ns): the converter bench, which started
    with the drive at its full levels and read at 10 to 16 ns, found no falling output
    edge at slow. Cause: the bias had a third of a volt to recover and had not done so.
    Fix: 290 kOhm, a drive that starts balanced, and figures read after 55 ns in the
    converter bench and after 68 ns in the ring bench.
13. AC-coupled converter with one half driving the output and no cross-coupled pair:
    skew 490 ps at slow. Cause: each half's trip point is away from half the supply and
    the self-bias does not remove that (Converter, above). Fix: the cross-coupled pair,
    which averages the two halves (skew 5 ps at slow).
14. With the AC-coupled converter the ring ran at 234.3 MHz at tt, 20 uA. Cause: less
    load on each ring node than the lvt gates of the PMOS-input converter. Fix: delay
    cell capacitor 0.85/2 to 2.15/2 (191.91 MHz).

Open items
~~~~~~~~~~

* The converter misses its delay (349 ps at tt), matching (21.9 ps rising-delay sigma) and
  skew at slow (26.2 ps) rows, draws 47.6 uA at fast against the architecture's 40 uA, and
  its mismatch sets phase_spacing (9.66 deg worst of 40 tt samples) and ring_spacing.
* The stuck state at ss, 1.62 V and 30 uA (Sizing for the drawn wiring).
* The ring's coefficient at fixed current is -150, -215 and -68 ppm/K at tt, slow and fast,
  so fast is outside the architecture's -150 to -500 ppm/K window.
* The trimmed frequency moves 6.4 to 8.6%/V with the supply against 4%/V, and the ring
  alone 11.3%/V at ss and fixed current.
* The replica at a quarter of the 100 uA tail draws 25 uA and its OTA about 12 uA, against
  the plan's "under 15 uA". The two requirements conflict, as with the first cut.
* The dummies are electrically off; if the layout needs them biased, their tails can take
  vbn at the cost of 120 uA.
* ``.noise`` of the delay cell (DR8): see Noise.


Layout
------

``ring_core`` is drawn by ``layout/ring_core.tcl``, which places the kit's device
generators and routes them, with the drawing helpers and the cell builder in
``layout/route.tcl``. ``make layout`` runs it in Magic and writes
``build/layout/ring_core.gds``. No GDS is committed. Each cell's procedure starts with
its device table (name, model, W, L, fingers, gate net and the nets of the source and
drain stripes from left to right), and placement and routing follow from the table, so
a change of size is a change of one line.

Cells
~~~~~

Every cell is built the same way. PMOS devices sit in one row and NMOS devices in a row
below it, each device inside its own guard ring. Horizontal met2 tracks run in four
channels: PMOS gates above the PMOS row, PMOS sources and drains below it, NMOS sources
and drains above the NMOS row and NMOS gates below it. Each terminal reaches its track
on a met1 stub. A net found in two channels is joined by vertical met3, a port stripe
or a spine. Supply and bias rails (vdd, vss, vbn, vctl) cross the whole cell so the level
above can join them, and every other track ends at its last via.

* ``delay_cell`` is mirrored about its centre line, with the outp half on the left and
  the outn half on the right and split tracks, so both outputs and both inputs carry the
  same wiring. Its four ring ports are met3 stripes on a lattice of a quarter pitch, in
  the order inn, outp, outn, inp. It is drawn once and placed six times.
* ``diff2cmos`` is half a pitch wide, so two converters fit under each stage. The script
  drew the AC-coupled converter as well (two stacked halves with their MIM capacitors and
  snake resistors, commit 6de2c17), but the circuit holds the first-cut converter, whose
  eight MOSFETs the builder places like any other cell.
* ``replica_bias`` holds the met1 short from ictl to vbn as the kit's
  ``res_generic_m1``, drawn across its NMOS gate channel.

Floor plan
~~~~~~~~~~

From the top down: the link channel, the delay-cell row, the tap channel and the
converter row, with the replica beside the row on the right. The core measures
``ring_core.area_um2`` = 11521 um2 with the first-cut cells
(``signoff run signoff/ring_core.toml``).

.. figure:: ring_core_layout.png

   The drawn core, from ``make layout-png`` (met1 blue, met2 magenta, met3 cyan, met4
   grey outlines): links above the row, converters below, replica on the right.

* The row holds dummy, stage 1, 2, 4, 3, dummy, every cell in the same orientation and
  flipped upside down, so the inputs' gate channel faces the links. The dummies' vbn and
  inputs are tied to vss and their vctl to vdd, as in the schematic.
* Every link, the crossed return from stage 4 to stage 1 included, is a met4 segment of
  the same length, ten quarter pitches plus 0.2 um at each end (57.8 um, 2.52 pitches).
  The longest link, stage 2 to stage 3, sets that length, and a shorter link runs on past
  its far end. The ports below a segment repeat every quarter pitch, so a segment covers
  the same met3 wherever it starts. The segments lie on six tracks between vss shields
  (two tracks hold two segments each, a quarter pitch apart), vss fill takes the rest of
  each track, and every ring port rises through the whole channel, so all eight ring
  nodes carry the same wire.
* vss stripes halfway between the ring ports, in the link channel, keep the ports of
  different stages from coupling to each other. Each of those neighbours switches at its
  own phase, which the total capacitance does not show.
* Under each stage, P[k-1] sits on the left and P[k+3], mirrored, on the right. Each
  ring node drops into the tap channel and runs on a met4 bus between vss shields to one
  inp and one inn, so both nodes of a stage have buses of the same length. The taps
  land 1 um inside the converters' outer edges, clear of the output drops.
* One static converter at each end of the converter row (both inputs at vss) gives
  P0 and P6 the same neighbours as the other converters.
* vbn and vctl leave stage 3 on met4 over the right dummy to the replica. Two pairs of
  met3 supply spines, left of the row and between the row and the replica, join the
  rails of the row, the converters and the replica, and hold the vss shields.

Ports and labels are on metal in the top cell:

========================= ======= ====================================================
Label                     Metal   Where
========================= ======= ====================================================
vdd, vss (ports)          met3    left supply spines, at the lower edge
ictl (port)               met3    replica stripe
p0 to p7 (ports)          met3    converter output stripes, at the lower edge
a1, b1 to a4, b4          met4    link segments
vbn, vctl                 met4    straps from stage 3 to the replica
========================= ======= ====================================================

The estimated wire capacitors (``cw*``, 3 fF on each ring node) left
``spice/ring_core.spice`` when the layout was drawn and now hang from the top, and the
schematic gained the two static end converters ``xcd0`` and ``xcd5``.

Ring-node wiring
~~~~~~~~~~~~~~~~

Met3 stripes and met4 tracks are 0.3 um wide, and the guard rings of neighbouring
devices are 0.3 um apart. With the first-cut cells each ring node extracts 32.2 fF of
wiring (38.4 fF with the AC-coupled converter, whose capacitor plates add their bottom
plate and fringe). Most of it is to vss (shields, fill and substrate) and to vdd inside
the cell. A channel line pitch of 1.2 um or 2 um gave more than the 1.6 um kept, because
the shields then sit closer to the links or the risers grow.

Verification
~~~~~~~~~~~~

``signoff run signoff/ring_core.toml --only drc,lvs`` passes. The kit's KLayout deck and
Magic's full rules find no error, and the layout matches the schematic.
``signoff extract signoff/ring_core.toml ring_core`` writes the extracted netlist
(capacitance only) that every bench of ``signoff/ring_core.toml`` simulates.

The command bench ``node_caps`` (``saccade_ring/node_caps.py``) reads the extracted
netlist, sums every capacitor on each ring node (a coupling capacitor counts on both of
its nets) and prints ``node_cap_spread_pct``, (max - min) / mean of the eight ring nodes.
The project row ``node_cap_spread`` holds it to at most 0.9%. That denominator is the
extracted wiring alone, so the row is stricter than 0.9% of a node's whole 65 fF.

Extracted with the drawn cell, from the node_caps bench of
``signoff run signoff/ring_core.toml``:

======== ======== ======== ======== ======== ======== ======== ======== ========
a1       b1       a2       b2       a3       b3       a4       b4       spread
======== ======== ======== ======== ======== ======== ======== ======== ========
32.44 fF 32.45 fF 32.47 fF 32.42 fF 32.46 fF 32.45 fF 32.43 fF 32.43 fF 0.14%
======== ======== ======== ======== ======== ======== ======== ======== ========

The planted fault ``tests/faults/link_pitch_too_long.patch`` draws a4's link, the crossed
return, one pitch too long, and the faults check of the same run catches it on the
node_cap_spread row.

The ring bench on the extracted core (the same run, I_CTL 19.3, 23.3 and 19.2 uA at tt,
slow and fast):

======= ======= =========== =================== ===============
corner  I_CTL   f (MHz)     spacing error (deg) duty (%)
======= ======= =========== =================== ===============
tt      19.3 uA 191.84      0.055               51.26 to 51.30
slow    23.3 uA 191.80      0.236               52.37 to 52.44
fast    19.2 uA 192.46      0.066               50.00 to 50.03
======= ======= =========== =================== ===============

With the first-cut cell the same bench read 123.4, 116.5 and 131.6 MHz at 20, 20.8 and
19.6 uA, because the cell had been sized for 3 fF of wire (see Sizing for the drawn wiring).

Design failures, causes and fixes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* Stage 4's tap bus shorted to vss. The fill between the buses was drawn in stage order,
  while the row holds the stages in the order 1, 2, 4, 3. The fill now follows the row.
* The replica's vss reached the core's vss only through the substrate, which LVS
  refused. Its rail began to the right of the vss spine. The rail now starts at it.
* 48 fF of extracted wiring on each ring node in the first layout. Every track ran the
  whole cell and every port stripe the whole cell height. Tracks now end at their last
  via, stripes end at their last track unless they leave the cell, and the cells are
  flipped so the inputs leave at the link side (33 fF with the first sizes). Shared link
  tracks and output devices moved next to the output stripes took 2 fF more off.
* Spacing error of 2.3 deg on the extraction with the eight node capacitances within
  0.45%. P0 and P6 came from the converters at the ends of the row, whose internal node
  ca had 0.35 fF less wiring for want of a neighbour, and P1 and P7 ran 1.5 deg late
  because converters on either side of a stage boundary coupled through spines placed
  next to the cell edge. End converters and spines in the middle of the cell brought the
  error to 0.05 deg. A total capacitance does not see such coupling, because each
  neighbour switches at its own phase, so the spacing is also checked by simulation.
* Ring ports of different stages coupled across the link channel by up to 1.2 fF. With
  the converters mended this left 0.18 deg, and the vss stripes between the ports bring
  it to 0.05 deg for 1 fF more on each node.

* Every ring node shorted to the other output of its stage (LVS found four capacitor
  bottom plates on each node). The converter's taps were drawn at the capacitors'
  centres, 0.18 um from the delay cell's output drops in the tap channel. The taps now
  land 1 um inside the converter's outer edge.
* The first converter layout failed DRC at the capacitors (capm.11, capm.2b, met3.3c
  and met3.3d). The via from the g stripe to the top plate's met4 sat 0.37 um below the
  bottom plate. It now sits 1.3 um below, and the capacitors moved 0.1 um inward so the
  bottom plates of neighbouring converters are 1.3 um apart.
* LVS read the snake resistors as 51.59 um against the schematic's 50 um, because
  Magic counts each bend. The strands are 12.1 um, which extracts as 50 um.

Open items
~~~~~~~~~~

* With the AC-coupled converter drawn (commit 6de2c17) the extracted spacing error at tt
  was 0.63 deg, against 0.088 deg with the first-cut converter. Its cause is not found.
  Candidates are the output stripe, which runs to the core's edge while the twin's ends
  in its half, and the taps near the converters' edges, next to the neighbouring stage's
  taps.

Noise
-----

The phase noise and jitter figures are estimates from ``.noise``, because ngspice has no
periodic noise analysis. The ``noise`` bench (``saccade_ring/noise_bench.py`` with
``benches/noise.sp``) loads, in one ngspice process per corner, the ring core as signed
off and a separate copy of one delay cell with its own replica bias at the same I_CTL. The
cell's outputs carry the next stage and two converter inputs, as a ring node does, and its
inputs are held at the level where the ring core's operating point puts every node. There
each differential output is zero, which is where the phase is sensitive. The bench then
runs, without KLU:

* a 55 ns transient of the ring core from one node held apart, whose last six periods
  give the frequency, the stage-1 differential waveform, its ISF, the delay, swing and
  slew. The two windows of three periods must agree within 0.2%;
* the same transient at 1.1 x I_CTL, for the frequency's sensitivity d ln f / d ln I_CTL;
* an ``.ac`` at 10 to 20 GHz with a current between the two nodes of stage 1, which gives
  the node capacitance of the core (extracted once the core is), and the same for the cell;
* ``.noise`` of the cell's differential output, referred to a current between the two
  nodes, and ``.noise`` of the replica's vctl, referred to I_CTL.

``saccade_ring/noise.py`` turns these into figures with the ISF model of Hajimiri and Lee
(cited in the module). The node noise at the ring frequency, the waveform's ISF and the
charge C x A of the differential node give the 1/f^2 region and the period jitter for the
four stages. The ISF is taken from the waveform in its closed form f'/(f'^2 + f''^2),
which is exact for a sine. Above an RMS of 1 the wave has flat parts, where f' and f''
are both near zero and the closed form spikes. The bench then prints ``isf_flat_parts =
1``, and its figures are upper estimates, because the spikes only add to the RMS. The differential waveform is half-wave symmetric, so its ISF has no DC part and
the cells' own flicker noise is not upconverted. The bias noise moves every stage at
once, so it is added as frequency modulation, L = (s f0 / I_CTL)^2 S_I / (2 df^2), with
s the measured sensitivity and S_I the vctl noise referred to I_CTL at the offset.

Figures
~~~~~~~

``signoff sim signoff/saccade_ring.toml noise --corner tt,slow,fast``, extracted core with
the drawn cell, estimate from ``.noise``:

================================ ============== ============== ==============
figure                           tt             slow           fast
================================ ============== ============== ==============
pn_1mhz_dbc (total)              -88.1          -89.1          -88.3
from the ring nodes              -94.8          -94.7          -93.6
from the bias                    -89.2          -90.5          -89.9
jitter_rms_ps                    6.54           6.64           7.40
ring frequency                   197.6 MHz      197.7 MHz      200.2 MHz
node capacitance                 83.6 fF        76.9 fF        86.1 fF
swing                            1.10 V         1.19 V         0.98 V
ISF RMS (closed form)            1.21           1.29           1.17
================================ ============== ============== ==============

The drawn cell's wave is flat for about a fifth of its period, so every figure in this
table is an upper estimate (``isf_flat_parts = 1``). Masking the flat parts before the RMS
moves the ISF from 1.21 to between 0.39 and 0.74 at tt, depending on the threshold
(scratch script on the ring bench's stage-1 wave), so the estimate is not sharper than
that. The first-cut cell on the schematic core gave -86.8, -86.1 and -87.5 dBc/Hz and 5.97,
7.11 and 7.93 ps with a closed-form ISF of 0.66 to 0.79.

Both stretch rows are missed by far (-105 dBc/Hz and 2.5 ps). What set them with the first-cut cell came from
the device contributions at tt, printed by a scratch run of the bench's deck (a one-point
``noise`` at 204 MHz on the node and at 1 MHz on vctl, then ``print all``):

* The bias sets the total at 1 MHz. 66% of the vctl noise at 1 MHz is the flicker noise
  of the replica's tail (``XMRT``, 3/1) and of the ICTL diode (``XMD``, 4/1), and their
  thermal noise adds 17%. The offset lies inside the replica loop's bandwidth (near
  10 MHz), so more decoupling on vctl does not lower it. Larger gate areas for these two
  devices are the direct fix, since flicker noise falls as 1/(WL).
* The nodes set the jitter. The pair's channel noise gives 69% of the node noise at the
  ring frequency and its flicker noise a further 18% (the 3/0.3 pair has 0.9 um^2 of
  gate), and the vctl loads 11%. The converters and the next stage add nothing
  measurable. The node part needs about 10 dB, which takes a larger charge C x A per node
  at the same delay, so more tail current.
* The node capacitance at slow is a quarter lower than at tt, because the lvt MOS
  capacitor sits near its threshold there (VSG 0.56 V at a node level of 1.06 V).

The estimate leaves out the flicker noise of the four cells' own tails, which enters as
common mode and moves a stage's delay only through the tail current at a fixed vctl, and
the noise of I_CTL itself from the DACs, which the bench's ideal source does not make.
The ring ran near 204 MHz on this bench, as on the ring bench, because the I_CTL of both
was picked for an earlier converter.

Resistors in the noise path
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A scratch deck of one kit resistor fed by a current source (``ngspice -b`` with the
header that ``signoff sim`` writes at tt, then ``noise`` of the resistor's node) gave:

* ``sky130_fd_pr__res_generic_m1`` (the ``RSH`` short between ictl and vbn in
  ``replica_bias``, 1.23 Ohm): 0.143 nV/rtHz, which is 4kTR. Its contribution to vctl
  appears in the device list and is negligible.
* ``sky130_fd_pr__res_high_po`` (w 0.35, l 58, 58.7 kOhm): 31.2 nV/rtHz, which is 4kTR.
* ``sky130_fd_pr__res_xhigh_po`` (w 0.35, l 11.9, 87.6 kOhm): 1.93 nV/rtHz against
  38.1 nV/rtHz for 4kTR. Only the two heads make noise, because the body is a behavioural
  resistor.

No poly resistor lies in this bench's noise path now. The bench adds the missing body
noise by hand wherever a ``res_xhigh_po`` appears in the delay cell, the replica bias or
the converter: a plain resistor of the body's nominal value in parallel with a noiseless
conductance of minus that value, which adds 4kT/R and leaves the operating point as it
was.

Cost
~~~~

The bench took 11.7, 14.4 and 14.9 CPU-s at tt, slow and fast (``/usr/bin/time`` around
``signoff sim``), measured while other simulations shared the 8-core machine, so these
are upper figures. The two transients take most of it. The ring's outputs are loaded by
one capacitor each in place of the flip-flop and its wire, which moves the period by
0.02% and halves the transients. A 40 ps maximum step moves the frequency by 0.07% and the
phase noise by 0.02 dB against 20 ps.

Design failures
~~~~~~~~~~~~~~~

* The cell under test was first held at the transient's crossing level (1.21 V at tt,
  0.97 V at slow), where ``v(a1)`` and ``v(b1)`` meet. The ring falls faster than it
  rises, so that level lies below the balanced one, and at slow the cell's node
  capacitance came out 11% below the core's. The inputs now sit at the ring core's
  balanced operating point (1.248, 1.057 and 1.535 V), and the cell's and the core's node
  capacitances agree within 0.1% at every corner.
* The bias noise was first taken at the ring frequency, as the node noise is. Above the
  replica loop's bandwidth vctl hardly follows I_CTL, so the noise referred to I_CTL
  grows to 60 pA/rtHz there and the bias term read -71.5 dBc/Hz. Frequency modulation
  takes the bias noise at the offset itself, which the bench now does.
* The first sweep settled too late. A 45 ns transient left the two windows 0.2% apart
  (4893 and 4903 ps at tt), so the run is 55 ns.

Whole circuit
-------------

The top ``saccade_ring`` only joins the blocks and carries estimated wire loads on
vbp, vbe, vbc and ictl. Every whole-circuit bench loads each output with the kit's
``sky130_fd_sc_hd__dfxtp_1`` clock pin behind 50 um of met1 (three RC sections, 45 Ohm
and 5 fF, an estimate), feeds IREF from the bench reference and drives the codes
through 1 kOhm.

Simulation cost
~~~~~~~~~~~~~~~

The clean-clone CI run on commit dc5c694, with nothing else on the 8-core machine, spent
104 CPU-s on each bracket sample, which simulates 0.975 us of the whole circuit: about
1.8 CPU-minutes per simulated us at a 50 ps maximum step, on one thread with KLU. The
first figures here (6 to 8 CPU-minutes per us) were taken while other simulations shared
the machine and were about four times too high. The eight flip-flops carry about half of
the cost. Device bypass was rejected because it moved the period by 1.3%. A 10 ps step
changes the period by 0.15% against 50 ps and by 0.03% against 25 ps, so the trim and
phases benches use 25 ps and the ramp benches 50 ps. The README keeps the cost of every
bench.

From its operating point the ring's period settles within 0.005% of its last value by
about 45 ns at every corner (period by period over the phases bench's 100 ns, ``signoff
sim signoff/saccade_ring.toml phases --corner tt,slow,fast --samples 0``, extracted core).
The trim bench therefore reads five periods after 45 ns and stops at 80 ns, not ten
periods in 100 ns. On the same circuit the trim at tt gave 0.30042% and 1.6636% (F = 46,
TN = 8) against 0.30095% and 1.6633% with the longer read, and at fast 0.42952% and
2.0642% against 0.42915% and 2.0641% (``signoff sim signoff/saccade_ring.toml trim
--corner tt,fast``), with the same codes. The model bench's whole-circuit points use the
same read.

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

Range crossings
~~~~~~~~~~~~~~~

``make crossings`` runs each block's shortest bench (startup, ptat_loop, ctat_loop,
replica_loop, iref_loop, dac, conv and ring) once at four crossings of the ranges, which
``tools/crossings.toml`` adds to the locked corners: ss at 1.98 V and 0 C, ff at 1.62 V and
100 C with low passives, ss at 1.62 V and 0 C with low passives, and ff at 1.98 V and
100 C with high passives. Every block worked at every crossing. The worst figures, run again
on commit b70b3f5 with the drawn cell and the fourth converter, were:

====================== ================= =====================
figure                 worst             crossing
====================== ================= =====================
PTAT loop margin       88.2 deg          ff, 1.62 V, 100 C
CTAT loop margin       62.6 deg          ss, 1.98 V, 0 C
replica loop margin    76.9 deg          ss, low passives
reference loop margin  52.0 deg          ss, low passives
PTAT start-up          3.96 us           ss, low passives
CTAT start-up          1.86 us           ss, low passives
DAC bit error          0.087%            ss, low passives
converter delay        443 ps            ss, low passives
converter skew         26.2 ps           ss, low passives
====================== ================= =====================

The reference loop has its least margin where the pin's MIM capacitor and the
res_high_po bias are both low, and keeps 7 deg above its row. The converter misses its
rows at every crossing, as at the corners, and stays listed. The ring alone ran at 186.4
to 197.8 MHz at the ring bench's currents (extracted core), with its spacing within 0.064 deg.

Trim on mismatch samples
~~~~~~~~~~~~~~~~~~~~~~~~

``make trim-mismatch`` (``tools/trim_mismatch.py --samples 10 --jobs 8``, here with
``--jobs 4``) trims each of ten fixed-seed tt samples on its own and sweeps it, on commit
e5bc13a with the extracted core. Every sample met both trim rows, at worst 0.58% at 1.8 V
and 2.26% over the full range:

====== =========== ============ ===== ===== ===== ====================
sample error 1.8 V error full   F     TN    TP    untrimmed ppm/K
====== =========== ============ ===== ===== ===== ====================
1      0.16%       1.79%        49    7     0     -145
2      0.17%       1.83%        52    5     0     -116
3      0.24%       2.03%        38    11    0     -238
4      0.58%       2.24%        57    4     0     -89
5      0.27%       2.04%        47    8     0     -184
6      0.48%       2.26%        40    10    0     -231
7      0.47%       2.16%        50    6     0     -141
8      0.52%       2.17%        53    5     0     -126
9      0.30%       2.04%        45    8     0     -174
10     0.17%       1.72%        54    5     0     -106
====== =========== ============ ===== ===== ===== ====================

The full-range figures sit closer to the 2.5% limit than at the corners, because the
supply moves the trimmed frequency about 7.5%/V (pending, supply). The first run of this
record on the same sizes with the first-cut converter (commit 2fdc16e) met both rows in 9
samples and gave no figure in sample 9, where the trim's TP probe at F = 36, TP = 16 and
20 C landed on a false operating point of ctat_gen (R2's node -13.8 kV from VEB), which
the trim bench refuses. With the present converter sample 9 trims to F = 45 and meets both
rows. The false root itself is still reachable at TP = 16 (pending, trim_false_root).

Reads after a ramp or a code step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clock and bracket benches run the circuit once from a supply ramp and then, in the
same deck and sample, once more from the operating point at each code (``alterparam
ramp=0`` and ``reset``). ``saccade_ring/figures.py`` takes each read over the last 10
periods of its window (5 in the bracket bench, whose 40 samples are most of CI's cost),
starting no earlier than 0.3 us after the end of the ramp or 0.1 us after the code step, and refuses the run when the read differs from the same code
started from its operating point by more than 0.2%. A ring too slow for 10 periods in its
window is read over what the window holds, down to 3 periods, so a wrong code still gives
a figure for its row to judge. With the first cut the clock bench read 185.0 MHz at
F = 64 against 193.8 MHz from the operating point, and the comparison now catches that.

Figures
~~~~~~~

The whole-circuit figures of every row stand in the README's results table, with the
run that made them.

Model
-----

The model gives the frequency against the codes, the temperature and the supply, and in
its phase part (Phases and duty, below) the spacings and duty cycles over mismatch. It
sums the DAC currents into I_CTL and passes I_CTL through a fit of the ring core at a
fixed current:

.. code-block:: text

   I_CTL(T, V) = I_Z(T, V) + F I_F(T, V) + TN I_P(T, V) + TP I_C(T, V)
   I_X(T, V)   = I_X0 exp(t1 dT + t2 dT^2 + v1 dV + v2 dV^2 + tv dT dV)
   f           = f0 exp(alpha x + beta x^2 + (a1 + b1 x) dT + (a2 + b2 x) dT^2 + s1 dV + s2 dV^2)

with x = ln(I_CTL / I0), dT = T - 50 C and dV = VDD - 1.8 V. I_Z holds the F DAC's base
mirror and whatever the temperature DACs leak at code 0. The ring's terms carry x because
its own coefficient moves with its current (at tt about -200 ppm/K at 0.8 I0 and
-540 ppm/K at 1.25 I0, with a curvature that changes sign over the same range), so a
product of f(I) and g(T) would misplace the slope that TN must cancel.

``saccade_ring/model.py`` holds the equations, the fits and the parameter file.
``saccade_ring/model_bench.py`` is the ``model`` bench, which fits the parameters, trims
the model and checks it against the whole circuit. Its tests are in
``tests/test_model.py``.

Parameters
~~~~~~~~~~

Every parameter comes from block runs at the corner being judged, in one ngspice process:

===================  ===================================================================
Parameters           Block run
===================  ===================================================================
I_Z, I_F, I_P, I_C   ``ptat_core``, ``ctat_gen`` and the three DACs, with each DAC's output
                     reaching the ``ictl`` port of a ``ring_core`` through its own 0 V
                     ammeter, so ``ictl`` sits at the replica diode's voltage as in the
                     circuit. ``.dc temp 0 100 20`` at codes (F, TN, TP) = (127, 31, 31)
                     and (64, 16, 16), at 1.62, 1.8 and 1.98 V. A step is the difference
                     of the two codes over their code difference.
I0                   I_Z + 64 I_F at 27 C and 1.8 V, from the fit above
ring terms           ``ring_core`` fed by a bench current source, each output on 6.9 fF
                     (the phase part's load, below): 0.8, 1 and 1.25 I0 at 0, 50 and
                     100 C at 1.8 V, and I0 at 50 C at 1.62 and 1.98 V. Each point runs
                     80 ns from its operating point and is read over the last 5 periods
                     of P0 after 45 ns, as the trim bench reads the whole circuit.
tc1, tc2             ``.model resbody`` of ``sky130_fd_pr__res_xhigh_po`` in the kit's
                     ``models_resistors.spice``, with the corner's sheet resistance from
                     the header's ``parameters_res_*.spice``
===================  ===================================================================

The fits are least squares on the logarithms. The bench fails when a DAC current lies
more than 0.5% off its fit, which is how a false operating point shows, and when either
bias loop is off (R2's node more than 50 mV from VEB with TP on, or R1's top more than
20 mV from VEB). The ring is not sized in the bench, and I0 follows the DACs, so the
same bench serves a resized or extracted core. The parameters are written as
``model.json`` in the run folder.

Silicon case
~~~~~~~~~~~~

ngspice drops res_xhigh_po's temperature coefficient, so the model carries it as a
separate case. I_P is divided by R1(T) / R1(25 C) and I_C by R2(T) / R2(25 C), with
R(T) / R(25 C) = 1 + tc1 (T - 25) + tc2 (T - 25)^2. The kit gives tc1 = -1.47e-3 - 5e-7
R_sheet /K and tc2 = 2.7e-6 /K^2, so tc1 is -2.47e-3 /K at tt, -2.62e-3 /K at slow and
-2.32e-3 /K at fast. The heads' own coefficients are left out, because the heads carry
under 1% of R1 and R2. The product trim is then run again on the silicon case.

Bench
~~~~~

The bench trims the model with ``saccade_ring.trim.trim``, then simulates the whole
circuit (the trim bench's deck) at the model's codes at 0, 20, 40, 60, 80 and 100 C and
1.8 V. Each point runs 100 ns from its operating point and is read as the trim bench
reads it. The figures are:

===========================  ==================================================================
Figure                       Meaning
===========================  ==================================================================
trim_agreement_pct           worst abs(f_model / f_transistors - 1) over the six points, held
                             by the row model_agreement
model_error_1v8_pct          the model's own worst error from 192 MHz at its codes, six points
                             at 1.8 V
model_error_full_pct         the same at 1.62, 1.8 and 1.98 V
transistor_error_1v8_pct     the whole circuit's worst error at the model's codes, six points
silicon_error_1v8_pct        the silicon case's worst error after its own trim, six points
silicon_trim_closes          1 when that error is within 1.0%
===========================  ==================================================================

Figures
~~~~~~~

``signoff sim signoff/saccade_ring.toml model --corner tt,fast -j 1`` and ``--corner slow``
(model against schematic):

===========================  ==========  ==========  ==========
Figure                       tt          slow        fast
===========================  ==========  ==========  ==========
trim_agreement_pct           0.032       0.016       0.037
model_error_1v8_pct          0.30        0.27        0.24
model_error_full_pct         1.59        1.74        1.65
transistor_error_1v8_pct     0.28        0.28        0.25
codes (F, TN, TP)            38, 19, 0   47, 19, 0   38, 14, 0
silicon_error_1v8_pct        0.21        0.37        0.21
silicon codes (F, TN, TP)    50, 10, 0   56, 10, 0   47, 8, 0
ring slope at I0, 50 C       -388 ppm/K  -306 ppm/K  -364 ppm/K
ring fit residual            0.010%      0.010%      0.017%
CPU in all                   223 s       273 s       246 s
CPU of the block runs        124 s       162 s       131 s
===========================  ==========  ==========  ==========

The model row is met at every corner with more than ten times margin. The silicon case
closes at every corner with about half the TN code, because the PTAT current rises faster
on silicon. The CPU times were taken while other simulations shared the machine (load
average 5 to 10 on 8 cores), so they are upper figures. The block runs take a little more
than half of each run, and the six whole-circuit transients the rest. At slow the DAC
sweeps cost more, because most of their points need source stepping.

Phases and duty
~~~~~~~~~~~~~~~

The phase part of the model gives the adjacent-phase spacings and the duty cycles of the
eight outputs over mismatch. In the kit's model files the mismatch of every FET is a
threshold shift alone, a term of the instance's ``delvto`` of A_VT / sqrt(W L mult)
(A_VT of 3.4, 5.5, 5.9 and 10.9 mV um for nfet_01v8, nfet_01v8_lvt, pfet_01v8 and
pfet_01v8_lvt; nfet_01v8 multiplies it by its geometry factors, 1.6 at 0.42/0.15). The
spacings and duty cycles move almost linearly with each transistor's shift, so the model
sums one move a transistor:

.. code-block:: text

   spacing_k = 45 + s0_k + sum_d sum_(r in shifts_d) sum_c z[d, r, c] dS_d[(k - r) mod 8]
   duty_j    = d0_j + sum_d sum_(r in shifts_d) sum_c z[d, r, c] dD_d[(j - r) mod 8]

with z ~ N(0, 1) for each transistor, s0 and d0 the core's own spacing errors and duty
cycles, and dS_d and dD_d the moves of transistor d at +1 sigma. The ring is symmetric
under a step of one output (stage s to stage s + 1, stage 4 to stage 1 with its sides
exchanged), so a transistor of stage 1 has copies in every stage at shifts 0 to 3 and,
on the other side of its stage, 4 to 7; a transistor that is its own mirror image (a tail
unit) has shifts 0 to 3, and the five tail units are five copies. A converter has copies
at all eight shifts. The replica bias moves every stage alike, so it moves the frequency
and is left out.

The ``model`` bench reads the moves after its frequency part. It runs the ``ring_core``
of the netlist it is given (the extracted core in CI) alone, at the current that the
fitted ring puts at 192 MHz at the corner's temperature and supply, with each output on
6.9 fF (5.1 fF of met1 and the flip-flop's clock pin, as in the noise bench): 80 ns from the ring bench's initial condition, read over the last five
periods, and refused when the spacings or duty cycles of the five periods ending at 62 ns
differ by more than 0.02 deg or 0.02%. One run has no mismatch; then one run for each
kind of transistor in stage 1 (XM1, XMT1, XMLDP, XMLCP, XMCP) and in converter 0 (all
eight) raises that transistor's instance ``delvto`` by its kit sigma, which
``kit_mismatch`` reads from the kit's model files for its W and L (the ``delvto`` at
AGAUSS = 1 less the one at 0). Two more runs check the symmetry on the netlist: xs3's XM2
(six steps on from xs1's XM1) and xc5's XMPA (five steps on from xc0's). The bench fails
when either lies more than 15% of the largest move plus 0.02 deg off. The flat extracted
netlist is matched to the schematic by model, size and nets, with each instance's inner
nets named as the extraction names them (``xs1_tail``, ``xc0_ca``). A Monte Carlo of the
equations on 4000 instances (seed 1) gives the medians over groups of 40, the phase
rows' sample count. The moves are written as ``phases.json``. The code is in
``saccade_ring/edges.py`` and ``saccade_ring/model.py`` (``Phases``, ``kit_mismatch``),
with tests in ``tests/test_phases.py``.

The CI run on commit cca0922 (a clean clone, ``make test``): the model with moves from the
extracted core, beside the transistors of the same run, which are the whole circuit over
40 samples at tt (phases bench) and the core alone over 10 samples at slow and at fast
(ring bench), both with the extracted core. The model's worst of 40 and its lowest and
highest duty cycles are medians over groups of 40 instances; the transistors' are over
their own sample sets, so at slow and fast they are the extremes of 10 samples, not 40.

=============================  ===========  ===========  ===========
Model                          tt           slow         fast
=============================  ===========  ===========  ===========
spacing sigma                  3.14 deg     4.23 deg     2.79 deg
worst spacing error of 40      9.59 deg     12.94 deg    8.54 deg
instances over 3 deg           93.5%        98.5%        88.4%
duty cycle, lowest of 40       48.32%       48.43%       47.31%
duty cycle, highest of 40      53.90%       55.15%       52.99%
duty cycle, mean               51.08%       51.81%       50.14%
duty sigma                     0.99%        1.18%        1.00%
converters' share              94.8%        96.3%        94.3%
first-inverter NMOS XMI1N      55.6%        69.2%        42.8%
input XMPA                     21.1%        17.7%        22.1%
symmetry check                 0.0030 deg   0.0012 deg   0.0092 deg
core current, frequency        19.03 uA,    19.76 uA,    18.06 uA,
                               191.99 MHz   192.06 MHz   191.67 MHz
CPU of the phase part          70 s         70 s         68 s
=============================  ===========  ===========  ===========

=============================  ===========  ===========  ===========
Transistors                    tt, 40       slow, 10     fast, 10
=============================  ===========  ===========  ===========
worst spacing error            9.66 deg     11.97 deg    7.62 deg
samples over 3 deg             37 of 40     10 of 10     8 of 10
lowest duty cycle              47.87%       48.81%       47.63%
highest duty cycle             53.72%       54.03%       52.08%
=============================  ===========  ===========  ===========

The shares are of the spacing variance. Without XMI1N the spacing sigma at tt would be
3.14 x sqrt(0.444) = 2.1 deg, still well above the 0.8 deg that the architecture's phase
budget allows, so the next converter needs its first inverter enlarged and its inputs
and mirror matched better, not one of them alone. Without mismatch the extracted core's
duty cycles sit 0.1 to 1.8% above 50% (51.07 to 51.10% at tt, 51.80 to 51.84% at slow),
so their margin is smaller on the 54% side.

A run by hand on the schematic converter (not committed) moved XMPA, XMNA and XMI1N by
-3, -1, +1 and +3 sigma: the rising delay moved by +33.9, +11.0, -10.7 and -31.4 ps for
XMPA, +23.4, +7.7, -7.6 and -22.6 ps for XMNA, and -27.0, -9.3, +9.7 and +30.7 ps for
XMI1N, within about 10% of a straight line at 3 sigma.

The outputs carry capacitors in place of ``output_load``'s flip-flops. A run by hand at tt
on commit ea3d0dc (extracted core, not committed) gave with the flip-flops and with 6.9 fF
the same 191.985 MHz, mean duty cycles of 51.092 and 51.084%, XMI1N's move of the P0
spacing -1.6569 and -1.6571 deg and XMPA's +1.0225 and +1.0254 deg, at 8.8 and 3.8 s of
CPU a run.

Records
~~~~~~~

``make model-records`` runs the bench at the three corners into ``build/model`` (unless
its parameter files are already there) and then ``tools/model_records.py`` on the saved
parameters. It writes three CSV files into ``build/model_records``:

* ``f_curve.csv`` holds the whole 7-bit f(F) curve at 27 C and 1.8 V with TN = TP = 0,
  and the step of each code in percent.
* ``f_temperature.csv`` holds f(T) in 5 C steps from 0 to 100 C at 1.62, 1.8 and 1.98 V,
  before trim (F = 64, TN = TP = 0) and at the trimmed codes, with each point's error and
  whether it meets the specification's limit (1.0% at 1.8 V, 2.5% otherwise).
* ``trim_summary.csv`` holds the codes and worst errors of each corner and case, with the
  reason where a trim fails.

Every point is written, the ones outside a limit too. Each corner appears twice, as
simulated and as the silicon case.

From the parameter files of the runs above (``make model-records``, model). The TN and TP
steps are the slope gains per code that the trim learns, in ppm/K of 192 MHz:

======  ==========  ===  ==  ==  =======  =======  ==========  ===========  ========
corner  case        F    TN  TP  TN step  TP step  error 1.8V  error, full  outside
======  ==========  ===  ==  ==  =======  =======  ==========  ===========  ========
tt      simulation  38   19  0   19.5     -14.9    0.30%       1.59%        0 of 63
tt      silicon     50   10  0   36.9     -1.5     0.21%       1.58%        0 of 63
slow    simulation  47   19  0   17.1     -13.1    0.28%       1.75%        0 of 63
slow    silicon     56   10  0   32.7     -0.6     0.37%       1.35%        0 of 63
fast    simulation  38   14  0   22.7     -17.5    0.25%       1.65%        0 of 63
fast    silicon     47   8   0   41.5     -2.9     0.21%       1.55%        0 of 63
======  ==========  ===  ==  ==  =======  =======  ==========  ===========  ========

Note that on silicon TP is almost without effect. At slow the CTAT step falls only
65 ppm/K against 2500 ppm/K in ngspice, so full-scale TP moves the slope by about 20 ppm/K.
A part whose ring comes out positive on silicon cannot be corrected. The product trim also
stops with an error when the TP gain it learns is not negative, even where only TN is
needed, and at slow on silicon that gain is -0.6 ppm/K per step, close to zero.

Outside the ring points' range of currents the model extrapolates. At tt, 27 C and 1.8 V
it gives 123.4 MHz at F = 0 and 246.7 MHz at F = 127, against 123.24 MHz and 246.21 MHz
from the clock bench (schematic), so the ends of the F curve are good to about 0.2%.

Design failures
~~~~~~~~~~~~~~~

* DAC currents at slow came from false operating points. With every bit off (F = 0,
  TN = TP = 0) source stepping failed at some temperatures and the transient operating
  point ended on states with an F DAC current of 5.8 uA and negative TN and TP currents.
  The model then trimmed to a TP gain of the wrong sign and stopped. We take each step
  from two codes well inside every DAC, (127, 31, 31) and (64, 16, 16), and fail the run
  when a point lies more than 0.5% off its fit.

* The first phase part ran the stage and its converters from the schematic cells in a
  fixture like the conv bench's, with 32 fF a ring node, and predicted 6.1 deg as the median
  worst of 40, 62% of instances over 3 deg and a duty cycle of 50.07% without mismatch,
  against 9.66 deg, 37 of 40 and about 51.1% on the extracted core. The drawn converter
  is not the schematic one: without mismatch the extracted core alone runs at 51.08 to
  51.11% duty, and XMI1N's move at 1 sigma is 24 ps on the extracted core against 9.7 ps
  in the fixture. The bench now reads every move from the netlist's own ring core, and the
  ring's symmetry keeps that to 14 runs and two checks a corner.
