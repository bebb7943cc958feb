# det_trip: detector trip amplitude over temperature (review R4)

Deck: `benches/blocks/det_trip.sp`: the chain as at the top (peak_det, preamp, sa_latch at
20 MHz), fixed threshold vthr - vdb = -32.95 mV (det_thr, typical), PTAT bias; bisection on
the tone's level (2.14 GHz, 25 ohm source) over -3..+3 dB around 80 mV at `in`, 14 steps,
each a 100 ns transient decided by the latch. Typical process, 1.2 V; the header's .temp set
to the run's temperature.
Command: `python -m alfselfcal.blockrun benches/blocks/det_trip.sp build/runs/DIR --temp T`.

Replica at density ratio 1.375 (ip/peak_det.sp now):

| temperature | trip amplitude at in (mV) | trip - 27 C value (dB) | limit |
|---|---|---|---|
| -40 C | 77.66 | **-0.263** | 0.25: missed by 0.013 dB |
| 27 C | 80.05 | 0 | |
| 125 C | 78.25 | -0.198 | 0.25: met |

First cut, replica at ratio 2 (the architecture's figure), threshold -51.02 mV: -40 C
85.47 mV (+0.57 dB), 27 C 80.04 mV, 125 C below the search range (< -3 dB; the range end
read 56.77 mV). Measured threshold at 80 mV for that cut: -48.11 / -51.02 / -57.91 mV at
-40 / 27 / 125 C, against no-RF trips of -25.10 / -32.58 / -43.87 mV: the detector's own
conversion X(80 mV) = 23.0 / 18.4 / 14.0 mV falls with T more slowly than n*kT/q*ln 2 rises.
Fitting X(T) and the ratio term (which scaled as ln k) gives k ~1.39 for equal errors at
both ends (~0.24 dB each); the unit counts give 1.375 (11 units over 4 copies against 2).

These figures were made while designing, with a runner that composed the deck as
`alfselfcal.blockrun` does (the kit's header, the blocks, the kit's standard cells, then
the bench); the command above reruns them.
