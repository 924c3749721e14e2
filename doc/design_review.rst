Design review
=============

The plan was reviewed before design work by reading the specification and the
architecture and working failing cases through them. A second reading of the
plan added R1 to R4, and a review of the first transistor-level cut added DR9 to DR20, and reviews of the release candidate and of the plan for the release added DR21 to DR28. DR29 came from a run with a short supply interruption, and DR30 from a run of the clock deck held at F = 64. Each row gives the failing case, its severity, the fix, the
test or run that covers it, and where it stands now. "Open" rows are on the
pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 25 16 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - DR1
     - At tt a 60 uA tail on about 25 fF per node swings 0.7 V in 200 to 290 ps,
       so the ring runs near 430 to 620 MHz and misses 192 MHz at F = 64.
     - blocking
     - Keep the 60 uA tails and bring every ring node to about 65 fF with an
       identical MOS capacitor in each cell, sized from a one-cell transient.
     - ``clock`` at tt (function_typical, span_low, span_high); the one-cell
       delay in the design notes
     - Met. With the drawn core's 32 fF of wire a node the cell was sized again (five 8/1 tail units, 100 uA, a 1.3/1 capacitor): function_typical, span_low and span_high are met at tt on the whole circuit with the extracted core (design notes, Sizing for the drawn wiring).
   * - DR2
     - Extracted core with the cells in the order dummy, 1, 2, 3, 4, dummy: the
       crossed return spans three pitches and loads stage 4 about 8% more, so
       P2 to P3 and P6 to P7 sit near 47.6 degrees.
     - blocking
     - Place the cells dummy, 1, 2, 4, 3, dummy and route every link on one
       layer at the length of two pitches; ring-node capacitances within 1%.
     - ``phases`` on the extracted core, 40 samples
     - Met on the drawn core: the cells sit in the order dummy, 1, 2, 4, 3, dummy with every link one met4 segment of 2.52 pitches (the port order does not allow two). The eight extracted ring-node capacitances agree within 0.15% and core_phase_spacing is at most 0.058 deg at the three corners near 192 MHz. Every whole-circuit bench simulates the extracted core. phase_spacing over 40 samples is still missed, from the converters (DR9).
   * - DR3
     - Fast corner reading +12% at F = 64 with -500 ppm/K: a TN gain learnt at
       F = 64 is applied near 0.82 of that current and over-corrects to 1.2%.
     - blocking
     - The trim first sets F for about 192 MHz at 20 C and learns the slope and
       the gains there, fits, measures once more at the fitted codes and
       corrects both codes. At most 12 measurements.
     - Unit tests of the trim on a synthetic ring whose gains scale as
       1/I_CTL; ``trim`` at all three corners
     - Met on the schematic at all three corners (DR11 gives the figures). Unit tests pass.
   * - DR4
     - On silicon res_xhigh_po's tc1 (near -2.5e-3 /K, which ngspice drops)
       leaves VEB/R2 nearly flat, so TP corrects a positive ring coefficient
       only weakly and the part misses 1.0% while simulation passes.
     - major
     - Set the ring's own coefficient at constant current between -150 and
       -500 ppm/K at every corner, so TN does the main correction; the model
       carries tc1 and tc2 as a silicon case.
     - Uncompensated f(T) at three corners in the design notes; the model's
       silicon case
     - Partly met. At fixed current the ring moves -150, -215 and -68 ppm/K at tt, slow and fast with the drawn cell and the fourth converter, so tt sits on the -150 ppm/K edge and fast is outside the window (pending, temperature_window). The model carries res_xhigh_po's tc1 and tc2 as a silicon case, in which the trim closes within 0.46% at 1.8 V at every corner (CI on 577c05c).
   * - DR5
     - At ss, 1.62 V, 0 C an OTA input at VEB near 0.75 V leaves 0.87 V, where
       a pfet_01v8 pair with ``|Vt|`` near 1.1 V cannot conduct, so the loops open
       and the start-up branch sets the current.
     - blocking
     - Every OTA uses a pfet_01v8_lvt pair in weak inversion with at least 0.2 V
       on its tail; the headroom of every stack is recorded at ss, 1.62 V, 0 C.
     - ``ptat_loop``, ``ctat_loop``, ``replica_loop`` and ``startup`` at the slow
       corner; ``bracket``
     - Met: all three loops and both start-ups at all corners, headroom in the design notes. The bracket row has no figure while the reads at slow are not settled (DR10).
   * - DR6
     - Fast corner with F = 0 sized to absorb a full-scale TN: the F step is
       0.8% (+/-0.40%) and the TN step +/-0.10%, so with +/-0.5% curvature the
       total reaches 1.02%.
     - major
     - Budget each corner at its own current, set F = 0 from the TN current
       that the fast corner needs, and hold curvature to +/-0.3%. The trim
       bench prints both quantisation terms.
     - ``trim`` at the fast corner, with its quantisation figures
     - The trim bench prints both terms. At the fast corner they are 0.24% for F and 0.06% for the temperature code.
   * - DR7
     - Forty 2.5 us whole-circuit transients at about 2 CPU-minutes per
       simulated us take the bracket bench alone past the 150 CPU-minute
       budget.
     - major
     - 0.2 us ramps, the ring running within 0.3 us, about 10 periods per code,
       0.15 us transients from the operating point, faults on short rows, and a
       measured cost table.
     - The cost table in the README; CI's time on a clean clone
     - See DR14 and DR19. The CI run on commit 577c05c took 117.7 CPU-minutes with nothing else running, 46 of them in the bracket bench.
   * - DR8
     - 4 x 60 uA in the ring gives about -103 dBc/Hz at 1 MHz, short of the
       -105 dBc/Hz stretch row.
     - minor (stretch)
     - Raise the characteristic voltage with the pair and load overdrive; run
       the delay cell's .noise before layout.
     - ``noise`` (stretch rows)
     - Open, stretch. The noise bench gives -88.1 to -89.1 dBc/Hz at 1 MHz and 6.5 to 7.4 ps of period jitter (CI on 577c05c). They are upper estimates from .noise, because the drawn cell's flat-topped wave makes the closed-form ISF spike (design notes, Noise). The bias sets the phase noise at 1 MHz and the pair the jitter. The stretch rows gate nothing.
   * - R1
     - ctat_gen biased its OTA tail from its own vbc. With vbc following VDD at
       power-up the PMOS source and the tail are both off and the CTAT current
       stays at zero, while every row measured only the PTAT current.
     - major
     - ctat_gen takes vbp and biases its OTA tail from the PTAT core; the
       startup bench also requires the CTAT current to settle.
     - ``startup`` (ctat_settle_us, a project row at every corner)
     - Fixed: ctat_gen takes vbp for its tail, and ctat_startup is met at every corner (1.3 to 2.0 us). A false operating point of R2 (res_xhigh_po at kilovolts) was seen at slow with TP on; the trim bench now refuses such a point (open).
   * - R2
     - The trim ran only on nominal corners. A 3% high F[5] mirror makes the
       31 to 32 step 1.6% at the fast corner, and a target in its middle is
       missed by 0.8%, 1.22% in all against 1.0%.
     - major
     - A 3-sigma DNL limit on idac_freq of 0.45 LSB, which keeps
       (1 + DNL) x 0.4% within the 0.58% left for F quantisation; the full trim
       on fixed-seed mismatch samples as a recorded make target.
     - ``dac`` (freq_dnl_lsb over 40 samples, a project row);
       ``make trim-mismatch``
     - Partly fixed: freq_dac_dnl reads 0.231 LSB (3-sigma, 40 samples) with the w=1 l=20 unit back. make trim-mismatch records each sample's trim and misses, and has not been run on this revision (open).
   * - R3
     - Duty and spacing were measured at tt only. At ss, 1.62 V, 0 C a 300 ps
       converter rise/fall skew moves the duty cycle to 44.2%.
     - major
     - Run ``phases`` with its 40 samples at all three corners, with F set for
       about 192 MHz at each.
     - ``phases`` at slow and fast (project rows)
     - Open. Spacing and duty at slow and fast are judged on the core alone over 20 samples (ring_spacing, ring_duty_min, ring_duty_max), and the first-cut converter misses them (DR17).
   * - R4
     - No row depended on idac_ctat, so swapped bits or a swapped out and dump
       could ship.
     - major
     - Check each temperature DAC's current at zero and at each single-bit
       code against its binary weight at every corner, and make the trim fail
       when TN does not raise the slope or TP does not lower it.
     - ``dac`` (ptat_bit_error_pct, ctat_bit_error_pct, project rows); the
       trim's own checks and their unit tests
     - Fixed: ptat_dac_bits and ctat_dac_bits at every corner (0.03 to 0.09%); the trim stops when TN does not raise or TP does not lower the slope, with unit tests for swapped and dead DACs.
   * - DR9
     - Phases at tt over 40 samples: worst spacing error 12.2 deg and worst
       duty 55.2%. Each converter took 530 to 590 ps with a delay sigma near
       30 ps, while the ring nodes were within 1.2 deg.
     - blocking
     - A converter of at most 150 ps with a delay sigma of at most 6 ps and
       skew of at most 25 ps at every corner; ring-node spacing sigma at most
       0.45 deg.
     - ``phases`` over 40 samples; ``conv`` over 40 samples (project rows
       conv_delay, conv_delay_sigma, conv_skew)
     - Open. The fourth converter design (lvt PMOS inputs 1.2/0.35) stays in the circuit: conv_delay 349 ps, conv_delay_sigma 21.9 ps, conv_skew up to 26.2 ps, phase_spacing 9.66 deg worst of 40 tt samples (CI on 577c05c). Four designs are recorded in the design notes. The model's phase part, with moves read from the extracted core (CI run on commit cca0922), predicts 9.59 deg as the median worst of 40 at tt and puts 95% of the spacing variance on the converters: 56% on the first-inverter NMOS (0.42/0.15, threshold sigma 55 mV) and 21% on the input XMPA.
   * - DR10
     - Reads before the circuit settles: at tt the clock bench read 185.0 MHz
       at F = 64 against 193.8 MHz from the operating point, and F = 127 was
       still rising at the end of the bracket window. The 10 uA reference
       alone slewed the unit gate line.
     - blocking
     - Drive the idac_freq gate line, so the circuit is within 0.2% 0.3 us
       after a 0.2 us ramp and 0.1 us after a code step at every corner; the
       w=1 l=20 unit returns for the DNL.
     - ``clock`` and ``bracket`` settling checks; ``dac`` (freq_dac_dnl)
     - Fixed by the ladder DAC, which has no gate line (DR22, DR27). Every read after the ramp and after a code step settles at every corner, and freq_dac_dnl is 0.248 LSB (CI run on commit 9f08580).
   * - DR11
     - Trim at slow: gmin stepping put ctat_gen's R2 node at -11.5 kV at
       F = 68, TP = 16, 20 C, so both trim rows had no slow figure.
     - blocking
     - The trim deck turns gmin stepping off (``gminsteps=0``), so a point
       that direct iteration cannot solve goes to source stepping, which rises
       from zero; the refusal of a false root stays.
     - ``trim`` at slow
     - Fixed at the corners. The trim deck turns gmin stepping off, and both trim rows are met at all three corners on the extracted core (0.26, 0.17 and 0.30% at 1.8 V, 1.97, 1.69 and 1.71% over the full range at tt, slow and fast). In one earlier trim-mismatch sample the TP probe still landed on a false root and was refused (pending, trim_false_root).
   * - DR12
     - Supply at tt after trim: 7.5%/V, 4.8%/V of it in the ring at fixed
       current.
     - major
     - At most 4%/V of trimmed frequency at every corner, with each block's
       share recorded.
     - ``trim`` at three corners (error_full_pct); the block shares in the
       design notes
     - Open. At the trimmed codes the frequency moves 7.9 to 9.8%/V over the corners (CI on 9f08580), against 4%/V, though trim_full_range is met at every corner (at most 2.11%). The ring at fixed current moves 6.1 to 7.8%/V, the frequency DAC 2.4 to 4.0%/V of current and the PTAT core 7.7%/V at tt (pending, supply).
   * - DR13
     - Bracket at slow, sample 35 stopped with "timestep too small" at a Q2
       base, so the row could not be judged.
     - major
     - Cause: the ramp benches' operating point at VDD = 0 converged to a
       false root of res_xhigh_po with R1's top at -17 kV. Ramp runs now start
       unpowered (``uic``).
     - ``bracket`` at slow, 40 samples; sample 35 run alone
     - Fixed. Every sample now runs to the end, and sample 35 returns its reads in 72 CPU-s. At slow the reads are then refused by the settling check (DR10).
   * - DR14
     - The cost table was taken while other simulations shared the machine.
     - minor
     - Measure the cost with nothing else running.
     - The README's cost table
     - Fixed. The README's cost table comes from the clean-clone CI run on commit 577c05c, with nothing else running.
   * - DR15
     - IREF line driver at ss, 1.62 V, 0 C with the w=1 l=20 unit: 43 pF must
       fall about 1.35 V after the ramp and ends 0.3 V above VSS, where a PMOS
       follower has no room and an NMOS follower pulls down with its bias.
     - blocking
     - A flipped-voltage follower with a 40:1 sink, held low through the ramp,
       its loop closed through the pin; the pin at least 0.4 V above VSS.
     - ``clock`` and ``bracket`` settling checks; ``iref_loop``
       (iref_loop_stability)
     - Superseded. The line driver, its hold and the reference loop went with the PMOS array; the ladder DAC has no line and no loop at the pin, so the iref_loop bench and row went too (DR27). The pin sits at 0.438 V at slow.
   * - DR16
     - The ring crosses 0.36 to 0.49 V below VDD, near the lvt ``|Vt|``, so a
       converter with PMOS inputs is starved (550 ps).
     - major
     - An NMOS pair with its tail from vbn and an lvt PMOS mirror, or an
       AC-coupled self-biased inverter.
     - ``conv`` at three corners; ``phases``
     - Partly fixed by the ring: its swing is now about 1.1 V, so the lvt inputs of the converter turn on harder (349 ps with 1.2/0.35 inputs, against 557 ps with the first cut on the first ring). The converter rows are still missed (DR9).
   * - DR17
     - Duty budget: 50 ps of skew and 1% sigma put the worst of 320 outputs
       on the 54% limit.
     - major
     - Skew at most 25 ps at every corner, ring and converter duty sigma at
       most 0.8%.
     - ``conv``; ``phases`` over 40 samples; ``ring`` at slow and fast
     - Partly met. Over 40 tt samples the duty ranges from 47.87% to 53.72%, so duty_cycle_min and duty_cycle_max are met. The core alone reaches 54.03% in one slow sample (ring_duty_max open), and conv_skew reads 26.2 ps at slow against 25 ps.
   * - DR18
     - Two adjacent 52 ns windows differ by only 12% of the remaining error at
       a 0.4 us time constant, so a read 1.6% low passes a 0.2% check.
     - major
     - Each read is compared with the same sample and code started from its
       operating point in the same deck; the run fails beyond 0.2%.
     - ``clock`` and ``bracket`` (``saccade_ring/figures.py``) and the unit
       tests in ``tests/test_settling.py``
     - Fixed. Every read is compared with the operating point in the same deck. ``tests/test_settling.py`` holds a settling record that must fail, a settled one, a slow ring and garbled references.
   * - DR19
     - CI budget: the whole circuit adds up to about 72 us, 108 to 325
       CPU-minutes at 1.5 to 4.5 CPU-minutes per us.
     - major
     - Budget every bench in simulated us, waits and references counted;
       judge slow and fast spacing and duty on the core alone.
     - The README's cost table; CI's time on a clean clone
     - The README's cost table: 117.7 CPU-minutes in all on the CI run of commit 577c05c. The trim reads five settled periods and the bracket five, which took the two from 31 and 69 to 22 and 46 CPU-minutes and left room for the model and noise benches. Spacing and duty at slow and fast are judged on the core alone (ring_spacing, ring_duty_min and ring_duty_max over 20 samples).
   * - DR20
     - A link one pitch too long adds about 2 fF to one stage and moves two
       spacings by 1.04 deg, which a 40-sample run catches only a third to
       four fifths of the time.
     - major
     - A project row on the spread of the eight ring nodes' extracted
       capacitances, at most 0.9% of a node's total.
     - The node-capacitance bench on the extracted core; the planted layout
       fault
     - Met on the drawn core. The eight ring nodes extract 32.69 to 32.74 fF, a spread of 0.15% against 0.9%, and the planted fault (a4's link one pitch too long) fails the row.
   * - DR21
     - Phases at tt over 40 samples: 9.66 deg (37 of 40 outside 3 deg), and 11.97 deg on
       the core alone at slow and fast. Every converter design decided on a
       high-impedance node slewing over most of the supply at 20 to 40 uA, behind lvt
       PMOS inputs or mirrors; the model puts 56% of the spacing variance on the
       released converter's 0.42/0.15 first inverter and 21% on an lvt input.
     - blocking
     - A converter on vbn with an nfet_01v8 pair of about 2 um2 a device, a small-swing
       gain stage with low-impedance loads, then inverters with no minimum-area device;
       converters beside their stage with at most 20 fF of wire a ring node.
     - ``conv`` rows over 40 samples at three corners; ``phases`` over 40 samples;
       ``ring`` at slow and fast; ``node_wire_cap`` on the drawn core; the model's
       per-device shares
     - Open. Three converter families on vbn are recorded (design notes, Converter on
       vbn). The best on the schematic, a pfet mirror into a transimpedance stage, had a
       rising-delay sigma of 14.1 ps and met the skew row, but drawn into a redrawn core
       it gave 12.96 deg and a lowest duty cycle of 42.9% over 40 samples (commit 3fa92e2),
       because its inner nodes took 10 to 16 fF of wire. The released converter stays.
       The redrawn core reached 26.5 fF a ring node against 20 fF (design notes, Redrawn
       core) and was not released either.
   * - DR22
     - Start-up at slow: almost no I_CTL until about 260 ns after the ramp (110 ns at tt),
       because the IREF line driver's ramp hold and the falling 43 pF line starved the
       frequency DAC; F = 64 read 140 MHz 0.3 us after the ramp against 194 MHz from the
       operating point, so function_corners and slow_start_bracket had no figure and the
       freq_msb_inverted fault was not caught.
     - blocking
     - A frequency DAC with no line that moves with VDD and no hold (an nfet_01v8 ladder
       with its gates at VDD, DR27), its output within 1% of final within 0.2 us of the
       ramp; the whole circuit within 0.2% within 0.5 us.
     - ``dac_ramp`` (freq_dac_settle) and ``clock`` (startup_time) at three corners;
       ``bracket`` at slow; the freq_msb_inverted fault
     - Met for the start-up: the ladder DAC settles to 1% in 0.074, 0.108 and 0.096 us
       (freq_dac_settle), the whole circuit to 0.2% in 0.110, 0.117 and 0.121 us
       (startup_time) at tt, slow and fast, function_corners is met at slow and the planted
       fault is caught (CI run on commit 2d800c1). slow_start_bracket stays open for the
       latch at F = 127 (DR23).
   * - DR23
     - Latch at high current: at slow with F = 127 the ring's low level falls below the lvt
       pair's threshold and the core started from its operating point holds alternate
       stages off (three of four samples at F = 127, TN = TP = 31).
     - blocking
     - The ring nodes' lowest level at least 0.45 V at the highest code current at every
       corner, by a limit on the replica's target or the tail current (DR25).
     - ``latch`` bench (latch_free, ring_low_level) at three corners over 4 samples;
       ``bracket`` at slow (latched_f127)
     - Open. The released core latches at slow at the highest current in 4 of 4 samples
       (low level 0.347 to 0.363 V), and the whole circuit at F = 127, TN = TP = 0 in 2 of
       2 bracket samples. Two limits removed the latch but were not released (design notes,
       Latch at high current).
   * - DR24
     - nfet_01v8's threshold coefficient carries a geometry factor (4.15 at 0.42/0.15,
       about 1.3 at 1 um2), so a 1 um2 pair alone takes the whole input budget, and a
       later device on a 10 mV/ps node needs 30 to 50 uA.
     - major
     - Input pair of about 2 um2 a device; each later device's threshold sigma over its
       node's slope at most 2 ps; converters at most 50 uA; power planned at 2.0 mW.
     - ``conv`` at three corners over 40 samples with its current printed; ``clock``
       power at tt; the model's shares
     - Open. The 4/0.5 pair moved the rising delay by 2.0 to 2.2 ps a device at its kit
       sigma, inside its share. The later devices did not hold 2 ps: in the mirror design
       the mirror moved it by 7 to 8 ps a device and the stage's 0.6/0.15 nfet by 9 ps
       (schematic), at 40.8 uA. The core that carried it drew 2.02 mW at tt with 120 uA
       tails. The pfet_01v8's threshold near 1 V at 10 uA (1.21 V VSG at 2/0.5, 1.29 V at
       slow) leaves no accurate mirror or reference that fits under the ring's crossing,
       which lies at 1.04 V at tt and 0.86 V at slow.
   * - DR25
     - The latch margin was planned on vctl; a vctl clamp halves the vctl load's current
       and leaves the ring latched, and sizing the loads for the margin turns the ring's
       coefficient positive.
     - major
     - The margin on the ring nodes' lowest level (0.45 V at the highest code current),
       acting only above the trim's current, with the replica loop stable with the limit
       on and off; the coefficient measured again.
     - ``latch`` (ring_low_level); ``ring`` at 20 and 80 C; ``replica_loop`` at 20 uA and
       at the highest current
     - Open. At slow the low level is 0.37 V at 20 uA and 0.29 V at 25 uA, so no limit
       acting above the trim's current reaches 0.45 V there. A current knee failed on its
       temperature drift (-1252 ppm/K at slow, 80 C) and a floor on the replica's target
       acted at the operating current at slow (design notes, Latch at high current).
   * - DR26
     - Start-up at trimmed codes is set by the PTAT and CTAT loops (1% only at 4.3 us at
       slow), so an untrimmed 0.5 us start-up time would be false for a trimmed part.
     - major
     - Two start-up times: untrimmed (whole circuit, 0.5 us) and trimmed (PTAT and CTAT
       outputs at full scale to 0.3%, from ``startup``).
     - ``startup`` (ptat_fs_settle_us, ctat_fs_settle_us) and ``clock`` (startup_us) at
       three corners
     - Met. The ``startup`` bench gives 4.21, 5.35 and 3.52 us (PTAT) and 2.11, 2.77 and
       1.86 us (CTAT) at tt, slow and fast against 0.110 to 0.121 us untrimmed, and the
       datasheet gives both.
   * - DR27
     - DAC options: nfet mirror units gain no matching over PMOS units at the same area, a
       VSS-referenced line needs a driver again, a PMOS ladder runs its LSB end in weak
       inversion at slow, and a pfet_01v8 diode leaves the IREF pin on its 0.4 V floor.
     - major
     - An nfet_01v8 ladder with its gates at VDD, its input a copy of IREF, its output
       mirrored once into I_CTL, and an lvt diode at IREF.
     - ``dac`` over 40 samples at three corners (freq_dac_dnl, iref_pin_headroom);
       ``dac_ramp``; ``dac_supply`` (freq_dac_supply)
     - Built with three departures (design notes, Frequency DAC): the dump goes to VDD
       rather than to a terminal held equal, because the switches are saturated; the
       ladder's input takes a PMOS and an NMOS copy; the pin diode is pfet_01v8 16/1 under
       lvt cascodes (0.438 V at slow). freq_dac_dnl (0.248 LSB), iref_pin_headroom and
       freq_dac_settle are met; freq_dac_supply is open (2.4 to 9.7 %/V against 1.0).
   * - DR28
     - CI budget: a slower host ran the benches about 1.5 times slower, and the new
       converters, DAC and reads would add to the 109 CPU-minutes.
     - major
     - Close CI at 100 CPU-minutes on an idle machine; the bracket's F = 127 figure from its
       operating-point run with no code step; reads kept early.
     - The README's cost table from a clean-clone CI run with nothing else running
     - Open. The bracket no longer steps to F = 127, but the clean-clone CI run on commit
       9fb0bd9 took 201.6 CPU-minutes and 31.2 minutes (nothing else running), with the
       latch, dac_ramp, dac_supply and restart benches added (pending, ci_cost).
   * - DR29
     - VDD off for 2 us: the start-up's diode stack keeps its charge, holds sg high, and the PTAT core restarts only through leakage.
     - major
     - Pull-down gated at VDD against a branch copy.
     - ``restart`` (ptat_restart)
     - Met at every corner.
   * - DR30
     - The power figure is read 0.3 us after the ramp, before the CTAT core settles.
     - minor
     - Documents give that window and the settled draw.
     - Scratch 4 us run of the clock deck at tt: 1.58 mW in the window, 1.60 mW settled
     - Met (2.2 mW).
