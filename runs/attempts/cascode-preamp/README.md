# Attempt: a cascoded or neutralized preamplifier input (not adopted)

The first cut's hold node carries ~2.9 pF at slow_cold, and about 1 pF of it is the Miller
term of the preamp's input pair (Cgd ~0.17 pF a side, mostly overlap in weak inversion,
seen 1 + A/2 times when det moves alone). The attempt removes that term at the preamp's
input and keeps the first cut's followers, hold MIMs, Rb (2 kohm), bleeds and threshold
law. The netlists tried are kept here as records, not cells: preamp_cascode.sp.txt and
preamp_neutralized.sp.txt. The .txt files beside them are the block runs, each naming its
command (2026-12-24, 15:30-16:45 UTC, schematic with estimated wire loads). The runs were
made in a scratch copy of the tree (build/cascode/tree), whose ip/peak_det.sp and
ip/sa_latch.sp equal the first cut's. The scratch decks det_tau.sp.txt (hold-node time
constant from the impedance at det), det_n.sp.txt (slope factor), det_op_cascode.sp.txt,
r7_probe.sp.txt, r7_probe2.sp.txt and r7_probe3.sp.txt are kept with them.

## 1. The cascode

NMOS cascodes (w=100u l=0.5u ng=10) on the 450 um2 pair, their gate from a diode-connected
NMOS (w=2u l=2u) standing on the tail and fed by one PMOS unit from vbp, so that the
cascode's gate follows the input common mode. The tail was raised to 17 units to keep
80 uA a side.

At slow_cold it did what the idea asked. The hold node fell from 2.91 pF to 1.91 pF
(tau 6.09 to 4.01 ns, det_tau), and the 8-code step read 0.085 code at det and 0.053 at the
preamp's output at the strobe (first cut in the same bench, 0.317 and 0.459).

