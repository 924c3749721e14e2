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
| IREF | input | 10 uA reference, sunk by the outside source; the pin sits at 0.82 V at tt (0.71 V at slow, 0.91 V at fast) |
| F[6:0] | input | frequency code, binary, F = 64 at the centre |
| TN[4:0] | input | weight of the PTAT current, for a negative temperature coefficient |
| TP[4:0] | input | weight of the CTAT current, for a positive temperature coefficient |
| P[7:0] | output | CMOS phases, P[k] leads P[k+1] by 45 degrees and P7 leads P0 |

Codes are static pins at the supply's levels. The trim procedure that chooses them is
Python product code (`saccade_ring/trim.py`).

## Results

The core (`ring_core`) is drawn, DRC clean and LVS matched, but its extracted wiring makes
it run near 123 MHz at 20 uA, so every whole-circuit figure below still comes from the
schematic, with an estimate of 3 fF on each ring node. The figures marked extracted come
from the drawn core alone. All come from the CI run `make test` on a clean clone of commit
dc5c694.

| Row | Limit | Figure | Where | State |
|---|---|---|---|---|
| function_typical, F = 64 | 182.4 to 201.6 MHz | 193.32 MHz | tt | met |
| span_low, F = 0 | at most 144 MHz | 123.24 MHz | tt | met |
| span_high, F = 127 | at least 240 MHz | 246.21 MHz | tt | met |
| function_corners | 8 outputs | 8 at tt and fast; at slow the read after the ramp is 23% off its operating point, so the run is refused | all three | open at slow |
| power, F = 64 | at most 2.2 mW | 1.15 mW | tt | met |
| trim_nominal_supply | at most 1.0% | 0.28 / 0.28 / 0.30% | tt / slow / fast | met |
| trim_full_range | at most 2.5% | 1.63 / 1.75 / 1.68% | tt / slow / fast | met |
| phase_spacing | at most 3 deg | 12.3 deg, 39 of 40 samples outside | tt, 40 samples | open |
| duty_cycle_min | at least 46% | 45.85%, 1 of 40 outside | tt, 40 samples | open |
| duty_cycle_max | at most 54% | 55.19%, 1 of 40 outside | tt, 40 samples | open |
| slow_start_bracket | 95% of 40 samples | no figure: every read after the ramp differs from its operating point by more than 0.2% | slow, 40 samples | open |
| trim on 10 tt mismatch samples, each trimmed on its own (recorded by `make trim-mismatch`, outside CI) | 1.0% / 2.5% | 0.37% / 1.64% at worst, 10 of 10 met | tt, 10 samples | met |
| ptat / ctat / replica loop stability | at least 45 deg | 88.7 / 62.7 / 78.2 deg at worst | all three | met |
| ptat_startup, ctat_startup (project row) | at most 20 us | 4.3 / 2.0 us at worst | all three | met |
| iref_loop_stability (project row) | at least 45 deg | 63.1 deg at worst | all three | met |
| freq_dac_dnl (project row) | 3-sigma at most 0.45 LSB | 0.231 LSB | tt, 40 samples | met |
| ptat_dac_bits, ctat_dac_bits (project rows) | at most 5% | 0.09% at worst | all three | met |
| conv_delay, conv_delay_sigma, conv_skew (project rows) | 150 ps, 6 ps, 25 ps | 557 ps, 38.0 ps, 72 ps | tt, 40 samples, all three | open |
| ring_spacing, ring_duty_min, ring_duty_max (project rows) | 3 deg, 46%, 54% | 11.8 deg, 45.0%, 55.6% | core alone, slow and fast, 10 samples each | open |
| core_phase_spacing | at most 3 deg | 0.09 / 0.12 / 0.08 deg at 123 / 116 / 132 MHz, not at 192 MHz | extracted core, tt / slow / fast | met at those frequencies |
| node_cap_spread (project row) | at most 0.9% | 0.13% (32.2 fF a ring node) | extracted core | met |
| model_agreement | at most 0.5% | 0.032 / 0.016 / 0.037% (model against schematic, `signoff sim signoff/saccade_ring.toml model`) | tt / slow / fast | met |
| phase_noise, period_jitter (stretch) | -105 dBc/Hz, 2.5 ps | -86.1 dBc/Hz, 7.93 ps at worst, estimates from `.noise` (design notes, Noise) | all three, schematic | missed, gates nothing |

Every open row stands in `signoff/pending` with its reason. The design notes keep the
block-level runs, and the design review table keeps the faults found in the plan and in
the first cut.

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
`SOURCE` (model, schematic or extracted) and `LABEL` written into each caption.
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
| `saccade_ring/` | trim procedure, measurement code, and the trim, loop and node-capacitance benches |
| `tests/` | unit tests; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `tools/` | the trim-mismatch recorder and the configuration of the range crossings |
| `doc/` | design notes, the design review table, the layout picture, the datasheet draft and its plot script |

## Simulation cost

The whole circuit (about 190 MOSFETs of our own and 192 in the eight flip-flops) costs
about 1.8 CPU-minutes per simulated us on one thread with KLU. The table gives the CPU time
of each bench in the CI run on commit dc5c694, a clean clone with an empty HOME on an
8-core machine with nothing else running, read from the times of its run folders.

| Bench | Runs in CI | Simulated per run | CPU per run | CPU in all |
|---|---|---|---|---|
| bracket | 40 samples at slow | 0.2 us ramp, F = 0 and F = 127 (0.765 us), then 0.21 us of references from the operating point | 104 s | 69 min |
| trim | 3 corners | 12 trim points and 18 sweep points of 0.1 us, each from its operating point | 10.5 min | 31 min |
| phases | 40 samples at tt | 0.1 us from the operating point | 28 s | 18 min |
| ring (core alone) | 10 samples at slow and 10 at fast | 0.12 us from the operating point | 25 s | 8 min |
| clock | 3 corners | 0.935 us from a ramp, then 0.3 us of references | 158 s | 8 min |
| model | 3 corners | DAC sweeps, 11 ring-core points of 0.1 us, then 6 whole-circuit points of 0.1 us, each from its operating point | 223 to 273 s, measured on a shared machine | 12.4 min |
| dac | 3 corners and 40 samples | DC sweep | 7 s | 5 min |
| conv | 3 corners and 40 samples | one converter, 0.1 us | 6 s | 4.5 min |
| loops, startup | 3 corners each | .ac, 40 us of bias | 1 to 4 s | 0.3 min |
| noise | 3 corners | two 55 ns ring-core transients, .ac and two .noise of one cell | 12 to 15 s (machine shared) | 0.7 min |
| ring_core configuration | DRC, LVS, extraction, ring at 3 corners | | | about 1 min |
| planted faults | clock at tt, dac at 3 corners, node capacitances | | | about 2.5 min |

The whole of `.ci/run` took 149.1 CPU-minutes and 21.4 minutes of wall time, just inside
the 150 CPU-minutes that the architecture plans. A 2-core machine would need about
75 minutes. The noise bench came later, and its 0.7 CPU-minutes bring the sum to about
149.8. The model bench was added after that run. At up to 12.4 CPU-minutes it takes the
sum to about 162 CPU-minutes, past the 150 that the architecture plans, so another bench
must give up time before the next clean-clone run.
