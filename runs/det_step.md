# det_step: a code step at the detector and preamp (review R7)

Deck: `benches/blocks/det_step.sp`: the 2.14 GHz tone at `in` (80 mV) steps up by one LSB
(0.13 dB) at t0 = 100 ns, sharp (the worst case; the core's bias settles in <= 3 ns);
det - ref and outp - outn averaged over 4 RF periods just before t0, at t0 + 21 ns and at
t0 + 80 ns. err = |value(t0+21n) - final| / |final - before| (limit 0.1 LSB). Latch held in
reset as the preamp's load. Threshold dthr = -32.95 mV (det_thr).
Command: `python -m alfselfcal.blockrun benches/blocks/det_step.sp build/runs/step_typ [--corner C]`.

| corner | err at det (LSB) | err at preamp out (LSB) | step at det (mV) | step at preamp out (mV) |
|---|---|---|---|---|
| typical | 0.062 | 0.002 | -0.497 | 4.79 |
| slow_hot (first cut: replica ratio 2) | 0.046 | 0.035 | -0.379 | 2.98 |

Both settle to 0.1 LSB within 21 ns. The error read at det is mostly the 16 mV ripple's
residue in a 4-period average (det alone, unfiltered); the preamp's output, which the latch
reads, is within 0.002 LSB. Time constants from det_op: preamp pole 1.4-1.9 ns over corners;
hold node tau = C_hold/gm ~2.2 ns (estimate).

These figures were made while designing, with a runner that composed the deck as
`alfselfcal.blockrun` does (the kit's header, the blocks, the kit's standard cells, then
the bench); the command above reruns them.
