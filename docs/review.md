# Review table

Each finding of the design reviews of the plan, the test or run that covers it, and its
status. R1 to R12 are the first review's (alfselfcal design review of the plan); S1 and S2
are the second review's cases (filed as an issue, found by reading, nothing simulated).
"Sign-off" means the bench runs in `signoff run` at every corner in CI; block runs are
recorded under runs/ and name their command. Everything is on schematic transistors with
estimated wire loads; nothing is drawn or extracted yet.

| id | finding | test or run | status |
|---|---|---|---|
| R1 | small-signal analyses never see the calibrated code | every small-signal pass (sparam: calibrated, 0, 31; noise; the cal bench's 32-code sweep) sets its code by bench DC levels (code_mode/code_set, alterparam and reset) and `alfselfcal.post` reads it back at the DAC inputs at each operating point and fails on a difference (sign-off); tests/test_measure.py reads codes back from known levels, MSB first, and fails on an undecided level; runs/blocks/sar_logic_hook_typical.txt | covered |
| R2 | reset at t = 0 | the benches hold rst_n low 210 ns with supply and tone up (benches/fixture.sp); release at two clock phases: runs/blocks/sar_logic_smoke_typical_rel203n.txt and _rel228n.txt (logic and DAC), and runs/r2-release-phase.md (the whole circuit's cal bench at t_rel = 210 and 237.5 ns) | covered |
| R3 | detector on the drain: DC steps and a moving drain-to-port ratio | the detector reads rfout through Cc = 2.4 pF, 11x the follower's 210 fF (runs/det_cin.md); the code-step transient with no tone at the top level: runs/r3-code-step.md, det - ref moves 0.002 LSB against 0.1 | met |
| R4 | a fixed threshold against the follower's temperature law | runs/det_trip.md: trip amplitude at -40, 27, 125 C: -0.263, 0, -0.198 dB against 0.25 dB; the replica ratio is 1.375 (the plan's 2 over-corrected this detector: docs/failures.md) | **open**: -40 C misses by 0.013 dB (signoff/pending) |
| R5 | detector and preamp levels don't fit 1.08 V | runs/det_op.md (every device of peak_det, preamp, sa_latch at the five corners), runs/blocks/bias_dac_dc_*.txt (every DAC device), the sizer's slow_cold code-31 operating point for M1 (runs/size.md) | **open**: fast_cold preamp loads 72 mV; slow_hot DAC units at code 31 in triode (signoff/pending) |
| R6 | the gain step is ~0.13 dB and the span +-1.8 dB | the sizer prints S21 at codes 0, 10, 31 and dS21/dcode (runs/size.md); S21 at the nominal code at the five corners from the cal bench's 32-code sweep: runs/r6-nominal-code.md | **open**: code 10 spans 10.65-13.60 dB against 13 +- 1.4 dB (signoff/pending) |
| R7 | detector settling is a time constant | runs/det_step.md (det and preamp settled to 0.1 LSB within 21 ns at typical); bias node: runs/blocks/bias_dac_settle_*.txt | **open**: the core's gate node settles in 21.5 ns (typical) and 26.0 ns (slow_cold) against 25 ns (signoff/pending) |
| R8 | latch offset and preamp loads left out of the offset budget | offset bench, 30 samples at typical (sign-off row offset_sigma); the latch alone: runs/det_latch.md | **open**: the latch alone reads 2.1 mV rms against 1.2 mV (signoff/pending); the chain meets its row |
| R9 | the SAR keeps the floor code | the threshold sits half a step high (13.065 dB: runs/det_thr.md, written in benches/fixture.sp); tests/logic/tb_sar_fsm.sv lands on the floor code for all 32 thresholds (make rtl-check) | covered; the self-checking logic bench around the model is a later part (pending) |
| R10 | the latch's 20 MHz strobe lands on the IM3 bins | strobe_en stops the latch's clock after done (lclk = clk OR NOT strobe_en); the iip3 bench switches to two tones at 580 ns and its post fails if done came later | covered |
| R11 | a dead comparator passes calibration near a rail | project rows: cal.decision_errors = 0 at every corner, offset.trip_mv within -24..-8 mV at every corner (signoff/alfselfcal.toml); tests/test_measure.py counts errors in both directions | row covered; the planted stuck comparator is a later part (pending) |
| R12 | CI time | runs/r12-ci-time.md: one calibration transient at typical takes 122 s on one core (against 3 minutes), and CI's whole time | met for the transient; CI's time recorded |
| S1 | calibration error budget exceeds 6 LSB once offset is counted at slow corners | project row offset_sigma_corners: the offset bench's sigma over 10 samples at every corner (signoff/alfselfcal.toml); the detector moves 0.53 mV a step (runs/det_thr.md), so 3 sigma of 0.51 mV is ~2.9 LSB against the plan's 1.8 LSB | **open**: the budget is exceeded (signoff/pending) |
| S2 | the bias replica needs a loop with no stability check | the plain diode is kept (no loop, so no stability or start-up row); its drain-voltage ratio error is measured: runs/blocks/bias_dac_ratio_*.txt, I(M1)/Idac/25 from 0.888 to 1.081 over codes, supplies and corners, -0.31 to +0.20 dB of S21 through S21 ~ I^0.3, counted in the gain spread | covered |
