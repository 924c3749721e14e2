Design notes
============

The circuit is a bias core (``ptat_core``, ``ctat_gen``), three current DACs whose currents sum
into I_CTL, and the ring core (``replica_bias``, four ``delay_cell`` stages and eight ``diff2cmos``
converters). The ring core is drawn, and every whole-circuit bench simulates its extraction beside
the bias and DAC schematics. Figures are from the schematic unless they say extracted
or model, and each names its run. A scratch deck or copy of a bench was run by hand and is not
committed. Sizes are W/L in um.

Bias core
---------

Both cells are schematics with estimated wire loads, judged by the loop benches ``ptat_loop`` and
``ctat_loop`` (``saccade_ring/loop_bench.py``) and by ``startup``. The bench loads stand in for the
circuit: 31 unit devices on vbp and 31 on vbc (the DAC mirrors, drains held near 0.8 V by an NMOS
diode), the CTAT generator's tail on vbp, and 5 fF of wiring on vbp, vbc and vbe.

- **PTAT core.** Q1 (one unit) and Q2 (eight units) of ``pnp_05v5_W3p40L3p40`` form a 3 x 3 array
  with Q1 in the centre, and each branch is fed by ten unit devices (``pfet_01v8`` 1/8) on vbp. R1
  is one ``res_xhigh_po`` 0.69/8.6, 27.1 kOhm at tt (read from the operating point, because the
  model is behavioural). A five-transistor OTA (``pfet_01v8_lvt`` pair 48/8 at 0.5 uA each,
  ``nfet_01v8`` mirror 2/8, tail of five units on vbp) holds vbe equal to the top of R1 (e2), so
  the branch current is VT ln 8 / R1. e2 drives the diode side of the mirror, and the R1 branch's
  incremental resistance (R1 plus 1/gm of Q2) exceeds Q1's, so the loop is negative.
- **Start-up.** A pfet_01v8 8/1 on vbp copies the branch current onto sg against a pull-down of
  four ``nfet_01v8`` 0.42/8 in series with their gates at VDD. With the core off sg is low, an
  inverter drives y high and an NMOS pulls vbp to VSS. Once the core runs the copy overpowers the
  pull-down (3.4 to 11 times its current at sg = 0.9 V, at the three corners and the two supply
  crossings), sg sits within 40 mV of VDD and the branch draws the pull-down's 1.2 to 2.1 uA.
  Every node of the branch is driven from the supply, so charge left by a supply interruption
  does not hold the start-up off.
- **CTAT generator.** A second OTA (``pfet_01v8_lvt`` 16/4) holds the top of R2 (node r) at vbe,
  with ten units on vbc as the source and four ``res_xhigh_po`` 0.35/11.9 in series as R2
  (350 kOhm at tt). Its tail is five units on vbp, because a tail on vbc could follow VDD up at
  power-up with the source and leave the loop with no current. The pair's 0.15 pF on r puts the
  second pole near 1.5 MHz, and eight pfet gate capacitors (10/10, 5 pF in all) from vbc to VDD
  make vbc the dominant pole with the crossover near 1 MHz.

Operating point and headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

========================  =========  =========  ===========  ==========  =======  =======  =======  =========  =========
corner                    PTAT (uA)  CTAT (uA)  tails (uA)   total (uA)  vbp (V)  vbc (V)  vbe (V)  R1 (kOhm)  R2 (kOhm)
========================  =========  =========  ===========  ==========  =======  =======  =======  =========  =========
tt, 1.8 V, 27 C           2.00       1.99       1.00 + 1.00  7.99        0.624    0.624    0.698    27.1       350
slow (ss, 1.62 V, 0 C)    1.55       1.84       0.76 + 0.76  6.47        0.419    0.400    0.745    31.2       403
fast (ff, 1.98 V, 100 C)  3.01       1.92       1.50 + 1.50  10.95       0.861    0.927    0.566    23.0       298
========================  =========  =========  ===========  ==========  =======  =======  =======  =========  =========

At tt the PTAT core draws 5.0 uA and the CTAT generator 3.0 uA, the DAC mirrors not counted. The
PTAT OTA's systematic offset is 0.16 mV at tt, 1.2 mV at slow and -1.5 mV at fast (about 2% of
the PTAT current at slow and fast), and the CTAT loop's is -0.24, -2.2 and 6.1 mV.

At ss, 1.62 V, 0 C (DR5) every stack stays saturated (VDS against the model's Vdsat at the
operating point). The unit sources keep 0.875 to 0.877 V (Vdsat 0.173 to 0.187 V), the OTA tails
0.225 and 0.216 V against 0.173 V, the pairs 0.719 V or more against 0.057 to 0.065 V, and the
mirrors' output sides 0.419 and 0.400 V against 0.105 V. A DAC unit on vbp or vbc (VSG 1.20 V)
stays saturated while its drain is below about 1.4 V. The fast corner is the tight one for the
OTA outputs, because vbp rises to 0.86 V and vbc to 0.93 V and the output-side pair device keeps
only 0.20 V (PTAT) and 0.15 V (CTAT) against 0.10 to 0.12 V, which causes the fast offsets.

A ``.dc temp 0 100`` sweep at tt, 1.8 V (straight-line slope over 0 to 100 C, divided by the
current at 27 C) gives +3470 ppm/K for the PTAT branch (1.815, 2.002 and 2.510 uA at 0, 27 and
100 C) and -2550 ppm/K for VEB / R2 (2.126, 1.992 and 1.618 uA), weaker than the -3000 ppm/K that
the temperature plan assumed. R1 and R2 stay flat, because ngspice drops res_xhigh_po's
temperature coefficient, so on silicon VEB / R2 will fall far less (Model).

Stability and start-up
~~~~~~~~~~~~~~~~~~~~~~

The loop bench moves the drains of ``xpb`` and ``xnb`` in its own copy of the cells onto an extra
port joined by ``vloop``, and takes Tian's method with every load in place. It fails on a missing
device, a false operating point, and a loop gain below 10 or not negative at 10 Hz. The start-up
bench ramps VDD from 0 in 1 us and times the 31-unit mirror currents from 90% of the ramp to
within 1% of their final value. ``signoff sim signoff/saccade_ring.toml BENCH --corner CORNER``
on commit 22c0986 (schematic):

======  ===========  ==============  ===========  ==============  =========  ==============  ==========
corner  PTAT margin  PTAT crossover  CTAT margin  CTAT crossover  settle_us  ctat_settle_us  restart_us
======  ===========  ==============  ===========  ==============  =========  ==============  ==========
tt      87.3 deg     237 kHz         64.0 deg     1.06 MHz        4.1        3.6             4.1
slow    87.5 deg     195 kHz         62.7 deg     0.97 MHz        4.8        5.3             4.6
fast    88.3 deg     292 kHz         67.0 deg     1.07 MHz        2.7        1.3             2.7
======  ===========  ==============  ===========  ==============  =========  ==============  ==========

