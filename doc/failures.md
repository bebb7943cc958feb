# Design failures

Each failure met while building alfselfcal, with its cause and its fix. Newest last within
each block. Runs named here are recorded under runs/.

## Core and sizer (lna_core, coil, alfselfcal/sizer.py)

1. **Too little gate capacitance for a Q-10 Lg.** With the bias law's 50 uA/um, M1's own
   Cgg is ~130 fF, which needs Lg + Ls ~40 nH; the loss of such a coil (Q 10, ~55 ohm)
   spoils the 50 ohm match. A 50 x 40 sizer run with no extra capacitance ended with Lg and
   nf1 at their bounds (30 nH, 60 fingers), NF 3.34 dB, S11 -12.3 dB. Fix: Cex, a MIM from
   gate to source inside lna_core, a gene of the sizer; the same run then gave NF 2.31 dB.
2. **Sizer decks lost their first model line.** A deck that began with the kit's header
   took its first `.lib` line as the title. Fix: a title line first.
3. **Template filled names in comments.** `string.Template` replaced `$names` inside the
   deck's comments, so the core was inserted twice. Fix: no `$` in template comments.
4. **ngspice read `band_$code.txt` as the variable `code.txt`.** Fix: file names without
   an extension after a variable.
5. **Tank Q measured outside the sweep.** The resonance fell outside a 1-4 GHz sweep and the
   measure failed. Fix: a 0.3-10 GHz log sweep.
6. **An unmeetable target took over the fitness.** With the growing weights capped at 50,
   the |Delta| < 0.9 target dominated and the search stalled (Cex at its minimum, NF
   2.88 dB). Fix: cap 10. The target stays a listed miss of the sizer (|Delta| 0.961 at
   0.1 GHz, where both ports look capacitive); the binding row (below 1) is met.
7. **M1's margin checked at typical only** hid -4 mV of Vds - Vdsat at slow_cold, code 31.
   Fix: each evaluation also runs an operating point there; nf2's bound went up to 300.
8. **Bias node too slow.** 2 pF and 800 ohm settled in 3.5 ns (code 10) and 4.2 ns (code 0)
   against 3 ns. Fix: 1.5 pF and 600 ohm (2.4 and 3.0 ns), for +0.08 dB of NF.
9. **The weighted fitness picked a point that missed two targets.** Fix: keep the best
   point met on the way by targets missed, then by the plain sum of misses.
10. **A one-value gene divided by zero in the Levenberg-Marquardt step.** Fix: scale by
    max(count - 1, 1).

## Bias DAC and logic (bias_dac, sar_logic, rtl/)

11. **NMOS mirror read high.** At 4u/2u the copies read +9% (vbn 10.97 uA): weak-inversion
    DIBL, with the diode at 0.4 V and the copies at 0.6-0.7 V. Fix: L = 8 um (+1.8%), and
    vbn fed from vbp's long-channel diode.
12. **DAC settled in 45-75 ns.** Units steered into vss, 32u/0.5u units and a 20 uA
    reference: each code step's drain-to-gate charge kicked the large, high-impedance vgp
    node. Fix: a dump diode like vb's, units of a quarter of the gate area, an 80 uA
    reference: 6.5 ns unloaded.
13. **d_cosim is frozen after `reset`.** Icarus can't be restarted in one ngspice process:
    after `reset` the instance reloads with no ports (ngspice-45 warns of mismatched
    XSPICE/co-simulator counts, which sign-off rightly takes as an error) and its outputs
    stay at zero; an `op` before the transient does the same. Fix: the calibration
    transient is the first analysis of every bench, and sar_logic leaves the FSM out
    (`.if (code_mode == 0)`) in the small-signal passes, whose code comes from code_set.

## Whole circuit (ip/alfselfcal.sp, benches)

14. **One calibration transient took 10.5 minutes** (800 ns, reltol 1e-4: 109,000 steps of
    ~6 ms with ~230 PSP devices). Fix: reltol back to its default 1e-3 (2.2x fewer steps),
    the DAC's repeated unit instances written as one device of as many fingers per group
    (same area-law mismatch; 97 devices to 48), reset held 210 ns and the run cut to 620 ns.
    With 10 ps steps a calibration bench now takes 2.2 minutes, its transient 122 s on one
    core (runs/r12-ci-time.md).
