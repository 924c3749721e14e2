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

.. note::

   The idac_freq unit described below (w=1 l=20) was replaced by w=0.5 l=8 when the
   whole circuit was joined, because its gate line could not follow a fast supply
   ramp. The reasons and figures are under "Whole circuit" at the end of these notes.
   The mismatch figures in this section belong to the l=20 unit.

``idac_ptat``, ``idac_ctat`` and ``idac_freq`` (``spice/idac_*.spice``) are first cuts at
transistor level. The bench is ``benches/dac.sp``, bench ``dac`` in ``signoff/saccade_ring.toml``.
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

``idac_ptat`` / ``idac_ctat`` unit: ``pfet_01v8`` w=1 l=8, which the brief fixes to match the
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

The reference diode (64 units) drains through an always-on switch like the others (gate on vss).
So it sees the output units' VDS. The output/reference ratio is then 1.0000 at every corner: the
``freq_i0_ua`` excess over 10 uA is exactly the bench's 10 MOhm current.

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

The bench was checked with planted faults on a copy of the cells:

- ``tn0`` and ``tn1`` swapped inside ``idac_ptat`` gives ``ptat_bit_error_pct = 100.04``.
- ``idac_ctat`` bit 2 with its switch gates exchanged gives 234.8.
- ``idac_freq`` bit 3's out switch drained into the dump gives ``freq_dnl_lsb = 8.60``.
- A 127-point sweep prints nothing.

Figures
~~~~~~~

Command: ``signoff sim signoff/saccade_ring.toml dac --corner tt,slow,fast``. This is schematic,
with no mismatch. At each corner the ctat figures equal the ptat ones, because the bench's
stand-ins for vbp and vbc are identical.

=======================  ==========  ==========  ==========
figure                   tt          slow        fast
=======================  ==========  ==========  ==========
ptat_zero_ua             8.7e-6      7.2e-6      4.6e-5
ptat_lsb_ua              0.19951     0.19908     0.19995
ptat_fs_ua               6.1819      6.1660      6.1951
ptat_bit_error_pct       0.0410      0.0870      0.0311
ctat_bit_error_pct       0.0410      0.0870      0.0311
freq_i0_ua               10.053      10.030      10.082
freq_i64_ua              20.106      20.059      20.163
freq_i127_ua             30.002      29.933      30.087
freq_dnl_lsb             0.0024      0.0090      0.0015
freq_inl_lsb             0.0016      0.0061      0.0010
=======================  ==========  ==========  ==========

Headroom at ss, 1.62 V, 0 C:

- ``idac_freq`` units have VSD 0.42 V against Vdsat 0.26 V, a margin of 0.16 V.
- ``idac_ptat`` units have VSD 0.41 V against Vdsat 0.19 V.
- The switches have 0.27 V or more beyond Vdsat.

The iref pin sits at VDD - VSG(unit): 0.53 V at tt, 0.30 V at slow and 0.82 V at fast. That is
not the VDD - 0.8 V that the architecture's port table gives (see the open point below).

Mismatch
~~~~~~~~

Command: ``signoff sim signoff/saccade_ring.toml dac --corner tt --samples 40``. Samples use the
fixed seeds 1 to 40. The statistics were taken from each sample's ``run.log``.

======================  =======  =======  =======  =======  ============
figure                  mean     sigma    min      max      mean+3sigma
======================  =======  =======  =======  =======  ============
freq_dnl_lsb (40)       0.0955   0.0375   0.040    0.194    0.208
freq_dnl_lsb (1-20)     0.0970   0.0420   0.040    0.194    0.223
freq_inl_lsb (40)       0.0727   0.0216   0.030    0.124    0.137
ptat_bit_error_pct      1.70     0.93     0.36     4.10     4.48
ctat_bit_error_pct      2.12     1.20     0.47     6.06     5.73
freq_i64_ua             20.109   0.025    20.065   20.159
======================  =======  =======  =======  =======  ============

