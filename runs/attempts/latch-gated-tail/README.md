# Attempt: a latch whose tail is cut once it has decided (meets R8's latch budget)

Tried for adoption on 2026-12-24 and not adopted: with this latch in the whole circuit, the cal bench's
mismatch samples at slow_cold stopped on 'timestep too small' in 2 of 10 (samples 5 and 8; `signoff sim
signoff/alfselfcal.toml cal --corner typical,slow_cold --samples 10 -j 3`, 23:01-23:33 UTC); the 10 at
typical and the other 8 ran, code error 0-1 and 2-5 LSB. A sign-off run that can't read a sample fails, so
ip/sa_latch.sp stays the first cut.

The netlist tried is kept here as sa_latch.sp.txt (a record, not a cell; adopting it means
copying it to ip/sa_latch.sp). It aims at design review R8's latch budget, sigma <= 1.2 mV
with an input pair of >= 30 um2 each, without the kickback of doc/failures.md's item 20.
Runs of 2026-12-24, 21:45-22:58 UTC, schematic with estimated wire loads, ngspice-45.

Against the first cut:

| device | first cut | this attempt |
|---|---|---|
| input pair XM1, XM2 | w=20u l=1u ng=4 (20 um2) | w=90u l=0.5u ng=18 (45 um2) |
| tail XM0 | w=2u l=0.5u, gate clkb | w=1u l=0.5u, gate tg |
| NMOS regenerative pair XM3, XM4 | w=16u l=1u ng=4 | w=32u l=1u ng=8 |
| tail gate Xtg | | sg13g2_nor3_1, tg = NOR(clk, sset, rset) |

The PMOS pair, reset devices, set-reset stage and wire loads are the first cut's.

## 1. Design

The tail conducts from the falling edge of clk until either low-threshold inverter reports a
decision, then the kit's NOR3 turns it off. A latch whose tail stays on ends every decision
with x and y at vss and the input pair in deep triode, and the pair's whole channel charge is
drawn from the preamp's outputs each strobe (and given back at reset). That charge grows with
the pair's area and was the kickback of item 20. Cut at the decision, the pair stops near
saturation and draws a fraction of it, so a 45 um2 pair moves the chain's trip no more than
the first cut's 20 um2 pair. The latch keeps its state after the cut: the winning side is
held low by charge and the losing side high by its PMOS, and the NOR set-reset stage holds q.

