# det_op: detector, preamp and latch levels, Vds - Vdsat (review R5)

Deck: `benches/blocks/det_op.sp` (no RF; vthr set by a .dc sweep to det = ref; then .op and
.ac for the preamp's gain and pole). Cells: ip/peak_det.sp, ip/preamp.sp, ip/sa_latch.sp.
Command: `python -m alfselfcal.blockrun benches/blocks/det_op.sp build/runs/op_CORNER --corner CORNER`
(blockrun puts the kit's header for the corner, the blocks and the kit's standard cells in front of the bench;
`--vdd 1.08` replaces the corner's supply). vdb = 0.25 V.

Margin = Vds - Vdsat (V) of each device at det = ref. Md: detector follower; Mr1: one of the
four replica followers; Bd1/Br1: a bleed unit; M1/M2: preamp pair; Mt: preamp tail; PL: a
preamp PMOS load unit. Latch devices are switches in reset (not listed).

| corner | det (V) | preamp out (V) | tail (V) | Md | Mr1 | Bd1 | Br1 | M1/M2 | Mt | PL | gain | pole (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical (1.2 V, 27 C) | 0.618 | 0.905 | 0.385 | 0.50 | 0.50 | 0.40 | 0.40 | 0.41 | 0.20 | 0.114 | 10.2 | 1.67 |
| slow_cold (1.08 V, -40 C) | 0.693 | 0.837 | 0.373 | 0.60 | 0.60 | 0.245 | 0.245 | 0.376 | 0.235 | 0.101 | 11.1 | 1.87 |
| slow_hot (1.08 V, 125 C) | 0.604 | 0.658 | 0.385 | 0.45 | 0.45 | 0.234 | 0.234 | 0.124 | 0.122 | 0.180 | 8.4 | 1.51 |
| fast_cold (1.32 V, -40 C) | 0.601 | 1.107 | 0.372 | 0.51 | 0.51 | 0.58 | 0.58 | 0.65 | 0.234 | **0.072** | 11.1 | 1.69 |
| fast_hot (1.32 V, 125 C) | 0.507 | 0.959 | 0.387 | 0.35 | 0.35 | 0.58 | 0.58 | 0.42 | 0.127 | 0.124 | 9.1 | 1.49 |
| fast_hot at 1.08 V (crossing) | 0.506 | 0.720 | 0.378 | 0.35 | 0.35 | 0.34 | 0.34 | 0.194 | 0.118 | 0.123 | 8.2 | 1.39 |

Every device keeps >= 100 mV beyond Vdsat at slow_cold and at fast_hot (1.32 V and 1.08 V).
Miss: at fast_cold the preamp's PMOS load units keep 72 mV (still saturated): the rppd
load's drop is PTAT x rppd and is smallest there; lengthening rppd moves the miss to the pair
at slow_hot (124 mV now).

Supply current of the deck: 334 uA at typical, 239 uA at slow_cold, 497 uA at fast_hot
(detector 20 + 110 uA, preamp 160 uA, the bench's two 10 uA bias diodes, the rest leakage;
all PTAT). det = ref at DC (no RF, latch not clocked): vthr - vdb = -14.09 mV at typical,
-10.70 slow_cold, -19.06 slow_hot, -10.86 fast_cold, -19.00 fast_hot.
Gain = (outp - outn)/(ref - det) at low frequency, pole = 1/(2*pi*f_3dB) of that ratio.

These figures were made while designing, with a runner that composed the deck as
`alfselfcal.blockrun` does (the kit's header, the blocks, the kit's standard cells, then
the bench); the command above reruns them.