``signoff help spec`` says a row with ``samples = 40`` must hold in every sample, unless it names a
statistic (``3sigma`` is mean +/- 3 sigma). The DNL meets 0.45 LSB either way: the worst of 40
samples is 0.194, and mean + 3 sigma is 0.208.

Cost:

- One corner takes about 15 s (12 s of ngspice).
- 40 samples take 11.8 CPU-minutes, 3.5 minutes on 8 cores, about 17.7 CPU-s a sample.

Design failures, causes and fixes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. **Unit of idac_freq too short.**

   - Failure: the suggested w=1 l=4 unit gives sigma(I)/I = 3.5%, so 3 sigma DNL is near 1.2 LSB.
   - Cause: at a fixed 0.156 uA, matching depends on L alone.
   - Fix: l=20 (see the table above).

2. **A narrow long candidate fails at ss.**

   - Failure: w=0.42 l=20 stops ngspice at ss with "Fatal: Pclm = -0.001 is not positive"
     (bin ``pshort_model.41``).
   - Fix: widths of 1 um or more in the long bin.

3. **Bench slow, and points needing gmin stepping.**

   - Failure: the first bench ran 128 separate ``op`` analyses from an ``alter`` loop. It took
     31 s at tt and 53 CPU-s a mismatch sample (35 CPU-minutes for 40). 43 of 129 operating
     points needed gmin stepping.
   - Cause 1: signoff runs ngspice with ``ngbehavior=hsa``. Under it, every point of a dc sweep
     starts afresh: a diode in a sweep takes 14 iterations a point, against 1 without ``hsa``.
   - Cause 2: from scratch, ``idac_freq`` often failed to converge within the iteration limit.
     Removing the diode's cascode switch, or changing the switch length, changed how often, but
     erratically (4 to 10 gmin steps a sweep).
   - Fix: one dc sweep with behavioural code sources, plus ``.nodeset`` hints at the blocks'
     inner nodes (VDD-relative for the PMOS gates). Gmin stepping now happens at no point at
     any corner. Runs take about 15 s, and 17.7 CPU-s a mismatch sample.
   - Switch size: moved from w = 0.5 um per unit with l=0.5 to w = 1 um per unit with l=1.
     W/L and VSG stay the same, bit 0's switch is off the minimum width, and the cascode has
     more output resistance.

Open points
~~~~~~~~~~~

- **iref compliance.** With ``pfet_01v8`` units sized for matching, the pin is at VDD - 1.27 V at
  tt and 0.30 V at slow, not VDD - 0.8 V. ``pfet_01v8_lvt`` units (VSG near 0.72 V) would meet
  VDD - 0.8 V. But their Vt mismatch (10.89 mV um) needs about 4 times the area for the same DNL.
  The reference's compliance decides between the two.
- ``ptat_bit_error_pct`` and ``ctat_bit_error_pct`` under mismatch reach 4 to 6% (worst of 40
  samples). That comes from the given w=1 l=8 unit, 1.7% per unit. Any row on the bit errors with
  samples should allow for it.

Ring core
---------

First cut at transistor level of ``delay_cell``, ``replica_bias``, ``diff2cmos`` and
``ring_core`` (files in ``spice/``; ``ring_core.spice`` includes the other three by bare
name). Benches: ``benches/cell.sp``, ``benches/replica_loop.sp``, ``benches/ring.sp``. Every
figure below names the command that made it; ``signoff sim`` runs from the project's root.

Circuit as drawn
~~~~~~~~~~~~~~~~

* ``delay_cell``: nfet_01v8 pair 5/0.5; tail = 3 instances of the unit nfet_01v8 4/1
  (the unit is the ``ictl`` diode, so the tail is 3 x I_CTL = 60 uA); symmetric loads of
  pfet_01v8_lvt, a diode 4/1 beside a device at ``vctl`` of 10/2.5 (same W/L, 6.25 times
  the area), on each side; one pfet_01v8_lvt 0.85/2 MOS capacitor on each output, gate on
  the output, source, drain and body at VDD. 11 MOSFETs. ``inp`` high gives ``outp`` high
  (non-inverting), so four stages and one crossed return make the inverting loop, T = 8
  stage delays. The sizes come from the matching work below; the first cut had a 3/0.3
  pair, 4.5/1 loads on both sides and a 3.4/2 capacitor.
