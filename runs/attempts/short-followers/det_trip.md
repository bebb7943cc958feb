# det_trip: trip amplitude at the fixed threshold (review R4, D6)

Deck: `benches/blocks/det_trip.sp`: the chain as at the top (peak_det, preamp, sa_latch at
20 MHz), fixed threshold vthr - vdb = -41.13 mV (det_thr, typical), PTAT bias; bisection on
the tone's level (2.14 GHz, 25 ohm source) over -3..+3 dB around 80 mV at `in`, 14 steps,
each a 100 ns transient decided by the latch; trip_db = 20 log10(trip amplitude / 80.02 mV).
Schematic (estimated wire loads), run on 2026-12-24. Command:
`python -m alfselfcal.blockrun benches/blocks/det_trip.sp build/det/runs/det_trip_CORNER --corner CORNER --record runs/blocks/det_trip_CORNER.txt`
(`--temp T` for the typical-process rows).

Replica at density ratio k = 1.571 (ip/peak_det.sp now), limit +-0.2 dB of typical:

| corner | trip amplitude at in (mV) | trip - typical (dB) |
|---|---|---|
| typical | 80.02 | 0 |
| slow_cold | 76.67 | **-0.371** |
| slow_hot | 77.07 | **-0.326** |
| fast_cold | 81.17 | +0.124 |
| fast_hot | 79.37 | -0.071 |
| typical process, -40 C | 78.76 | -0.138 |
| typical process, 125 C | 78.04 | **-0.218** |

The slow corners miss by 0.13-0.17 dB; the spread over the five corners is 0.50 dB. It adds
up from three parts, read from det - ref at 80 mV in det_step with one condition moved at a
time (scratch kit corners): temperature at typical process -0.14 dB at -40 C and -0.22 dB at
125 C (both low: the ratio's PTAT term cancels the follower's law to first order only),
the slow passives (wcs) -0.12 dB (Cc and the hold MIMs; the gate sees 0.9 % more of the
tone), the ss devices -0.09 dB. A larger Cc (3.6 pF) removed only 0.015 dB of it.

Ratio fits: k = 1.375 with these followers (4 + 2 copies of w=300u l=0.18u, scratch) read,
from det - ref, slow_cold -0.56, fast_cold -0.11, slow_hot +0.06, fast_hot +0.37 dB;
k = 1.571 balances the two temperatures.
