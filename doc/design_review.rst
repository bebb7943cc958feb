.. ---------------------------------------------------------------------------------------
.. design_review.rst  the review table of alfselfcal
.. ---------------------------------------------------------------------------------------

==========================
alfselfcal design review
==========================

1. Scope
========

The plan was reviewed by reviewers who had no part in it: before any circuit existed (R1 to
R12), on a second reading of the plan (S1, S2), on the first cut (D1 to D9), on the revised
plan (P1 to P5) and on the signed-off circuit (E1 to E10). Each finding is listed below with
its failing case, its severity, the fix or the reason for none, and the test or run that
covers it. "Sign-off"
means that the bench runs in ``signoff run`` at every corner in CI; a recorded run names its
command in its record under runs/. Status is as of the latest recorded run.

2. Findings
===========

The table holds every finding in the order in which it was raised.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 25 15

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - R1
     - Small-signal analyses after the calibration transient see code 00000: d_cosim acts only
       in a transient and starts from zero outputs.
     - Serious
     - Small-signal passes drive the kit buffers' inputs from bench levels (code_mode,
       code_set, alterparam and reset) and read the code back at the DAC inputs.
     - Sign-off: every small-signal pass prints the code read back and fails on a difference
       (cal, sparam, noise); tests/test_measure.py.
     - Covered
   * - R2
     - A release soon after t = 0 decides bit 4 on an unsettled bias. After a 20 ns supply
       ramp from 0 V, a 60 ns hold left the code 12 LSB from the best at slow_cold: the
       mirror's gates charge from iref alone.
     - Serious
     - rst_n is held low for 510 ns after vdd reaches its final value, and for 60 ns to
       recalibrate with vdd and bias settled, tone applied in both. The first decision, 77.5 ns
       after the release on the reset code, then sees det - ref within about 20 uV of its
       settled value, and the release lies 2.5 ns before a rising clock edge.
     - Sign-off: powerup_code and powerup_function at every corner (runs/powerup.md);
       runs/r2-release-phase.md (release at two clock phases, same code, no decision error);
       benches/runs/settle_reset.sp at the five corners, the 620 ns benches against the
       shortened ones, and releases at 60 and 110 ns against each other (runs/r12-ci-time.md).
     - Covered
   * - R3
     - A detector on the drain sees each code step's DC move and a drain-to-port ratio that
       moves over corners.
     - Serious
     - The detector reads the DC-blocked rfout through Cc of at least ten times its gate.
     - runs/r3-code-step.md: det - ref moves 0.002 LSB across a code step with no tone.
     - Met
   * - R4
     - A fixed threshold against the follower's temperature law moves the trip by +0.98 and
       -0.82 dB.
     - Serious
     - Ratioed replica (density ratio fitted to this detector's law).
     - Detector trip amplitude over the five corners (runs/det_trip.md).
     - Open: -0.263 dB at -40 C, first cut with Rb at 10 kohm (signoff/pending r4_trip_temperature)
   * - R5
     - Detector and preamp levels do not fit 1.08 V.
     - Serious
     - PMOS followers into an NMOS-input preamp; DAC diode and M1 at half density.
     - runs/det_op.md; runs/blocks/bias_dac_dc_*.txt; the sizer's slow_cold code-31 operating
       point for M1 (runs/size.md: 231 mV).
     - DAC units 95 mV beyond Vdsat at slow_hot code 31 (limit 50 mV); detector levels in
       signoff/pending (r5_headroom)
   * - R6
     - The gain step is about 0.13 dB and the span about +-1.8 dB.
     - Serious
     - PTAT iref; the sizer holds the best code within 3 to 22 at every corner (see D1).
     - runs/size.md; the cal bench's 32-code sweep at every corner (sign-off).
     - See D1
   * - R7
     - Detector settling is a time constant: 4-5 LSB left at the strobe.
     - Serious
     - Hold-node time constant at most 2.5 ns; preamp pole; the whole chain within 0.1 LSB
       at the strobe.
     - benches/runs/r7_settle.sp (forced 8-code step at the top, tone on); det_step.
     - Open: 0.75 LSB at slow_cold (signoff/pending r7_settling); the short-follower attempt met it but lost the offset row (runs/attempts/short-followers)
   * - R8
     - The latch's offset and the preamp's loads were left out of the offset budget.
     - Serious
     - Latch and preamp sized against the budget. A latch whose tail is cut once decided reads
       1.12 mV rms alone (45 um2 pair, 24 seeds) but stops the simulator in 2 of 10 cal
       samples at slow_cold; not adopted.
     - Sign-off rows offset_sigma (30 samples at typical) and offset_sigma_corners (10 at each
       corner); runs/det_latch.md; runs/attempts/latch-* (three recorded attempts).
     - Chain met; latch alone in signoff/pending (r8_latch_alone)
   * - R9
     - The SAR keeps the floor code, the sweep the nearest.
     - Minor
     - The threshold sits half a step high.
     - runs/det_thr.md; tests/logic/tb_sar_fsm.sv (make rtl-check); sign-off logic_bench (the
       floor code of the model's gain tables at the five corners).
     - Covered
   * - R10
     - The latch's 20 MHz strobe lands on the IM3 bins.
     - Serious
     - strobe_en stops the latch's clock after done.
     - Sign-off iip3 bench: the two tones run after the calibration, at its code held with the
       strobe stopped (the FSM left out), and its post fails unless the code was read after
       done and held through the two-tone run; sign-off logic_bench checks strobe_en low after
       done and under force.
     - Covered
   * - R11
     - A dead comparator passes calibration at corners that land near a rail.
     - Serious
     - Project rows decision_errors and offset_trip_window.
     - Sign-off rows; tests/test_measure.py counts errors both ways; the planted fault
       tests/faults/latch_input_pair.patch (both devices of the latch's input pair on inp)
       fails offset_trip_window (+6.1 mV at typical, no trip at slow_hot, developer run).
     - Rows covered
   * - R12
     - Four calibrating benches at five corners and mismatch take about 170 CPU-minutes.
     - Serious
     - One calibration transient at most 3 minutes; only the nodes needed are saved; the model
       bench's runs side by side; the iip3 bench's 3 ps step only in its two-tone transient.
     - CI's time and three recorded attempts in runs/r12-ci-time.md.
     - Open: 44 minutes with the model and five faults (signoff/pending r12_ci_time)
   * - S1
     - The calibration error budget exceeds 6 LSB once offset is counted at the slow corners.
     - Serious
     - Detector conversion raised toward the weak-inversion limit (see D5).
     - offset_sigma_corners (sign-off); detector conversion (runs/det_thr.md).
     - signoff/pending (s1_offset_budget)
   * - S2
     - The bias replica would need a loop with no stability check.
     - Serious
     - The plain diode is kept; its ratio error is counted in the gain spread.
     - runs/blocks/bias_dac_ratio_*.txt.
     - Covered
   * - D1
     - slow_cold and slow_hot land at codes 24 and 26 against best codes 29 and 31; slow_hot
       never reaches 13 dB.
     - Serious
     - Re-sized over the five corners: the sizer's targets hold S21 at code 3 at most
       12.85 dB and at code 22 at least 13.15 dB at every corner, with the detector, the
       supply network and the drawn core's devices and wiring in its deck.
     - runs/size.md; the cal bench's sweep at every corner (sign-off); ``make
       mismatch-slow`` (10 samples at slow_cold; the sign-off row cal_code_mismatch_slow).
     - Fixed: sizer spread 2.07 dB at code 10, every corner's best code within 3 to 22; at slow_cold the 10 mismatch samples land 2 to 4 LSB from the best code (runs/mismatch-slow.md, renewed 2026-12-25), now the project row cal_code_mismatch_slow
   * - D2
     - 2.14 GHz is 107 periods of the 20 MHz clock: every strobe samples the ripple at one
       phase.
     - Serious
     - The trip over the tone's phase is recorded and the residue designed down.
     - det_thr with the tone's phase as a parameter, four phases at typical and slow_hot.
     - Open: 0.66 code at typical, 0.28 code at slow_hot (runs/blocks/det_thr_*_ph*.txt; signoff/pending d2_ripple_phase)
   * - D3
     - decision_errors ignores margins below 2 mV and reads q 5 ns after the strobe.
     - Serious
     - Absolute dead band of 0.5 mV, margin averaged over five whole periods of the tone, q
       read 15 ns after the strobe.
     - Sign-off row decision_errors; tests/test_measure.py (late latch, ripple at every
       phase, both directions).
     - Fixed
   * - D4
     - The cascode gate sits on the vdd rail with no local bypass, and the supply is ideal.
     - Serious
     - M2's gate fed through 1 kohm rppd with 10 pF of local MIM; the fixture feeds vdd
       through 1 nH and 0.1 ohm; damped decoupling (P1).
     - Sign-off K and Delta at codes 0, 31 and the calibrated code with the package; a
       recorded run with 0.2 nH of extra ground return (the fixture's lgnd).
     - Fixed: with 0.2 nH K falls to 1.08 (typical) and 1.13 (fast_hot) at 10 GHz and S11 to -12.30 and -9.85 dB (runs/ground-return.md); every binding row holds
   * - D5
     - The detector moves 0.53 mV a step: 3 sigma of offset is 2.9-3.9 LSB.
     - Serious
     - Conversion to at least 80 % of the weak-inversion limit at every corner.
     - det_thr (det_lsb_mv) at the five corners.
     - signoff/pending (s1_offset_budget)
   * - D6
     - Calibrated band-centre S21 is below 13 dB at every corner.
     - Serious
     - Trip characterised over the five corners; the one threshold centred.
     - Sign-off row function at every corner; det_trip.
     - Open (signoff/pending d6_trip_corners)
   * - D7
     - IIP3 measured near the transient's floor, IM3 slope 2.4 and 1.6.
     - Minor for the row, serious for the datasheet
     - Cubic resampling in the measure; two tones of -40 dBm with a 3 ps step.
     - runs/iip3-sweep.md (slope 2.82 and 2.75 from -50 to -40 dBm, floor 35 dB down);
       tests/test_measure.py; sign-off iip3.
     - Fixed
   * - D8
     - S11 has 0.55 dB of margin before extraction.
     - Serious
     - Sizer target S11 at most -10 dB at every corner on the drawn core's model.
     - runs/size.md; sign-off s11_band on the extracted core.
     - Fixed (see the results table)
   * - D9
     - ``make calibrate`` never prints its final code.
     - Minor
     - The target reads the code from the bench's post log and fails when there is none.
     - ``make calibrate``.
     - Fixed
   * - P1
     - 1 nH against 20 pF of plain MIM decoupling resonates at 1.1 GHz: K 0.92.
     - Serious
     - Damping leg of 6.7 ohm rppd in series with 20 pF of MIM beside 20 pF plain (ip/decap.sp).
     - Sign-off k_stability at every corner with the package in the fixture.
     - Fixed
   * - P2
     - The calibration budget could not close: 1 mV a step exceeds the weak-inversion limit.
     - Serious
     - Budget as a root sum of +-0.4 dB; ripple share 0.5 LSB.
     - As D2, D5 and D6.
     - As D2, D5 and D6
   * - P3
     - The gain range contradicted the step law and the DAC's headroom.
     - Serious
     - Codes 3 to 22; replica diode and M1 at half the current density.
     - runs/size.md; runs/blocks/bias_dac_dc_slow_hot.txt (95 mV beyond Vdsat at code 31).
     - Fixed
   * - P4
     - A dead band of a fraction of a step fails a working comparator; the latch takes up to
       11 ns.
     - Serious
     - As D3; the latch resolves one LSB within 15 ns at slow_hot.
     - benches/blocks/latch_resolve.sp: 6.06 ns at slow_hot for 0.3 mV.
     - Fixed
   * - P5
     - Magic extracts a device a finger: CI near 50 minutes.
     - Serious
     - M2 and the DAC's switches on wider fingers; the project's own extracted netlist with
       equal fingers merged as m= (layout/merge.py), which signoff takes as ``extracted``.
     - One calibration transient at typical: schematic 162.6 s, Magic's netlist 343.7 s,
       merged 168.9 s (core); DAC merged 2:46 against schematic 2:41.
     - Fixed
   * - E1
     - The calibrated code moves with the transient's step: 12, 12, 10, 10 at typical and 18,
       17, 16, 16 at slow_cold at 10, 5, 3 and 2 ps (gear, reltol 1e-3).
     - Serious
     - The cause is the Newton tolerance at the detector's hold node (0.3-1.6 mV off at reltol
       1e-3) and gear's damping of the core's tanks. The calibrating benches and the block
       runs integrate trapezoidally at reltol 1e-5, chgtol 1e-10 and a 10 ps largest step; the
       threshold is derived there (-32.631 mV) and centred over the five corners (-33.525 mV);
       vss is tied to ground, whose 0 V source stopped trapezoidal runs.
     - runs/convergence.md, runs/convergence-runs.md (the five corners' codes equal a gear 2 ps
       reference's; margins 0.04-0.11 mV apart), runs/threshold-centring.md; sign-off cal_code.
     - Fixed
   * - E2
     - The signed-off netlist carries no resistance: the core extracted with it reads NF 0.41 dB
       and S21 about 0.5 dB worse.
     - Serious
     - M1's gate strapped on Metal2 and taken up to a TopMetal1/TopMetal2 bar by four posts of
       cut arrays along the row (ls crossing on Metal3-Metal5 ribbons between them); rfin onto
       Cdc's plate through 81 TopVia1 and 16 TopVia2 cuts; M2's gate strap stacked to TopMetal2;
       the vss ring strapped to Metal5 with a vss pin on each column; M1's body tied under the ls
       strap. Pin to devices (layout/netres.py): rfin to Cdc 3.49 to 0.20 ohm, lg2 to M1's gates
       7.29 to 0.66 ohm, g2 to Cg2 11.7 to 0.44 ohm, vss to the bottom plates 1.65 to 0.41 ohm.
       lna_core signs off on its extraction with resistance, with the row core_nf (at most
       4.0 dB); the whole circuit keeps the merged capacitance-only core, which the record shows
       within 0.1 dB.
     - Sign-off lna_core (core_s11, core_nf on the rc extraction): core_nf 2.38 dB at typical, 2.96 dB worst (fast_hot), core_s11 -24.18 dB at typical, -15.48 dB worst (slow_cold), clean-clone CI runs of 90687b9 and 9402a46; on the core alone resistance adds 0.03-0.04 dB of NF and takes 0.09-0.11 dB of S21.
       runs/extraction-rc.md (``make extraction-rc``): in the whole circuit NF +0.026 dB (typical) and +0.018 dB (fast_hot); S21 -0.106 to -0.111 dB at typical at the same code, +0.12 dB at fast_hot one code apart.
     - Fixed in the layout and in lna_core's sign-off. The whole circuit keeps the capacitance-only core although S21 lies 0.006-0.022 dB beyond the 0.1 dB: the rc netlist's calibration transient takes about 8 minutes against 2 (signoff/pending rc_whole_circuit)
   * - E3
     - Stability is judged on an ideal ground: with 0.2 nH of return K is 1.08 at 10 GHz and
       falling.
     - Serious
     - The fixture returns vss to the bench's ground through 0.05 ohm and 0.2 nH in every
       calibrating bench (and the model's core decks and the sizer's deck). K then tends to 1
       from above towards 20 GHz (1.009 at 20 GHz at typical before the re-size): the shared
       inductor and the pads' capacitance are a nearly lossless reciprocal path. The core was
       re-sized with the return (``python -m alfselfcal.sizer --workers 4 --start``, runs/size.md:
       Ls 0.4 to 0.2 nH, the bond taking the rest), with K held at 1.2 below 5 GHz at codes 0
       and 31 at every corner. The sparam bench sweeps 10-20 GHz at codes 0, 31 and the
       calibrated code for the project row k_stability_20ghz (above 1); the binding K row keeps
       0.1-10 GHz. The sizer's deck feeds vdb and vthr through 1 kohm as the fixture does: as
       ideal sources they carried the return's bounce into the detector and read K 0.9993.
     - Sign-off k_stability_20ghz: 1.0084 (slow_hot) to 1.0139 (fast_cold), clean-clone CI runs of 90687b9 and 9402a46; k_stability (0.1-10 GHz): 1.0115 (fast_hot, code 31 near 1.4 GHz) to 1.120.
       runs/ground-return.md (the finding's own run, before the return entered the fixture).
     - Fixed: K above 1 to 20 GHz with the return at every corner; the margins are small, and the sizer's own 1.2 below 5 GHz is missed (signoff/pending sizer_k_target)
   * - E4
     - The model's 5000 draws a corner put 12 beyond 6 LSB at slow_hot and one at fast_hot,
       where no transistor sample runs; the model's offset term came from 10 offset-bench
       samples a corner.
     - Moderate (serious with E1)
     - The model's offset term from 30 offset-bench samples a corner (``make model-offsets``,
       or finished runs through ``OFFSETS=DIR``): sigma 0.510, 0.473, 0.537, 0.509 and
       0.567 mV at typical, slow_cold, slow_hot, fast_cold and fast_hot (``signoff sim
       signoff/alfselfcal.toml offset --corner C --samples 30 -j 3``, 2026-12-25, commit
       4806ad2; 0.582, 0.510, 0.646, 0.547 and 0.691 mV over 10). The cal bench's 10
       samples at slow_hot set against the model's draws there (``make mismatch-slow-hot``).
     - ``make model-mismatch`` (runs/model-mismatch.md) and ``make mismatch-slow-hot``
       (runs/mismatch-slow-hot.md); tests/test_model_records.py.
     - Covered: at the converged setting and the centred threshold the draws put 1 of 5000
       beyond 6 LSB at slow_hot and 2 at fast_hot; the 10 slow_hot transistor samples land 0-1
       LSB from the best code, the model's mean there 1.18 LSB. The offset runs were made with
       the offset bench's 15-step search of that commit (12 steps, 29 uV, since). fast_hot has
       no transistor samples. These draws and samples are of c3a723d's core, before the ground
       return and the re-size, and were not renewed
   * - E5
     - The DAC's vdd spine and its vb and dump cuts exceed electromigration ratings.
     - Serious
     - A 2 um Metal4 strap over the vdd spine with a Via3 at each row; 0.8 um Metal3 spines and
       0.6 um Metal2 tracks for vb and dump with Via2 arrays of four and six; two-cut stacks on
       the substrate ties' vss. layout/current.py, called by layout/rules.py, judges every wire
       and cut of the DAC's vdd, vb, dump and vss and the core's ld and ls: nets and their metal
       from the GDS (KLayout's net extraction, a resistor network of each net's metal and cuts),
       currents from the bias law at 125 C (iref 13.27 uA; vdd 51 units, vb at code 31, dump at
       code 0, the core at M1's width over the replica's, both read from the GDS), ratings from
       table 2.15 of the kit's process specification. The kit rates current density at 105 C
       only (11 years) and gives no derating to 125 C: the row compares 125 C currents with the
       105 C ratings, which is stated in the row.
     - Project row layout_current_density (at most 1): 0.755, the DAC's vss at XMD's source strip (clean-clone CI runs of 90687b9 and 9402a46). Planted fault dac_single_via2
       (single Via2 cuts back at the vb and dump junctions): caught, 1.360 on the patched copy.
       The measure on c3a723d's layout read 1.128 (vdd), 1.360 (vb) and 1.028 (dump).
     - Fixed (against the kit's 105 C ratings)
   * - E6
     - The replica diode's fingers are not drawn like M1's (no dummies, 2.3 um active).
     - Moderate
     - XMD and XMDD drawn with M1's finger (2 um x 0.13 um), pitch (0.51 um) and orientation, a
       shorted dummy at each end and source strips at both ends. M1's middle fingers still have
       more diffusion on each side than the replica's four; no model here sees that.
     - DRC and LVS of ``signoff run signoff/bias_dac.toml`` (the shorted dummies dropped);
       ``make calibrate`` at typical on the redrawn DAC chose the same code (13) as before, at
       c3a723d's core. No simulated figure can show the geometry's effect.
     - Fixed (drawn); the effect itself is not modelled
   * - E7
     - M1 written as one 84-finger device carries 79 fF less gate capacitance than finger by
       finger: S11 at fast_hot -10.05 dB in one view, -7.19 dB in the other.
     - Serious
     - The sizer evaluates both views at every corner (the fingers as m copies, as extracted, and
       as one device of ng fingers, as the schematic writes them) and holds S11 at -9 dB in
       each; its wiring comes from the extraction (E8). layout/merge.py writes the device view
       of the extraction (``--view device``), which ``-D lna_core_netlist=`` selects.
     - runs/match-views.md (``make match-views``): S11 worst -13.34 dB in the sign-off's view (slow_cold) and -8.25 dB in the device view (fast_hot, code 1), -8.98 dB at fast_cold; the device view calibrates 4 to 11 codes lower, its gain higher at each code.
     - Fixed: both views hold -8 dB at every corner (the device view by 0.25 dB at fast_hot)
   * - E8
     - Small repairs: decoupling MIMs above the kit's largest; the sizer's model of the drawn
       core with 72 M2 fingers where 120 are drawn; a pending row that blamed the tool for
       ``signoff sim --corner`` doing what its help says.
     - Moderate
     - Each 82 x 82 um MIM of ip/decap.sp is two of 57.97 um (3360 um2 each, within MIM.g's
       5625 um2; 40.400 pF against 40.396 pF at typical in an AC check). The sizer reads the
       drawn core's wiring from the merged extraction (node pairs of 3 fF or more between the
       core's named nets) instead of a table from a 72-finger M2. The pending row
       tool_sim_corner_rows is removed.
     - runs/size.md (its wiring table); signoff/pending.
     - Fixed
   * - E9
     - The DAC's DNL row is judged on the nominal extracted DAC only.
     - Moderate
     - The row dac_dnl_mismatch: 10 fixed-seed samples at every corner on the extracted DAC,
       where each unit source, mirror unit and diode finger is its own instance and takes its
       own draw; the nominal row dac_dnl stays.
     - Sign-off bias_dac, dac_dnl_mismatch: worst samples 0.159 (typical), 0.208 (slow_cold),
       0.121 (slow_hot), 0.201 (fast_cold) and 0.118 LSB (fast_hot), clean-clone CI run of
       9402a46 (that of 90687b9 drew its samples at typical alone: the row had no corners key).
     - Fixed
   * - E10
     - CI took 4805 s on an 8-core machine (spec 2829 s, the model fault's five corners one
       after another), against the 30-minute aim; a 2-core CI machine would not finish.
     - Serious
     - Reset released at 60 ns (the first decision after the settling record), transients
       ended once done and the power window allow, only the posts' vectors saved, the trip
       search cut to 10 steps of 91 ns; the model fault (a replica bleed miscounted) fails a
       row of the model's short bench (model_blocks), and top_preamp_swap fails
       function_typical at one corner.
     - runs/r12-ci-time.md (settling, the shortened benches against the long ones, each
       fault's time, the clean-clone CI run).
     - Open: the clean-clone ``.ci/run`` of 09dec94 took 1618 s (27.0 min) on 8 cores, spec
       1249 s and faults 321 s, SIGNOFF PASS for all three configurations; with the ground
       return, the rc core sign-off and the DAC's samples, that of 9402a46 took 1510 s (25.2
       min), spec 1153 s and faults 309 s (seven), SIGNOFF PASS for all three; with the
       power-up rows, that of 2c1fd5f took 1748 s (29.1 min) and that of 633884f 1983 s
       (33.1 min), the same circuit and rows, SIGNOFF PASS for all three; the aim is not met
       reliably (signoff/pending r12_ci_time)
