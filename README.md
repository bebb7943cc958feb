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

RESULTS_TABLE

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
