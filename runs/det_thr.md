# det_thr: the threshold vthr - vdb (review R9)

Deck: `benches/blocks/det_thr.sp`. Typical corner (tt, 1.2 V, 27 C), no mismatch.
Command: `python -m alfselfcal.blockrun benches/blocks/det_thr.sp build/runs/thr_typ`.
Chain as at the top: peak_det, preamp, sa_latch clocked at 20 MHz; vdb = 0.25 V.

Target amplitude at rfout: S21 = 13 dB + half a gain step (0.065 dB) with -25 dBm available
from 50 ohm at rfin: P(rfout) = -25 + 13.065 = -11.935 dBm into 50 ohm, so
a = sqrt(2 * 50 ohm * 10^(-1.1935) mW) = 80.02 mV peak. The tone comes from 2 x 81.15 mV
through 50 ohm into `in`, which has the 50 ohm port load to vss; the amplitude at `in`
with the detector's load was measured: 80.05 mV (0.003 dB above the target).

Search: bisection on vthr - vdb over -120..0 mV, 15 steps (3.7 uV), each a 100 ns transient
with the tone from t = 0 and the latch's decisions at 25 and 75 ns.

| figure | value |
|---|---|
| thr_mv = vthr - vdb at the trip, a_in = 80.05 mV | **-32.95 mV** |
| no-RF trip (offset bench, same chain) | -14.51 mV |
| detector conversion at 80 mV (difference) | 18.4 mV |
| det ripple at 2.14 GHz (p-p) | 16.0 mV |
| det move for one LSB (a_in x 10^(0.13/20), latch held) | **0.533 mV** |

With the replica at density ratio 2 (the first cut) the same run gave -51.02 mV (no-RF trip
-32.58 mV, the same 18.4 mV conversion); at -40 C -48.11 mV and at 125 C -57.91 mV (the
same deck with the header's .temp replaced, `--temp`), which set the ratio now used (1.375).

The bench value for the top is therefore vdb = 0.25 V, vthr = 0.21705 V (vthr - vdb = -32.95 mV),
one value at every corner. It is negative because the followers are PMOS (det falls as the
amplitude rises): det = vdb + Vsg(J) - X(A), ref = vthr + Vsg(k J), det = ref where
X(A) = (vdb - vthr) - n*kT/q*ln k, k = 1.375.

The detector moves 0.53 mV a step, not the ~1.3 mV assumed in the architecture: at 73 mV
peak on the gate (Cc/(Cc + Cgg) = 0.91) and Id/gm ~43 mV the follower's law gives
dX/dA ~ I1/I0(1.7) ~ 0.6, and the hold node's ripple and the preamp's input charge take more.

These figures were made while designing, with a runner that composed the deck as
`alfselfcal.blockrun` does (the kit's header, the blocks, the kit's standard cells, then
the bench); the command above reruns them.
