# alfselfcal

alfselfcal is a 2.11-2.17 GHz low-noise amplifier IP on IHP SG13G2 that trims its own gain at
power-up. An inductively degenerated cascode on sg13_lv NMOS takes its bias from a 5-bit
current DAC. A source-follower peak detector reads the output, and a preamplifier and a
StrongARM latch tell a successive-approximation state machine whether the gain is above
13 dB. The code is set, done rises and the latch's clock stops on the seventh rising edge of clk
after reset is released, at most 350 ns later. Supply 1.08-1.32 V, -40 to 125 C.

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
 vss: 0.05 ohm and 0.2 nH of package ground return to the board, shared by both ports and the supply
```

The blocks are listed below with the form in which the sign-off simulates them.

| block | file | what it is | simulated as |
|---|---|---|---|
| lna_core | ip/lna_core.sp, layout/lna_core.py | M1 (80 fingers of 2 um) and M2 (46 of 5 um) cascode, input L-section, bias feed, cascode-gate bypass, tank Rt and Ct, output tap; values from the sizer with the package's ground return and both views of M1 and M2 (runs/size.md); gate and bypass entries on via arrays and straps | extracted layout (capacitance only in the whole circuit, with wire resistance in its own sign-off) |
| bias_dac | ip/bias_dac.sp, layout/bias_dac.py | PTAT iref mirrored into iref x (10 + code), steered into the replica diode that biases M1 (drawn like M1's fingers, with dummies); vbn and vbp for the comparator chain | extracted layout |
| peak_det | ip/peak_det.sp | PMOS follower detector AC-coupled from rfout, ratioed replica | schematic |
| preamp | ip/preamp.sp | NMOS pair, gain about 10, pole below 2 ns | schematic |
| sa_latch | ip/sa_latch.sp | StrongARM deciding on clk's falling edge, set-reset stage holding q | schematic |
| sar_fsm | rtl/sar_fsm.sv | two-flop reset release, one bit a clock, done, strobe_en, force mode | Icarus through d_cosim |
| coils | ip/coil.sp | Lg, Ls, Ld: L in series with R for Q 10 at 2.14 GHz, outside the drawn core | lumped model |

The drawn cells are shown below (PNG from doc/layout_lna_core.py and doc/layout_bias_dac.py).

![lna_core layout](doc/layout_lna_core.png)
![bias_dac layout](doc/layout_bias_dac.png)

## 2. Results

Every figure below comes from the whole `signoff run` of each configuration in `.ci/run` on a
clean clone with an empty HOME (2026-12-26, commit 2c1fd5f), unless the row says otherwise.
Which cells each run extracted: lna_core and bias_dac were simulated on their extracted layouts
(capacitance only, equal fingers merged) and peak_det, preamp and sa_latch on schematic
transistors with estimated wire loads; signoff calls such a bench "on the schematic" because
one of its cells is a schematic. lna_core's own sign-off runs on its extraction with wire
resistance, bias_dac's on its own extraction with each unit its own instance. All five corners
were run (typical: tt 1.2 V 27 C; ss 1.08 V -40 and 125 C; ff 1.32 V -40 and 125 C), each bench
at the code that the circuit chose in its own calibration transient, with the package's supply
feed (1 nH, 0.1 ohm) and ground return (0.2 nH, 0.05 ohm) in the fixture. That run (1748 s, 29.1
minutes on 8 cores with nothing else running, 299 s of them the seven planted faults) ended
SIGNOFF PASS for alfselfcal, lna_core and bias_dac; a later one of the same circuit and rows
(633884f) took 1983 s, so the 30-minute aim is not met reliably (signoff/pending). Its figures, to the digits that the datasheet prints,
equal those of the clean-clone run of 9402a46 but for IIP3 at typical (-2.836 against -2.835
dBm), and it adds the two power-up rows, whose runs take a 9 ps largest step (runs/powerup.md).
The project's own budgets and review runs that stay open are listed in signoff/pending.

The calibrating benches integrate with the trapezoidal rule at reltol 1e-5 and a 10 ps largest
step (runs/convergence.md, a study of the previous core without the ground return, not
renewed). The detector threshold is centred over the five corners (runs/threshold-centring.md).

| row | limit | typical | worst over corners (where) | status |
|---|---|---|---|---|
| S21 lowest in band, calibrated | >= 11.5 dB | 13.16 dB | 12.67 dB (slow_cold) | met |
| S21 highest in band, calibrated | <= 14.5 dB | 13.54 dB | 13.54 dB (typical) | met |
| S11 worst in band | <= -8 dB | -17.37 dB | -13.34 dB (slow_cold) | met |
| NF at 2.14 GHz (.noise, source at 290 K) | <= 4.5 dB | 2.61 dB | 3.34 dB (fast_hot) | met |
| IIP3, two tones of -40 dBm at 2.13/2.15 GHz at the calibrated code, strobe stopped | >= -12 dBm | -2.84 dBm | -5.06 dBm (slow_cold) | met |
| Rollett K, 0.1-10 GHz, codes 0, 31, calibrated | > 1 | 1.090 | 1.012 (fast_hot) | met |
| Rollett K, 10-20 GHz, same codes, with the ground return (project row) | > 1 | 1.011 | 1.008 (slow_hot) | met |
| abs(Delta), 0.1-10 GHz | < 1 | 0.945 | 0.947 (fast_cold) | met |
| calibration time after release | <= 500 ns | 303.14 ns | 303.25 ns (slow_cold) | met |
| calibrated code against the sweep's best | <= 6 LSB | 2 LSB | 2 LSB (typical) | met |
| calibrated code after a power-up: vdd ramped from 0 V in 20 ns, reset held 510 ns (project row) | <= 6 LSB | 2 LSB | 2 LSB (typical, slow_cold) | met |
| band-centre S21 at that code (project row) | 11.5-14.5 dB | 13.36 dB | 12.78 dB (slow_cold) | met |
| same, 10 mismatch samples at typical | <= 6 LSB, <= 500 ns | 1-3 LSB, 303.15 ns | 3 LSB | met |
| power after calibration, 1.2 V 27 C | <= 13 mW | 6.37 mW | (typical only) | met |
| offset sigma, 30 samples at typical | <= 0.7 mV | 0.511 mV | (typical only) | met |
| function: band-centre S21 at the chosen code | 11.5-14.5 dB | 13.36 dB | 12.90 dB (slow_cold) | met |
| decision errors (project row) | 0 | 0 | 0 | met |
| offset trip point with no RF (project row) | -21.6 to -9.0 mV | -14.47 mV | -19.48 mV (slow_hot), -11.04 mV (slow_cold) | met |
| offset sigma, 10 samples at each corner (project row) | <= 0.7 mV | 0.586 mV | 0.694 mV (fast_hot) | met |
| calibrated code error, 10 mismatch samples at slow_cold (project row) | <= 6 LSB | | 2 LSB (0-2) | met |
| LU.b, own measure on both drawn cells | <= 20 um | 9.2 um | | met |
| wide-line spacing, own measure | 0 | 0 | | met |
| current density at 125 C against the kit's ratings (given at 105 C), own measure (project row) | <= 1 | 0.755 (the DAC's vss) | | met |
| planted faults (layout ties, DAC single Via2 cuts, preamp load, preamp inputs swapped, SAR clear, latch input pair, replica bleed) | caught | 7 of 7 | | met |
| lna_core alone: S11 at nominal bias, extracted with wire resistance (`signoff run signoff/lna_core.toml`) | <= -8 dB | -24.18 dB | -15.48 dB (slow_cold) | met; DRC and LVS clean |
| lna_core alone: NF at 2.14 GHz, same | <= 4.0 dB | 2.38 dB | 2.96 dB (fast_hot) | met |
| bias_dac alone: DNL over 32 codes, extracted (`signoff run signoff/bias_dac.toml`) | <= 0.5 LSB | 0.036 LSB | 0.054 LSB (fast_hot) | met; DRC and LVS clean |
| bias_dac alone: DNL, 10 mismatch samples at each corner | <= 0.5 LSB | 0.159 LSB | 0.208 LSB (slow_cold) | met |
| model against transistors, calibrated S21 (model bench) | <= 0.5 dB | 0.091 dB | 0.190 dB (slow_cold) | met |
| the model's own code error, block runs alone (model_blocks, project row) | <= 6 LSB | 1 LSB | 2 LSB (slow_cold) | met |
| logic bench failures, model's tables at five corners | 0 | 0 | | met |
| unknown outputs after reset, Icarus | 0 | 0 | | met |
| route violations, stock OpenROAD flow | 0 | 0 | | met |
| setup slack, slow and fast corners, 5 % derate | >= 0 ns | 2.83 ns | | met |
| hold slack, same | >= 0 ns | 0.199 ns | | met |
| stretch: S11 <= -10 dB | | -17.37 dB | -13.34 dB (slow_cold) | met (gates nothing) |
| stretch: NF <= 3.0 dB at typical | | 2.61 dB | | met (gates nothing) |
| stretch: gain step near the chosen code | | 0.166 dB | 0.123-0.227 dB | printed |
| stretch: detector move for one code step (model bench) | | 0.701 mV | 0.432-0.933 mV | printed |

Records made outside CI on the re-sized core (commit 90687b9, the same circuit): runs/match-views.md holds the
sparam bench with the core's fingers as m copies (the sign-off's view) and as one device of ng
fingers (the schematic's view, design review E7): S11 holds -8 dB in both at every corner,
-13.34 dB and -8.25 dB worst. runs/extraction-rc.md sets the core's capacitance-only extraction
against the one with wire resistance: NF within 0.03 dB, S21 0.11-0.12 dB apart in the whole
circuit, just outside the 0.1 dB within which the capacitance-only core may stand for the other
(signoff/pending rc_whole_circuit). runs/size.md records the sizer's run with the ground return.
runs/powerup.md records the calibration after a supply ramp from 0 V: the bias's settling, the
reset hold of 510 ns that the rows powerup_code and powerup_function hold, and their 9 ps step.

Records of the previous core (c3a723d's values, before the ground return entered the fixture),
not renewed on this one: runs/crossings.md (the four crossings of the ranges; the stretch S11
row missed at one), runs/mismatch-slow.md and runs/mismatch-slow-hot.md, runs/ground-return.md
(the finding's own run), runs/extraction-record.md, runs/convergence.md, and the model's long
records (runs/model-mismatch.md, model-tone.md, model-linearity.md, from the fits in runs/model/).
Over 5000 mismatch draws a corner those put all but one draw at slow_hot and two at fast_hot
within 6 LSB; the calibration tone must be held within about +-1 dB of -25 dBm; IIP3's worst
there was -7.5 dBm (fast_cold, code 31).

Budgets and review runs still open (detector settling, conversion, trip over corners, ripple
phase, the latch alone, the model's mismatch tail, the S11 stretch at one crossing, the sizer's
own Delta and K targets, the whole circuit on the core's resistance extraction) are listed with
their figures and recorded attempts in signoff/pending and in the design review table
(doc/design_review.rst).

## 3. Set-up on a fresh machine

```
make calibrate          # start-up calibration on transistors at the typical corner; prints the final code
make test               # pytest, then `signoff run` on each configuration in signoff/, then the pending list
```

`make calibrate` draws and extracts the two drawn cells, then runs the cal bench twice side by
side: a calibration transient of the whole circuit from the operating point, and one after a
power-up (the supply ramped from 0 V, reset held 510 ns), each followed by S21 at 2.14 GHz at
all 32 codes. It took 4.1 minutes with the two runs on two cores (6 CPU-minutes) and ends with
`final code N at typical`, the code from the operating point, or fails when no code was
printed; the power-up's code is in its rows powerup_code and powerup_function. `make calibrate
CORNER=slow_cold` runs another corner (typical, slow_cold, slow_hot, fast_cold, fast_hot).

The project needs the machine's tools: **`signoff`** (the sign-off command; `signoff help`),
ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic and Netgen (which signoff calls),
OpenROAD and Yosys with the stock OpenROAD flow under $FLOW_HOME, and the IHP SG13G2 PDK under
$PDK_ROOT. Python packages, the klayout module among them, come from
the registry (requirements.txt, into .venv by make). `.ci/run` installs what is missing and runs
`make test`. **Only a last line of SIGNOFF PASS from `signoff run` is signed off.** SIGNOFF OPEN
means that everything that failed stands in signoff/pending, which CI prints.

## 4. Make targets

The Makefile's targets are the user's verbs, listed in the following table.

| target | what it does |
|---|---|
| `make size` | the sizer (genetic search, then Levenberg-Marquardt) over the five corners, on the drawn core's extracted wiring, with the package's ground return and both views of M1 and M2; about 40 minutes on 4 workers; writes ip/lna_core.sp and runs/size.md (needs `make extracted`) |
| `make bench CORNER=...` | S-parameters, Rollett K, NF and IIP3 at one corner |
| `make calibrate CORNER=...` | start-up calibration on transistors; prints the final code |
| `make layout`, `make extracted` | GDS of the drawn cells into build/gds/, and their extracted netlists with equal fingers merged |
| `make match-views` | the sparam bench at the five corners with the core's fingers as m copies (the sign-off's view) and as one device of ng fingers (the schematic's view); runs/match-views.md, about 10 minutes on 3 cores |
| `make extraction-rc` | the whole circuit's sparam and noise at typical and fast_hot on the core's capacitance-only and resistance extractions (runs/extraction-rc.md; about an hour on 2 cores) |
| `make crossings` | the cal and offset benches at the four crossings of benches/crossings.toml |
| `make mismatch-slow` | the cal bench's 10 fixed-seed samples at slow_cold (the row cal_code_mismatch_slow alone) |
| `make mismatch-slow-hot` | after `make model-mismatch`: the cal bench's 10 fixed-seed samples at slow_hot, set against the model's draws there, which take no term from them (runs/mismatch-slow-hot.md; not run yet) |
| `make model-offsets` | the offset bench's 30 fixed-seed samples at each corner, the model's offset term; `make model-mismatch` runs it unless OFFSETS=DIR names finished runs of it |
| `make iip3-sweep` | the two-tone level sweep and the one-tone floor (runs/iip3-sweep.md) |
| `make model CORNER=...` | the model fitted from block runs at one corner, against the whole circuit's calibration in the same run; records the fit in runs/model/ and prints the distance (about 3 minutes; up to three single-threaded ngspice runs at once) |
| `make convergence` | the cal bench at the sign-off's integration setting against gear at 2 ps at the five corners, and eight more settings at typical and slow_cold (runs/convergence-runs.md; about 50 minutes on 3 cores) |
| `make threshold-centring` | the cal bench at the five corners at two trial thresholds and the fixture's, with the offset runs of `make model-offsets` (runs/threshold-centring.md) |
| `make datasheet` | doc/datasheet.md and its plots from the latest sign-off run (build/signoff/) and runs/ |
| `make test` | what CI runs |

`make bench` also writes the S-parameters at the calibrated code as Touchstone files
(build/bench/CORNER/alfselfcal_CORNER.s2p over 0.1-10 GHz, and _band.s2p over the band).

## 5. Where things are

- `ip/`: the blocks and the top (ip/alfselfcal.sp), `rtl/`: the logic
- `layout/`: one klayout.db script a drawn cell, the finger merge (and its device view), the own
  measure of LU.b, wide-line spacing and current density (rules.py, current.py), the pin-to-device
  resistance of an rc extraction (netres.py)
- `benches/`: the sign-off benches; block benches in `benches/blocks/`, recorded runs' decks in
  `benches/runs/`
- `alfselfcal/`: the sizer, the post scripts and measurements, the block-bench runner, the IIP3
  sweep, the model (model.py) and its bench (modelbench.py), the logic bench's driver, the
  datasheet and Touchstone writers
- `flow/`: the SAR FSM through the kit's stock OpenROAD flow (run_flow.sh), its constraints and
  the static timing at the slow and fast corners
- `signoff/`: the configurations, the locked limits' and corners' copies, the pending list
- `doc/`: failures.md (each design failure, its cause and fix), design_review.rst (the review
  table), the layout pictures
- `runs/`: recorded runs; `tests/`: pytest, its cases, and the planted faults