* ``replica_bias``: nfet_01v8 4/1 diode at ``ictl`` (drain ``ictl``, gate ``vbn``; the two
  ports are one net, joined by a 1 um short of met1, ``sky130_fd_pr__res_generic_m1``, about
  1 Ohm). Half-cell replica at a quarter of the tail current: tail nfet 3/1 (3/4 of the unit,
  15 uA), pair device 1.25/0.5 with its gate at VDD, loads 1/1 (diode) and 2.5/2.5 (at
  ``vctl``), all W/4 of the cell's at the cell's L.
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

These figures were taken with the first-cut cell (3/0.3 pair, 4.5/1 loads, 3.4/2
capacitor). The drawn cell's figures are under Ring-node matching.

``signoff sim signoff/saccade_ring.toml cell --corner tt``: delay_ps = 640.4 (rise 641.6,
fall 639.2), swing 0.880 V, against 651 ps for T/8 at 192 MHz. The cell is driven by a first
delay_cell (so it sees the ring's own edge), loaded by the next cell, two converter inputs
and the wire estimate, biased from replica_bias at 20 uA. The whole ring gives 650 ps per
stage (192.36 MHz). The swing is 0.87 V at tt (0.97 V at ss/1.62 V/0 C, 0.72 V at
ff/1.98 V/100 C), larger than the plan's 0.7 V: the load devices' overdrive was raised for
the temperature coefficient (below), and C x Vsw per node is about 45 fC as planned.

Frequency and power at tt, I_CTL = 20 uA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures were taken with the first-cut cell (3/0.3 pair, 4.5/1 loads, 3.4/2
capacitor). The drawn cell's figures are under Ring-node matching.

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

These figures were taken with the first-cut cell (3/0.3 pair, 4.5/1 loads, 3.4/2
capacitor). The drawn cell's figures are under Ring-node matching.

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

These figures were taken with the first-cut cell (3/0.3 pair, 4.5/1 loads, 3.4/2
capacitor). The drawn cell's figures are under Ring-node matching.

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

Ring start in the benches: ``.ic v(xring.a1)={vdd} v(xring.b1)={vdd-0.6}`` without ``uic``; the bias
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
5/0.5, 4/1, 10/2.5, 0.85/2 (drawn)                                       191.9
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

==============  =========  =========  =========  ======
corner, I_CTL   1.62 V     1.8 V      1.98 V     %/V
==============  =========  =========  =========  ======
tt, 27 C, 20u   189.17     191.89     194.13     7.2
ss, 0 C, 22u    191.54     194.80     197.74     8.8
ff, 100 C, 19.4u 189.01    190.91     192.39     4.9
==============  =========  =========  =========  ======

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
converter hangs on that cell's outputs beside the next cell, a second converter with
swapped inputs and the 3 fF wire estimate, and drives ``output_load``. It prints
``delay_ps`` (mean of rise and fall), ``delay_rise_ps``, ``delay_fall_ps``, ``skew_ps``
(their difference) and ``current_ua`` (its own supply, load charging included). The
sigma row is on the rising delay, because the phase spacing is taken on rising edges
and an input offset moves rise and fall in opposite directions, which the mean hides.
A run takes about 2.5 s.

The drawn converter is still the first cut. ``signoff sim signoff/saccade_ring.toml conv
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
own trip-point offset, but it was not built in this round.

Ring bench
~~~~~~~~~~

``benches/ring.sp`` holds ``ring_core`` alone with every output on ``output_load``. It
picks I_CTL for about 192 MHz from the supply (20 uA at tt, 22 uA at slow, 19.4 uA at
fast), which ``--at ictl=...`` overrides for sweeps at fixed current. It starts from the
operating point with ``a1`` at VDD and ``b1`` 0.6 V below, without ``uic``, runs 80 ns at
a 20 ps maximum step, and writes the eight outputs to ``phases.data``. The post script
of the phases bench (``saccade_ring.figures phases``) then gives ``spacing_error_deg``,
``duty_min_pct``, ``duty_max_pct`` and ``freq_mhz`` over the last 10 periods, from
about 23 ns on. The deck itself prints power, ring swing and the bias at t = 0. A run
takes about 12 CPU-s. Against a 150 ns run measured from 50 ns, the 80 ns run read the
same frequency within 0.02% and the same duty within 0.04%.

``signoff sim signoff/saccade_ring.toml ring --corner tt,slow,fast --samples 0``
(schematic): 191.89, 191.54 and 192.39 MHz, spacing error 0.01, 0.003 and 0.04 deg,
duty 50.6, 51.6 and 49.2%. Over 20 samples (``--corner slow,fast --samples 20``) the
worst spacing is 8.3 deg at slow and 9.3 deg at fast, the duty spans 49.0 to 55.7% at
slow and 46.1 to 53.7% at fast. The first-cut converter sets these figures (its rising
delay sigma is 34 ps), so the ``ring_spacing`` and ``ring_duty_max`` rows fail until the
converter is redesigned.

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
7. Ring-node spacing sigma 0.85 deg over 10 tt samples with the first-cut cell, against
   0.45 deg. Cause: the 3/0.3 pair and the 4.5/1 lvt loads (10.9 mV um). Fix: pair
   5/0.5 and the load at ``vctl`` 10/2.5, 0.41 deg (see Ring-node matching).
8. Ring at 7.2 to 8.8%/V at fixed current after the matching change. Cause: the tails'
   VDS follows VDD. Longer units fix it but break the temperature window; open.
9. Once the project rows with ``samples`` existed, ``signoff sim`` ran every point of a
   sweep as 20 mismatch samples. Sweeps at the corners are run with ``--samples 0``.

Open items (first cut)
~~~~~~~~~~~~~~~~~~~~~~

* Converter: the first cut is still drawn. It misses the delay (607 ps at tt), the
  skew (up to 105 ps at slow) and the matching (34 ps rising-delay sigma) rows of the
  converter bench, and with it the ring bench's spacing and duty rows.
* Ring supply sensitivity 4.9 to 8.8%/V at fixed current (see Supply at fixed current).
* Replica plus OTA draw 21 uA against "under 15 uA": a half-cell at a quarter of the 60 uA
  tail is 15 uA by itself, so the two requirements conflict; the plan's 0.05 mW for the
  replica (28 uA) is met.
* CPU rate above DR7's figure (see above).
* The dummies are electrically off; if the layout needs them biased, their tails can take
  vbn at the cost of 120 uA.
* ``.noise`` of the delay cell (DR8) not yet run.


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
* ``diff2cmos`` is half a pitch wide, so two converters fit under each stage. It is
  built from two copies of ``conv_half``, one above the other with the lower one
  mirrored, so the upper half's y and yo stripes run on into the lower half's yo and y.
  Each half holds one self-biased inverter, its second inverter, one side of the
  cross-coupled pair and the output inverter (lower half) or its twin (upper half).
  Both halves' g and x stripes run the height of the two halves, so the two sides
  carry the same wire.
* Above the halves sit the two ``res_xhigh_po_0p35`` feedback resistors, each a snake
  of four strands with both ends under the g and x stripes, and above them the two
  ``cap_mim_m3_1`` capacitors, turned a quarter. A ring node meets only a capacitor's
  bottom plate (met3) at the converter's upper edge, and the top plate reaches g on
  met4 below the capacitor.
* ``replica_bias`` holds the met1 short from ictl to vbn as the kit's
  ``res_generic_m1``, drawn across its NMOS gate channel.

Floor plan
~~~~~~~~~~

From the top down: the link channel, the delay-cell row, the tap channel and the
converter row, with the replica beside the row on the right. The core measures
174.2 um x 123.5 um (``ring_core.area_um2`` = 21504 from
``signoff run signoff/ring_core.toml --only drc,lvs``). The pitch is 22.96 um.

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
``spice/ring_core.spice`` when the layout was drawn, and the schematic gained the two
end converters ``xcd0`` and ``xcd5``. Their inputs are AC-coupled, so both are tied to
vss.

Ring-node wiring
~~~~~~~~~~~~~~~~

Met3 stripes and met4 tracks are 0.3 um wide, and the guard rings of neighbouring
devices are 0.3 um apart. This took the ring-node wiring from 40.5 fF to 38.4 fF with
the new converter. Of a node's 38.4 fF, 20.4 fF is to vss (shields, fill and
substrate), 7.2 fF to vdd inside the cell, 3.6 fF is the fringe between the coupling
capacitors' plates and 2.5 fF is to the other output of the same stage. A channel line
pitch of 1.2 um gave 38.8 fF and one of 2 um gave 39.0 fF against 38.6 fF at 1.6 um,
because the shields then sit closer to the links or the risers grow, so the pitch
stays at 1.6 um.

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

