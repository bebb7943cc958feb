# R12: CI time

The review's aim: one calibration transient <= 3 minutes on one core; CI's whole time
recorded here.

## One calibration transient at typical

The cal bench's run deck as `signoff sim signoff/alfselfcal.toml cal --corner typical
--samples 0` writes it (t_rel = 210 ns), cut after the transient (the 32-code sweep
removed), run alone with `rusage trantime` on one thread, ngspice-45, 2026-12-24: 620 ns at
10 ps steps, 62 209 time points, 13 saved vectors.

| figure | value |
|---|---|
| transient analysis time | 122.3 s |
| wall time of the ngspice process | 123.0 s |
| the whole cal bench (transient, then 32 x .op and .sp at 2.14 GHz), wall | 134.7 s |

Met: 2.0 minutes against 3. Only the nodes that the post scripts read are saved; the sweep
is .sp at one frequency.

## Whole CI

| run | wall | CPU | machine |
|---|---|---|---|
| whole `signoff run signoff/alfselfcal.toml`, 2026-12-24, before CI | 16 min 50 s | 129 CPU-min | 8 cores |
| `.ci/run` on a clean clone with an empty HOME, 2026-12-24 (venv, Icarus build, pytest, `signoff run`, pending list) | 609 s (the spec group 589 s) | not measured | 8 cores |

CI's verdict in that run: SIGNOFF OPEN (exit 0); what failed stands in signoff/pending.
Why the earlier whole run took longer was not looked into (other runs may have shared the cores).

## Second cut, drawn cells extracted (2026-12-24)

`.ci/run` on a clean clone with an empty HOME, 8 cores: 36 minutes for a run that failed one
offset sample ('timestep too small'), then 1344 s (22.4 minutes) for the run with gmin 1e-11 in
the offset bench, exit 0. The iip3 bench's 3 ps step takes about 9 minutes a corner.

## With the model, logic and five faults

The clean-clone `.ci/run` of commit 8a04db7 (2026-12-24, 18:58-19:58 UTC, empty HOME, 8 cores,
nothing else running after the first minutes) took 3580 s: pytest 11 s, the alfselfcal spec
1776 s (27 of 27 items), its five faults 1733 s, the two drawn cells under a minute each. All
three configurations ended SIGNOFF PASS. This misses the 30-minute aim (signoff/pending
r12_ci_time); the model fault, which runs the model bench at five corners, is its largest part.

## Three attempts at the 30-minute budget (2026-12-24, 21:10-21:45 UTC)

The CI run of 8a04db7 spent its hour in two groups run one after the other: the spec group
(1776 s, CPU-bound: about 14 300 CPU-seconds of runs on 8 cores; cal 25 runs 5273 s, iip3 5 x
550 s, model 5 x 398 s, offset 75 runs 1418 s, sparam 926 s, noise 885 s, read off the run
folders' file times) and the faults (1733 s), where signoff runs each fault with one job: four
were done in 90 s and the model fault ran the model bench at five corners in a row, 1726 s,
with seven cores idle. Each attempt was timed at the typical corner while three helpers' runs
(about seven ngspice processes) shared the 8 cores, so the loaded times below are longer than
the same run alone.

| attempt | change | before | after | verdict |
|---|---|---|---|---|
| 1. model bench side by side | the DAC's run first, then the core, the trip bisection, the step and the whole circuit's calibration as four single-threaded ngspice processes at once (alfselfcal/modelbench.py) | 394 s a corner (CI run, one after another: dac 6, core 3, trip 160, step 15, circuit 208 s) | 225 s (`signoff sim signoff/alfselfcal.toml model --corner typical --samples 0 -j 1`, loaded): the whole circuit's 214 s is the longest | adopted: figures unchanged (code 12, gap 0.0025 dB, step 0.6326 mV, as in the CI run) |
| 2. iip3 in two transients | the calibration at 10 ps, then, in the same run, the code held by bench DC levels (the FSM out, so the strobe is stopped as after done) and two tones from t = 0 at 3 ps for 150 ns, window 50-150 ns (benches/iip3.sp); before, all 720 ns at 3 ps | 544 s at typical (CI run) | 314 s with a 200 ns second transient (`signoff sim ... iip3 --corner typical`, loaded; calibration 187 s, two tones 123 s); 150 ns chosen after | adopted: IIP3 at typical -3.601 dBm against -3.701 dBm in the single transient; windows 40-140, 60-160, 80-180 and 100-200 ns of the new run read -3.601, -3.605, -3.603 and -3.601 dBm, so the two tones have settled by 40 ns. The 0.1 dB against the old bench is its 40 ns after the -25 dBm tone gave way |
| 3. KLU solver | `.option klu` in the whole circuit's calibration deck (the model bench's circuit deck at typical), against ngspice's default Sparse 1.3, both run at once | 176.9 s (Sparse) | 163.7 s (KLU), the same 62 209 time points, code 12 and S21 at the code 12.970 dB in both | not adopted: 7.5 % less, and KLU warned of a singular matrix 50 times in the 32-code sweep's operating points, where Sparse warned none |

Expected from 1 and 2 on an unloaded machine (not yet measured): the iip3 bench about 200 s a
corner (2746 to about 1000 CPU-seconds), the spec group about 1550 s, and the model fault about
5 x 150 s. That puts CI near 40 minutes. The rest is the 35 calibrating runs (cal with its 20
mismatch samples, sparam, noise, model), each a 620 ns transient of the whole circuit at 10 ps,
held 210 ns in reset by review R2 and stepped at 10 ps for the detector's peaks; the 30-minute
budget would need each of them near half its time. The final CI run of this session is recorded
below.

## After the attempts: the clean-clone CI run of commit 26f14f0

`.ci/run` on a clean clone with an empty HOME, 2026-12-24 23:34 to 2026-12-25 00:19 UTC, 8 cores:
2666 s (44 min), exit 0, SIGNOFF PASS for alfselfcal, bias_dac and lna_core. pytest 136 passed.
The alfselfcal spec group took 1566 s (1776 s before) and its five faults 1027 s (1733 s
before): the model fault ran its five corners in 200-215 s each, against 345 s. The model's
linearity record (`python -m alfselfcal.model_records linearity --workers 4`, under nice 19)
ran beside it, so these times are somewhat longer than the same run alone; how much was not
measured. The iip3 bench's figures moved by the new two-tone start (typical -3.70 to -3.60 dBm,
fast_cold -5.59 to -5.58 dBm, slow_hot -0.76 to -0.97 dBm); every other figure of the spec
group is the same as in the run of 8a04db7.

44 minutes still misses the 30-minute budget. What is left is the 35 calibrating runs of the
whole circuit (about 120 s each alone, CPU-bound on 8 cores) and the model fault's five corners
one after another behind them (signoff runs each fault with one job); neither can shrink much
without giving up the review's settled release (R2), the detector's 10 ps step or a sign-off row.

A second clean-clone `.ci/run` of commit 9601540 (docs and records only after 26f14f0), 2026-12-25
00:21 to 01:10 UTC, with nothing else running, took 2927 s (49 min), exit 0, SIGNOFF PASS for
all three configurations: spec 1654 s, faults 1198 s. Every figure of spec/values.csv equals the
run of 26f14f0. That the unloaded run took longer than the loaded one was not looked into; the two
runs give the spread of this figure on this machine, 44 to 49 minutes.

## Issue 12, part B: reset time, transient ends and the faults (2026-12-25)

Every run below is ngspice-45 at the sign-off's setting (`method=trap reltol=1e-5 chgtol=1e-10`,
10 ps largest step), no mismatch, lna_core and bias_dac extracted as the sign-off simulates them
unless the row says "block run" (schematic through `python -m alfselfcal.blockrun`). The machine's
8 cores were shared with two other workers' runs (up to about seven other ngspice processes) and
up to three of these at once, so every time here is a loaded time; before and after are compared
only where they ran side by side.

### Settling with reset held (item 3.1)

Deck: `benches/runs/settle_reset.sp` through `benches/runs/settle.toml` (the fixture as the
calibrating benches drive it, reset held past the run's end, the code 16 of the reset state, tone
on from t = 0). Command: `signoff sim benches/runs/settle.toml settle --corner C --samples 0
--out /tmp/ci/settle_C`, one run a corner, about 100-109 s each. Each quantity is averaged over
five whole periods of the tone ending at t, on a 0.5 ns grid, against the same window moved by
whole clock periods into the run's last clock period (350-400 ns); settled means within the
tolerance from that instant to 300 ns. Tolerances: det - ref 20 uV (0.046 of the smallest move
for one code, 0.433 mV at slow_hot; 0.026 of the largest, 0.757 mV at fast_cold); vb 0.05 of its
move for one code at code 16 (operating points at codes 16 and 17 in the same run); vdd 0.1 mV
(S21 moves 1.8-4.0 dB/V with vdd in the same run, so 0.1 mV is at most 0.0004 dB, 0.003 of a
gain step). The code read at 5 ns and at the end was 16 at every corner.

| corner | det - ref settled (ns) | vb settled (ns) | vb tolerance (uV) | vdd settled (ns) | det - ref's drift in the last 100 ns (uV) | det - ref at 187.5 ns (uV from final) |
|---|---|---|---|---|---|---|
| typical | 47.0 | 13.5 | 207 | 8.0 | 0.04 | 0.56 |
| slow_cold | 56.0 | 16.0 | 173 | 7.5 | 0.14 | 1.86 |
| slow_hot | 47.0 | 15.0 | 258 | 8.5 | 0.01 | 0.13 |
| fast_cold | 89.5 | 12.5 | 183 | 7.5 | 0.26 | 3.27 |
| fast_hot | 43.0 | 11.5 | 260 | 8.0 | 0.01 | 0.18 |

fast_cold is the slowest: det - ref keeps a tail of about 60 ns time constant (30 uV at 60 ns,
20.6 uV at 87.5 ns, 10 uV at 127.5 ns), while vb and vdd settle within 17 ns everywhere. The
periodic disturbance at the clock's edges that the held FSM still sees stays below 14 uV on
det - ref and on vb. Reset is now held until t_rel = 110 ns (benches/fixture.sp), the first
release after 89.5 ns that lies 2.5 ns before a rising edge (rising edges at 12.5 + 50k ns), so
the R2 record's phase stands. The first strobe comes 77.5 ns after the release, at about 188 ns,
where det - ref is within 3.3 uV of its final value at every corner (last column). Only the
fixture sets t_rel: the calibrating benches end their transients from it (`.csparam t_rel`), and
alfselfcal/post.py and alfselfcal/modelbench.py read it from the fixture (kit.fixture_param), or
from the run's own `--at t_rel=...` (SIGNOFF_T_REL).

### Transient ends (item 3.2)

The cal bench (and the model bench's whole-circuit run, which composes it) ends at t_rel + 355 ns
= 465 ns: done comes 303.1-303.3 ns after the release and the post reads supply power from done +
10 to done + 50 ns; the post now fails when that window leaves the run (it used to shorten the
window to the run's end). sparam, noise and iip3's first transient end at t_rel + 310 ns = 420 ns;
their posts fail unless the code was read at least 2 ns after done. Saved: the vectors that the
posts read, and vdd where the deck reads the code itself (rst_n and vdd dropped from the cal
bench's transient). The iip3 bench's second transient holds rst_n low (`alterparam t_rel=1u`):
with the release at 110 ns, its buffer's edge fell inside the two-tone window and read -4.018 dBm
(below -3.717 dBm) against -4.033 dBm (-3.676 dBm) with rst_n low.

### The shortened benches against the 620 ns benches (item 3.3)

Commands: `signoff sim signoff/alfselfcal.toml BENCH --corner C --samples 0 --out /tmp/ci/NAME`,
the 620 ns benches at 4806ad2 (t_rel 210 ns) and the shortened ones on branch ci-time (t_rel
110 ns). The decision margins (det - ref with the detector's sign, averaged over five periods
before each strobe) of the 620 ns runs were printed by the new post from their run folders with
SIGNOFF_T_REL=210e-9.

| bench, corner | figure | 620 ns, t_rel 210 ns | shortened, t_rel 110 ns |
|---|---|---|---|
| cal, typical | code, sweep's best, code error | 12, 12, 0 | 12, 12, 0 |
| | done after release | 303.14 ns | 303.14 ns |
| | margins at the five strobes (mV) | +1.7162, -2.3171, -0.2131, +1.0507, +0.5794 | +1.7158, -2.3173, -0.2131, +1.0507, +0.5794 |
| | S21 at the code, power, gain step, decision errors | 12.9699 dB, 6.7345 mW, 0.1524 dB, 0 | 12.9699 dB, 6.7345 mW, 0.1524 dB, 0 |
| | 32-code S21 sweep | | the same to 0.001 dB at every code |
| cal, slow_cold | code, sweep's best, code error | 17, 22, 5 | 17, 22, 5 |
| | done after release | 303.25 ns | 303.25 ns |
| | margins (mV) | -1.7027, +2.8452, +1.3039, +0.0718, -0.5578 | -1.7043, +2.8445, +1.3036, +0.0717, -0.5579 |
| | S21 at the code, power, gain step, decision errors | 12.3819 dB, 4.8206 mW, 0.1327 dB, 0 | 12.3819 dB, 4.8206 mW, 0.1327 dB, 0 |
| sparam, typical | code; S21 min, max; S11 max; K min; abs(Delta) max | 12; 12.807, 13.109, -13.466 dB; 3.0795; 0.9327 | the same |
| noise, typical | code; NF | 12; 2.6081 dB | the same |
| iip3, typical | code; IIP3 (below, above) | 12; -4.033 dBm (-3.676, -4.033) | the same |

The largest change of a margin is 1.6 uV (slow_cold's first decision), as the settling record
expects at the first strobe (1.9 uV at 187.5 ns); the smallest margin, slow_cold's bit 1 at
+0.072 mV, is 45 times that.

| run, typical | wall, 620 ns | wall, shortened |
|---|---|---|
| cal bench | 179.1 s | 128.8 s |
| cal bench, slow_cold | 184.6 s | 131.4 s |
| sparam bench | 155.0 s | 109.4 s |
| noise bench | 152.8 s | 103.1 s |
| iip3 bench | 257.1 s | 202.5 s |

(The two columns ran at different times of the same loaded session.)

### One calibration transient, before and after

The cal bench's run.sp at typical from each of the runs above, cut after the transient's wrdata
(the 32-code sweep removed), `rusage trantime` added, both run at once beside their run folders'
.spiceinit with `ngspice -b run.sp` (one thread), 2026-12-25 06:34-06:36 UTC:

| transient | time points | transient analysis time | wall |
|---|---|---|---|
| 620 ns, t_rel 210 ns (before) | 62 212 | 141.0 s | 142.1 s |
| 465 ns, t_rel 110 ns (after) | 46 655 | 106.5 s | 107.5 s |

24.5 % less. (The record's 122.3 s of 2026-12-24 was at the earlier integration setting.)

### The trip search (item 4)

benches/blocks/det_trip.sp bisected 14 steps of 100 ns (final interval 0.37 mdB). Now 10 steps of
91 ns: the final interval is 6 dB/2^10 = 5.9 mdB and the trip, its midpoint, lies within 2.9 mdB
of the 14-step search's, whose first ten decisions are the same; q is read 16 ns after the second
strobe (the latch resolves one LSB within 15 ns at slow_hot), and a step whose q is undecided now
fails the run. The two strobes at 25 and 75 ns stay: single-strobe steps were run (strobe at
45 ns, q read at 61 ns; strobe at 30 ns, read at 46 ns) and read the trip 0.04-0.19 dB higher,
since the decisions of the circuit after its first carry the kickback of a strobe 50 ns earlier
and a single strobe does not. Block runs, `python -m alfselfcal.blockrun benches/blocks/det_trip.sp
/tmp/ci/trip_TAG_C --corner C` (the single-strobe variants with --param t_strobe=...):

| corner | 14 x 100 ns: trip (dB from 80.02 mV), wall | 10 x 91 ns: trip, wall | difference | one strobe at 45 ns | one strobe at 30 ns |
|---|---|---|---|---|---|
| typical | +0.0138, 131.8 s | +0.0114, 75.6 s | -2.4 mdB | +0.1638 | +0.2048 |
| slow_cold | -0.4379, 130.1 s | -0.4363, 74.9 s | +1.6 mdB | -0.3366 | -0.2605 |
| slow_hot | -0.3379, 114.1 s | -0.3388, 74.2 s | -0.9 mdB | -0.2098 | -0.1805 |
| fast_cold | -0.0111, 114.1 s | -0.0098, 75.8 s | +1.3 mdB | +0.0311 | +0.0311 |
| fast_hot | -0.0033, 113.3 s | -0.0049, 74.7 s | -1.7 mdB | +0.1475 | +0.1533 |

Every difference lies within the 2.9 mdB that the shorter search keeps. The model bench at typical
(`signoff sim signoff/alfselfcal.toml model --corner typical --samples 0`, the one run of mine
at the time), at 4806ad2 (with its pool cut to three workers in that copy) and on branch ci-time
(three workers now, alfselfcal/modelbench.py):

| figure | 4806ad2 | ci-time |
|---|---|---|
| model code, circuit code | 12, 12 | 12, 12 |
| trip (model S21 at the trip) | 13.0767 dB | 13.0743 dB (-2.4 mdB) |
| model S21 at the code, circuit's | 12.9675, 12.9699 dB | 12.9675, 12.9699 dB |
| gap (model_s21), worst of 32 codes | 0.0025, 0.0511 dB | 0.0025, 0.0511 dB |
| NF at the code, detector step | 2.6113 dB, 0.6407 mV | 2.6113 dB, 0.6407 mV |
| wall | 174.5 s | 132.9 s |

### The model's short bench and the faults (item 4)

The model bench's block runs alone are the bench model_blocks (`python -m alfselfcal.modelbench
--blocks`: the DAC, then the core and the trip search side by side; no whole circuit, no step per
dB), which prints the model's code, its best code (model S21 closest to 13 dB), their distance,
its calibrated S21 and its trip; the project row model_code_error holds the distance to the
specification's 6 LSB at every corner. `signoff sim signoff/alfselfcal.toml model_blocks --corner C
--samples 0`, on branch ci-time and on a copy with tests/faults/peak_det_replica_bleed.patch:

| corner | clean: code, best, error, S21 at the code, trip, wall | replica bleed 12 units: code, best, error, S21, trip, wall |
|---|---|---|
| typical | 12, 12, 0 LSB, 12.967 dB, 13.074 dB, 88.9 s | 6, 12, 6 LSB, 11.794 dB, 11.943 dB, 83.1 s |
| slow_cold | 18, 22, 4 LSB, 12.529 dB, 12.627 dB, 90.4 s | 13, 22, 9 LSB, 11.778 dB, 11.900 dB |
| slow_hot | 13, 15, 2 LSB, 12.700 dB, 12.724 dB, 84.1 s | 1, 15, 14 LSB, 10.019 dB, 10.362 dB, 83.1 s |
| fast_cold | 12, 12, 0 LSB, 13.040 dB, 13.053 dB, 88.5 s | 8, 12, 4 LSB, 12.303 dB, 12.321 dB, 87.4 s |
| fast_hot | 7, 7, 0 LSB, 12.989 dB, 13.058 dB, 83.1 s | 0, 7, 7 LSB, 11.166 dB, 10.743 dB, 90.0 s |

The clean figures equal the model bench's recorded fits (runs/model/README.md) in code and S21 at
every corner. The bleed slip fails the row at slow_hot, slow_cold and fast_hot.

The faults, timed on 2026-12-25. `signoff run signoff/alfselfcal.toml --only faults -j 2` was
started: it ran layout_no_ties (4 s, layout_lub 33.225 um) and preamp_load_unit (66 s,
offset_trip_window -1.33 to -0.90 mV over the five corners) and then waited on its clean
reference, the whole spec group run again with one job (`--only =spec -j 1`), which on this
shared machine would have taken hours; it was stopped there. The other faults were timed by
their benches on patched copies of branch ci-time with `signoff sim`, as the fault runs them
(its rows' corners one after another):

| fault | row it fails | what runs | figures | wall |
|---|---|---|---|---|
| layout_no_ties | layout_lub | layout rule on the drawn cells | 33.225 um (at most 20) | 4 s (signoff's fault run) |
| preamp_load_unit | offset_trip_window | offset bench, five corners | -1.33 to -0.90 mV, all five outside | 66 s (signoff's fault run) |
| top_preamp_swap | function_typical (was model_s21) | cal bench at typical | code 31 (best 12), S21 14.913 dB (11.5-14.5), 5 decision errors | 134 s |
| sar_wrong_clear | logic_bench | logic bench | 371 failures | 5 s |
| latch_input_pair | offset_trip_window | offset bench, five corners | slow_cold -44.8 mV; no trip printed at slow_hot, fast_cold, fast_hot | 66 s |
| peak_det_replica_bleed (new) | model_code_error | model_blocks, five corners | 14, 9, 7 LSB at slow_hot, slow_cold, fast_hot | 427 s (83-90 s a corner) |

Before, top_preamp_swap ran the whole model bench at five corners in a row: 1027-1198 s of the
faults group in the clean-clone CI runs of 26f14f0 and 9601540 (200-215 s a corner); the
longest fault is now the replica-bleed fault's 427 s, loaded.

What was not run: the whole `.ci/run` (the 30-minute aim is not yet measured). From the runs
above, the calibrating benches take 21-33 % less each (the transient alone 24.5 % less), the
model bench's trip search 34-43 % less (and the model bench's wall, set by its whole-circuit run,
24 % less at typical), and the spec group gains the five model_blocks runs (about 85 s each, two
ngspice at once).

## Release at 60 ns (2026-12-25)

The code stays 16 from t = 0 until the first decision, 77.5 ns after the release, so the first
decision is what needs a settled detector, not the release. With the release at 60 ns that
decision comes at 137.5 ns, 48 ns after the slowest corner's 89.5 ns (fast_cold, 10 uV from its
final value by 127.5 ns), and the release still lies 2.5 ns before a rising edge. The fixture now
holds reset until t_rel = 60 ns; the cal bench ends at 415 ns, sparam, noise and iip3's first
transient at 370 ns. The cal bench at the three corners where det - ref settles slowest or the
code lies farthest from the best, at the fixture's 60 ns and with `--at t_rel=1.1e-7`
(`signoff sim signoff/alfselfcal.toml cal --corner C --samples 0 [--at t_rel=1.1e-7] --out
/tmp/trel/...`, commit 2cd835d's benches with its threshold and integration setting):

| corner | figure | t_rel 110 ns | t_rel 60 ns |
|---|---|---|---|
| typical | code, sweep's best; done after release | 13, 12; 303.14 ns | 13, 12; 303.14 ns |
| | margins at the five strobes (mV) | +0.8732, -3.1586, -1.0551, +0.2099, -0.2633 | +0.8722, -3.1590, -1.0552, +0.2098, -0.2633 |
| slow_cold | code, sweep's best; done after release | 19, 22; 303.25 ns | 19, 22; 303.25 ns |
| | margins (mV) | -2.5466, +2.0022, +0.4628, -0.7698, -0.3433 | -2.5499, +2.0007, +0.4622, -0.7700, -0.3434 |
| fast_cold | code, sweep's best; done after release | 12, 12; 303.08 ns | 12, 12; 303.08 ns |
| | margins (mV) | +2.2779, -2.5721, -0.0193, +1.4639, +0.8891 | +2.2722, -2.5744, -0.0202, +1.4635, +0.8889 |

S21 at the code, power and gain step agree to the printed digits (13.122 dB, 6.9581 mW, 0.1439 dB
at typical). The largest change of a margin is 5.7 uV, fast_cold's first decision.

## Clean-clone CI runs of this issue

`d=$(mktemp -d); git clone -q . "$d/p"; (cd "$d/p" && HOME=$(mktemp -d) bash .ci/run)`, 8 cores,
nothing else running. Group times are signoff's own (its PASS or ERROR line of each check).

| commit | start (UTC) | whole | pytest | spec | faults | verdict |
|---|---|---|---|---|---|---|
| 896c0c9 | 2026-12-25 09:20:05 | 1521 s (25.4 min) | 159 passed | 1143 s | 329 s (6 of 6 caught) | SIGNOFF FAIL: logic_route, logic_setup and logic_hold gave no value; lna_core and bias_dac SIGNOFF PASS |
| 09dec94 | 2026-12-25 09:47:43 | 1618 s (27.0 min) | 159 passed | 1249 s | 321 s (6 of 6 caught) | SIGNOFF PASS for alfselfcal (28 of 28 spec items), lna_core and bias_dac |

The three configurations ran side by side (`make -j 3 -O`), and the stock flow under the logic
bench inherited make's job slots and stopped (doc/failures.md 73); flow/run_flow.sh now clears
MAKEFLAGS. The flow's own run is about 75 s on one core beside the spec group's benches.

The run of 09dec94 meets the 30-minute aim on 8 cores: 27.0 minutes from `.ci/run`'s start to its
end, against 44-49 minutes for 26f14f0 and 9601540 and the review's 80 minutes for 53a072e. Every
figure of its spec/values.csv equals the run of 896c0c9 (whose flow rows gave no value). No row
lost samples or corners: the mismatch runs are the cal bench's 10 samples at typical and at
slow_cold, the offset bench's 30 at typical and 10 at each corner, as before. The spec group's
1249 s holds 45 calibration transients of 415 or 370 ns (cal 25, sparam, noise, iip3 and model 5
each), against 620 ns before; the faults' 321 s is now led by the replica-bleed fault's five
model_blocks runs. A 2-core machine was not tried. The spec group's runs add up to about 7 800
core-seconds by the single-run times of this record (45 calibrating runs of 90-210 s, 75 offset
runs of about 19 s, five model_blocks runs of about 60 s), so such a machine would take about 65
minutes for it and about 75 for the whole run, an estimate within CI's 120 minutes.

## After design review E2-E9 (2026-12-25, afternoon)

Two more clean-clone `.ci/run` runs with an empty HOME, 8 cores, `HOME=$(mktemp -d) bash .ci/run`
in a fresh clone: commit 90687b9 (13:47 to 14:14 UTC) took 1636 s, spec 1273 s, faults 313 s
(seven), while `make extraction-rc` ran two ngspice processes beside it; commit 9402a46 (14:25 to
14:50 UTC) took 1510 s, spec 1153 s, faults 309 s, with nothing else running. Both ended SIGNOFF
PASS for all three configurations. The calibrating benches kept their time with the ground return
in the fixture (sparam at typical 108 s against 109 s), and the re-sized core's 46 M2 fingers
against 120 shortened them; bias_dac's 50 DNL samples took its spec group to 210 s, inside the
whole circuit's run.

## With the power-up rows (2026-12-26)

Two clean-clone `.ci/run` runs with an empty HOME, 8 cores, nothing else running. The power-up
rows (runs/powerup.md) add five cal runs of 885 ns at a 9 ps largest step, 309-360 s each, about
1 600 core-seconds.

| commit | start (UTC) | whole run | spec group | faults | verdict |
|---|---|---|---|---|---|
| 8f1eafd | 2026-12-26 00:08:25 | 1801 s (30.0 min) | 1451 s | 303 s (7 of 7 caught) | SIGNOFF PASS for all three configurations |
| 2c1fd5f | 2026-12-26 00:40:46 | 1748 s (29.1 min) | 1397 s | 299 s (7 of 7 caught) | SIGNOFF PASS for all three configurations |
| 633884f | 2026-12-26 01:16:16 | 1983 s (33.1 min) | 1585 s | 346 s (7 of 7 caught) | SIGNOFF PASS for all three configurations |

In the run of 8f1eafd the power-up rows came last in signoff/alfselfcal.toml, and their five runs
started last (00:27-00:28 UTC) and alone made the spec group's last five minutes. In 2c1fd5f they
come first of the project's rows; they start after the locked rows' runs (00:54-00:57 UTC), and
the spec group ends with the slow_cold cal samples and model_blocks. The run of 2c1fd5f met the 30-minute
aim with 52 s to spare; that of 633884f, whose sign-off circuit, benches and rows are the same
(it changes documents and a settling deck outside CI), took 1983 s and missed it by 183 s, its
spec group and faults each 13-16 % slower. Why the second run was slower was not looked into; the
two runs give this machine's spread, 1748 to 1983 s, and the aim is not met reliably
(signoff/pending r12_ci_time). A 2-core machine was not tried; by the earlier estimate and the power-up
runs' core-seconds it would take about 80 minutes for the spec group, within CI's 120 minutes.
