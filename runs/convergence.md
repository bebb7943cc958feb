# The calibration against the integration setting (review E1)

The calibrated code used to move with the transient's largest step: the cal bench chose 12, 12,
10 and 10 at typical and 18, 17, 16 and 16 at slow_cold at 10, 5, 3 and 2 ps (gear, reltol
1e-3, the review's runs). Two causes were found. The larger is the Newton tolerance: at reltol
1e-3 each time point's solution is accepted within 1e-3 of the hold node's 0.6 V, and the
detector's hold node, which rectifies the tone's peaks, integrates what is left over, so its
level lies 0.3 to 1.6 mV (up to about three codes) from the converged one, moving with the step
and the method. The smaller is gear's
damping of the core's tanks at a 10 ps step (0.08 dB of the tone, review E1). The sign-off now
integrates with the trapezoidal rule at reltol 1e-5 and a 10 ps largest step, with chgtol 1e-10
so that the charge-based step control keeps that step. At this setting the chosen codes at the
five corners equal those of a gear 2 ps reference, and a calibration transient costs what it
cost at the old setting.

## 1. The detector chain alone

Deck benches/runs/det_conv.sp: the chain as det_thr drives it (peak_det, preamp and sa_latch,
schematic), 80 mV of 2.14 GHz at the detector's input, the threshold at -33.875 mV, the latch
held in reset, one 60 ns transient from the operating point, det - ref averaged over the last
ten periods of the tone. Typical corner, ngspice-45, 2026-12-25. Each figure is from
runs/blocks/det_conv_METHOD_rRELTOL_cCHGTOL_STEP.txt, whose second line gives its command
(`python -m alfselfcal.blockrun benches/runs/det_conv.sp DIR --param meth=.. --param rtol=..
--param ctol=.. --param hmax=.. --record ...`).

| method, reltol | 10 ps | 5 ps | 3 ps | 2 ps | 1 ps | 0.5 ps |
|---|---|---|---|---|---|---|
| gear, 1e-3 | 0.658 | 0.458 | 0.629 | 0.794 | 1.159 | 1.400 |
| trap, 1e-3 | 0.277 | 0.072 | | 0.511 | | |
| gear, 1e-4 | 1.603 | 1.486 | | 1.327 | 1.364 | |
| gear, 1e-5 | 1.711 | 1.657 | 1.648 | 1.637 | 1.615 | |
| trap, 1e-5 | 1.660 | 1.651 | | | | |
| gear, 1e-6 | 1.703 | | | 1.662 | 1.661 | |
| gear, 1e-5, chgtol 1e-10 | 1.664 | 1.653 | | | | |
| trap, 1e-5, chgtol 1e-10 (the sign-off) | 1.656 | | | | | |

det - ref in mV; one code moves it by 0.35-0.71 mV over the corners (runs/threshold-centring.md).
At reltol 1e-3 the level spans 0.07 to 1.40 mV and never settles as the step shrinks; at 1e-4
it is still 0.3 mV off; at 1e-5 every step from 1 to 10 ps and both methods lie within 0.05 mV
of the reltol 1e-6 runs at 1 and 2 ps (1.661 and 1.662 mV), 0.006 mV for the sign-off's setting.
The tone at the input moves by 0.02 mV in 80 mV between settings: the chain alone has no tank
for gear to damp.

## 2. The whole circuit

`python -m alfselfcal.convergence --study --workers 3` (runs/convergence-runs.md, generated,
2026-12-25 08:06 UTC) composes the cal bench with `signoff sim` at each corner, at the fixture's
60 ns release and -33.525 mV threshold, and runs it again with only the .option line and the
calibration transient's largest step replaced. The reference is gear at a 2 ps largest step and
reltol 1e-5.

| corner | sign-off setting: code (best) | reference: code (best) | decision margins, sign-off less reference |
|---|---|---|---|
| typical | 13 (12) | 13 (12) | -0.065 to -0.078 mV |
| slow_cold | 19 (22) | 19 (22) | -0.097 to -0.109 mV |
| slow_hot | 16 (15) | 16 (15) | -0.067 to -0.073 mV |
| fast_cold | 12 (12) | 12 (12) | -0.056 to -0.075 mV |
| fast_hot | 7 (7) | 7 (7) | -0.039 to -0.051 mV |

The chosen codes at the five corners equal the reference's. The sign-off setting reads every
decision margin 0.04-0.11 mV (0.06-0.18 of a code) below the reference's, nearly the same
amount at every decision of a corner: the trapezoidal rule at 10 ps takes about 0.015 dB off the
core's output (23.83 against 23.87 mV at 1 ps, the review's core-alone runs), which the detector
turns into 0.06 mV. The rest of the study, at typical and slow_cold:

