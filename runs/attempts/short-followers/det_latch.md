# latch_offset: sa_latch alone (review R8)

Deck: `benches/blocks/latch_offset.sp`: inputs at 0.89 V (the preamp's output level at
typical) through 6 kohm and 200 fF each, 20 MHz clock (0.5 ns edges, 50 ohm, kit buffer),
q into a kit buffer. Bisection on inp - inn over -20..+20 mV, 15 steps, each a 100 ns
transient (strobes at 25 and 75 ns). Prints latch_offset_mv (q = 1 above it).
Command: `python -m alfselfcal.blockrun benches/blocks/latch_offset.sp build/runs/DIR [--mismatch --seed N]`.
Corner typical.

Latch as in ip/sa_latch.sp (input pair 20 um2 each, regenerative pairs 16 um2, tail w=2u
l=0.5u, low-threshold inverters into a NOR set-reset stage):

| run | latch_offset_mv |
|---|---|
| no mismatch | -0.0006 |
| seed 1 | -0.892 |
| seed 2 | -1.166 |
| seed 3 | -0.889 |
| seed 4 | -3.138 |
| seed 5 | +1.639 |
| seed 6 | -3.419 |

rms 2.1 mV, mean -1.3 mV: **misses** the latch budget (sigma <= 1.2 mV). Through the
preamp's gain (10.2) that is ~0.2 mV at the chain's input (budget 0.15). The mean is
negative in 11 of 12 seeds across this and the earlier cuts, with ~0 with no mismatch; the
cause was not found (a group run with mismatch only in the regenerative pairs gave -3.4 and
-0.9 mV; only in the input pair -0.4 and -0.2 mV).

Earlier cuts, same bench: input pair 40 um2, regenerative pairs 4 um2, kit inverters into
NAND: -5.4 mV with no mismatch (the NAND inputs' load depends on the stored state);
regenerative pairs 16 um2: -3.8, -2.3, -4.7, -3.2 (seeds 1-4).

These figures were made while designing, with a runner that composed the deck as
`alfselfcal.blockrun` does (the kit's header, the blocks, the kit's standard cells, then
the bench); the command above reruns them.

## Decision time with the preamp (latch_resolve)

Deck: `benches/blocks/latch_resolve.sp` (preamp and latch, inputs at 0.60 V through 1 kohm,
a differential input that changes sign every clock, decision time from clk's falling edge
to q at vdd/2, the longest of six strobes). slow_hot, schematic, run on 2026-12-24 with the
chain as it now stands (the latch unchanged). Command:
`python -m alfselfcal.blockrun benches/blocks/latch_resolve.sp build/det/runs/latch_resolve_slow_hot --corner slow_hot --record runs/blocks/latch_resolve_slow_hot.txt [--param lsb=0.54m]`.

| input | resolve_ns | limit |
|---|---|---|
| 0.30 mV (the bench's default, below one code anywhere) | 6.06 | 15 |
| 0.54 mV (one code at slow_hot, runs/det_step.md) | 5.65 | 15 |
