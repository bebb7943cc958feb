# alfselfcal

alfselfcal is a 2.11-2.17 GHz low-noise amplifier IP on IHP SG13G2 that trims its own gain at
power-up. An inductively degenerated cascode on sg13_lv NMOS takes its bias from a 5-bit
current DAC. A source-follower peak detector reads the output, and a preamplifier and a
StrongARM latch tell a successive-approximation state machine whether the gain is above
13 dB. Five clocks after reset is released the code is set. Supply 1.08-1.32 V, -40 to 125 C.

## 1. Block diagram

```
 50 ohm, -25 dBm 2.14 GHz                 20 MHz clk, rst_n, iref (PTAT), vdb, vthr
        |                                                |
 rfin --pad+ESD--[Csh, Cdc]--Lg--+ M1/M2 cascode +--Ld||Rt||Ct--[Ctap]--+--pad+ESD-- rfout
                  (feed at lg1)  |   lna_core    |                      |
                           vb <--+  Ls to vss    +  (M2's gate: rppd and 10 pF)   Cc
                            |                                           |
                        bias_dac <--code[4:0]-- sar_fsm <--q-- sa_latch <-- preamp <-- peak_det
                 (mirror, 5-bit DAC) (kit bufs) (Icarus,    (StrongARM)  (R-loaded) (PMOS det, ref)
                                                 d_cosim)
 vdd: 1 nH and 0.1 ohm of package into 20 pF of MIM and a damped 20 pF leg (ip/decap.sp)
```

The blocks are listed below with the form in which the sign-off simulates them.

| block | file | what it is | simulated as |
|---|---|---|---|
| lna_core | ip/lna_core.sp, layout/lna_core.py | M1 (84 fingers of 2 um) and M2 (120 of 5 um) cascode, input L-section, bias feed, cascode-gate bypass, tank Rt and Ct, output tap; values from the sizer (runs/size.md) | extracted layout |
| bias_dac | ip/bias_dac.sp, layout/bias_dac.py | PTAT iref mirrored into iref x (10 + code), steered into the replica diode that biases M1; vbn and vbp for the comparator chain | extracted layout |
| peak_det | ip/peak_det.sp | PMOS follower detector AC-coupled from rfout, ratioed replica | schematic |
| preamp | ip/preamp.sp | NMOS pair, gain about 10, pole below 2 ns | schematic |
| sa_latch | ip/sa_latch.sp | StrongARM deciding on clk's falling edge, set-reset stage holding q | schematic |
| sar_fsm | rtl/sar_fsm.sv | two-flop reset release, one bit a clock, done, strobe_en, force mode | Icarus through d_cosim |
| coils | ip/coil.sp | Lg, Ls, Ld: L in series with R for Q 10 at 2.14 GHz, outside the drawn core | lumped model |

The drawn cells are shown below (PNG from doc/layout_lna_core.py and doc/layout_bias_dac.py).

![lna_core layout](doc/layout_lna_core.png)
![bias_dac layout](doc/layout_bias_dac.png)

## 2. Results

RESULTS_TABLE

## 3. Set-up on a fresh machine

```
make calibrate          # start-up calibration on transistors at the typical corner; prints the final code
make test               # pytest, then `signoff run` on each configuration in signoff/, then the pending list
```

`make calibrate` draws and extracts the two drawn cells, then runs the cal bench: one
calibration transient of the whole circuit, then S21 at 2.14 GHz at all 32 codes. It takes
about 4 minutes on one core and ends with `final code N at typical`, or fails when no code was
printed. `make calibrate CORNER=slow_cold` runs another corner (typical, slow_cold, slow_hot,
fast_cold, fast_hot).

The project needs the machine's tools: **`signoff`** (the sign-off command; `signoff help`),
ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic and Netgen (which signoff calls), and
the IHP SG13G2 PDK under $PDK_ROOT. Python packages, the klayout module among them, come from
the registry (requirements.txt, into .venv by make). `.ci/run` installs what is missing and runs
`make test`. **Only a last line of SIGNOFF PASS from `signoff run` is signed off.** SIGNOFF OPEN
means that everything that failed stands in signoff/pending, which CI prints.

## 4. Make targets

The Makefile's targets are the user's verbs, listed in the following table.

| target | what it does |
|---|---|
| `make size` | the sizer (genetic search, then Levenberg-Marquardt) over the five corners; about 40 minutes on 3 workers; writes ip/lna_core.sp and runs/size.md |
| `make bench CORNER=...` | S-parameters, Rollett K, NF and IIP3 at one corner |
| `make calibrate CORNER=...` | start-up calibration on transistors; prints the final code |
| `make layout`, `make extracted` | GDS of the drawn cells into build/gds/, and their extracted netlists with equal fingers merged |
| `make crossings` | the cal and offset benches at the four crossings of benches/crossings.toml |
| `make mismatch-slow` | the cal bench's 10 fixed-seed samples at slow_cold |
| `make iip3-sweep` | the two-tone level sweep and the one-tone floor (runs/iip3-sweep.md) |
| `make test` | what CI runs |

`make model` and `make datasheet` are not built yet; they stand in signoff/pending.

## 5. Where things are

- `ip/`: the blocks and the top (ip/alfselfcal.sp), `rtl/`: the logic
- `layout/`: one klayout.db script a drawn cell, the finger merge, the own measure of LU.b and
  wide-line spacing (rules.py)
- `benches/`: the sign-off benches; block benches in `benches/blocks/`, recorded runs' decks in
  `benches/runs/`
- `alfselfcal/`: the sizer, the post scripts and measurements, the block-bench runner, the IIP3
  sweep
- `signoff/`: the configurations, the locked limits' and corners' copies, the pending list
- `doc/`: failures.md (each design failure, its cause and fix), design_review.rst (the review
  table), the layout pictures
- `runs/`: recorded runs; `tests/`: pytest, its cases, and the planted faults