The pair is wide and short (l=0.5u) and the tail weak, so the pair runs near weak inversion.
Its high gm/Id divides the regenerative pairs' offset and the term from the unequal gate
capacitance at sn and rn (the short-pair attempt, section 1). A stronger tail (w=2u l=0.5u, the
first cut's) decided in 6.26 ns at slow_hot but read 1.233 mV rms over 24 seeds; w=1u l=1u
read 1.072 mV (12 seeds) but took 12.80 ns.

## 2. Latch alone

Bench benches/blocks/latch_offset.sp at typical (bisection on the input, 6 kohm and 200 fF
sources at 0.89 V).

| figure | first cut | this attempt | budget |
|---|---|---|---|
| rms over seeds 1-12 (mV) | 1.851 | **1.089** | 1.2 |
| rms over seeds 1-24 (mV) | | **1.123** | 1.2 |
| mean / sigma, seeds 1-24 (mV) | -0.368 / 1.895 (seeds 1-12) | +0.040 / 1.147 | |
| no mismatch (mV) | -0.0006 | -0.003 | |

Seeds 25-36 (default gmin, as the committed bench): seed 26 stopped on 'timestep too small'
at node inp, 2.97 ns into every search step's transient (in reset, before any strobe); the 11
others read -0.880 -0.842 -1.356 -0.654 -1.183 +0.389 -0.292 +0.279 +1.226 +2.256 +1.857 mV.
Over the 35 seeds that ran (1-36 but 26) the rms is 1.144 mV. With gmin 1e-11 (the chain's
offset bench's setting, in a scratch copy of the bench) seed 26 runs (-0.930 mV) but seeds 18
and 33 stop the same way at 2.7 ns; the 34 others read 1.167 mV rms. The first cut runs seed
26 (-1.064 mV). Cause not found: the tail floats in reset as in the first cut. A 0.5/0.13 um
PMOS that holds the tail at vdd in reset (gate clkb) ran seeds 18, 26 and 33 at both gmin
settings with the same offsets to 0.05 mV, but moved the chain's trip at typical to -14.561 mV
(kickback 0.10 mV beyond the first cut's); it was not carried further.

Per seed (seeds 1-24, mV): -0.517 +0.318 -1.341 -0.233 +0.291 -2.589 -0.023 -0.876 +1.928
+0.822 +0.064 +0.263 -1.507 +0.873 +2.396 -0.270 -1.005 +0.527 -0.093 +0.324 +0.307 -0.524
+2.282 -0.458.

With mismatch kept in one group (the kit's mm_ok=0 on every other latch device), rms: input
pair 0.853 mV (12 seeds), NMOS regenerative pair 0.411 mV (12 seeds), PMOS pair 0.148 mV
(6 seeds), tail, reset and set-reset devices 0.062 mV (6 seeds); root sum of squares
0.97 mV. Group runs draw other numbers for the same seed, so they do not add seed by seed.
The input pair's Vth term alone is sqrt(2)*3.9/sqrt(45) = 0.82 mV.

## 3. Chain and the rows it bears on

| corner | trip, first cut (mV) | trip, this attempt (mV) | offset sigma, first cut (mV) | offset sigma, this attempt (mV) |
|---|---|---|---|---|
| typical | -14.466 | -14.422 | 0.582 | 0.579 |
| slow_cold | -11.053 | -11.060 | 0.510 | 0.511 |
| slow_hot | -19.490 | -19.564 | 0.646 | 0.643 |
| fast_cold | -11.207 | -11.225 | 0.547 | 0.537 |
| fast_hot | -19.410 | -19.549 | 0.691 | 0.680 |

The trip is the offset bench's with no mismatch (row offset_trip_window, -21.6 to -9.0 mV),
the sigma over its 10 samples (row offset_sigma_corners, 0.7 mV). Over 30 samples at typical
(row offset_sigma, 0.7 mV) the chain reads 0.498 mV, the first cut 0.510 mV
(runs/det_offset.md). Every row is met at every corner. The first cut's figures are build/records/offset (the runs of
runs/model-mismatch.md). The kickback is no worse at typical (-14.422 mV against -14.466 mV,
DC point -14.09 mV); at the hot corners the trip lies 0.07 mV (slow_hot) and 0.14 mV
(fast_hot) lower than the first cut's, about 0.02 and 0.05 dB of trip amplitude.

The chain's sigma barely moves because the latch is divided by the preamp's gain (about 10):
1.85 mV gives 0.18 mV at the chain's input and 1.12 mV gives 0.11 mV, against the followers
and the preamp pair.

| figure | first cut | this attempt | limit or budget |
|---|---|---|---|
| latch decision, one LSB at slow_hot (ns) | 6.06 | 8.54 | 15 |
| preamp output at the strobe after an 8-code step, slow_cold (code) | 0.459 | **0.512** | 0.1 (r7, open) |
| det at the strobe after an 8-code step, slow_cold (code) | 0.317 | 0.334 | |
| top: det - ref at the strobe after a forced 8-code step, slow_cold (code) | 0.770 | 0.785 | 0.1 (r7, open) |

The whole circuit's calibration at each corner (bench cal, no mismatch), against the first
cut's figures in the last sign-off run (build/signoff/alfselfcal, 2026-12-24 19:57 UTC):

| corner | decision errors | final / best code, first cut | final / best code | calibrated S21, first cut (dB) | calibrated S21 (dB) | power (mW) |
|---|---|---|---|---|---|---|
| typical | 0 | 12 / 12 | 12 / 12 | 12.970 | 12.970 | 6.732 |
| slow_cold | 0 | 18 / 22 | 18 / 22 | 12.515 | 12.514 | 4.955 |
| slow_hot | 0 | 13 / 15 | 13 / 15 | 12.691 | 12.691 | 7.306 |
| fast_cold | 0 | 11 / 12 | 11 / 12 | 12.886 | 12.886 | 6.428 |
| fast_hot | 0 | 7 / 7 | **6 / 7** | 13.014 | 12.821 | 8.707 |

Every row that the bench prints is met at every corner (decision_errors, cal_time, cal_code,
function, function_typical, power). At fast_hot the search ends one code lower, still within
every row. The likely cause is the trip there, 0.14 mV lower than the first cut's; the two
were not separated.

The model's mismatch draws (5000 a corner, numpy seed 1) with this attempt's offset sigma at
each corner (the table in section 3), against runs/model-mismatch.md (the first cut's):

| corner | beyond 6 LSB, first cut | beyond 6 LSB, this attempt | within 6 LSB (%) | calibrated S21 sigma (dB) |
|---|---|---|---|---|
| typical | 0 | 0 | 100.00 | 0.153 |
| slow_cold | 1 | 2 | 99.96 | 0.112 |
| slow_hot | 12 | 12 | 99.76 | 0.208 |
| fast_cold | 0 | 0 | 100.00 | 0.125 |
| fast_hot | 1 | 1 | 99.98 | 0.236 |

The tail does not move: its cause is the low trip at the slow corners (design review D6), and
the latch's part of the chain's offset is small at every corner.

## 4. Commands

From the project's root:

- Latch alone: `.venv/bin/python build/latch/latchrun.py LATCH benches/blocks/latch_offset.sp
  build/latch/runs/g6 --seeds 1-24`. The scratch runner (build/latch, not committed) composes the deck as
  `python -m alfselfcal.blockrun` does and puts this netlist in place of ip/sa_latch.sp.
- Decision time and settling: the same runner on benches/blocks/latch_resolve.sp --corner
  slow_hot, benches/blocks/det_step.sp --corner slow_cold and benches/runs/r7_settle.sp
  --corner slow_cold (seed 0; the first cut's figures rerun the same way with ip/sa_latch.sp).
- Chain: `signoff sim build/latch/cfg/gated-tail.toml offset --corner C --samples 10 -j 2
  --out build/latch/offset-gated-tail/C` at the five corners, where the scratch configuration
  equals signoff/alfselfcal.toml but takes its schematics from a folder whose sa_latch.sp is
  this netlist (the other four cells link to ip/).
- offset_sigma: the same at typical with `--samples 30 --out
  build/latch/offset30-gated-tail/typical`.
- Decision errors: `signoff sim build/latch/cfg/gated-tail.toml cal --corner C --samples 0
  -j 1 --out build/latch/cal-gated-tail/C` at the five corners.
- Model: `.venv/bin/python build/latch/model_mismatch.py build/latch/model_code_error-gated-tail.png
  mismatch --build build/latch/records --reuse --draws 5000 --workers 1 --offsets
  build/latch/offset-gated-tail --check typical=build/records/cal-typical --check
  slow_cold=build/runs/mismatch-slow --record build/latch/model-mismatch-gated-tail.md`.
  The wrapper runs `python -m alfselfcal.model_records` with its histogram sent to build/latch
  instead of doc/. build/latch/records/dac is a copy of build/records/dac, whose DAC runs
  were reused (the record names their end, 17:14 to 17:19 UTC). The two check folders hold
  the first cut's transistor samples.

## 5. Verdict

Met on the seeds that ran, with one open defect. The latch alone reads 1.089 mV rms over seeds
1-12, 1.123 mV over seeds 1-24 (all ran) and 1.144 mV over the 35 of seeds 1-36 that ran,
against 1.2 mV, with a 45 um2 input pair against >= 30 um2 (the first cut 1.851 and 2.059 mV
with 20 um2). At slow_hot it reads 1.157 mV over seeds 1-12 (first cut 2.040 mV). The margin
is thin for 24 to 36 seeds, whose sigma is known to about +-12 to 15 %; the groups' root sum
of squares is 0.97 mV. The defect: one seed in 36 of the latch-alone bench stops on 'timestep
too small' in reset (section 2), a run that can't be read and so counts as failed.

The kickback is no worse than the first cut's at typical and 0.07-0.14 mV worse at the hot
corners. Every binding row that was run holds: offset_sigma (30 samples at typical, 0.498 mV),
offset_sigma_corners and offset_trip_window at the five corners, and the cal bench's rows
(decision_errors included) at the five corners. Not run: the sparam, noise, iip3 and model
benches, the crossings, and the faults. The planted fault latch_input_pair patches the first
cut's XM2 line, which this netlist changes, so the patch must be renewed on adoption.

Costs: the preamp's output at the strobe after an 8-code step at slow_cold reads 0.512 code
against the first cut's 0.459, and det - ref at the top 0.785 against 0.770 code (design
review R7, open either way). The likely cause is the larger pair's capacitance in reset
(0.486 at 30 um2, 0.490 at 45 um2 with l=1u). The decision takes 8.54 ns at slow_hot against 6.06 ns
(limit 15 ns). The latch adds one kit NOR3.