| setting | typical code | slow_cold code | time points | wall, typical (s) |
|---|---|---|---|---|
| gear, reltol 1e-3 (the old sign-off), 10 / 5 / 3 / 2 ps | 13 / 13 / 12 / 12 | 19 / 19 / 18 / 18 | 41 660 / 83 200 / 138 477 / 207 632 | 207 / 238 / 333 / 427 |
| trap, reltol 1e-3, 10 ps | 13 | 19 | 41 644 | 153 |
| gear, reltol 1e-5, 10 / 5 ps | 13 / 13 | 19 / 19 | 116 479 / 117 129 | 305 / 297 |
| trap, reltol 1e-5, 10 ps | 13 | 19 | 84 084 | 246 |
| trap, reltol 1e-5, chgtol 1e-10, 10 ps (the sign-off) | 13 | 19 | 41 641 | composing run |
| gear, reltol 1e-5, 2 ps (the reference) | 13 | 19 | 211 081 | 547 |

At reltol 1e-3 the code still moves with the step at this threshold, as in the review's runs:
gear's margins move by about 1.0 mV from 10 to 2 ps, the 3 and 2 ps runs sit 0.6-0.7 mV above
the reference and land one code low at both corners, and gear at 10 ps sits 0.35-0.45 mV below
the reference. At reltol 1e-5 every setting
chooses the reference's code. reltol 1e-5 alone doubles or triples the time points, because the
charge-based step control scales with reltol (and ngspice sets trtol to 1 in a deck with XSPICE
devices): the trapezoidal run at 10 ps took 84 084 points. chgtol 1e-10 raises that control's
floor so that the 10 ps largest step rules again, 41 641 points, as many as the old setting; the
detector's level moves by 0.004 mV with it (section 1).

Codes agree only where no decision falls between the two settings' readings of the latch's
boundary. At the trial threshold -33.875 mV (`python -m alfselfcal.convergence --corner typical
--vthr -0.033875 --workers 2`, runs/convergence-trial-threshold.md) the typical decision at code
14 read -0.137 mV at the sign-off setting (bit kept, code 14) and -0.063 mV in the reference (bit
cleared, code 13): the latch's boundary there lies between, about 0.1 mV below zero. The
threshold was chosen with this in view (benches/fixture.sp, runs/threshold-centring.md).

The threshold was derived at the sign-off's setting on the block bench: det_thr at typical gives
-32.631 mV for a trip at 13.065 dB (runs/blocks/det_thr_typical_ph0.txt, 2026-12-25), against
-32.675 mV at the block bench's former gear, reltol 1e-4 setting. It is then centred over the
five corners (runs/threshold-centring.md).

## 3. Runs that stopped

The trapezoidal rule is not damped, and some runs stopped on 'timestep too small'. These runs were
made while the setting was chosen, on the cal bench composed by `signoff sim` at commit 4806ad2
(620 ns transient, release at 210 ns) with its .option line and largest step replaced, as
alfselfcal.convergence does; their decks were not kept.

| run | setting | where it stopped |
|---|---|---|
| slow_cold, threshold -33.525 mV | trap, reltol 1e-5, chgtol 1e-10, 10 ps | 487.5 ns, the last strobe: trouble with node vgnd#branch |
| the same | the same with itl4=50 | the same |
| the same | the same at 8 ps | 87.5 ns: vgnd#branch |
| typical and slow_cold, threshold -32.675 mV | gear, reltol 1e-6, chgtol 1e-10, 1 ps | 263 ns and 513 ns: vgnd#branch |

Every one stopped on the branch of the bench's 0 V source from the IP's vss to ground, which
carried the sum of every ground current, whose spikes at a strobe its convergence check could not
meet. The same slow_cold run passed with that source removed (vss on ground itself) and with
gmin 1e-11. The fixture now ties vss to ground directly; since then no calibrating run has
stopped: the 25 runs of cal, sparam, noise, iip3, model and model_blocks at the five corners,
the runs of section 2 and of the threshold's record, and the mismatch samples of the model's
records (runs/model-mismatch.md, runs/mismatch-slow-hot.md).

The trapezoidal rule's damping coefficient (xmu, 0.5 undamped) was tried instead: at slow_cold
xmu 0.49 moved every decision margin by -0.28 mV and xmu 0.45 by about -1.1 mV (code 22 instead
of 19), since a little backward Euler in each step damps the core's tanks much as gear does. It
was not adopted.

## 4. Cost

A calibration transient at the sign-off setting takes the time points of the old setting:
41 641 at typical against 41 660 for gear at 10 ps and reltol 1e-3, on the same 415 ns
transient. The old setting's code stopped moving only from 3 ps down, at three to five times
the points, and there it was one code off the reference at both corners, with the detector's
level still 0.3-0.7 mV off (sections 1 and 2).
