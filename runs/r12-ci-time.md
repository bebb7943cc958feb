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
