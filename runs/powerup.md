# Power-up: the calibration after a supply ramp

Every run below is ngspice-45 at the sign-off's setting (`method=trap reltol=1e-5 chgtol=1e-10`),
no mismatch, lna_core (capacitance only, fingers merged) and bias_dac extracted as the sign-off
simulates them, peak_det, preamp and sa_latch as schematics, the logic in Icarus through d_cosim,
2026-12-25. The fixture ramps the supply from 0 V to the corner's vdd over t_up = 20 ns through
the package (1 nH, 0.1 ohm), with iref rising in proportion, the -25 dBm tone and the 20 MHz
clock on from t = 0, and the clock's edges moved by t_up. Reset is released t_rel after the ramp
ends, 2.5 ns before a rising clock edge. Times in the tables count from the start of the ramp
unless they say "after release". Several runs shared the 8 cores, so no time here is a timing
record.

## 1. The 60 ns hold

Command: `signoff sim signoff/alfselfcal.toml cal --corner C --samples 0 --at t_up=20n`
(10 ps largest step; reset released at 80 ns).

| corner | code | sweep's best | error (LSB) | S21 at the code (dB) | decision errors |
|---|---|---|---|---|---|
| typical | 16 | 10 | 6 | 13.973 | 1 |
| slow_cold | 9 | 21 | 12 | 11.059 | 1 |
| slow_hot | 3 | 14 | 11 | 10.820 | 0 |
| fast_cold | 16 | 9 | 7 | 14.196 | 1 |
| fast_hot | 3 | 4 | 1 | 12.735 | 0 |

At slow_cold the margins at the five strobes (det - ref with the detector's sign, averaged over
five periods of the tone) read +3.05, +55.1, +291.2, +55.8 and -6.08 mV, against -3.09, +1.66,
-0.02, +0.84 and +0.42 mV from the operating point: at 157.5 ns the bias and the comparator chain
are far from settled.

## 2. Settling after the ramp

Deck: benches/runs/settle_powerup.sp (settle_reset.sp with t_up = 20 ns, run to 900 ns, reset
held throughout, code 16). Command: `signoff sim benches/runs/settle.toml settle_powerup --corner
C --samples 0`. Each quantity is averaged over five periods of the tone and compared with the same
window moved by whole clock periods into the last clock period (850-900 ns). The deck prints its
settling times on a 0.5 ns grid and the errors every 5 ns; the det - ref columns at 50 and 20 uV
are read from the 5 ns lines. The clock-edge drift is the deck's drift figure: the largest change
of a window between 800 and 850 ns against one clock period later.

| corner | vdd within 0.1 mV (ns) | vb within 0.05 of its step for one code (ns) | det - ref within 50 uV, 5 ns lines (ns) | within 20 uV, 5 ns lines (ns) | within 20 uV, deck (ns) | clock-edge drift (uV) |
|---|---|---|---|---|---|---|
| typical | 146.5 | 348.0 | 502.5 | 557.5 | 600.5 | 15.0 |
| slow_cold | 120.5 | 331.0 | 522.5 | 567.5 | 600.5 | 11.8 |
| slow_hot | 175.5 | 396.5 | 517.5 | 567.5 | 600.5 | 12.9 |
| fast_cold | 127.5 | 326.5 | 507.5 | 557.5 | 600.5 | 15.6 |
| fast_hot | 182.0 | 398.5 | 507.5 | 562.5 | 650.5 | 17.3 |

det - ref swings by up to 256 mV around 200 ns (typical) while the bias comes up, then approaches
its final value with a time constant of about 55 ns (typical: -54.6 uV at 497.5 ns, -8.8 uV at
597.5 ns); vb's last part decays with about 46 ns (-69 uV at 397.5 ns, -0.9 uV at 597.5 ns). The
deck's 0.5 ns grid also meets the clock's edges, where windows differ from their reference by up
to the drift figure, 12-17 uV, so its 20 uV times lie later than the 5 ns lines' (600.5-650.5 ns).
The same deck from the operating point (t_up = 0, its default end of 400 ns) reads det - ref
settled at 43.5 ns and vb at 14 ns at typical, with a clock-edge drift of 14.9 uV.

