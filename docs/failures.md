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
    A calibration bench then took 3.0 minutes (runs/r12-ci-time.md).
15. **A sixth strobe at done.** lclk = clk AND strobe_en gave a 0.7 ns pulse when strobe_en
    fell just after the rising edge that brings done. Fix: lclk = clk OR NOT strobe_en (the
    kit's sg13g2_nand2b_1): disabled, the latch's clock is held high.
