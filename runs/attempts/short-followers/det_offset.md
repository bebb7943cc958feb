# offset: trip point and offset of peak_det + preamp + sa_latch

Deck: `benches/offset.sp` (the sign-off bench; no RF, `in` through 50 ohm to vss; vdb = 0.25 V,
vthr through 1 kohm; PTAT vbn/vbp from the interface's unit diodes; 20 MHz clock, 0.5 ns
edges, 50 ohm, kit buffer). Bisection on vthr - vdb over -100..+20 mV, 15 steps (3.7 uV).
Schematic (estimated wire loads), run on 2026-12-24. ~16 s a run on one core.

## Nominal trip point (no mismatch)

Command: `python -m alfselfcal.blockrun benches/offset.sp build/det/runs/off_main_CORNER --corner CORNER --record runs/blocks/det_offset_nominal_CORNER.txt`.

| corner | trip_mv |
|---|---|
| typical | -17.300 (written in the deck as trip_typ_mv = -17.3004) |
| slow_cold | -12.873 |
| slow_hot | -22.387 |
| fast_cold | -14.078 |
| fast_hot | -23.570 |

The spread over the corners is 10.70 mV (-23.57 to -12.87). With no RF the trip is
-(Vsg(k J) - Vsg(J)) ~ -n kT/q ln k (k = 1.571), so it follows temperature. The DC
det = ref point (det_op) lies 0.1 mV higher: the clocked latch's kickback, rectified by the
detector, moves it.

## Mismatch

Commands: `signoff sim signoff/alfselfcal.toml offset --corner typical --samples 30 -j 2 --out build/det/off_typ30`
and, at the other corners, `--samples 10 --out build/det/off_CORNER`. Sample k is seed k.

| corner | samples | sigma of offset_mv | limit | trip range (mV) |
|---|---|---|---|---|
| typical | 30 | **0.601** | 0.7 | -18.34 .. -16.16 |
| slow_cold | 10 | 0.688 | 0.7 | -13.93 .. -11.77 |
| slow_hot | 10 | **0.752**, missed | 0.7 | -23.45 .. -21.24 |
| fast_cold | 10 | **0.773**, missed | 0.7 | -15.06 .. -12.85 |
| fast_hot | 10 | **1.016**, missed | 0.7 | -24.57 .. -21.46 |

The same seeds move the trip the same way at every corner; the first ten seeds read 0.68 mV
at typical, so the 10-sample figures sit high against the 30-sample one. 3 sigma is 1.8 mV
at typical and 3.0 mV at fast_hot. A trip window no wider than the spread and 3 sigma is
then about -26.6 to -10.8 mV (fast_hot's nominal less its 3 sigma, slow_cold's plus its
own); two fast_hot samples (-24.54, -24.57 mV) already lie below the present -24 mV.

Contributions at typical, 8 seeds each with the kit's mismatch switched off (mm_ok=0) in
every device outside one group (scratch copies of the blocks): follower units 0.56 mV rms,
bleed units 0.21, preamp and latch 0.28.

Attempts at fast_hot, 10 seeds each (scratch copies, `--mismatch --seed 1..10`):

| cut | sigma at fast_hot | conversion at fast_hot (one code) | sigma in codes |
|---|---|---|---|
| as built: 4 + 7 units w=75u l=0.18u, hold 2.4 pF | 1.016 mV | 0.499 mV | 2.04 |
| 6 + 14 units (60 + 220 uA), hold 3.75 pF | 0.904 mV | 0.449 mV | 2.01 |
| 4 + 7 units at l=0.25u | 0.800 mV | 0.461 mV (78 % of its limit) | 1.74 |

The first cut's chain (single w=100u l=0.5u detector, four-copy replica at k = 1.375) read
0.510 mV at typical over 30 seeds.