## 3. The hold

A release 2.5 ns before a rising edge comes t_rel = 60 + 50k ns after the ramp. The first decision
comes 77.5 ns after the release. At 460 ns it would come at 557.5 ns, where det - ref is still
18-24 uV from its final value (5 ns lines). 510 ns is the first such hold whose first decision,
at 607.5 ns, comes after the 20 uV points of the 5 ns lines at every corner, where det - ref reads
2.2-7.4 uV from its final value. That is the datasheet's hold after vdd reaches its final value.

## 4. The calibration at the 510 ns hold

Commands: `signoff sim signoff/alfselfcal.toml cal --corner C --samples 0 --at t_up=20n --at
t_rel=510n --at t_max=9p` (power-up) and `... --at t_max=9p` (from the operating point, released
at 60 ns), 9 ps largest step (section 5).

| corner | code, power-up | code, from the operating point | sweep's best | error, power-up (LSB) | S21 at the code, power-up (dB) | largest margin difference (uV) |
|---|---|---|---|---|---|---|
| typical | 12 | 12 | 10 | 2 | 13.357 | 8.9 |
| slow_cold | 19 | 20 | 21 | 2 | 12.775 | 14.5 |
| slow_hot | 14 | 14 | 14 | 0 | 13.056 | 9.8 |
| fast_cold | 10 | 10 | 9 | 1 | 13.207 | 16.7 |
| fast_hot | 5 | 5 | 4 | 1 | 13.252 | 9.1 |

The margin difference compares the two runs' margins at the same strobes; at slow_cold only the
first three compare, since the codes part at the third decision. There the margin reads +0.0087 mV
after the power-up and +0.0059 mV from the operating point, and the latch decided 1 and 0: a
margin of a few uV is below what either run resolves. No decision error in any run.

## 5. The largest step

At 10 ps the power-up runs with the 510 ns hold stopped with 'timestep too small' (timestep
1.25e-23 s) at the first strobe, 607.5 ns, at all five corners (`--at t_up=20n --at t_rel=510n`).
The same deck cut after its transient, run with `ngspice -b` in a copy of the run folder at
typical, stopped at 607.5 ns with the clock's delay written as a number, at 557.5 ns with the hold
at 460 ns, at 587.5 ns from the operating point with the release at 510 ns, and at 607.6 ns with the
clock's edges moved by 0.1 ns; it ran to 640 ns at 9 and at 11 ps. doc/failures.md 84 holds the
finding.

From the operating point, 9 ps chose the codes that 10 ps chose at the five corners (the clean-clone
CI run of 9402a46, and 10 ps runs of the fixture at typical and slow_cold), with S21 at the code
equal to the CI run's two decimals and to the 10 ps runs' printed digits; the margins at typical moved by 14-19 uV (+1.9519, -2.7428, -0.3019, +1.1239, +0.5672 mV
at 10 ps against +1.9708, -2.7284, -0.2854, +1.1416, +0.5846 mV at 9 ps).

The power-up at 7 ps (`--at t_max=7p`) chose the codes of 9 ps at typical (12) and slow_cold
(19), with S21 13.357 and 12.775 dB and margins 24-40 uV from 9 ps's (typical +2.0115, -2.7021,
-0.2618, +1.1676, +0.6105 mV; slow_cold -3.0200, +1.7306, +0.0461, -1.2279, -0.7654 mV).

## 6. In CI

The rows powerup_code and powerup_function run these power-up runs at every corner. The
clean-clone CI runs of 8f1eafd and 2c1fd5f gave the codes and S21 of section 4 at every corner
(errors 2, 2, 0, 1 and 1 LSB; S21 13.357, 12.7755, 13.0556, 13.2068 and 13.252 dB), each run taking
309-360 s beside the others (runs/r12-ci-time.md).