The restart bench settles the bias and the three DACs (F = 64, TN = TP = 31, into the replica
bias with the ring's tail gates), holds VDD at 0 V for 2 us between 1 us edges, and times the PTAT
DAC's output from 90% of the return to within 1% of its value before the interruption. Scratch
copies of it at tt, slow and fast gave 2.2 to 5.3 us with 0.1 us and 10 us edges, with a dip to
0.5 V and with 20 us off, and ``signoff sim`` at tt, 0 C, at ss, 1.8 V, 0 C, at sf, 1.62 V, 0 C and
at the four crossings gave 2.3 to 5.0 us. The startup bench at the four crossings gave 2.3 to 5.0 us
for the PTAT current and 0.8 to 4.7 us for the CTAT current.

Every row (45 deg minimum, 20 us maximum) is met at the three corners. Not done yet: a mismatch
run of the bias, a ``.noise`` of the bias, and its layout.

Design failures:

- **OTA offsets.** A 16/2 PTAT pair with a 4 um mirror gave 3 mV of offset at slow, fixed with
  L = 8. The longer CTAT pair that cut 15 mV of offset dropped the margin to 21 deg through its gate
  capacitance on r, which the 5 pF on vbc restored to 63 to 67 deg.
- **Slow start-up.** A pfet pull-down on vbp was held off by body effect (37 us at tt), and an lvt
  one only reaches one threshold above sg (17.9 us at slow), so an NMOS switch replaced them. A
  low-threshold inverter released it too early at ff, 1.98 V, 0 C (13 us), and the high-threshold
  one (pfet L = 1, nfet L = 4) was kept.
- **No restart after a short interruption.** The first start-up loaded sg with four NMOS diodes
  in series. With VDD at 0 V for 2 us sg fell to about 0.55 V but the stack's inner nodes kept
  about 0.94 V, so on the return the stack could not pull sg low, y stayed low, and the core
  restarted only through leakage: 35.5 us at tt and none within 40 us at slow (restart bench).
  The stack gave way to the pull-down gated at VDD and the copy pfet 8/1 above. A 4/1 copy also
  restarted at every corner, but released the start-up at half the final current at ss, 1.98 V,
  0 C.
- **False operating points.** res_xhigh_po's body turns negative at kilovolts, and operating
  points landed at -4.3 kV on R2 and -10.5 kV on R1. The loop benches set ``.nodeset`` on e2, the
  bottom of R1, vbe and r, and fail when e2 or r lies outside 0.3 to 1.2 V. Any bench that starts
  from the operating point with these cells needs the same nodesets.
- **Probe inside the cells.** The first cells held ``vloop``, an ideal source inside the IP. The
  benches split the net in their own copy, with the same margins.
- **Ammeter ringing.** Trapezoidal integration rang the mirror currents by 2.5% at fast (39.6 us
  of settling), so the start-up bench uses Gear integration.

Current DACs
------------

``idac_ptat``, ``idac_ctat`` and ``idac_freq`` are schematics on one scheme, and the ``dac`` bench
(``benches/dac.sp``) runs all three in one ngspice process. No DAC is drawn yet.

- Bit k is 2^k unit devices, written as one kit device with ``m = mult = 2^k``. The kit divides
  its mismatch term by sqrt(mult), so the device draws the spread of 2^k separate units.
- Each bit steers its current to ``out`` or to a dump (an NMOS diode near ictl's voltage) through
  a ``pfet_01v8`` switch pair of L = 1 with 1 um of width per unit. An on switch is a saturated
  cascode (VSD - Vdsat is 0.27 V or more at ss, 1.62 V, 0 C), so the units' drain sits at the
  switch's own VSG at every code. A high pin turns the bit on.
- The temperature DACs' unit is ``pfet_01v8`` 1/8, which matches the bias core's ten-unit diode
  (0.2 uA a unit at tt). The kit's sigma(Vt) of 5.856 mV/sqrt(WL) and a gm/Id of 8.4 /V give
  sigma(I)/I = 1.7% a unit.

The bench feeds vbp and vbc from identical stand-ins (2 uA into ten 1/8 units) and sinks 10 uA
from iref. One dc sweep of 128 points sets F = n, and for n = 0 to 6 also TN = TP = 0, 1, 2, 4, 8,
16 and 31. The planted faults ``tn_bits_swapped`` and ``tn_msb_weight`` (bit 4 at bit 3's weight,
34.8% at tt) fail ptat_dac_bits at every corner in the CI run on commit 577c05c. ``signoff sim
signoff/saccade_ring.toml dac --corner CORNER --samples 0`` (the ctat figures equal these):

===================  =======  =======  =======
figure               tt       slow     fast
===================  =======  =======  =======
ptat_zero_ua         8.7e-6   7.2e-6   4.6e-5
ptat_lsb_ua          0.19951  0.19908  0.19995
ptat_fs_ua           6.1819   6.1660   6.1951
ptat_bit_error_pct   0.0410   0.0870   0.0311
===================  =======  =======  =======

With ``--corner tt --samples 40 -j 2`` (fixed seeds 1 to 40) ``ptat_bit_error_pct`` spans 0.57 to
3.98% (sigma 0.89) and ``ctat_bit_error_pct`` 0.72 to 4.71% (sigma 0.92). These 4 to 5% come from
the 1.7% unit (1.76% and 2.2% measured on the LSB) and stay open as a margin item.

Design failures:

- **Narrow long device.** w=0.42 l=20 stops ngspice at ss with "Fatal: Pclm = -0.001 is not
  positive" (bin ``pshort_model.41``). Long devices keep a width of 1 um or more.
- **Separate operating points.** 128 ``op`` analyses took 31 s at tt and 43 of 129 points needed
  gmin stepping under signoff's ``ngbehavior=hsa``. One dc sweep with nodesets replaced them.
- **Bench always at 1.8 V.** A late ``.param vdd=1.8`` overrode signoff's header. The deck now takes
  the corner's vdd.

Frequency DAC
-------------

``idac_freq`` is an nfet_01v8 current-division ladder ("An inherently linear and compact
MOST-only current division technique", Bult and Geelen, IEEE JSSC, 1992) with every gate at
VDD, so no bias line in the block moves with the supply and nothing is held during a ramp. The
transfer is I_out = IREF (1 + F/64), as in the released PMOS array.

- A pfet_01v8 diode (``xmpin``) carries the 10 uA that the reference sinks out of IREF.
  ``xmbase`` copies the base current into ``out``.
- ``xmfold`` copies twice IREF into an NMOS diode and ``xmsink`` doubles it again, so about
  40 uA leave the ladder's input node ``n6``. The reference leaves through the pin, so a sink at
  the ladder needs a PMOS and an NMOS copy, not one mirror.
- Each bit is one unit and a switch pair whose on gate sits at VDD like the ladder's. The out
  switches drain into ``lo``, the dump switches into VDD, and a two-unit termination runs from
  ``n0`` to VDD.
- An lvt diode at ``lo`` takes the out current and ``xmout`` (about half its size, because the
  ladder's LSB is twice the output's) mirrors it once into ``out``. ``xmnb`` keeps 5 uA in ``lo``
  at every code, and ``xmbase`` is smaller by the 2.5 uA that this adds.
- Every copy is cascoded so that its drain does not follow VDD. The PMOS copies carry
  pfet_01v8_lvt cascodes gated from the pin (``xmbc``, ``xmfc``, ``xmoc``); the lower Vt of the
  cascode leaves each pfet_01v8 copy about 0.35 V of VSD. The NMOS diode, the sink and ``xmnb``
  are each an nfet_01v8 under an nfet_01v8_lvt on one gate, which holds the lower drain near
  0.1 V in the diode and the copies alike, because ``n6`` sits only about 0.2 V above VSS at slow.

The switches are saturated at every corner, because ``lo`` sits one lvt VSG below VDD and the
dump is VDD itself, both above the ladder's pinch-off. The voltage between the two terminals,
which changes with the code, then moves almost no current. In triode the ladder divides within
0.06 LSB, but 1 mV between the terminals costs 0.3 LSB, which no passive terminal holds. We
therefore do not hold the terminals at equal voltage as the architecture asks. With saturated
switches the kit's model gives each leg 1.0 to 1.9% more than the ladder below its node, more at
higher temperature, so the series units (``xms6`` to ``xms1``, w=3.45 to 3.7) are widened to
cancel it midway between slow and fast.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - device
     - size
     - reason
   * - ``xmpin``
     - pfet_01v8 16/1
     - pfet_01v8, so that lvt cascodes on its gate leave the copies saturated; wide, because the
       pin sits at 0.438 V at slow against its 0.4 V floor
   * - ``xmbase``, ``xmfold``
     - pfet_01v8 11.7/1, 33.3/1
     - base current less what ``xmnb`` adds; 4% over twice the pin, which keeps the ladder near
       42 uA at fast, where its split error grows
   * - cascodes ``xmbc``, ``xmfc``, ``xmoc``
     - pfet_01v8_lvt 16/0.5, 32/0.5, 40/0.5
     - wide and short for a low VSG, which sets the copies' VSD
   * - ``xmfd``, ``xmsink``, ``xmnb`` and their lvt tops
     - nfet_01v8 120/1, 240/1, 30/1, tops of equal size
     - equal lower drains (about 0.1 V) in the diode and the copies
   * - ladder units
     - nfet_01v8 3.4/5.8
     - area from the DNL, length from draining the channel charge after a ramp
   * - ``xmlo``, ``xmout``
     - pfet_01v8_lvt 60/1.5, 30.5/1.5
     - low VSG keeps ``lo`` above pinch-off at slow, short for a fast ``lo``

Figures of the schematic DAC (it has no layout), from ``signoff sim signoff/saccade_ring.toml
dac --corner CORNER --samples 40 -j 2``, ``dac_ramp`` and ``dac_supply`` with the netlist of
commit 3dc1f77 (runs before that commit, which added comments only). ``dac_supply`` spans
the corner's own vdd less and plus 0.18 V, so slow is judged over 1.44 to 1.80 V; over 1.62 to
1.98 V the worst code moves 2.52, 2.92 and 3.95 %/V at tt, slow and fast (scratch decks of
three DACs on one swept supply).

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - figure
     - tt
     - slow
     - fast
     - uncascoded ladder, tt / slow / fast
   * - I_out at F = 0 / 64 / 127 (uA)
     - 9.96 / 19.96 / 29.77
     - 9.75 / 19.38 / 28.93
     - 10.23 / 20.67 / 30.79
     - 20.27 / 19.17 / 21.36 at F = 64
   * - freq_dnl_lsb, 3-sigma of 40
     - 0.248
     - 0.412
     - 0.411
     - 0.267 / 0.432 / 0.395
   * - freq_inl_lsb, nominal
     - 0.145
     - 0.689
     - 0.523
     - 0.414 / 0.554 / 0.774
   * - iref_pin_v (V)
     - 0.670
     - 0.438
     - 0.971
     - 1.010 / 0.725 / 1.352
   * - dac_ramp settle_us (1% band)
     - 0.074
     - 0.108
     - 0.096
     - 0.123 / 0.113 / 0.146
   * - dac_supply (%/V, worst code)
     - 2.52
     - 9.71
     - 2.37
     - 19.41 / 26.08 / 15.92

With the drains of ``xmsink``, ``xmout``, ``xmnb``, ``xmfold`` and ``xmbase`` held one at a time
in scratch decks, the uncascoded ladder's 18.0 %/V at F = 64 and tt split into 6.6, 6.2, 1.6,
1.5 and 0.9 %/V; the ladder itself moves less than 0.1 %/V. About 1 %/V of what is left in the
cascoded DAC is the bench reference's 10 MOhm, because the pin sits one VSG below VDD. The
sigma of I_out at F = 64 over 40 tt samples rose from 0.347 to 0.576 uA with the smaller pin
mirrors. There is no loop at the IREF pin, so the ``iref_loop`` bench and its row went.

Design failures, each with its cause and fix:

- **Released PMOS array starved after the ramp.** Its 255 unit gates made a 43 pF line that rode
  up with VDD, and the line driver's ramp hold and the falling line starved the output for 110 ns
  (tt) to 260 ns (slow); three hold designs each failed at one corner (commit 2dedba5 and
  earlier). Fixed by the ladder, whose gates sit at VDD.
- **Uncascoded mirrors.** The first ladder (commit 6e31666) moved 16 to 26 %/V with the supply,
  and the trim bench at tt read 185.5 MHz at 1.62 V and 199.1 MHz at 1.98 V at the trimmed codes
  (against 191.6 MHz at 1.8 V), which breaks the full-range trim. Longer mirrors alone only
  reached 12 %/V. The cascodes fixed most of it.
- **Cascodes on the wrong level.** lvt copies under lvt cascodes from the pin sat at the edge of
  triode (3.6 to 4.0 %/V). Cascode gates on a level shift of ``lo`` closed a loop through
  ``fold`` with a second operating point at zero current (0.28 uA at fast, F = 0).
- **Dump diode beside ``lo``.** At slow it sat below pinch-off with the whole ladder current and
  gave 0.43 LSB of DNL at the first step. The dump now goes to VDD.
- **Terminal diodes too small.** At F = 0 ``lo`` rose to 1.76 V against 1.02 V on the dump, so
  bit 0 weighed twice its share (1.35 LSB at tt). Wider diodes fixed it.
- **Long units (2.5/20).** The LSB end drained its channel charge only by subthreshold current,
  and F = 127 was still 3.3% low 1 us after the ramp. Shorter units fixed it.
- **Small units or two unit sizes.** 0.7/4.8 units gave 0.78 LSB of 3-sigma DNL, and a size
  boundary moved its carry by +0.72 LSB at slow and -0.64 LSB at fast.
- **No standing current in ``lo``.** The output was 3.5% high 0.1 us after a step from F = 64 to
  0 at slow, because ``lo`` idled at zero current. ``xmnb`` fixed it.

Open points:

- ``freq_dac_supply`` (at most 1.0 %/V) is missed: 2.5 to 9.7 %/V.
- The pin has 38 mV of margin at slow, and the DNL's 3-sigma is 0.41 LSB at slow and fast
  against 0.45.
- The new nodes made the whole circuit's operating point harder to reach: source stepping in
  the clock bench at tt passed through a false root of ``res_xhigh_po`` until the benches got
  hints for the DAC's nodes and 1 TOhm from every node to ground (Start-up and settling after
  the ramp).

Ring core
---------

``ring_core`` holds ``replica_bias``, the stages xs1 to xs4, the dummies xd0 and xd5, eight
converters and two static end converters. It is the LVS reference of the drawn core and holds no
estimated wire. Every whole-circuit bench simulates its extraction with capacitance.

- ``delay_cell`` (13 MOSFETs) has an ``nfet_01v8_lvt`` pair 4.5/0.3, a tail of five ``nfet_01v8``
  8/1 units (the ``ictl`` diode's size, 5 x I_CTL = 100 uA), symmetric loads of ``pfet_01v8_lvt``
  3.7/1.5 (a diode beside a device on ``vctl``) and a ``pfet_01v8_lvt`` 1.3/1 MOS capacitor to VDD
  on each output. ``inp`` high gives ``outp`` high, so four stages and one crossed return make the
  inverting loop.
- ``replica_bias`` (15 MOSFETs) has the 8/1 diode at ``ictl``, joined to ``vbn`` by 1 um of
  ``res_generic_m1`` so that each net keeps its name in the layout. A half-cell replica at a
  quarter of the tail current (tail 10/1, pair device 1.125/0.3 with its gate at VDD, loads
  0.925/1.5) sets ``vrep``, and an OTA (``pfet_01v8_lvt`` pair 4/1, nfet mirror 2/2, tail of two
  4/2 bias diodes, bias of about 6 uA from ``vbn``) drives ``vctl`` to it. ``vctl`` has a 4/4 lvt
  capacitor to VDD and ``vbn`` a 5/5 nfet capacitor to VSS.
- The dummies have tail gates and inputs on VSS and ``vctl`` on VDD, so they are off and on no
  ring node. The end converters (inp at VDD, inn at VSS) draw no current and give P0 and P6 the
  same layout neighbours as the others. P[k] comes from stage k+1's (outp, outn) and P[k+4] from
  the same pair swapped.
- In the benches each output drives ``output_load``, a ``sky130_fd_sc_hd__dfxtp_1`` clock pin behind
  50 um of met1 in three RC sections, estimated at 45 Ohm and 5 fF.

Sizing for the drawn wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut was sized on the schematic with 3 fF of wire a ring node, its capacitor set from a
one-cell transient (``cell`` bench, 640.4 ps against 651 ps for T/8, DR1). With the drawn 32 fF a
node it ran at 123.4 MHz at 20 uA, so we sized the cell again, each variant drawn, extracted and
run with ``ring --corner tt --samples 0 --at temp=20,80``.

- With 32 fF of fixed wire the lvt capacitor's rise with temperature no longer outweighs the fall
  of the loads' ``|Vt|``, so the loads' overdrive is the lever left. L = 1.5 raises it to about
  half the swing, which reaches about 1.24 V at ss, 1.62 V, and the 8/1 tail unit keeps its
  saturation voltage low there.
- The ring's common mode sits about 0.6 V below VDD. A regular ``nfet_01v8`` pair (3/0.3) left the
  tail node at 0.06 V at each crossing at ss, 0 C, so the ring moved about 60%/V at fixed current
  (187.2 MHz at 1.62 V, 207.3 MHz at 1.8 V, 22 uA) and the trim at slow read 7.04% over the full
  range. The ``nfet_01v8_lvt`` pair gains about 0.2 V there, and at 4.5/0.3 with a 1.6/1 capacitor
  the ring moved +11.3%/V at ss (0 C, 22 uA). The fourth converter's wider inputs later took the
  capacitor to 1.3/1.
- The tails' VDS follows VDD while the ``ictl`` diode's does not, which carries about two thirds of
  the supply share (an ideal tail on the first-cut cell left 2.6%/V of 6.3%/V at tt, scratch deck).
  Longer units (6/1.5, 8/2) cut it to 3.1 and 0.3%/V at tt but took the coefficient to -528 and
  -698 ppm/K.

Frequency and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~

The ring bench's I_CTL for about 192 MHz is 19.1, 19.8 and 18.2 uA at tt, slow and fast. At those
currents ``signoff sim signoff/saccade_ring.toml ring --corner tt,slow,fast --samples 0 --at
temp=20,80`` (extracted core) gives the coefficient at fixed current, (f80 - f20) / f20 / 60 K,
and ``trim --corner tt,slow,fast`` (extracted core) the trimmed errors:

======  ==========  ==========  =====  ==============  ==========  =========  ===============
corner  f 20 C      f 80 C      ppm/K  error at 1.8 V  full range  F, TN, TP  untrimmed slope
======  ==========  ==========  =====  ==============  ==========  =========  ===============
tt      192.27 MHz  190.54 MHz  -150   0.26%           1.97%       48, 7, 0   -155 ppm/K
slow    190.81 MHz  188.35 MHz  -215   0.17%           1.69%       47, 12, 0  -224 ppm/K
fast    192.96 MHz  192.17 MHz  -68    0.30%           1.71%       51, 1, 0   -37 ppm/K
======  ==========  ==========  =====  ==============  ==========  =========  ===============

With the 1.6/1 capacitor, the cell's temperature lever, the same run read -172, -231 and -93 ppm/K.
tt sits on the edge of the temperature plan's -150 to -500 ppm/K and fast is outside it, and a
sample whose ring comes out positive there needs TP, which the silicon case shows to be weak (DR4).

Replica loop
~~~~~~~~~~~~

``benches/replica_loop.sp`` runs the whole core with 20 uA into ictl and breaks the loop at the
drains of the OTA output devices (``XMO2``, ``XMOM2``), which it finds in the flat extraction by
model, gate and channel nodes. It fails when vctl and vrep differ by more than 50 mV, when vbn lies
outside 0.4 to 1.2 V, and on a loop gain below 10 at 10 Hz. The CI run on commit 6569edb reads
77.5, 76.9 and 77.0 deg at tt, slow and fast on the extracted core (45 deg row). The headroom at
ss, 1.62 V, 0 C was taken on the first-cut cell only (scratch ``.op``), where the OTA tail had a
Vsd of 0.275 V against a Vdsat of 0.16 V.

Converter
~~~~~~~~~

The converter in the circuit is the fourth design. Two lvt PMOS (1.2/0.35) have their sources at
VDD and their gates on the ring nodes. ``inn`` pulls ``ca`` up directly and ``inp`` pulls it down
through a 1:1 nfet mirror (1/0.5), and two inverters (0.42/0.84 and 0.8/1 at L = 0.15) drive
``out``. The ring nodes swing from about 0.6 V to 1.72 V at tt, so each input turns fully on at
its low level without a bias, and ``diff2cmos`` keeps its five ports.

``benches/conv.sp`` drives one delay cell from an ideal trapezoid with the ring's swing (1.17,
1.09 and 0.96 V at slow, tt and fast), so the cell under test gives the converter the ring's own
edge, with the next cell, a swapped converter and 32 fF of wire on each node. The sigma is taken
on the rising delay, because the phases are read on rising edges. ``conv --corner tt,slow,fast
--samples 0`` (schematic converter and delay cell):

======  ==========  =========  =========  =========  ==========
corner  delay (ps)  rise (ps)  fall (ps)  skew (ps)  current uA
======  ==========  =========  =========  =========  ==========
tt      349.4       348.0      350.7      2.6        32.4
slow    443.5       430.4      456.6      26.2       22.9
fast    298.8       310.0      287.6      22.4       47.6
======  ==========  =========  =========  =========  ==========

Over 40 tt samples (``--samples 40 -j 2``) the rising delay has a sigma of 21.91 ps, the falling
delay 23.18 ps and the mean 8.56 ps, and the skew reaches 142.5 ps. Rise and fall move in opposite
directions, so the spread is an input offset. 10 mV in series with ``inp`` moves them by -5.9 and
+10.1 ps (scratch copy, tt), and the inputs' Vt mismatch (10.9 mV um for pfet_01v8_lvt) gives
24 mV of pair offset at 1.2/0.35. Halving it needs four times the gate area on the ring nodes.
Every variant slews its high-impedance node over most of the supply with 10 to 40 uA into a few
fF, which takes 300 ps or more. The converters set the phase spacing (Model, Phases and duty).

Four converter designs were carried through the benches, and none met the converter rows:

- **First design, an NMOS pair with an lvt PMOS mirror.** Duty 48.0% at slow and 53.1% at fast,
  because the tail current rose with the supply (8.6 to 31.9 uA) and the mirror node rose slowly
  but fell directly.
- **Second design, the first cut with lvt inputs 0.84/0.35.** On the first ring the crossing lay
  near the lvt ``|Vt|`` below VDD, so the inputs were starved (607 ps at tt). With the drawn wiring
  it read 395.7 ps with 25.96 ps of sigma, and 14.2 deg worst of 40 on the phases bench (extracted).
- **Second round, NMOS pairs with lvt PMOS diodes or mirrors** (321 ps or more). A mirror small
  enough to be fast gives 20 to 30 mV of offset (10.9 mV um against 3.4 mV um for nfet_01v8).
- **Third design, an AC-coupled self-biased inverter** (308.7, 704.2 and 59.6 ps on the schematic
  core, because the inverter's gm follows VDD - Vtn - ``|Vtp|``). Drawn (commit 6de2c17), its
  extracted spacing error without mismatch was 0.63 deg against 0.088 deg, cause not found.

Ring bench and failures
~~~~~~~~~~~~~~~~~~~~~~~

``benches/ring.sp`` holds ``ring_core`` alone with every output on ``output_load`` and I_CTL from a
bench source (``--at ictl=...`` overrides it). It starts from the operating point with ``a1`` at
VDD and ``b1`` 0.6 V below, without ``uic`` so that the bias still solves, runs 120 ns at a 20 ps
maximum step, and reads spacing, duty and frequency over the last 10 periods.

- **Positive coefficient.** The first ring (lvt loads 2/0.5, nfet capacitor to VSS) ran at
  +1160 ppm/K, because its swing follows the loads' ``|Vt|``. The lvt PMOS capacitor to VDD and
  longer loads fixed it.
- **Minimum width and windows.** Cell devices keep 1.68 um or more for an exact W/4 replica, and
  windows hold 10 periods down to 110 MHz, because a shorter one read "not oscillating" at ss.
- **vctl stuck after a ramp.** vctl followed VDD through its decoupling and the 1 uA OTA tail
  slewed it at under 1 V/us, and vbn stayed high at ss behind a pass nfet. Fixed with a 4 uA tail,
  0.14 pF in place of 0.85 pF on vctl (lvt, because a regular ``pfet_01v8`` sat in depletion) and
  the met1 short from ictl to vbn. The OTA bias was later tripled.
- **Ring-node matching.** The first-cut cell's spacing sigma was 0.85 deg over 10 tt samples
  against 0.45 deg, from its 3/0.3 pair and 4.5/1 loads. On the drawn cell the model puts about
  5% of the spacing variance on the delay cells (Model, Phases and duty).
- **Sweeps run as mismatch sets** once rows had ``samples``. Corner sweeps use ``--samples 0``.
- **Conv bench too steep.** With 3 fF a node the cell crossed at 2.39 mV/ps against 1.36 mV/ps with
  32 fF, so the bench read the first cut as faster and better matched than it was.

Open items: the converter misses conv_delay (349 ps at tt), conv_delay_sigma (21.9 ps) and
conv_skew (26.2 ps at slow), and its mismatch sets phase_spacing and ring_spacing. The ring's
coefficient leaves fast outside the temperature window, and the trimmed frequency moves 6.4 to
8.6%/V with the supply against 4%/V. The replica draws 25 uA and its OTA about 12 uA, against the
plan's "under 15 uA". The dummies are off, and their tails could take vbn for 120 uA.

Latch at high current
---------------------

At ss, 1.62 V, 0 C the ring has a second DC state at high current. The swing grows with the
current, and once the ring nodes' low level falls to about 0.30 V a stage whose inputs both sit
low has its lvt pair below threshold and both outputs at VDD, which holds the next stage in turn.
The released core oscillated with its low level near 0.37 V and latched near 0.30 V.

The ``latch`` bench runs the core alone from its operating point, with the same small asymmetry
as the ring bench and no kick, at the lowest code current (F = 0, TN = TP = 0) and the highest
(F = 127, TN = TP = 31). It prints how many of the two oscillate (``oscillates``) and the lowest
level of the eight ring nodes over the last 25 ns at the highest current (``low_level_v``). The
currents were read from a whole-circuit operating point on the extracted core: 10.1 uA at every
corner, and 42.4, 40.6 and 45.4 uA at tt, slow and fast. Two 50 ns runs per sample cost about
10 s. With the released core (latch bench of the CI run on commit 9f08580, extracted core, 4
samples a corner):

======  ==========  =====================  ====================================
corner  oscillates  low_level_v (V)        note
======  ==========  =====================  ====================================
tt      2           0.312 to 0.328
slow    1           0.347 to 0.363         latched at the highest current in 4 of 4
fast    2           0.519 to 0.538
======  ==========  =====================  ====================================

Both rows, ``latch_free`` (2) and ``ring_low_level`` (at least 0.45 V), are open. The whole
circuit from its operating point at F = 127, TN = TP = 0 (28.9 uA at slow) latched in 20 of 40
samples of the bracket bench in the CI run on commit 2d800c1, which keeps
``slow_start_bracket`` open.

At slow the ring's low level is already 0.37 V at 20 uA and 0.29 V at 25 uA, the most that the
trim asks for there. A limit that acts only above the trim's current therefore cannot bring the
level to 0.45 V at slow. Forcing vctl in a scratch copy of the latch deck showed that 0.45 V at
slow needs the tails at 25 uA or less with vctl at 0.1 V or below.

Two limits were designed and not released. Their figures come from ``signoff sim`` runs of the
latch, ring, replica_loop and bracket benches with each design's netlist in a scratch worktree;
neither netlist is committed.

- **Current knee on ictl.** A copy of 3/10 of the ICTL current into a triode nfet (0.42/5.4, gate
  at VDD) turned on a shunt (8/1) that took the excess off ictl above the knee, with a 5 x 5 MOS
  capacitor for the limit loop's pole. It removed the latch at every corner (low level 0.49 to
  0.53 V at tt, 0.28 to 0.33 V at slow, extracted core) and kept the replica loop at 74 deg or
  more. But its knee fell from 25.9 uA at 0 C to 18.1 uA at 100 C at slow, because the triode
  resistance rises and the shunt's threshold falls with temperature, so it cut the operating
  current at 80 C and the ring read -1252 ppm/K at fixed current against -215 ppm/K. A knee from
  a reference that rises with temperature would be needed.
- **Floor on the replica's target.** A floor level from the difference of two lvt nfet VGS at one
  current and different densities (about 0.18 V), and a second pfet_01v8_lvt pair (48/0.5) that
  pulled vctl below vrep when vrep fell under it, with a current cap where vctl ran out of room.
  On the schematic it removed the latch at every corner (low level 0.43 to 0.46 V at tt, 0.25 to
  0.28 V at slow) and kept the coefficient negative, but at slow it acted at the operating current
  already (the ring 5.3% faster at 20 C), one bracket sample stopped on an ngspice error in
  ``res_xhigh_po`` during the F = 127 operating point, and the replica loop bench refuses a point
  whose vctl and vrep differ by more than 50 mV, so the loop with the floor on has no margin
  figure. A floor quiet at the operating current would need a much sharper knee.

The fix that remains is in the delay cell at slow, a lower latch boundary or a smaller swing at
high current, which the temperature plan constrains (Ring core, Frequency and temperature).

Layout
------

``layout/ring_core.tcl`` places the kit's device generators from each cell's device table and
routes them with the helpers in ``layout/route.tcl``. ``make layout`` runs it in Magic and writes
``build/layout/ring_core.gds``, which is not committed. PMOS devices sit in one row and NMOS
devices below, each in its own guard ring, with met2 tracks in four channels and met3 between them
at a line pitch of 1.6 um (1.2 or 2 um gave more ring-node capacitance). ``delay_cell`` is mirrored
about its centre line, with its ring ports as met3 stripes on a quarter-pitch lattice in the order
inn, outp, outn, inp. ``diff2cmos`` is half a pitch wide.

.. figure:: ring_core_layout.png

   The drawn core, from ``make layout-png`` (met1 blue, met2 magenta, met3 cyan, met4 grey
   outlines): links above the row, converters below, replica on the right.

- From the top down the core holds the link channel, the delay-cell row (dummy, stage 1, 2, 4, 3,
  dummy, every cell flipped so the inputs face the links), the tap channel and the converter row,
  with the replica on the right (11521 um2 with the first-cut cells).
- Every link, the crossed return included, is a met4 segment of 57.8 um (2.52 pitches), set by the
  longest link from stage 2 to stage 3. The ports repeat every quarter pitch, so a segment covers
  the same met3 wherever it starts. The segments lie on six tracks between vss shields, and vss
  stripes between the ring ports keep ports of different stages from coupling.
- Under each stage P[k-1] sits on the left and P[k+3], mirrored, on the right. Each ring node runs
  on a met4 bus between vss shields to one inp and one inn. A static converter at each end of the
  row gives P0 and P6 the same neighbours as the others.

======================  =====  ===========================================
label                   metal  where
======================  =====  ===========================================
vdd, vss (ports)        met3   left supply spines, at the lower edge
ictl (port)             met3   replica stripe
p0 to p7 (ports)        met3   converter output stripes, at the lower edge
a1, b1 to a4, b4        met4   link segments
vbn, vctl               met4   straps from stage 3 to the replica
======================  =====  ===========================================

``signoff run signoff/ring_core.toml`` runs DRC (the kit's KLayout deck and Magic's full rules),
LVS and the capacitance extraction. The ``node_caps`` bench sums every capacitor on each ring node
and prints ``node_cap_spread_pct``, (max - min) / mean of the eight nodes' wiring, which the row
node_cap_spread holds to 0.9%. The released core passes DRC, LVS and node_cap_spread at 0.147%
with a mean of 32.7 fF of wire a node, and misses node_wire_cap (20 fF, Redrawn core). The planted
fault ``link_pitch_too_long`` (a4's link one pitch too long) is caught on node_cap_spread.

Design failures:

- **Shorts and opens.** Stage 4's tap bus shorted to vss (fill drawn in stage order, not row order),
  a ring node shorted to the other output (taps 0.18 um from the output drops), and the replica's
  vss reached the core only through the substrate. Each was fixed at its cause.
- **48 fF of wire a node** in the first layout. Tracks now end at their last via and stripes at
  their last track, and the cells are flipped so the inputs leave at the link side.
- **2.3 deg of spacing error with matched totals.** The end converters' ``ca`` lacked 0.35 fF for
  want of a neighbour, and converters either side of a stage boundary coupled through spines at
  the cell edge. End converters and central spines brought it to 0.05 deg. A total does not see
  such coupling, so the spacing is also simulated.
- **Ports coupled across the link channel** by up to 1.2 fF (0.18 deg). The vss stripes bring it to
  0.05 deg for 1 fF more a node.

Noise
-----

The phase noise and jitter figures are estimates from ``.noise``, because ngspice has no periodic
noise analysis. The ``noise`` bench runs transients of the ring core as signed off (frequency,
stage-1 waveform, d ln f / d ln I_CTL), an ``.ac`` for the node capacitance, and ``.noise`` of
vctl and of a copy of one delay cell held at the core's balanced operating point, whose outputs
carry what a ring node carries. ``saccade_ring/noise.py`` applies the ISF model of
Hajimiri and Lee with the ISF in its closed form f'/(f'^2 + f''^2), exact for a sine. A wave with
flat parts makes it spike, and the bench then prints ``isf_flat_parts = 1`` and its figures are
upper estimates. The bias noise enters as frequency modulation at the offset.

``signoff sim signoff/saccade_ring.toml noise --corner tt,slow,fast``, extracted core with the
drawn cell:

================================  ==========  ==========  ==========
figure                            tt          slow        fast
================================  ==========  ==========  ==========
pn_1mhz_dbc (total)               -88.1       -89.1       -88.3
from the ring nodes               -94.8       -94.7       -93.6
from the bias                     -89.2       -90.5       -89.9
jitter_rms_ps                     6.54        6.64        7.40
ring frequency                    197.6 MHz   197.7 MHz   200.2 MHz
node capacitance                  83.6 fF     76.9 fF     86.1 fF
ISF RMS (closed form)             1.21        1.29        1.17
================================  ==========  ==========  ==========

The drawn cell's wave is flat for about a fifth of its period, so every figure here is an upper
estimate. Masking the flat parts moves the ISF RMS at tt from 1.21 to between 0.39 and 0.74
(scratch script). The bench's I_CTL (20, 20.8 and 19.6 uA) was picked for an earlier converter, so
its ring runs above 192 MHz. Both stretch rows (-105 dBc/Hz and 2.5 ps) are missed by far. On the
first-cut cell at tt (scratch run) the bias set the total at 1 MHz (66% of the vctl noise there was
flicker noise of the replica's tail and the ictl diode), and the pair's channel noise set the
jitter (69% of the node noise). The estimate leaves out the cells' own tail flicker noise and the
noise of I_CTL from the DACs.

Design failures: the cell held at the crossing level, below the balanced one, read 11% less node
capacitance at slow (at the balanced point the cell and the core agree within 0.1%), the bias
noise taken at the ring frequency read -71.5 dBc/Hz, because vctl hardly follows I_CTL there, and
a 45 ns transient left the two windows 0.2% apart, so the run is 55 ns.

Whole circuit
-------------

The top ``saccade_ring`` joins the blocks and carries estimated wire loads on vbp, vbe, vbc and
ictl. Every whole-circuit bench loads each output with ``output_load`` and drives the codes through
1 kOhm. The figures of every row stand in the README's results table with their runs.

The clean-clone CI run on commit dc5c694 spent 104 CPU-s on each bracket sample (0.975 us), about
1.8 CPU-minutes per simulated us at a 50 ps step on one thread with KLU. A 10 ps step changes the
period by 0.15% against 50 ps and by 0.03% against 25 ps, so the trim and phases benches use 25 ps
and the ramp benches 50 ps (device bypass moved it by 1.3%). The period settles within 0.005% by
about 45 ns, so the trim bench reads five periods after 45 ns. It stops at 90 ns, because with
the ladder DAC the trim's F = 32 probe at slow reads near 134 MHz, whose five periods did not fit
in 80 ns (CI run on commit 2d800c1).

The clock and bracket benches run the circuit from a supply ramp and then, in the same deck and
sample, from the operating point at each code (``alterparam ramp=0`` and ``reset``).
``saccade_ring/figures.py`` reads each window over its last 10 periods (5 in the bracket bench),
no earlier than 0.3 us after the ramp or 0.1 us after a code step, and refuses the run when a read
differs from its operating point by more than 0.2%. A ring too slow for 10 periods is read over
what the window holds, down to 3 periods, so a wrong code still gives a figure.

Range crossings and mismatch trims
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` runs each block's shortest bench at four crossings that ``tools/crossings.toml``
adds to the locked corners: ss at 1.98 V and 0 C, ff at 1.62 V and 100 C with low passives, ss at
1.62 V and 0 C with low passives, and ff at 1.98 V and 100 C with high passives. On commit b70b3f5,
with the drawn cell and the fourth converter, every block worked at every crossing. The worst
figures were a PTAT margin of 88.2 deg (ff, 1.62 V, 100 C) and a CTAT margin of 62.6 deg (ss,
1.98 V, 0 C). At ss with low passives, where the pin's MIM capacitor and the bias resistors are
both low, the replica margin was 76.9 deg, the reference margin 52.0 deg, the start-ups 3.96 and
1.86 us, the DAC bit error 0.087% and the converter 443 ps with 26.2 ps of skew. The ring alone ran
at 186.4 to 197.8 MHz at the ring bench's currents (extracted core), its spacing within 0.064 deg.

``make trim-mismatch`` (run with ``--jobs 4``) trims each of ten fixed-seed tt samples on its own
and sweeps it. On commit e5bc13a with the extracted core and the released PMOS-array DAC every sample met both
trim rows:

======  ===========  ==========  ==  ==  ==  ===============
sample  error 1.8 V  error full  F   TN  TP  untrimmed ppm/K
======  ===========  ==========  ==  ==  ==  ===============
1       0.16%        1.79%       49  7   0   -145
2       0.17%        1.83%       52  5   0   -116
3       0.24%        2.03%       38  11  0   -238
4       0.58%        2.24%       57  4   0   -89
5       0.27%        2.04%       47  8   0   -184
6       0.48%        2.26%       40  10  0   -231
7       0.47%        2.16%       50  6   0   -141
8       0.52%        2.17%       53  5   0   -126
9       0.30%        2.04%       45  8   0   -174
10      0.17%        1.72%       54  5   0   -106
======  ===========  ==========  ==  ==  ==  ===============

With the ladder DAC (``make trim-mismatch`` on commit daa9721, the circuit of the CI run on
commit 9f08580) nine samples met both trim rows, at worst 0.32% at 1.8 V and 2.17% over the
full range. Sample 8 stopped advancing after 18 of its 30 points (its 1.8 V, 0 C sweep point ran
for over 17 CPU-minutes) and was stopped by hand, so it has no figure. The cause was not traced.

======  ===========  ==========  ==  ==  ==  ===============
sample  error 1.8 V  error full  F   TN  TP  untrimmed ppm/K
======  ===========  ==========  ==  ==  ==  ===============
1       0.16%        1.92%       59  0   2   +36
2       0.32%        1.77%       55  1   0   -19
3       0.08%        1.87%       62  0   2   +48
4       0.27%        2.14%       55  2   0   -42
5       0.32%        1.70%       53  2   0   -38
6       0.15%        1.87%       57  1   0   -19
7       0.14%        1.80%       61  0   3   +65
8       no figure
9       0.20%        1.97%       46  4   0   -89
10      0.28%        2.17%       57  2   0   -43
======  ===========  ==========  ==  ==  ==  ===============

On commit 2fdc16e, with the first-cut converter, sample 9 gave no figure, because the TP probe at
F = 36, TP = 16, 20 C landed on a false operating point of ctat_gen (R2's node -13.8 kV from VEB).
That false root is still reachable (open).

Design failures:

- **IREF pulled to -27 V** by the ideal 10 uA sink during the ramp. The bench reference now has
  the compliance of a real sink below about 0.1 V.
- **Trim chose TP for a negative slope.** A TN probe at the F for 192 MHz raised the ring to
  210 MHz, where its slope is steeper, and halved the learnt TN gain. The probes now lower F to hold
  the frequency (12 measurements in all), and a unit test fails the old procedure.
- **Dead TP DAC at slow.** Gmin stepping put R2's node on a false root near -11 kV. The trim deck
  sets ``gminsteps=0``, so an unsolved point goes to source stepping, which rises from zero, and
  refuses a point with TP on whose R2 node is more than 50 mV from VEB.
- **Bracket sample 35 stopped** ("timestep too small"), because the operating point at VDD = 0 sat
  on a false root with e2 at -17 kV. Ramp runs now start unpowered with ``uic``.
- **Trim bench without the kit's compatibility mode.** libngspice reads no start-up file, so the
  session sends signoff's start-up lines first.

Start-up and settling after the ramp
------------------------------------

The bias cores start on their own from a supply ramp, and the frequency DAC's output follows
the supply with no hold (Frequency DAC). The replica loop then takes vctl from VDD to its
operating point, and the ring starts within a few nanoseconds of the DAC's current. The clock
bench times the start-up as ``startup_us``: from the end of its 0.2 us ramp until every period
of P0 at F = 64, TN = TP = 0 stays within 0.2% of the same circuit started from its operating
point. The row ``startup_time`` holds it to 0.5 us at every corner.

In the CI run on commit 2d800c1 (whole circuit, extracted core, schematics of the other blocks):

======  ==========  ========  ==========  ===========  =======================================
corner  startup_us  F = 64    F = 0       F = 127      settle error at F = 64 / 0 / 127 (%)
======  ==========  ========  ==========  ===========  =======================================
tt      0.110       197.70    125.33      254.36       +0.001 / -0.017 / -0.005
slow    0.117       189.35    115.74      222.47       -0.000 / -0.130 / -0.014
fast    0.121       207.24    137.04      262.29       +0.001 / -0.012 / -0.014
======  ==========  ========  ==========  ===========  =======================================

(frequencies in MHz). Every read settles at every corner, so function_corners is met at slow,
and the planted F[6] fault now gives a settled read near the F = 0 frequency, which
function_typical rejects, so it is caught. At slow every
bracket sample's F = 0 read after the ramp settles (-0.01% in the samples read). In the CI run
on commit 22c0986, 24 of 40 samples bracket and the other 16 latch at F = 127 (Latch at high
current).

A trimmed part starts more slowly, because the PTAT and CTAT loops cross over near 0.2 MHz.
The ``startup`` bench times the two bias currents at full scale (31 unit copies) to 0.3% of
their final values from VDD at 90% of a 1 us ramp:

==========  =========================  ==========================
corner      PTAT at full scale (us)    CTAT at full scale (us)
==========  =========================  ==========================
tt          4.84                       3.77
slow        6.03                       5.61
fast        3.30                       2.01
==========  =========================  ==========================

(``startup`` bench in the CI run on commit 22c0986, schematic, at each corner's own supply.) The datasheet
gives both times.

The reads after a code step settle within 0.1 us at every corner. References from the
operating point run 130 ns in the clock bench, because a ring near 126 MHz started from its
operating point still read 0.6% fast over the last 10 periods of a 90 ns run, which made the
planted F[6] fault's read look unsettled instead of wrong. Their operating points use source
stepping from hints for the bias and the DAC, with 1 TOhm from every node to ground
(``rshunt``), because gmin stepping at fast, and source stepping from the bias hints alone
with the cascoded DAC at tt, passed through false roots of ``res_xhigh_po`` in ``ctat_gen``
and stopped the run with ngspice errors.

Design failures:

- **Ring did not start after the ramp (first cut).** The undriven PMOS-array gates followed VDD
  up and only the outside 10 uA pulled them down, so vctl stayed at VDD for microseconds. The
  line driver that followed starved the output for 110 to 260 ns instead (Frequency DAC). The
  ladder DAC has no such line.
- **Read before settling.** The clock bench once read 185.0 MHz at F = 64 against 193.8 MHz
  from the operating point, which a check between adjacent windows passed. Every read is now
  compared with its own operating point in the same deck.

Model
-----

The model gives the frequency against the codes, the temperature and the supply, and in its phase
part the spacings and duty cycles over mismatch. It sums the DAC currents into I_CTL and passes
I_CTL through a fit of the ring core at fixed current:

.. code-block:: text

   I_CTL(T, V) = I_Z(T, V) + F I_F(T, V) + TN I_P(T, V) + TP I_C(T, V)
   I_X(T, V)   = I_X0 exp(t1 dT + t2 dT^2 + v1 dV + v2 dV^2 + tv dT dV)
   f           = f0 exp(alpha x + beta x^2 + (a1 + b1 x) dT + (a2 + b2 x) dT^2 + s1 dV + s2 dV^2)

with x = ln(I_CTL / I0), dT = T - 50 C and dV = VDD - 1.8 V. I_Z holds the F DAC's base mirror and
whatever the temperature DACs leak at code 0. The ring's terms carry x because its own coefficient
moves with its current (code in ``saccade_ring/model.py`` and ``model_bench.py``).

Every parameter comes from block runs at the corner being judged, in one ngspice process. The DAC
terms come from the bias cells and the three DACs into a ``ring_core``'s ``ictl`` port, with
``.dc temp 0 100 20`` at the codes (127, 31, 31) and (64, 16, 16) at 1.62, 1.8 and 1.98 V, and
I0 is I_Z + 64 I_F at 27 C and 1.8 V. The ring terms come from ``ring_core`` on a bench source
(outputs on 6.9 fF) at 0.8, 1 and 1.25 I0 and 0, 50 and 100 C, and at I0 and 50 C at 1.62 and
1.98 V. The bench fails when a DAC current lies more than 0.5% off its fit, which is how a false
operating point shows, or when R2's node lies over 50 mV (TP on) or R1's top over 20 mV from VEB.
It then trims the model and simulates the whole circuit at the model's codes from 0 to 100 C at
1.8 V, and ``trim_agreement_pct``, the worst of abs(f_model / f_transistors - 1), is held by
model_agreement. ``make model-records`` writes the f(F) curve, f(T) and a trim summary.

ngspice drops res_xhigh_po's temperature coefficient, so the model carries it as a separate
silicon case. I_P is divided by R1(T) / R1(25 C) and I_C by R2(T) / R2(25 C), with R(T) / R(25 C)
= 1 + tc1 (T - 25) + tc2 (T - 25)^2. The kit's ``.model resbody`` gives tc1 = -1.47e-3 -
5e-7 R_sheet /K (-2.47e-3, -2.62e-3 and -2.32e-3 /K at tt, slow and fast) and tc2 = 2.7e-6 /K^2.
On silicon TP is almost without effect. At slow the CTAT step falls only 65 ppm/K against
2500 ppm/K in ngspice, so full-scale TP moves the slope by about 20 ppm/K, and a part whose ring
comes out positive cannot be corrected (model).

Phases and duty
~~~~~~~~~~~~~~~

In the kit's model files every FET's mismatch is a threshold shift alone, a ``delvto`` term of
A_VT / sqrt(W L mult), with A_VT of 3.4, 5.5, 5.9 and 10.9 mV um for nfet_01v8, nfet_01v8_lvt,
pfet_01v8 and pfet_01v8_lvt (nfet_01v8 times its geometry factors). The spacings and duty cycles
move almost linearly with each shift, so the model sums one move a transistor:

.. code-block:: text

   spacing_k = 45 + s0_k + sum_d sum_(r in shifts_d) sum_c z[d, r, c] dS_d[(k - r) mod 8]
   duty_j    = d0_j + sum_d sum_(r in shifts_d) sum_c z[d, r, c] dD_d[(j - r) mod 8]

with z ~ N(0, 1), s0 and d0 the core's own spacing errors and duty cycles, and dS_d and dD_d the
moves of transistor d at +1 sigma. By the ring's symmetry a stage transistor has copies at shifts
0 to 7 (0 to 3 for a tail unit) and a converter at all eight. The replica is left out.

The bench runs the netlist's own ``ring_core`` at the current that the fitted ring puts at
192 MHz, each output on 6.9 fF, for 80 ns, and refuses it when the five periods ending at 62 ns
and the last five differ by more than 0.02 deg or 0.02%. One run has no mismatch, one run for each
kind of transistor in stage 1 and in converter 0 raises its ``delvto`` by its kit sigma, and two
more check the symmetry (xs3's XM2, xc5's XMPA) to 15% of the largest move plus 0.02 deg. A
Monte Carlo of the equations on 4000 instances (seed 1) gives the medians.

The CI run on commit cca0922 (clean clone, ``make test``) gives the model with moves from the
extracted core beside the transistors of the same run, 40 whole-circuit samples at tt and 10 core
samples at slow and at fast (extracted core). The model's worst of 40 and duty extremes are
medians over groups of 40 instances, and its core ran at 191.99, 192.06 and 191.67 MHz (19.03,
19.76 and 18.06 uA).

===========================  ==========  ==========  ==========
model                        tt          slow        fast
===========================  ==========  ==========  ==========
spacing sigma                3.14 deg    4.23 deg    2.79 deg
worst spacing error of 40    9.59 deg    12.94 deg   8.54 deg
instances over 3 deg         93.5%       98.5%       88.4%
duty cycle, lowest of 40     48.32%      48.43%      47.31%
duty cycle, highest of 40    53.90%      55.15%      52.99%
duty cycle, mean             51.08%      51.81%      50.14%
duty sigma                   0.99%       1.18%       1.00%
converters' share            94.8%       96.3%       94.3%
first-inverter NMOS XMI1N    55.6%       69.2%       42.8%
input XMPA                   21.1%       17.7%       22.1%
symmetry check               0.0030 deg  0.0012 deg  0.0092 deg
transistors, worst spacing   9.66 deg    11.97 deg   7.62 deg
transistors over 3 deg       37 of 40    10 of 10    8 of 10
transistors, duty cycles     47.87 to    48.81 to    47.63 to
                             53.72%      54.03%      52.08%
===========================  ==========  ==========  ==========

The rest of the variance at tt (``model --corner tt`` on commit 2dedba5, spacing sigma 3.14 deg)
falls on the converter's XMNA (6.7%), XMNB (6.5%), XMPB (4.5%) and XMI2P (0.4%) and the delay
cell's XMT1 (2.2%), XM1 (1.5%), XMLCP (1.3%) and XMLDP (0.2%). Without XMI1N the spacing sigma at
tt would be 3.14 x sqrt(0.444) = 2.1 deg, still well above the 0.8 deg of the architecture's phase
budget, so the next converter needs its first inverter enlarged and its inputs and mirror matched
better. Without mismatch the extracted core's duty cycles sit 0.1 to 1.8% above 50%. At tt on
commit ea3d0dc (by hand) flip-flop loads and 6.9 fF gave the same 191.985 MHz and XMI1N moves of
-1.6569 and -1.6571 deg.

Design failures:

- **DAC currents from false operating points at slow.** With every bit off, the operating point
  gave an F DAC current of 5.8 uA and negative TN and TP currents, and the model learnt a TP gain
  of the wrong sign. Each step now comes from two codes well inside every DAC.
- **Phase part on a schematic fixture.** Moves read from schematic cells predicted 6.1 deg as the
  median worst of 40, against 9.66 deg, because the drawn converter is not the schematic one (XMI1N
  moves 24 ps at 1 sigma extracted, 9.7 ps in the fixture). Moves now come from the netlist's core.

Converter on vbn and redrawn core (not released)
------------------------------------------------

The architecture's converter takes ``vbn`` and decides with an ``nfet_01v8`` pair ahead of a
small-swing stage, beside its stage with at most 20 fF of wire a ring node. We tried three
families on the conv bench and drew the best one into a redrawn core. In a clean-clone CI run on commit 3fa92e2, stopped before it finished once its phases bench had
run, the worst spacing error over the 40 tt samples was 12.96 deg (36 of 40 over 3 deg) and the
lowest duty cycle 42.9%, against 9.66 deg and 47.87% with the released converter, so the released
circuit and layout stay. The designs are in the history (the mirror converter on commit f1c2ae8,
the redrawn core on commits 3aac1c6 to 231bdb0, both together on commit 3fa92e2).

Converter on vbn
~~~~~~~~~~~~~~~~

The best family is a mirror and transimpedance stage. An ``nfet_01v8`` pair (4/0.5, 2 um2 a device)
with an 8/1 tail from ``vbn`` drives a ``pfet_01v8`` mirror (2/0.15) into an inverter with a
transmission gate from its output back to its input ``w`` and a 12/1 footer from ``vbn``, then a
skewed driver. With 26.5 fF a ring node (schematic converter, commit 3fa92e2) it read 315.6, 510.6
and 245.0 ps at tt, slow and fast with 18.2, 21.7 and 14.6 ps of skew and 40.8, 33.0 and 97.5 uA,
and with the earlier 3.2 um driver and 20 fF its rising-delay sigma over 40 samples was 14.1 ps at
tt. At tt the mirror gave about half of the variance and the stage's 0.6/0.15 nfet 36%, while the
pair moved the delay by only 2.0 to 2.2 ps a device. Most of the delay is in the mirror, whose
diode node takes about 200 ps to steer, and the input loads each ring node with about 16 fF.

The other two families failed on the schematic:

- **Resistor loads** (about 11 kOhm of ``res_high_po_0p35``, a second pair with an lvt mirror,
  three inverters) read 582, 722 and 552 ps with 297 ps of skew at tt and 20.3 ps of sigma,
  because the resistor nodes stay within 0.25 V of VDD and the next stage decides on a slow node.
- **A mirror-free transimpedance stage** on ``inp``'s drain alone summed to 6.3 ps of rising but
  23 ps of falling sensitivity, with 191 ps of skew at slow. Its single-ended reference does not
  follow the tail's displacement current, and at slow the stage's pfet is too weak to hold ``w``.

In the mirror family, self-biased drains (990 to 1129 ps), a clamp and follower that lost edges, lvt
feedback, diode loads (1000 to 1900 ps), an unskewed driver (82 ps of skew) and a small footer failed.

Redrawn core
~~~~~~~~~~~~

The released core extracts 32.7 fF of wire a ring node against the 20 fF of the row
``node_wire_cap`` (``node_caps`` bench, ``signoff/ring_core.toml``). We redrew the core in three
passes (commits 3aac1c6 to 231bdb0), with DRC and LVS passed after each:

- Converters in half a pitch under their stage in one orientation, with a 3.6 um tap band for the
  9.6 um channel, gave 27.2 fF at a spread of 4.07% from the vbn line.
- Link tracks at 3.2 um and the vbn line 3 um below the b bus gave 26.9 fF at 0.44%, with the
  planted fault still caught (7.49%).
- The delay cell's input transistors between their ports and guard rings with met1 on the middle
  30% of each side gave 26.5 fF at 0.46%.

Of the 26.5 fF, 10.1 fF lies inside the node's own delay cell, 1.3 fF in the next one, 3.0 fF in
converter inputs, about 3.3 fF in the tap band and about 8.8 fF on the link, so the rest of the
way to 20 fF has to come from the delay cell's own output wiring. With the mirror converter's load
the core needed 9.6/1 tail units (120 uA), a 12/1 replica tail and a 2.3/1 capacitor for 191.7,
189.5 and 191.9 MHz at 19.8, 23.6 and 19.0 uA with -240, -321 and -178 ppm/K (``ring`` on commit
3fa92e2, extracted core), and the clock bench read 2.02 mW at tt. Its systematic spacing error
rose to about 1 deg, against 0.0005 deg on the schematic core.

The wider spread comes from the drawn converter's inner nodes, which carry 11.3 fF (``d``),
16.0 fF (``w``) and 10.0 fF (``f``) of wire in the extraction. With those capacitors the conv bench
gives 628 ps of rising delay at tt and 33 ps of sigma from the devices' sensitivities, twice the
schematic's, so a converter that is to beat the released one must be drawn compactly and sized
with its drawn wiring in the bench. Its model bench was stopped with that CI run.