Extracted, ``python3 -m saccade_ring.node_caps`` after ``signoff extract``:

======== ======== ======== ======== ======== ======== ======== ======== ========
a1       b1       a2       b2       a3       b3       a4       b4       spread
======== ======== ======== ======== ======== ======== ======== ======== ========
38.45 fF 38.45 fF 38.47 fF 38.43 fF 38.46 fF 38.44 fF 38.44 fF 38.44 fF 0.11%
======== ======== ======== ======== ======== ======== ======== ======== ========

The planted fault ``tests/faults/link_pitch_too_long.patch`` draws a4's link, the crossed
return, one pitch too long. ``signoff run signoff/ring_core.toml --only faults`` catches
it at 7.83%.

Spacing of the extracted core at tt and I_CTL = 20 uA, from the ring bench's own deck
as ``signoff sim signoff/ring_core.toml ring --corner tt`` writes it, run again by hand
for 200 ns so that its last 10 periods start near 100 ns, after the converters' self-bias
has settled:

======= ======= =========== =================== ===========
corner  I_CTL   f (MHz)     spacing error (deg) duty (%)
======= ======= =========== =================== ===========
tt      20 uA   102.1       0.63                49.3 to 49.9
======= ======= =========== =================== ===========

The schematic at tt gives 203.1 MHz and 0.010 deg
(``signoff sim signoff/ring_core.toml ring --corner tt --schematic``). The bench's own
120 ns record gives 102.5 MHz and 1.12 deg on the extraction, measured before the
self-bias has settled. The new converter adds the coupling capacitors' bottom plates and
their fringe to each ring node, and the delay cell's capacitor grew from 0.85 to
2.15 um, so the extracted ring is slower than the first converter's 115.5 MHz.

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

