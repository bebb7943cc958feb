# offset: trip point and offset of peak_det + preamp + sa_latch

Deck: `benches/offset.sp` (the sign-off bench; no RF, `in` through 50 ohm to vss; vdb = 0.25 V,
vthr through 1 kohm; PTAT vbn/vbp from the interface's unit diodes; 20 MHz clock, 0.5 ns
edges, 50 ohm, kit buffer). Bisection on vthr - vdb over -100..+20 mV, 15 steps (3.7 uV),
each step `alter` of the vthr source and a 100 ns transient (strobes at 25 and 75 ns).
Command: `python -m alfselfcal.blockrun benches/offset.sp build/runs/DIR [--corner C] [--mismatch --seed N]`
(blockrun puts the kit's header for the corner, the blocks and the kit's standard cells in front of the bench).
Run time: ~15 s a run on one core.

## Nominal trip point (no mismatch)

| corner | trip_mv |
|---|---|
| typical | -14.514 (first cut; -14.466 in `signoff sim signoff/alfselfcal.toml offset --corner typical --samples 0` of 2026-12-24 10:40 UTC with Rb at 2 kohm, now written in the deck as trip_typ_mv) |
| slow_cold | -11.086 |
| slow_hot | -19.516 |
| fast_cold | -11.265 |
| fast_hot | -19.479 |

With no RF the trip is -(Vsg(k J) - Vsg(J)) ~ -n*kT/q*ln k (k = 1.375), PTAT: a window for
the R11 row could be -8..-24 mV. The DC det = ref point (det_op) is -14.09 mV at typical:
the clocked latch's kickback, rectified by the detector, moves the trip by -0.4 mV.

## Mismatch, typical, seeds 1..30 (`--mismatch --seed N`)

offset_mv (seeds 1..30): +0.483 -0.234 +0.564 +0.007 +0.231 +0.410 +0.187 -1.044 +0.597 +1.132 -0.015 +0.015 -0.439 -0.062 +0.029 -0.007 -0.073 -0.579 -0.286 -0.077 +0.670 -0.655 +0.044 -0.963 +0.341 -0.227 +0.667 -0.289 +0.597 -0.688

mean +0.011 mV, **sigma 0.510 mV** (30 samples; limit 0.7, budget 0.5). Every run gave a
finite trip (-15.56 .. -13.38 mV); no step left the latch undecided.
Earlier cuts, same bench and seeds: 0.594 mV (30 samples, replica two copies at ratio 2,
latch pair 20 um2), 0.603 mV (29 samples, latch pair 40 um2), 0.78 mV (10 samples, single
replica, 300 um2 preamp pair).

Contributions, 6 seeds each with mismatch kept in one group only (mm_ok=0 elsewhere), on the
earlier cut (single replica follower, 300 um2 preamp pair, 40 um2 latch pair): followers
0.51 mV rms, bleeds 0.07, preamp pair 0.38, preamp loads 0.09, latch and tail 0.26. The
design now has the replica as two copies (followers ~0.43 expected), a 450 um2 preamp pair
(~0.28) and a resized latch.

These figures were made while designing, with a runner that composed the deck as
`alfselfcal.blockrun` does (the kit's header, the blocks, the kit's standard cells, then
the bench); the command above reruns them.
