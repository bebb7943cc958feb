# det_thr: the threshold vthr - vdb (review R9) and its spread over the tone's phase (D2)

Deck: `benches/blocks/det_thr.sp`. Chain as at the top: peak_det, preamp, sa_latch clocked
at 20 MHz; vdb = 0.25 V. Schematic (estimated wire loads), run on 2026-12-24, no mismatch.
Command: `python -m alfselfcal.blockrun benches/blocks/det_thr.sp build/det/runs/det_thr_CORNER_phP --corner CORNER --param ph=P --record runs/blocks/det_thr_CORNER_phP.txt`
(~2.3 min a run on one core).

Target amplitude at rfout: S21 = 13 dB + half a gain step (0.065 dB) with -25 dBm available
from 50 ohm at rfin: P(rfout) = -11.935 dBm into 50 ohm, a = 80.02 mV peak. The tone comes
from 2 x 81.77 mV through 50 ohm into `in`, which has the 50 ohm port load to vss; with the
detector's load the amplitude at `in` reads 80.02 mV at typical.

Search: bisection on vthr - vdb over -120..0 mV, 15 steps (3.7 uV), each a 100 ns transient
with the tone from t = 0 and the latch's decisions at 25 and 75 ns.

| figure (typical, phase 0) | value |
|---|---|
| thr_mv = vthr - vdb at the trip, a_in = 80.02 mV | **-41.13 mV** |
| no-RF trip (offset bench, same chain) | -17.30 mV |
| detector conversion at 80 mV (difference) | 23.8 mV |
| det ripple at 2.14 GHz (p-p) | 8.5 mV |
| det move for one code (a_in x 10^(0.13/20), latch held) | **0.625 mV** |

The bench value for the top is therefore vthr - vdb = -41.13 mV (vthr_off = -0.04113 V), one
value at every corner, in place of -32.95 mV.

The tone is 107 periods of the 20 MHz clock, so every strobe sees the hold nodes' ripple at
one phase. The trip over the tone's phase against the clock (`ph`, degrees):

| corner | 0 | 90 | 180 | 270 | spread | one code | spread in codes |
|---|---|---|---|---|---|---|---|
| typical | -41.131 | -41.230 | -41.135 | -41.036 | 0.194 mV | 0.625 mV | **0.31** |
| slow_hot | -42.435 | -42.453 | -42.394 | -42.376 | 0.077 mV | 0.547 mV | **0.14** |

Both are within the 0.5 code budget. The ripple at det is 8.5 mV p-p at typical and
7.7-8.0 mV at slow_hot (16 mV in the first cut, whose hold MIMs were 0.6 pF).