15. **A sixth strobe at done.** lclk = clk AND strobe_en gave a 0.7 ns pulse when strobe_en
    fell just after the rising edge that brings done. Fix: lclk = clk OR NOT strobe_en (the
    kit's sg13g2_nand2b_1): disabled, the latch's clock is held high.

## Detector, preamplifier and latch (peak_det, preamp, sa_latch)

16. **The replica at twice the detector's current density over-corrected the temperature
    law.** With the architecture's ratio 2, the trip amplitude moved +0.57 dB at -40 C and
    below -3 dB at 125 C (runs/det_trip.md): this detector's conversion X(80 mV) falls with
    temperature (23.0, 18.4, 14.0 mV at -40, 27, 125 C) more slowly than n*kT/q*ln 2 rises.
    Fix: density ratio 1.375 (11 replica units over 4 copies against 2), fitted to the
    measured X(T): -0.263 and -0.198 dB. Still 0.013 dB over the 0.25 dB budget at -40 C
    (open, signoff/pending r4_trip_temperature).
17. **The detector moves 0.53 mV a code step, not ~1.3 mV** (runs/det_thr.md). Cause: at
    73 mV on the follower's gate its law gives dX/dA ~0.6, and the hold node's ripple and
    the preamp's input charge take more. Fix: not found yet; the offset then counts ~2.9 to
    3.9 LSB against the plan's 1.8 (open, signoff/pending s1_offset_budget).
18. **The latch's set-reset stage read -5.4 mV with no mismatch.** Kit inverters into a NAND
    stage: the NAND inputs' load depends on the stored state (runs/det_latch.md). Fix:
    low-threshold inverters into a NOR set-reset stage (-0.0006 mV with no mismatch).
19. **Small regenerative pairs.** At 4 um2 each the latch alone read 3.7 mV sigma
    (4 seeds): their offset divides only by gm1/gm3 ~2-3. Fix: 16 um2 each.
20. **Kickback from a large input pair.** At 40 um2 each the latch's gate charge kicked
    the preamp's outputs by ~300 mV a strobe, which reached det through the preamp's Cgd
    and moved the chain's trip by -0.68 mV. Fix: 20 um2 each (-0.38 mV), below the
    architecture's 30 um2; the latch alone then reads 2.1 mV rms (6 seeds) against its
    1.2 mV budget (open, signoff/pending r8_latch_alone); the whole chain meets its offset
    row (0.510 mV, CI's `signoff run`).

## Core against the detector's load

21. **The core was sized with 150 fF of detector load at rfout; the detector presents
    483 fF** (runs/det_cin.md, runs/size.md). S21 at code 10 fell from the sizer's
    13.25 dB to 12.54 dB at typical, and at slow_cold and slow_hot it lies outside
    13 +- 1.4 dB (10.65 and 11.37 dB: runs/r6-nominal-code.md). Fix: not made yet; the
    sizer is to be rerun with the measured load (open, signoff/pending r6_nominal_spread).
    The binding rows hold after calibration.

## Corners and layout (second cut)

22. **The core's gain range did not cover the corners.** With the real detector at rfout and the
    package's 1 nH in the deck, the first cut's sizing spread S21 at code 10 over 3.47 dB
    (9.98 dB at slow_cold to 13.45 dB at fast_hot), so slow_cold could not reach 13 dB below
    code 22. Fix: the sizer takes S21 at codes 3, 10 and 22 at the five corners and holds
    code 3 at most 12.85 dB and code 22 at least 13.15 dB at each (runs/size.md: spread 2.07 dB).
23. **Extraction took about 0.9 dB of S21.** The schematic written with ng fingers carries the
    kit's pre-layout estimate (outer gate fringe divided by ng, longer overlap); the extracted
    row is finger by finger with pre_layout=0 and its own wiring. The in-circuit sweep read
    12.11 dB at code 10 extracted against 13.05 dB on the schematic at typical. Fix: the
    sizer's copy of the core writes M1 and M2 as the extraction reads them (one finger, m
    copies, shared-row junctions, pre_layout=0) and adds the extracted wiring above 3 fF; it then
    read 12.13 dB against the extraction's 12.11 dB. Writing the schematic itself in that form
    was tried first and read 1.0 dB below the extraction in the core's bench, since
    pre_layout=1 then adds the fringe estimate to every finger.
24. **A re-sizing shorted rfout to vdd and vss in the drawn core.** With fewer M1 fingers the
    ring narrowed, Cg2 moved left and its Metal5 bottom plates touched Ctap's. Fix: Ctap is
    placed clear of Cg2, and the script stops if it no longer fits under ld's riser.
25. **Summed-width merging distorts the extracted core.** One instance with the summed w and ng
    had 149 fF of gate capacitance on M1 where its fingers have 228 fF (slow_hot), moved S11 by
    3.4 dB and calibrated at code 7 instead of 24. Fix: equal fingers become one instance with
    m= (layout/merge.py), which matched the finger-by-finger netlist within 0.003 dB of S11.
26. **Layout rule slips in the core** (the kit's DRC): a 10 pF MIM above the largest single
    MIM (MIM.g, split in two halves); gate contacts 15 nm beyond the poly bar (Cnt.g); Via1
    of the gate strap against the via stack (V1.b); TopVia2 enclosure inside a large MIM's
    TopMetal1 plate (TV2.c); cuts snapped one by one to 0.905 um (TV2.a/b). Each fixed in
    layout/lna_core.py.
27. **M1's gate strap above the row coupled 23 fF to the M1-M2 node**, costing about 1 dB of
    S11 and 0.8 dB of S21. Fix: the gate bar below the row on the source side (3.9 fF).
28. **Magic's netlist doubled a calibration transient.** 202 DAC devices (72 switch fingers of
    4 um and 36 shorted dummies) took 5:33 against 2:45. Fix: switch fingers up to 16 um and
    the merged netlist (2:46).
29. **Facing wide lines were missed by the own spacing measure** (klayout.db's default
    shielding hides a wide line's neighbour behind its own edges). Fix: shielding off, with
    merged markers so that one space counts once.

## Calibration loop and measures (second cut)

30. **IM3 read 2 dB high from linear resampling.** Resampling 10 ps steps linearly onto the
    DFT grid put a 2 dB error on an IM3 80 dB below its tones. Fix: a cubic spline through the
    simulator's steps (tests/test_measure.py).
31. **The two-tone level sat where the IM3 slope is 2.4.** From -35 to -20 dBm a tone the
    slope was 2.35; from -50 to -40 dBm it is 2.8 with the one-tone floor 35 dB down
    (runs/iip3-sweep.md). Fix: the sign-off iip3 bench takes -40 dBm a tone with a 3 ps step.
32. **The detector's gate feed settled with Rb*Cc = 26 ns.** The follower's nonlinear gate
    capacitance rectifies the tone into the gate's DC. Fix: Rb 2 kohm; the step at det in the
    top-level run rose from 0.44 to 0.52 mV a code.
33. **det - ref was 0.75 LSB from its final value at the strobe** after a forced 8-code step at
    slow_cold (benches/runs/r7_settle.sp): the hold node's time constant was 8.5-9 ns, most of
    its ~2 pF the preamp's 450 um2 input pair and its Miller capacitance.
34. **Short follower units lost the offset row.** Units of 75u/0.18u (detector 4, replica 7,
    2.4 pF hold caps) settled an 8-code step to 0.02-0.06 code and converted at 82-87 % of the
    weak-inversion limit against the gate amplitude, but the chain's offset sigma rose to
    0.601 mV at typical and 0.752, 0.773 and 1.016 mV at slow_hot, fast_cold and fast_hot
    (runs/attempts/short-followers). Two variants (6 and 14 units with 3.75 pF; l=0.25u) read
    0.904 and 0.800 mV at fast_hot. They also cut the preamp tail's margin to 69-90 mV at the hot
    corners unless vdb rose to 0.30 V. Not adopted: the first cut's followers stay, with Rb at
    2 kohm; settling and conversion stay open (signoff/pending r7_settling, s1_offset_budget).
35. **A wider preamp pair (900u/0.5u) slowed the chain.** Its Miller capacitance left 0.157 and
    0.339 code at slow_cold and the pole at 2.1-2.9 ns. Rejected.
36. **A wider detector (400u/0.25u) loaded its own gate**: the gate kept 64-67 mV of the 80 mV
    tone and the step fell to 0.39 mV at fast_hot. Rejected.
37. **The detector benches' source level was set for a lighter load.** With Rb at 2 kohm the
    tone at `in` read 79.41 mV, not 80.02 mV. Fix: a_src 81.52 mV (a_in 80.03 mV), from which the
    threshold -32.675 mV was re-derived (runs/blocks/det_thr_typical_ph0.txt).
38. **S11 missed its stretch row at a hot crossing with fast passives.** -9.60 dB at 2.11 GHz
    at slow_hot_fastpass (ss, 1.08 V, 125 C, best-case passives), against -10 dB; the input
    read 44 - j32 ohm, so the input resonance sits above the band when the passives run fast
    and the devices hot (runs/crossings.md). Every binding row holds there (S11 limit -8 dB).
    Not mended: a larger series input capacitor or more gate inductance would lower the
    resonance; the case stays listed (signoff/pending crossings_s11_stretch). Renewed at the
    converged setting (2026-12-25): -9.662 dB, input 45 - j33 ohm.
39. **A cascoded preamp input did not fit 1.08 V at slow_hot.** The stack of tail, pair,
    cascode and PMOS load needs 0.82 V of Vdsat, 1.22 V with 100 mV margin each, and the
    resistor load puts the output at 0.648 V: the cascode sat 112 mV into triode
    (runs/attempts/cascode-preamp). Not adopted; it would need a load with common-mode control.
40. **A cascode gate fed from a PMOS unit could not reach ~0.95 V at slow_cold**, so the pair
    kept 43 mV beyond Vdsat. Not mended (the cascode was dropped).
41. **Cross-coupled neutralising capacitors slowed the preamp.** 181 fF from each input to the
    opposite output cut the hold node from 2.91 to 1.84 pF at slow_cold and met the block's
    settling and ripple phase, but the preamp's pole rose to 2.3-3.0 ns, conversion stayed at
    61-74 %, the top-level step left 0.197 code, and the trip read -0.465 dB at slow_cold
    (runs/attempts/cascode-preamp). Not adopted.
42. **The latch's kickback reached the hold nodes through the neutralising capacitors** and
    moved the threshold by -1.09 mV and the no-RF trip by -0.59 mV. Fix in that attempt: the
    threshold re-derived (-33.77 mV).
43. **The 10-sample offset row at the hot corners rides on the draw.** With ideal capacitors
    in place of the neutralising MIMs, fast_hot read 0.692 mV (first cut 0.691 mV); with
    cap_cmim, whose own mismatch draw shifts every other device's draw for the same seed, it
    read 0.871 mV, while 30 samples read 0.679 mV. The chain's true sigma at fast_hot is about
    0.68 mV against the 0.7 mV row: any netlist change can flip it. Not mended; the follower
    pair is the largest term.
44. **An offset sample of the neutralised attempt stopped on 'timestep too small' at nbias**
    (typical, sample 7), as the first cut did before gmin 1e-11. Cause not found; the attempt
    was not adopted.
45. **Dropping the hold MIMs cut conversion to 58 %.** The follower's n-well sits at its source,
    so its whole gate capacitance couples the tone onto det and the ripple doubles
    (runs/attempts/hold-node, e1). Raising the bleeds to 40 uA gave 44-46 %: the follower
    leaves weak inversion (an ideal tone on the gate converts 78.5 % at 20 uA and 67 % at
    40 uA, typical). Not adopted.
46. **A narrower, longer preamp pair of the same area kept its input capacitance** (1.94-2.04
    pF against 2.06 pF): the capacitance follows gate area, about 4 fF/um2. Only a smaller pair
    helps, at an offset cost.
47. **Isolated follower wells met conversion and offset but missed the rest** (hold-node
    attempt h1: each detector unit in its own well, tied to the tone at `in` through a MIM and
    to det through 2 kohm; detector 2 units on 45 uA, replica 4 on 135 uA; preamp pair 300
    um2). Conversion 81-91 %, offset sigma 0.375-0.510 mV, but the trip read -0.41 dB at
    slow_cold and -0.61 dB at slow_hot, the ripple phase 0.83 code at typical, the top-level
    step 0.350 code, and rfout's load rose to 704 uS. Not adopted. A well fed through 10 kohm
    left a ~5 ns tail, and coupling the well to the gate slowed the gate's relaxation into it.
48. **The slow corners trip 0.4-0.6 dB below the fast ones at the same temperature.** No replica
    density ratio removes this process split (ratio 4/3: -0.64 to +0.29 dB); D6 is a problem of
    its own, not a ratio setting.
49. **A release of force mode mid-search took a stale decision.** Forced after the rising edge
    that set a trial code and released before the next one, the FSM took the latch's held q,
    decided on an earlier code, at the next rising edge; the logic bench's stand-in tables
    landed on a wrong code in 16 of 35 such runs. strobe_en and the next-state enable were
    both combinational in force_en. Fix: a flop holds force_en, and the search waits one
    edge after a release, so that the latch decides on the restored code (rtl/sar_fsm.sv).
50. **The flow's floorplan, sized by utilisation, became too narrow for the platform's
    TopMetal1 straps** after a small RTL change (PDN-0185). Fix: a fixed die and core area
    (flow/config.mk).
51. **The first SDC timed the unclocked force path** (force_code to code, a pass-through)
    against the strobe's half cycle (-6.2 ns). Fix: a false path for that pass-through only;
    force_en into the registers is still timed with its input delay.
52. **The model's first core bench biased vb from an ideal current into a copy of the replica
    diode**, and read S21 0.17 dB above the whole circuit at every code with the same vb: the
    DAC's own output impedance at vb loads the bias feed. Fix: the core bench takes its bias
    from the DAC at code 16 with its reference scaled (benches/model/core.sp); the model then
    reads within 0.07 dB of the circuit at all 32 codes and five corners (runs/model).
53. **The model's mismatch draws land beyond 6 LSB at the slow corners.** Of 5000 draws a corner,
    12 at slow_hot and 1 each at slow_cold and fast_hot miss 6 LSB (27 at slow_cold and
    slow_hot with a 0.7 mV offset sigma), while every 10-sample sign-off row holds
    (runs/model-mismatch.md). Cause: the trip lands low at the slow corners (design review D6:
    4 LSB at slow_cold and 2 at slow_hot with no mismatch), and the offset adds to it. Not
    mended: centring the one threshold over the corners is the fix, and three recorded
    attempts at the detector did not close D6 (signoff/pending model_mismatch_tail). Renewed
    with the converged setting, the centred threshold and 30-sample offsets (2026-12-25): 1
    draw at slow_hot and 2 at fast_hot, none at the other corners.
54. **An IIP3 law in bias current alone missed its check runs by 3.6 dB** (slow_hot and
    fast_hot at code 16). IIP3 follows temperature, about 3 dB per 100 K, more than process.
    Fix: a temperature term in the law; the four check runs then lie within 0.72 dB
    (runs/model-linearity.md; 3.45 and 0.64 dB in its renewal at the converged setting).
55. **The calibration tone's level sets the calibrated gain one for one.** At +1.5 dB of tone
    power the model calibrates to 10.96 dB at slow_hot and 11.01 dB at slow_cold, below the
    11.5 dB limit (runs/model-tone.md; 11.46 and 11.22 dB in its renewal with the centred
    threshold). Not a circuit change: the tone at rfin must be held
    within about +-1 dB of -25 dBm, which the README and datasheet state.

## Latch (attempts at review R8's budget)

56. **The latch's regenerative pairs reached its input at 0.68 of their offset.** A 5 mV source
    in the NMOS regenerative pair's gate moved the first cut's offset by 3.4 mV; the input
    pair's gm/Id was low (20 um2 at l=1u on a w=2u tail). Fix: a wide, short input pair
    (45 um2, l=0.5u) on a weak tail (w=1u l=0.5u) runs near weak inversion: 0.34
    (runs/attempts/latch-short-pair, latch-gated-tail).
57. **The PMOS pair's length mismatch gave 0.5 mV that did not scale with its area.** One PMOS
    2 nm longer moved the offset by -0.36 mV: a capacitance imbalance at sn and rn, not a
    threshold term. Fix: the same higher gm/Id (0.12-0.15 mV).
58. **An input pair at l=0.25u read 1.65 mV rms.** 2 nm of length mismatch is 0.8 % there.
    Fix: l=0.5u.
59. **Kickback dummies carry their own mismatch.** 15 um2 dummies from the inputs to clkb read
    1.12 mV rms alone and loaded the preamp in reset (0.649 code after the 8-code step,
    runs/attempts/latch-clkb-dummy). Fix: no dummies; the tail is cut once the latch has
    decided (NOR(clk, sset, rset) on its gate), so the 45 um2 pair never reaches deep triode and
    the chain's trip moves as little as with the first cut's 20 um2 pair.
60. **A w=1u l=2u tail decided in 16.0 ns at slow_hot**, over the 15 ns limit. Fix: w=1u
    l=0.5u (8.5 ns).
61. **The gated-tail latch stops the simulator in reset on some mismatch draws.** Seed 26 of 36
    of the latch-alone bench stops on 'timestep too small' at node inp 2.97 ns into each search
    step, in reset before any strobe (at gmin 1e-11 seeds 18 and 33 instead); in the whole
    circuit, 2 of the 10 cal samples at slow_cold stop the same way. A 0.5/0.13 um PMOS holding
    the tail at vdd in reset runs those latch seeds with the same offsets, but moves the chain's
    trip 0.10 mV further than the first cut's kickback. Cause not found. Not adopted: the latch
    stays the first cut (signoff/pending r8_latch_alone; runs/attempts/latch-gated-tail).

## Model's linearity and the match (records outside CI)

62. **A P1dB law in current and temperature missed its slow_cold check by 1.1 dB.** At the fit
    points supply and temperature move together (typical 1.2 V 27 C, fast_cold 1.32 V -40 C),
    so the temperature term carried the supply's effect. Fix: a supply term, fitted with off-
    corner runs at typical with 1.08 and 1.32 V; slow_cold then lies within 0.03 dB, but
    fast_hot moves to 0.84 dB, since process and temperature are still tied in the fit
    (runs/model-linearity.md). Not mended further.
63. **The input coil alone pushed slow_cold's code past the gain range.** Lg at 15 or 16 nH
    meets the stretch S11 at the hot crossing but mismatches the cold, worst-case-capacitor
    corners (0.11-0.45 dB of S21): slow_cold's sweep code 23 and 26 against the range 3-22.
    Fix in the attempt: Ld 8.2 nH gives the gain back (runs/attempts/match-lg15-ld; not
    adopted yet, signoff/pending crossings_s11_stretch).
64. **No sizer gene moves |Delta| at 0.1 GHz.** The peak of |Delta| sits at the sweep's ends,
    set by Cdc, the feed resistor, the pads and the ESD diodes, outside the genes; a
    Delta-weighted run kept 0.934. An output series resistor meets the sizer's typical-only
    target but reads 0.907 at best-case passives. Fix: an input shunt of 2 kohm meets it at
    all nine points at 0.13-0.17 dB of NF; not adopted (signoff/pending sizer_delta_target).

## Convergence, threshold and CI time (review E1, E10)

65. **The calibrated code moved with the transient's step.** At reltol 1e-3 each time point is
    accepted within 1e-3 of the hold node's 0.6 V, and the detector's hold node integrates the
    leftover: det - ref lay 0.3 to 1.6 mV from the converged level, moving with step and method;
    gear at 10 ps also damped the core's tanks by 0.08 dB. Fix: trapezoidal at reltol 1e-5 and a
    10 ps largest step, the threshold derived there (runs/convergence.md).
66. **reltol 1e-5 halved the step.** The charge-based step control scales with reltol, and
    ngspice sets trtol to 1 in a deck with XSPICE devices: 84 084 time points at 10 ps instead of
    41 641. Fix: chgtol 1e-10, which lifts that control's floor so that the 10 ps largest step
    rules; the detector's level moved by 0.004 mV.
67. **Trapezoidal runs stopped on 'timestep too small' at a strobe.** Always on the branch of the
    bench's 0 V source from vss to ground, which carried the sum of every ground current; a
    slow_cold run stopped at its last strobe, and one at 8 ps at 87.5 ns. itl4 50 did not help.
    Fix: vss tied to ground in the fixture (the ground-return record's inductor stays as it was).
68. **The trapezoidal rule's damping coefficient moved the calibration.** xmu 0.49 moved every
    decision margin at slow_cold by -0.28 mV and xmu 0.45 by about -1.1 mV (code 22 for 19): a
    little backward Euler damps the core's tanks as gear does. Not adopted.
69. **At -33.875 mV the typical code differed from the reference's.** The decision at code 14
    read -0.14 mV (kept) at the sign-off setting and -0.06 mV (cleared) in the gear 2 ps
    reference: the latch's own boundary lies between, about 0.1 mV below zero. Fix: the threshold
    at -33.525 mV, within 0.2 codes of the least tail, where the five corners' codes agree with
    the reference (runs/threshold-centring.md, runs/convergence-trial-threshold.md).
70. **The iip3 bench's second transient saw the release.** With reset released at 110 ns inside
    the two-tone run, a buffer's edge fell in the window and moved IIP3 by 0.015 dB. Fix: rst_n
    held low in that transient.
71. **A trip search with one strobe a step read the trip 0.04-0.19 dB high.** The circuit's
    decisions after the first carry the kickback of the strobe 50 ns before. The shortened
    search keeps two strobes a step (runs/r12-ci-time.md).
72. **The power window could leave the run unnoticed.** The post shortened the window to the
    run's end when a transient stopped early. Fix: it fails instead.
73. **The stock flow stopped in CI's first run with the configurations side by side.** `make
    signoff` now runs the three sign-off configurations as `make -j 3` targets, and the flow
    script's own make inherited the job slots: the stock flow ran its steps in parallel and
    stopped on a floorplan file not yet made, so logic_route, logic_setup and logic_hold gave no
    value (clean-clone run of 896c0c9). Fix: flow/run_flow.sh clears MAKEFLAGS before the flow.

## DAC layout (review E5, E6)

74. **The DAC's supply and steered currents exceeded the kit's ratings.** The vdd spine was one
    0.30 um Metal3 strip carrying 51 units of iref (0.68 mA at 125 C, rated 0.6 mA at that width
    in table 2.15 of the kit's process specification), and vb and dump met their tracks through
    single Via2 cuts at up to 0.54 mA (0.4 mA a cut). Nothing measured current density; the
    new figure of layout/rules.py read 1.128 (vdd), 1.360 (vb) and 1.028 (dump) on that layout.
    Fix: a 2 um Metal4 strap over the vdd spine with a Via3 at each row, 0.8 um Metal3 spines
    and 0.6 um Metal2 tracks for vb and dump with Via2 arrays of four and six, two-cut stacks on
    the substrate ties' vss, and the figure as the project row layout_current_density.
75. **The replica diode was not drawn like M1.** XMD's four fingers sat on a 2.3 um active
    area without dummies, beside other devices, while M1's 84 fingers sit between dummy
    fingers. The core's current is 21 times the replica's only if the fingers are equal, and
    no model here sees diffusion length or edge effects, so no simulation could show the gap.
    Fix: XMD and XMDD drawn with M1's finger (2 um x 0.13 um), pitch (0.51 um) and orientation,
    a shorted dummy finger at each end and source strips at both ends, as M1's row.

## Core layout resistance (review E2)

76. **The signed-off core carried no wire resistance, and its layout had plenty.** Extracted
    with resistance, the core alone read NF 2.70 dB against 2.29 dB capacitance-only at typical,
    3.37 against 2.88 dB at fast_hot, and 0.49 dB less S21. layout/netres.py on that extraction
    found 3.5 ohm from rfin's pin to Cdc (single TopVia cuts), 7.3 ohm from lg2's pin to M1's
    gates (a Metal1 bar fed by one via stack at each end), 11.7 ohm from M2's gates to Cg2 and
    1.65 ohm from vss's pin to the capacitors' bottom plates. Fix: M1's gate strapped on Metal2
    and taken up to a TopMetal1/TopMetal2 bar by posts of cut arrays every ~9 um, ls crossing on
    Metal3-Metal5 ribbons between them; rfin onto a Metal5 plate along Cdc's side through TopVia
    arrays; M2's gate strap stacked to TopMetal2 each side of ld's riser; the ring strapped to
    Metal5 with a vss pin on each column and M1's body tied under the ls strap. The same pins
    now read 0.20, 0.66, 0.44 and 0.41 ohm, and lna_core signs off on its rc extraction with an
    NF row (runs/extraction-rc.md).

## Ground return and the two views (review E3, E7)

77. **K fell towards 1 with the package's ground return.** With 0.05 ohm and 0.2 nH from vss to
    the bench's ground in the fixture, K at typical read 1.10 at 10 GHz and 1.009 at 20 GHz at all
    three codes: the shared inductor and the pads' capacitance make a nearly lossless reciprocal
    path that takes over above 10 GHz, where K tends to 1 from above. The calibrated code rose by
    5 to 6 (18 at typical, 13 at fast_hot), the return degenerating the core further. Fix: the
    core re-sized with the return in the sizer's deck (on-chip Ls 0.4 to 0.2 nH), and the project
    row k_stability_20ghz.
78. **The sizer's deck read K below 1 near 13 GHz.** Its vdb and vthr were ideal sources to the
    bench's ground: with the return they carried its bounce straight into the detector's gates
    (K 0.9993 at 13 GHz; 1.13 at 10 GHz with the detector removed). Fix: 1 kohm in each, as the
    fixture has them (K 1.006 at 20 GHz, lowest).
79. **The schematic's view of M1 mismatched the input by 4 dB.** The sizer sized the input on the
    finger-by-finger view only; as one device of 84 fingers M1 carries 79 fF less gate
    capacitance, and S11 read -5.9 dB at fast_hot in that view (-10.2 dB finger by finger; the
    sizer's deck with the return). Fix: the sizer evaluates both views at every corner and holds
    S11 at -9 dB in each.
80. **The redrawn core lost 0.8 dB of gain against the sizer's wiring table.** The first sizing
    with the return used the wiring of c3a723d's layout; on the E2 layout (lg2 to ls 10 to 41 fF,
    g2 to vss 50 to 70 fF) the calibrated codes were 18, 28, 24, 16 and 10 at the five corners.
    Fix: the sizer reads its wiring from the extraction of the layout as drawn (run 2).
81. **Run 2 sized K at typical only and lost it at the hot and fast corners.** Its core
    (nf2 52, Ld 4.2 nH) read K 0.994, 0.973 and 0.912 at typical, fast_cold and fast_hot in the
    whole circuit (code 31 near 1.4 GHz). Fix: K at codes 0 and 31 at every corner in the sizer,
    1.2 below 5 GHz (run 3, from run 2's values): 1.0115 worst in the whole circuit. The sizer's
    deck reads K in that region from 0.03 below (run 2's values) to 0.3 above (run 1's) the
    whole circuit's, so the binding row is checked on the whole circuit.
82. **The sizer's first run with a start point ended without its record.** A new local `start`
    (the start chromosome) shadowed the run's start time, and the elapsed time raised TypeError
    after the final simulation. Fix: renamed; the run was repeated.
83. **A 60 ns reset hold failed the calibration after a real power-up.** With the supply ramped
    from 0 V over 20 ns (iref rising with it) and reset released 60 ns later, the cal bench landed
    12, 11 and 7 LSB from the sweep's best code at slow_cold, slow_hot and fast_cold, with S21 at
    11.06 and 10.82 dB at the slow corners. Every bench had started from the operating point, so
    the 60 ns hold had covered the tone alone. After the ramp the bias mirror's input node (320 um2
    of 8 um gates) charges from iref alone, and det - ref comes within 50 uV of its final value only
    502-523 ns after the ramp starts, its last part decaying with a time constant of about 50 ns.
    Fix: the datasheet's hold after vdd reaches its final value is 510 ns, held by the rows
    powerup_code and powerup_function at every corner (runs/powerup.md). Of the two repairs, the
    stated hold was chosen over a start-up path in the mirror: it changes no circuit, layout or
    signed-off figure.
84. **ngspice stopped at a strobe past about 480 ns at a 10 ps largest step.** With the release at
    530 ns, the cal bench stopped with 'timestep too small' (timestep 1.25e-23 s) at the first
    strobe, 607.5 ns, at all five corners. A run from the operating point released at 510 ns
    stopped at its first strobe (587.5 ns), and so did one with the clock's edges moved by 0.1 ns
    (607.6 ns). The same deck ran through at 9 ps (five corners) and at 11 ps (typical, to 640
    ns). ngspice's smallest step is 1e-11 of the largest (1e-22 s at 10 ps), below the spacing of
    double-precision times past 477 ns (1.06e-22 s); why the step falls that far at the strobe
    was not found. Fix: the power-up rows run at a 9 ps largest step (t_max), which chose the same
    codes as 10 ps from the operating point at the five corners (runs/powerup.md).
85. **CI took 1801 s with the power-up rows.** Their five runs (885 ns at 9 ps, 309-328 s each)
    came last in signoff/alfselfcal.toml, so signoff queued them last, and they alone made the spec
    group's last five minutes (the clean-clone run of 8f1eafd). Fix: the power-up rows come first
    of the project's rows; the clean-clone run of 2c1fd5f took 1748 s (runs/r12-ci-time.md).