* The ring runs at 102.1 MHz at tt on the extraction against 203.1 MHz on the
  schematic, and the delay cell needs new sizes for the extracted load.
* The extracted spacing error at tt is 0.63 deg against 0.073 deg with the first
  converter. Its cause is not found yet. Candidates are the output stripe, which runs to
  the core's edge while the twin's ends in its half, and the taps now near the
  converters' edges, next to the neighbouring stage's taps. The
  slow and fast corners are not run again.
* The ring bench's 120 ns record holds too few settled periods below about 190 MHz, so
  ``core_phase_spacing`` is not measured in CI until the ring is sized again or the
  record is longer.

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
  unit to w=0.5 l=8 (about 9 pF). The ring now runs at its frequency about 150 ns after
  the end of a 0.2 us ramp at tt (scratch run of the clock bench's netlist). The
  price is matching: the 3-sigma DNL over 40 tt samples is about 0.56 LSB against the
  0.45 LSB row (``signoff sim signoff/saccade_ring.toml dac --corner tt --samples 40``,
  worst sample 0.59 LSB, sigma 0.12). A start-up branch that releases cleanly would let
  the l=20 unit back, and stays open.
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
  nodes and on vbc did not move it. The bench now starts every point from a fresh
  operating point and refuses a point with TP on whose R2 node is more than 50 mV from
  VEB, so the slow corner has no trim figure and stays open. The same false root
  appeared at the fast corner with TP = 0, where nothing draws on ctat_gen.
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

