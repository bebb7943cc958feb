# det_op: detector, preamp and latch levels, Vds - Vdsat (review R5)

Deck: `benches/blocks/det_op.sp` (no RF; vthr set by a .dc sweep to det = ref; then .op and
.ac for the preamp's gain and pole). Schematic (estimated wire loads), run on 2026-12-24,
one record a run in `runs/blocks/det_op_*.txt`. Command:
`python -m alfselfcal.blockrun benches/blocks/det_op.sp build/det/runs/det_op_CORNER --corner CORNER --record runs/blocks/det_op_CORNER.txt`
(`--vdd 1.08` for the crossing, `--param vdb=0.30` for the second table).

Margin = Vds - Vdsat (V) of each device at det = ref. Md: a detector follower unit; Mr: a
replica unit; Bd/Br: a bleed unit; M1/M2: preamp pair; Mt: preamp tail; PL: a preamp PMOS
load unit. Latch devices are switches in reset (not listed). Misses of 100 mV in bold.

With vdb = 0.25 V (the fixture's value today):

| corner | det (V) | preamp out (V) | tail (V) | Md | Mr | Bd | Br | M1/M2 | Mt | PL | gain | pole (ns) | trip (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical (1.2 V, 27 C) | 0.590 | 0.909 | 0.361 | 0.472 | 0.470 | 0.428 | 0.428 | 0.436 | 0.177 | 0.109 | 10.3 | 1.69 | -17.20 |
| slow_cold (1.08 V, -40 C) | 0.690 | 0.837 | 0.371 | 0.599 | 0.598 | 0.247 | 0.247 | 0.379 | 0.232 | 0.101 | 11.1 | 1.87 | -12.77 |
| slow_hot (1.08 V, 125 C) | 0.565 | 0.665 | 0.353 | 0.417 | 0.415 | 0.273 | 0.273 | 0.164 | **0.090** | 0.173 | 8.6 | 1.55 | -22.27 |
| fast_cold (1.32 V, -40 C) | 0.583 | 1.110 | 0.356 | 0.485 | 0.483 | 0.596 | 0.596 | 0.666 | 0.218 | **0.069** | 11.1 | 1.70 | -14.00 |
| fast_hot (1.32 V, 125 C) | 0.449 | 0.968 | 0.338 | 0.294 | 0.292 | 0.634 | 0.634 | 0.483 | **0.077** | 0.115 | 9.3 | 1.53 | -23.49 |
| fast_hot at 1.08 V (crossing) | 0.449 | 0.730 | 0.329 | 0.293 | 0.291 | 0.394 | 0.394 | 0.252 | **0.069** | 0.113 | 8.4 | 1.45 | -23.48 |

The short followers (l=0.18u) need ~30 mV (typical) to ~60 mV (fast_hot) less Vsg than the
first cut's l=0.5u devices, so det sits lower and the preamp's tail loses that margin at the
hot corners. With vdb = 0.30 V every device keeps 100 mV at slow_cold, slow_hot and
fast_hot at 1.08 V; the trip point vthr - vdb moves by less than 0.06 mV:

| corner | det (V) | preamp out (V) | tail (V) | Md | Mr | Bd | Br | M1/M2 | Mt | PL | gain | pole (ns) | trip (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical (1.2 V, 27 C) | 0.639 | 0.901 | 0.404 | 0.521 | 0.519 | 0.379 | 0.379 | 0.386 | 0.220 | 0.117 | 10.1 | 1.65 | -17.16 |
| slow_cold (1.08 V, -40 C) | 0.739 | 0.829 | 0.414 | 0.649 | 0.647 | 0.198 | 0.198 | 0.328 | 0.275 | 0.109 | 10.9 | 1.82 | -12.73 |
| slow_hot (1.08 V, 125 C) | 0.614 | 0.656 | 0.394 | 0.466 | 0.464 | 0.224 | 0.224 | 0.114 | 0.131 | 0.182 | 8.4 | 1.50 | -22.22 |
| fast_cold (1.32 V, -40 C) | 0.632 | 1.103 | 0.400 | 0.534 | 0.532 | 0.547 | 0.547 | 0.615 | 0.262 | **0.076** | 11.0 | 1.68 | -13.96 |
| fast_hot (1.32 V, 125 C) | 0.498 | 0.960 | 0.380 | 0.343 | 0.341 | 0.585 | 0.585 | 0.433 | 0.119 | 0.123 | 9.1 | 1.50 | -23.43 |
| fast_hot at 1.08 V (crossing) | 0.498 | 0.722 | 0.371 | 0.342 | 0.340 | 0.345 | 0.345 | 0.202 | 0.111 | 0.121 | 8.2 | 1.40 | -23.42 |

fast_cold's PMOS load units stay below 100 mV at either vdb (the rppd load's drop is PTAT
and smallest there); they remain saturated. Preamp gain 8.2-11.1 and pole 1.40-1.87 ns over
corners. Supply current of the deck: 353 uA at typical, 252 uA at slow_cold, 521 uA at
fast_hot (detector 40 + 110 uA, preamp 160 uA, the bench's two 10 uA bias diodes, all PTAT).
The DC trip (det = ref, no RF, latch not clocked) is in the last column; the clocked offset
bench reads 0.1 mV lower (runs/det_offset.md).
