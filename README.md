# saccade-ring

saccade-ring is a crystal-less 192 MHz eight-phase clock generator on SKY130 1.8 V
devices. It is hard IP for the hybrid digital PWM of a multi-phase buck controller,
whose 651 ps timing step the eight phases set. Its main figure is the frequency error
after a two-point trim at 20 and 80 C.

A PTAT current from a ΔVBE core and a CTAT current (Q1's VEB across res_xhigh_po) are
each weighted by a 5-bit current DAC and summed with a 7-bit frequency DAC fed from an
outside 10 uA reference. The sum, I_CTL, biases a replica-biased ring of four
symmetric-load delay cells, and eight converters give CMOS phases. The structure
follows "A 8 Phases 192 MHz Crystal-Less Clock Generator with PVT Calibration"
(T.-C. Lu et al., IEICE Trans. Fundamentals, 2017), Section 2.

```
 IREF (10 uA out of pin)        F[6:0]
   |                              |
   +--> idac_freq ---------------+|                     ring_core
                                 v|
 ptat_core --vbp--> idac_ptat --TN[4:0]--> ICTL --> replica_bias --vbn,vctl--> 4 x delay_cell
    |vbe    \                              ^                                    (+2 dummies)
    v        vbp                           |                                        | 8 phases
 ctat_gen  --vbc--> idac_ctat --TP[4:0]----+                                   8 x diff2cmos --> P[7:0]
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | input | 10 uA reference, sunk by the outside source; the pin sits at 0.67 V at tt (0.44 V at slow, 0.97 V at fast; iref_pin_headroom in Results) and must stay at least 0.4 V above VSS |
| F[6:0] | input | frequency code, binary, F = 64 at the centre |
| TN[4:0] | input | weight of the PTAT current, for a negative temperature coefficient |
| TP[4:0] | input | weight of the CTAT current, for a positive temperature coefficient |
| P[7:0] | output | CMOS phases, P[k] leads P[k+1] by 45 degrees and P7 leads P0 |

Codes are static pins at the supply's levels. The trim procedure that chooses them is
Python product code (`saccade_ring/trim.py`).

## Results

Every whole-circuit bench simulates the drawn core (`ring_core`) extracted with its
capacitance, beside the schematics of the bias and the DACs. The figures come from the CI
run `make test` on a clean clone of commit 22c0986. The trim-mismatch record comes from
`make trim-mismatch` on commit daa9721, before the PTAT core's start-up branch changed.
Rows and parts still open stand in `signoff/pending` with their reasons.

| Row | Limit | Figure | Where | State |
|---|---|---|---|---|
| function_typical, F = 64 | 182.4 to 201.6 MHz | 197.70 MHz | tt | met |
| span_low, F = 0 | at most 144 MHz | 125.33 MHz | tt | met |
| span_high, F = 127 | at least 240 MHz | 254.36 MHz | tt | met |
| function_corners | 8 outputs | 8, every read settled | all three | met |
| power, F = 64 | at most 2.2 mW | 1.58 mW, read 0.3 us after the supply ramp (1.60 mW once the bias has settled, in a scratch 4 us run of the clock deck at tt on the same circuit with the extracted core; datasheet, Power) | tt | met |
| trim_nominal_supply | at most 1.0% | 0.24 / 0.14 / 0.38% | tt / slow / fast | met |
| trim_full_range | at most 2.5% | 2.08 / 2.11 / 1.88% | tt / slow / fast | met |
| trim on 10 tt mismatch samples (`make trim-mismatch`, outside CI) | 1.0% / 2.5% | 0.32% / 2.17% at worst, 9 of 10 met; sample 8 stalled in its sweep and has no figure | tt, 10 samples | 9 of 10 met |
| phase_spacing | at most 3 deg | 8.81 deg, 39 of 40 samples outside | tt, 40 samples | open |
| duty_cycle_min, duty_cycle_max | 46 to 54% | 48.09 to 53.52% | tt, 40 samples | met |
| slow_start_bracket | 95% of 40 samples | 60%: every F = 0 read settles, 16 samples latch at F = 127 | slow, 40 samples | open |
| ptat / ctat / replica loop stability | at least 45 deg | 87.3 / 62.7 / 76.9 deg at worst | all three | met |
| ptat_startup, ctat_startup (project rows) | at most 20 us | 4.8 / 5.3 us at worst | all three | met |
| ptat_restart (project row), 2 us at 0 V then a 1 us ramp | at most 20 us | 4.6 us at worst | all three | met |
| startup_time (project row) | at most 0.5 us | 0.110 / 0.117 / 0.121 us | tt / slow / fast | met |
| freq_dac_dnl (project row) | 3-sigma at most 0.45 LSB | 0.248 LSB | tt, 40 samples | met |
| iref_pin_headroom (project row) | at least 0.4 V | 0.438 V at worst (slow) | all three | met |
| freq_dac_settle (project row) | at most 0.2 us | 0.074 / 0.108 / 0.096 us | tt / slow / fast | met |
| freq_dac_supply (project row) | at most 1.0 %/V | 2.52 / 9.71 / 2.37 %/V | tt / slow / fast | open |
| ptat_dac_bits, ctat_dac_bits (project rows) | at most 5% | 0.09% at worst | all three | met |
| conv_delay, conv_delay_sigma, conv_skew (project rows) | 150 ps, 6 ps, 25 ps | 349 ps, 21.9 ps, 26.2 ps (slow) | tt, 40 tt samples, all three | open |
| ring_spacing (project row) | at most 3 deg | 11.97 deg, 18 of 20 outside | core alone, slow and fast, 10 samples each | open |
| ring_duty_min, ring_duty_max (project rows) | 46%, 54% | 47.63%, 54.03% (one sample at slow) | core alone, slow and fast, 10 samples each | min met, max open |
| latch_free (project row) | both code currents oscillate | 2 at tt and fast; 1 at slow, where the highest code current latches in 4 of 4 samples | core alone, all three, 4 samples each | open |
| ring_low_level (project row) | at least 0.45 V | 0.312 / 0.347 (latched) / 0.519 V at worst | core alone at the highest code current, tt / slow / fast, 4 samples each | open |
| core_phase_spacing | at most 3 deg | 0.058 deg at worst | extracted core alone, all three | met |
| node_cap_spread (project row) | at most 0.9% | 0.15% (32.7 fF a ring node) | extracted core | met |
| node_wire_cap (project row) | at most 20 fF | 32.7 fF a ring node | extracted core | open |
| model_agreement | at most 0.5% | 0.079 / no figure / 0.165% | model against the whole circuit, tt / slow / fast | open at slow |
| phase model (no row) | | spacing sigma 3.14 / 2.79 deg at tt / fast; at tt a median worst of 40 of 9.59 deg and 93.5% of instances over 3 deg; 94 to 95% of the spacing variance from the converters | model with moves from the extracted core | built |
| phase_noise, period_jitter (stretch) | -105 dBc/Hz, 2.5 ps | -88.1 dBc/Hz, 7.44 ps at worst, upper estimates from `.noise` (design notes, Noise) | all three | missed, gates nothing |

The frequency DAC is now an nfet_01v8 current-division ladder with its gates at VDD and
cascoded mirrors (design notes, Frequency DAC). It needs no hold after a supply ramp, so
every read after the ramp settles at every corner and the whole circuit reaches 0.2% of
its final frequency within 0.12 us. Its output still moves 2.4 to 9.7 %/V with the supply,
and at 1.62 V and slow its step current bends with temperature, which leaves the model's
fit without a figure at slow. The ring's latch at the highest code current at slow is open
after two limit designs that were not released (design notes, Latch at high current).

A converter on vbn with an nfet_01v8 input pair and a core redrawn around it were
built and measured but not released. Drawn, the best of them spread the phases to 12.96
deg and the duty cycle down to 42.9% over the 40 tt samples, so the released converter
and layout stay. The design notes keep the three converter families and the three layout
passes with their runs (Converter on vbn, Redrawn core).

The planted faults tn_bits_swapped and tn_msb_weight are caught on ptat_dac_bits,
freq_msb_inverted on function_typical, and the layout fault link_pitch_too_long on
node_cap_spread. The model's silicon case, with res_xhigh_po's temperature coefficients,
closes the trim within 0.39% at 1.8 V at tt and 0.28% at fast. The datasheet is
`doc/datasheet.rst`, with its plots in `doc/`; its plots and the model's code steps come
from the earlier CI run named there. The design notes keep the block-level runs, and the
design review table keeps the faults found in the plan and in the first cut.

## Sign-off

The project needs the `signoff` command, which is installed on the build machines
(`signoff help`). It judges every row of `signoff/saccade_ring.limits.toml`, a copy of
the locked specification table, through the configuration `signoff/saccade_ring.toml`.
Only a run whose last line reads SIGNOFF PASS is signed off. The drawn core has its own
configuration of kind analog, `signoff/ring_core.toml`, with the copy of
`signoff/ring_core.limits.toml`; it is built by `make layout` and judged for DRC, LVS and its
rows on the extracted netlist. Rows and parts that are not
met or not built yet are listed, with their figures and reasons, in `signoff/pending`,
which CI prints.

## Use

Two commands do all the set-up on a fresh machine:

    make          # whole circuit at tt from its operating point: frequency, phases, duty cycles
    make test     # unit tests, the drawn core from its script, then signoff run on every configuration in signoff/

`.ci/run` installs the Python packages in `requirements.txt` and calls `make test`.
`make plots` draws the datasheet's plots from a named run (`RUN`, by default the last
`signoff run` in `build/signoff/saccade_ring`) and the model's records (`RECORDS`), with
`SOURCE` (model, schematic, extracted, or extracted core for a whole-circuit run with the drawn core, the default) and `LABEL` written into each caption.
Four targets record runs that are too long for CI: `make trim-mismatch` (the full trim
on ten fixed-seed mismatch samples, each trimmed on its own), `make crossings` (each
block's shortest bench at the crossings of the ranges), `make model-records` (the whole
F curve and f(T) before and after trim at three supplies, on the model) and
`make layout-png` (the picture of the drawn core in the design notes).

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the top `saccade_ring` |
| `benches/` | ngspice testbenches, one per figure group, and the shared fixture |
| `layout/` | the Magic script that draws `ring_core` from the kit's device generators |
| `saccade_ring/` | trim procedure, measurement code, the model, and the trim, model, noise, loop and node-capacitance benches |
| `tests/` | unit tests; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `tools/` | the trim-mismatch recorder and the configuration of the range crossings |
| `doc/` | the datasheet and its plot script and plots, design notes, the design review table and the layout picture |

## Simulation cost

The whole circuit (about 190 MOSFETs of our own, the extracted core's capacitors and 192
MOSFETs in the eight flip-flops) costs about 1.8 CPU-minutes per simulated us on one
thread with KLU, as measured on commit 577c05c. The table gives the CPU time of each bench
in the CI run on commit cca0922, a clean clone with an empty HOME on an 8-core machine with
nothing else of ours running, read from the times of its run folders, and in brackets the
same bench in the CI run on commit 577c05c where it was different.

| Bench | Runs in CI | Simulated per run | CPU per run | CPU in all |
|---|---|---|---|---|
| bracket | 40 samples at slow | 0.2 us ramp, F = 0 and F = 127 (0.69 us), then 0.165 us of references from the operating point | 92 s (69 s) | 61 min (46) |
| trim | 3 corners | 12 trim points and 18 sweep points of 80 ns, each from its operating point | 10.2 min (7.4) | 30.5 min (22) |
| phases | 40 samples at tt | 0.1 us from the operating point | 31 s (22 s) | 20.7 min (14.5) |
| model | 3 corners | DAC sweeps, 11 ring-core points of 80 ns with capacitor loads, 6 whole-circuit points of 80 ns, and the phase part: 16 ring-core runs of 80 ns | 288 s (192 s without the phase part) | 14.4 min (9.6) |
| clock | 3 corners | 0.935 us from a ramp, then 0.3 us of references | 187 s (122 s) | 9.4 min (6.1) |
| ring (core alone) | 10 samples at slow and 10 at fast | 0.12 us from the operating point | 27 s (22 s) | 8.9 min (7.3) |
| dac | 3 corners and 40 samples | DC sweep | 7 s (6 s) | 5.3 min (4.5) |
| conv | 3 corners and 40 samples | one converter, 68 ns | 6 s (5 s) | 4.3 min (3.5) |
| noise | 3 corners | two 55 ns ring-core transients, .ac and two .noise of one cell | 9 s (7 s) | 0.4 min (0.3) |
| loops, startup | 3 corners each | .ac, 40 us of bias | 1 to 4 s | 0.2 min |
| dac_ramp | 3 corners | two DACs alone, 1 us from a ramp, then 10 ns from the operating point | not measured on an idle machine | |
| dac_supply | 3 corners | nine DACs alone, one operating point | not measured on an idle machine | |
| ring_core configuration | DRC, LVS, extraction, ring at 3 corners | | | about 1 min |
| planted faults | clock at tt, dac at 3 corners twice, node capacitances | | | about 2.5 min |

The latch bench is newer than those runs. Its 12 runs (4 samples at each corner, two 50 ns
transients each from the operating point) took 2.0 CPU-minutes in one `signoff sim
signoff/saccade_ring.toml latch --corner tt,slow,fast --samples 4 -j 2`, about 10 s a run,
with a load average of 1.2 on the machine before the run, so it may read high.

The whole of `.ci/run` on a clean clone of commit 9fb0bd9, with an empty HOME and nothing
else running on the 8-core machine, took 201.6 CPU-minutes (200.2 user and 1.4 system)
and 31.2 minutes of wall time, and the run on commit 22c0986 took 215.4 CPU-minutes and 33.5
minutes. The run on commit d461130, the same circuit and benches, took 168.3 CPU-minutes
(167.0 user and 1.3 system) and 27.0 minutes. The run on commit 9f08580, before the PTAT
core's start-up changed, took 151.1 CPU-minutes. Two bracket samples at slow run side by
side on both circuits took 84 and 93 s a run, so the start-up branch explains only part of
the rise. Since the table was taken the bracket reads F = 127 from its operating point with
no code step (0.56 us from the ramp), the clock's F = 64 reference runs 130 ns, a trim point
runs 90 ns, the iref_loop bench went, and the latch, dac_ramp, dac_supply and restart
benches came in; the per-bench figures were not taken again. Earlier clean-clone runs of the released circuit
on the same host took 109 to 159.9 CPU-minutes, so the host's speed varies by about 1.5
times. The architecture's budget is 100 CPU-minutes, and the item stands in
`signoff/pending` as `ci_cost`. A 2-core machine would need about 105 minutes at the speed
of the run on 9fb0bd9 and about 88 at that of the run on d461130, inside its 120.
