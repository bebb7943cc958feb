# det_step: a code step at the detector and preamp (review R7, S1)

Deck: `benches/blocks/det_step.sp`. The 2.14 GHz tone at `in` (80.0 mV) steps by `nstep`
codes of 0.13 dB at t0 = 100 ns; det - ref and outp - outn are averaged over five whole
periods before t0, before t0 + 5, 10 and 25 ns (the strobe) and over the last twenty periods
before 200 ns. The latch is held in reset as the preamp's load. Threshold dthr = -41.13 mV
(det_thr, typical). Schematic (estimated wire loads), run on 2026-12-24, one record a run in
`runs/blocks/det_step_*.txt`. Command (CORNER, and `--param nstep=1` or `nstep=-8`):
`python -m alfselfcal.blockrun benches/blocks/det_step.sp build/det/runs/det_step_CORNER --corner CORNER --record runs/blocks/det_step_CORNER.txt`.

Settling, an 8-code step up (limit 0.1 code at the strobe):

| corner | err at det (codes) | err at preamp out (codes) | tau at det (ns) |
|---|---|---|---|
| typical | 0.038 | 0.006 | 4.5 |
| slow_cold | 0.022 | 0.024 | 4.9 |
| slow_hot | 0.056 | 0.026 | 4.5 |
| fast_cold | 0.024 | 0.006 | 4.5 |
| fast_hot | 0.053 | 0.032 | 4.1 |
| slow_cold, 8 codes down | 0.010 | 0.031 | 5.1 |
| slow_hot, 8 codes down | 0.046 | 0.032 | 4.6 |

Conversion, one code step up at 80 mV. The limit is the weak-inversion law
I1/I0(A/(n kT/q)) dA with A the tone's amplitude on the follower's gate (printed a_gate_mv),
dA = A (10^(0.13/20) - 1), and n from the follower's unit alone at the corner:
n = 1/(kT/q max(gm/Id)) over a sweep of Vsg from 0 to 1 V with the source at 0.65 V
(scratch deck, w=300u l=0.18u ng=60, the unit's fingers). Against the amplitude at `in`
(a_in_mv) the same law gives a higher limit: the gate sees ~88 % of the amplitude at `in`.

| corner | n | A at gate (mV) | limit (mV) | measured (mV) | ratio | A at in (mV) | ratio against A at in |
|---|---|---|---|---|---|---|---|
| typical | 1.365 | 70.43 | 0.740 | 0.629 | 0.85 | 80.02 | 0.71 |
| slow_cold | 1.170 | 71.28 | 0.873 | 0.744 | 0.85 | 79.90 | 0.74 |
| slow_hot | 1.320 | 71.29 | 0.660 | 0.550 | 0.83 | 79.94 | 0.70 |
| fast_cold | 1.453 | 69.35 | 0.785 | 0.682 | 0.87 | 80.09 | 0.72 |
| fast_hot | 1.411 | 69.42 | 0.607 | 0.499 | 0.82 | 80.13 | 0.65 |

det - ref before the step (dref_mv, 0 at the trip amplitude): typical +0.10, slow_cold
-1.80, slow_hot -1.11, fast_cold +0.45, fast_hot -0.27 mV (runs/det_trip.md has the trip
amplitudes themselves).

With the bench's vdb raised to 0.30 V (`--param vdb=0.30`, scratch runs): typical, one code,
0.631 mV and dref +0.06 mV; slow_hot, 8 codes, err 0.057 and 0.028 code, dref -1.14 mV.
The threshold vthr - vdb does not move with vdb.
