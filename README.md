# alfselfcal

A 2.11-2.17 GHz low-noise amplifier on IHP SG13G2 that trims its own gain at power-up:
an inductively degenerated cascode on sg13_lv NMOS whose bias comes from a 5-bit current
DAC; a source-follower peak detector on the output, a preamplifier and a StrongARM latch
tell a successive-approximation state machine whether the gain is above 13 dB, and five
clocks later the code is set. 1.08-1.32 V, -40 to 125 C.

This is a first cut: every block is hand-written transistors (schematic with estimated
wire loads), the loop trims the gain at the typical corner, and every row of the
specification is measured at every corner. Nothing is drawn yet; what is not met or not
built stands in `signoff/pending`.

## Block diagram

```
 50 ohm, -25 dBm 2.14 GHz                 20 MHz clk, rst_n, iref (PTAT), vdb, vthr
        |                                                |
 rfin --pad+ESD--[Csh, Cdc]--Lg--+ M1/M2 cascode +--Ld||Rt||Ct--[Ctap]--+--pad+ESD-- rfout
                  (feed at lg1)  |   lna_core    |                      |
                           vb <--+  Ls to vss    +            Cc (11 x the follower's gate)
                            |                                           |
                        bias_dac <--code[4:0]-- sar_fsm <--q-- sa_latch <-- preamp <-- peak_det
                 (mirror, 5-bit DAC) (kit bufs) (Icarus,    (StrongARM)  (R-loaded) (PMOS det, ref)
                                                 d_cosim)
```

| block | file | what it is |
|---|---|---|
| lna_core | ip/lna_core.sp | M1 (50 fingers of 2 um x 0.13 um) and M2 cascode; L-section, DC block, bias feed at lg1, tank Rt and Ct, output tap; values from the sizer's run (runs/size.md) |
| coils | ip/coil.sp | Lg, Ls, Ld: L in series with R for Q 10 at 2.14 GHz |
| bias_dac | ip/bias_dac.sp | iref (10 uA x T/300.15 K) mirrored into Idac = iref x (10 + code), steered into the replica diode whose gate is vb; vbn and vbp for the comparator chain |
| peak_det | ip/peak_det.sp | PMOS follower detector AC-coupled from rfout, replica at vthr with 1.375x its current density |
| preamp | ip/preamp.sp | NMOS pair 450 um2, loads of PMOS sources and rppd, gain ~10, pole < 2 ns |
| sa_latch | ip/sa_latch.sp | StrongARM deciding on clk's falling edge, set-reset stage holding q |
| sar_fsm | rtl/sar_fsm.sv | SystemVerilog SAR: two-flop reset release, one bit a clock, done, strobe_en, force mode |
| top | ip/alfselfcal.sp | pads and 2 kV ESD, coils, decoupling, kit buffers on every digital line, the logic through d_cosim (ip/sar_logic.sp) |

## Results

Every figure below is from CI's whole `signoff run signoff/alfselfcal.toml` (`.ci/run` on
a clean clone with an empty HOME, 2026-12-24, 10 min 9 s on 8 cores; runs/r12-ci-time.md;
an earlier whole run the same day gave the same figures), on schematic
transistors with estimated wire loads at the five corners (tt 1.2 V 27 C; ss 1.08 V -40
and 125 C; ff 1.32 V -40 and 125 C), the calibrated code being the one that the circuit
chose in each bench's own calibration transient. Nothing is extracted yet. In that run only
the rows whose parts are not built yet failed (model, logic bench and flow, layout rules);
they stand in signoff/pending, and the run ended SIGNOFF OPEN, not PASS.