It does not fit the supply at slow_hot. There the resistor loads drop 0.43 V (PTAT current
in the slow rppd), the output sits at 0.648 V and the tail at 0.382 V, so the cascode sits
in triode (Vds - Vdsat = -112 mV) and so does its bias unit (-117 mV). The four stacked
devices need Vdsat of 0.264 (tail) + 0.149 (pair) + 0.168 (cascode) + 0.242 (PMOS load) =
0.823 V, or 1.223 V with 100 mV each, against 1.08 V. Even with no margin the output
would have to sit at >= 0.70 V, and raising it at slow_hot lowers the PMOS loads' margin
at fast_cold, which is already 72 mV in the first cut (the drop moves 2.05 times from
fast_cold to slow_hot with the topology's PTAT currents). At slow_cold the pair also kept
only 43 mV, because a gate bias fed from a PMOS unit can't reach the 0.95 V that the
cascode's gate needs there (the unit would leave its own saturation). A cascode needs a
common-mode-controlled load to fit, which is a new preamp, not this one.

| corner | pair | cascode | tail | PMOS load | bias unit | out (V) | gain | pole (ns) |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 43 | 252 | 224 | 99.7 | 47 | 0.838 | 15.0 | 1.38 |
| fast_cold | 60 | 511 | 218 | 69 | 378 | 1.110 | 12.8 | 1.07 |
| typical | 79 | 222 | 190 | 112 | 132 | 0.906 | 13.8 | 1.27 |
| slow_hot | 61 | **-112** | 118 | 190 | **-117** | 0.648 | 11.0 | 2.61 |
| fast_hot | 141 | 136 | 116 | 123 | 183 | 0.960 | 12.3 | 1.20 |

Vds - Vdsat in mV, from `python -m alfselfcal.blockrun benches/blocks/det_op_cascode.sp
build/cascode/runs/op_CORNER --corner CORNER` (records cascode_det_op_*.txt).

## 2. The nearest variant: cross-coupled neutralization

A cap_cmim of 11 x 11 um (181 fF) from each input to the opposite output cancels the Miller
term with no headroom cost, and with no change to any DC level. Its bottom plate sits on the
output (18 fF each as a wire load). The size was swept with det_tau (hold-node capacitance
at det, first cut 2.91 pF at slow_cold):

| Cn (um) | none | 6 | 7 | 8 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|
| slow_cold (pF) | 2.91 | 2.58 | 2.46 | 2.33 | 2.01 | 1.84 | 1.67 |
| fast_hot (pF) | | 2.46 | 2.38 | 2.30 | 2.09 | 1.97 | 1.84 |

Figures of preamp_neutralized.sp.txt with the first cut's peak_det and sa_latch, at the
five corners, against the brief's limits. Threshold dthr = -33.77 mV, re-derived at
typical with det_thr at phase 0 (the first cut's -32.675 mV moved by the kickback path
that the caps add, see below).

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | limit |
|---|---|---|---|---|---|---|
| 1. 8-code step at the strobe, det / preamp out (code) | | 0.062 / 0.030 | 0.057 / 0.013 | | 0.042 / 0.012 | 0.1 |
| 1. the same at the top (r7_settle, det - ref) | | **0.197** | | | | 0.1 |
| 2. one code at det (mV) | 0.535 | 0.659 | 0.427 | 0.628 | 0.405 | |
| 2. conversion against the weak-inversion limit | **67 %** | **74 %** | **61 %** | **73 %** | **61 %** | 80 % |
| 3. trip amplitude against typical's (dB) | 0 | **-0.465** | **-0.272** | -0.046 | +0.030 | +-0.2 |
| 4. offset sigma (mV), 10 samples (30 at typical) | **no figure** (0.571 from 29) | 0.626 | **0.791** | 0.694 | **0.871** | 0.7 |
| 5. trip spread over four tone phases (code) | 0.22 | | 0.12 | | | 0.5 |
| 6. least Vds - Vdsat (mV) | | 101 (PMOS loads) | | **72** (PMOS loads) | | 100 |
| 7. latch decision, one LSB (ns) | | | 5.97 (0.3 mV), 5.72 (0.43 mV) | | | 15 |
| 8. load on rfout, C / G | 484 fF / 228 uS | 508 fF / 219 uS | | | 461 fF / 238 uS | report |
| preamp gain / pole (ns) | 10.2 / 2.63 | 11.1 / 3.01 | 8.4 / 2.45 | 11.1 / 2.59 | 9.1 / 2.29 | pole budget 2 |

Commands, from the scratch tree's root:

- 1: `python -m alfselfcal.blockrun benches/blocks/det_step.sp DIR --corner C --param
  dthr=-0.0337665` (det_step_C.txt); top: `python -m alfselfcal.blockrun
  benches/runs/r7_settle.sp DIR --corner slow_cold` (r7_settle_slow_cold.txt).
- 2: the same with `--param nstep=1` (det_step_C_n1.txt). The limit is
  I1/I0(A/(n kT/q)) dA with A the tone's amplitude on the follower's gate (a_gate_mv),
  dA = A (10^(0.13/20) - 1), and n = 1/(kT/q max(gm/Id)) of the follower (w=100u l=0.5u
  ng=20, source and n-well at 0.65 V, Vsg swept 0 to 1 V, Id > 10 nA; det_n_C.txt):
  n = 1.250, 1.225, 1.280, 1.258, 1.306 and limits 0.801, 0.894, 0.695, 0.865, 0.666 mV in
  the table's order.
- 3: `python -m alfselfcal.blockrun benches/blocks/det_trip.sp DIR --corner C --param
  dthr=-0.0337665` (det_trip_C.txt). The first cut in the same bench at its own threshold
  read -0.448 dB at slow_cold and -0.362 dB at slow_hot (firstcut_det_trip_*.txt): the
  slow corners miss in the first cut too.
- 4: `signoff sim signoff/alfselfcal.toml offset --corner C --samples 10 -j 2 --out DIR`
  (30 at typical; offset.md).
- 5: `python -m alfselfcal.blockrun benches/blocks/det_thr.sp DIR --corner C --param ph=P`
  (det_thr_C_phP.txt): thresholds -33.767, -33.810, -33.737, -33.693 mV at typical (one
  code 0.533 mV) and -34.598, -34.616, -34.565, -34.565 mV at slow_hot (0.426 mV). The
  first cut read 0.66 and 0.28 code.
- 6: `python -m alfselfcal.blockrun benches/blocks/det_op.sp DIR --corner C` (det_op_C.txt).
- 7: `python -m alfselfcal.blockrun benches/blocks/latch_resolve.sp DIR --corner slow_hot
  [--param lsb=0.43m]` (latch_resolve_*.txt).
- 8: `python -m alfselfcal.blockrun benches/blocks/det_cin.sp DIR --corner C --param
  dthr=-0.0337665` (det_cin_C.txt). The first cut read 482 fF / 230 uS at typical in the
  same bench (firstcut_det_cin_typical.txt).

## 3. What the runs show

Settling at the block level is met with margin at the three corners (first cut 0.317 code
at det and 0.459 at the preamp's output at slow_cold). The top level still reads 0.197
code at slow_cold (first cut 0.75). In r7_probe (det and ref apart) ref stays within 2 uV,
vdd, vbp and the rfout amplitude are settled at the strobe, and det alone carries the
0.12 mV residue. In r7_probe2 (5 ns windows after the code change at 400 ns) the rfout
amplitude is within 3.9 % of its step at 405-410 ns and 0.2 % at 415-420 ns (vb likewise),
while det reads 0.66695, 0.66536, 0.66475 and 0.66480 V in the windows from 405 ns and
0.66447 V at the end. r7_probe3 splits that in two. First, det - ref carries a 20 MHz
component of about +-0.14 mV once settled (-6.90 to -7.19 mV in 5 ns windows from 430 to
475 ns), which the bench's final value (averaged over 47 ns) takes in and its strobe value
(2.3 ns before the falling edge) does not. At the strobe's own phase one, two and three
cycles later det - ref reads -7.0392, -7.0388 and -7.0387 mV, so against that the strobe
is 0.103 mV, or 0.171 code, from its end (first cut in the same run: 0.438 mV, 0.74 code;
the bench's own figures 0.197 and 0.770). Second, the 0.17 code left is settling in a
shorter window: the core's amplitude arrives ~5 ns after the code change (3.9 % of its step
left at 405-410 ns), so det has about 20 ns. The block's 4.4 ns time constant alone would
leave ~0.09 code there, and the residue is about twice that, so a slower part remains
whose cause was not found. The architecture's 2.5 ns budget for the hold node is what the
top needs, and this preamp alone does not reach it.

Scratch variants of peak_det with this preamp: Rb at 1 kohm read 0.206 code at the top
(block: 0.018 at det, 0.073 at the preamp's output) and raised G at rfout to 349 uS.
Without the hold MIMs the hold node fell to 1.23 pF (tau 2.6 ns), but the block error at
slow_cold rose to 0.094 code and one code at typical fell to 0.486 mV (61 %). MIMs of
14 x 14 um read 0.092 code and 0.515 mV. These two ran at the block level only. A smaller
hold node did not settle the block faster, so its error is not the hold node's time
constant alone.

The ripple phase improved (0.22 and 0.12 code against 0.66 and 0.28): the caps put det's
2.14 GHz feedthrough on both outputs alike, and the slower pole filters more of what is
left (the two were not separated).

The preamp's pole moved from 1.4-1.9 ns to 2.3-3.0 ns, because each output carries its
181 fF cap. The chain's run figure holds, the pole budget (2 ns) does not.

The neutralization does not change the offset. With the caps as ideal capacitors (no kit
draw), the ten fast_hot samples read 0.692 mV against the first cut's 0.691 mV, and every
sample's trip moved by -0.59 +- 0.02 mV, the systematic shift of the doubled kickback path
(the latch's common-mode kick now reaches det and ref through Cgd and Cn). With the kit's
cap_cmim, which carries its own mismatch draw, the same ten seeds give the other devices
other draws (a capacitor's mismatch can't move a DC trip), so they read another sample of
the same spread: 0.871 mV at fast_hot, while 30 samples read 0.679 mV, and 0.791 mV at
slow_hot, where the ideal caps (the first cut's draws) read 0.649 mV. The row at
fast_hot and slow_hot is a draw of a spread whose sigma is ~0.68 mV, so any netlist that
adds a device before the latch can flip it, the first cut included. At typical, sample 7
of 30 stopped on 'timestep too small' at nbias (the failure that gmin 1e-11 cured for the
first cut), so the row has no figure; the other 29 read 0.571 mV.

The levels are the first cut's (no DC change): the PMOS loads keep 72 mV at fast_cold.
With the load rppd at l=34u instead of 28u (det_op only, scratch) they keep 115 mV at
fast_cold and 150 mV at slow_cold, the pair 42 mV at slow_hot, gain 8.8-12.7, pole
2.5-3.3 ns.

## 4. Conversion against hold capacitance and follower width

Conversion is the detector's, not the preamp's. One code at typical (det_step, nstep=1,
this preamp, the first cut's threshold except in the first row) against the limit with
n = 1.250, the first cut's follower's, also used for the wider follower (whose replica
copies were widened alike):

| followers | hold MIMs | one code (mV) | A at gate (mV) | conversion | tau at det (ns) |
|---|---|---|---|---|---|
| w=100u l=0.5u (first cut) | 20 x 20 um | 0.535 | 72.5 | 67 % | 3.7 |
| w=100u l=0.5u | 30 x 30 um | 0.561 | 72.3 | 70 % | 5.6 |
| w=100u l=0.5u | 60 x 60 um | 0.627 | 72.0 | 79 % | 15.1 |
| w=200u l=0.5u | 20 x 20 um | 0.478 | 67.9 | 65 % | 2.6 |
| w=200u l=0.5u | 30 x 30 um | 0.526 | 67.5 | 73 % | 3.3 |
| w=200u l=0.5u | 60 x 60 um | 0.584 | 66.7 | 82 % | 11.3 |

Records map_*.txt. The source's ripple (Cgs against the hold node at 2.14 GHz) and the
follower's inversion level each cost a part. 80 % needs both a hold node of several pF and
a follower of lower current density, so the bleed must rise with the capacitance to keep
tau, and the follower's width, with its load on rfout, with the bleed.

## 5. Verdict

Not adopted. The cascode doesn't fit 1.08 V at slow_hot with these loads. The
neutralized preamp meets the block settling, the ripple phase and the latch figures and
changes no offset, but it misses the top-level settling (0.197 code), conversion (61-74 %),
the trip amplitude at the slow corners (as the first cut does), the levels at fast_cold
(as the first cut does) and the pole budget. Its offset row reads 0.871 mV at fast_hot and
0.791 mV at slow_hot with the ten fixed seeds, and at typical one of 30 samples gives no
figure.
