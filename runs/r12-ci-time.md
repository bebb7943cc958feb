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
