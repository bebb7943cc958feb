# Attempt: kickback dummies on clkb with a 45 um2 latch pair (not met)

The netlist tried is kept here as sa_latch.sp.txt (a record, not a cell). It aims at design
review R8's latch budget (sigma <= 1.2 mV, input pair >= 30 um2 each) without the kickback of
doc/failures.md's item 20, where a larger pair's gate charge moved the chain's trip. Runs of
2026-12-24, 21:40-22:30 UTC, schematic with estimated wire loads, ngspice-45.

Against the first cut: input pair 45 um2 at l=0.5u (w=90u ng=18), tail w=1u l=0.5u, NMOS
regenerative pair 32 um2 (w=32u l=1u ng=8), and a dummy NMOS of 15 um2 (w=30u l=0.5u ng=6)
from each input to clkb, its source and drain both on clkb.

## 1. Why the dummies

The pair draws its channel charge from the preamp's outputs while it decides (the tail pulls
its source down, then x and y fall to vss and it sits in deep triode), and gives it back at
reset. A dummy whose source and drain sit on clkb is on in reset and off while deciding, so
it gives back charge as the pair draws it, and tracks the pair's threshold over corners.
Sized on a 30 um2 pair (w=60u l=0.5u, tail w=1u l=1u, the first cut's regenerative pairs) by
the chain's trip at typical with no mismatch (DC point of det = ref -14.09 mV, first cut
-14.466 mV):

| kickback cancellation | none | dummy 10 um2 | dummy 15 um2 | cap_cmim 5 x 5 um | cap_cmim 7 x 7 um |
|---|---|---|---|---|---|
| chain trip (mV) | -14.642 | -14.060 | -13.796 | -14.287 | -14.038 |

10 um2 of dummy for 30 um2 of pair cancels the shift, so 15 um2 was taken for 45 um2. A MIM
from each input to clkb also cancels it, with about 75 fF for 30 um2.

## 2. Figures

| figure | first cut | this attempt | limit or budget |
|---|---|---|---|
| latch alone, rms over seeds 1-12 (mV) | 1.851 | **1.384** | 1.2 |
| latch alone, mean / sigma (mV) | -0.368 / 1.895 | -0.396 / 1.384 | |
| dummies alone with mismatch (others mm_ok=0), rms over 6 seeds (mV) | | **1.119** | |
| chain trip at typical, no mismatch (mV) | -14.466 | -14.360 | -14.09 at DC |
| chain offset at typical, sigma of 10 samples (mV) | 0.582 | 0.609 | 0.7 |
| latch decision, one LSB at slow_hot (ns) | 6.06 | 8.20 | 15 |
| preamp output at the strobe after an 8-code step, slow_cold (code) | 0.459 | **0.649** | 0.1 (r7, open) |
| det at the strobe after an 8-code step, slow_cold (code) | 0.317 | 0.370 | |

Per seed (seeds 1-12, mV): +0.274 -0.966 -2.748 -1.002 +0.086 -1.415 -1.224 -0.335 +2.017
+1.878 -1.472 +0.150.

## 3. Commands

From the project's root, with the scratch runner of the short-pair attempt
(build/latch/latchrun.py, not committed, which composes the deck as `python -m alfselfcal.blockrun` does and
puts this netlist in place of ip/sa_latch.sp):

- Latch alone: `.venv/bin/python build/latch/latchrun.py LATCH benches/blocks/latch_offset.sp
  build/latch/runs/d45 --seeds 0-12`; the dummies' own term with mm_ok=0 on every other
  latch device (build/latch/groups/d45_dummy.sp, seeds 1-6).
- Chain trip, decision time and settling: the same runner on benches/offset.sp (seed 0),
  benches/blocks/latch_resolve.sp --corner slow_hot and benches/blocks/det_step.sp --corner
  slow_cold.
- Chain offset: `signoff sim build/latch/cfg/clkb-dummy.toml offset --corner typical
  --samples 10 -j 1 --out build/latch/offset-clkb-dummy/typical` (a scratch configuration
  equal to signoff/alfselfcal.toml whose sa_latch.sp is this netlist).

## 4. Verdict

Missed, and worse than without the dummies. The dummies cancel the kickback, but their own
mismatch becomes an offset: the charge that each gives back lands on the latch's input at the
moment it decides, and two 15 um2 devices that differ by sqrt(2)*3.9/sqrt(15) = 1.4 mV in
threshold give back unequal charge. Alone they read 1.12 mV rms. They also load the preamp's
outputs in reset, while the detector settles: the preamp's output at the strobe after an
8-code step moved from 0.459 to 0.649 code at slow_cold (design review R7, already open). A
MIM in their place carries no threshold, but its load in reset stays; it was not run with
mismatch.