| row | limit | typical | worst over corners (where) | status |
|---|---|---|---|---|
| S21 lowest in band, calibrated | >= 11.5 dB | 12.66 dB | 12.24 dB (slow_cold) | met |
| S21 highest in band, calibrated | <= 14.5 dB | 13.05 dB | 13.05 dB (typical) | met |
| S11 worst in band | <= -8 dB | -13.45 dB | -8.55 dB (fast_hot) | met |
| NF at 2.14 GHz (.noise, source at 290 K) | <= 4.5 dB | 2.81 dB | 3.58 dB (fast_hot) | met |
| IIP3, two tones 2.13/2.15 GHz after done | >= -12 dBm | -2.37 dBm | -3.78 dBm (fast_cold) | met |
| Rollett K, 0.1-10 GHz, codes 0, 31, calibrated | > 1 | 10.93 | 7.99 (fast_hot) | met |
| abs(Delta), same | < 1 | 0.958 | 0.961 (fast_cold) | met |
| calibration time after release | <= 500 ns | 303.1 ns | 303.3 ns (slow_cold) | met |
| calibrated code against the sweep's best | <= 6 LSB | 1 LSB | 5 LSB (slow_cold, slow_hot) | met |
| same, 10 mismatch samples at typical | <= 6 LSB, <= 500 ns | 0-2 LSB, 303.1 ns | 2 LSB (sample 8) | met |
| power after calibration, 1.2 V 27 C | <= 13 mW | 7.52 mW | (typical only) | met |
| offset sigma, 30 samples at typical | <= 0.7 mV | 0.510 mV | (typical only) | met |
| function: band-centre S21 at the chosen code | 11.5-14.5 dB | 12.87 dB | 12.55 dB (slow_cold) | met |
| decision errors (project row, R11) | 0 | 0 | 0 | met |
| offset trip point with no RF (project row, R11) | -24 to -8 mV | -14.51 mV | -11.09 mV (slow_cold) | met |
| offset sigma, 10 samples at each corner (project row) | <= 0.7 mV | 0.510 mV | 0.691 mV (fast_hot) | met |
| model, logic bench and flow, layout rules | | | | not built (pending) |
| stretch: S11 <= -10 dB | | -13.45 dB | -8.55 dB (fast_hot) | missed (gates nothing) |
| stretch: NF <= 3.0 dB at typical | | 2.81 dB | | met |
| stretch: gain step near the chosen code | | 0.150 dB | 0.038-0.218 dB | printed |

Budgets and review runs still open (R4, R5, R6, R7, R8 and the second review's case 1) are
listed with their figures in signoff/pending and docs/review.md.

## Set-up on a fresh machine

```
make calibrate          # start-up calibration on transistors at the typical corner; prints the final code
make test               # pytest, then `signoff run` on each configuration in signoff/, then the pending list
```

`make calibrate CORNER=slow_cold` runs another corner (typical, slow_cold, slow_hot,
fast_cold, fast_hot). `make bench CORNER=...` prints S-parameters, Rollett K, NF and IIP3
at one corner; `make size` runs the sizer (about 8 minutes on 4 workers). `make model` and
`make datasheet` are not built yet (signoff/pending).

The project needs the machine's tools: **`signoff`** (the sign-off command; `signoff help`),
ngspice 45 with XSPICE and d_cosim, Icarus Verilog, and the IHP SG13G2 kit under
$PDK_ROOT. Python packages come from the registry (requirements.txt, into .venv by make).
`.ci/run` installs what is missing and runs `make test`.

**Only a last line of SIGNOFF PASS from `signoff run` is signed off.** SIGNOFF OPEN means
that everything that failed stands in signoff/pending, which CI prints.

## Where things are

- `benches/`: the sign-off benches (cal, sparam, noise, iip3 through benches/fixture.sp;
  offset), block benches in `benches/blocks/`, review runs in `benches/runs/`
- `alfselfcal/`: the sizer, the post scripts and measurements, the block-bench runner
- `signoff/`: the configuration, the locked limits' copy, the pending list
- `docs/`: failures.md (each design failure, its cause and fix), review.md (the review
  table)
- `runs/`: recorded runs (sizer, block runs, review runs, CI time)
