# Ground return of 0.2 nH (design review D4)

Made on 2026-12-24, before the return entered the fixture. Since 2026-12-25 every calibrating
bench returns vss through 0.05 ohm and 0.2 nH (benches/fixture.sp), the core was re-sized with it
(runs/size.md), and the sign-off holds K above 1 over 10-20 GHz as the project row
k_stability_20ghz: the K, code and S11 figures below are of the previous core and are
superseded by the sign-off's rows. The record stays as the finding's own run (design review E3).

The fixture's parameter lgnd puts an inductor between the IP's ground and the bench's ground,
which the two ports, the supply and every bench source return to. The sparam bench was run with
0.2 nH there and with none, at typical and at fast_hot, on 2026-12-24 with ngspice-45. The
netlists were the extracted lna_core and bias_dac (merged fingers) with the schematic detector
chain and the kit's standard cells. Each run calibrates first, then takes S-parameters at the
calibrated code, code 0 and code 31.

## 1. Runs

Each figure below names the run that made it.

| run | command | time (UTC) |
|---|---|---|
| G1 | `signoff sim signoff/alfselfcal.toml sparam --corner typical --samples 0 --at lgnd=0.2e-9 -j 2 --out build/runs/lgnd_typical` | 15:59 to 16:02 |
| G2 | `signoff sim signoff/alfselfcal.toml sparam --corner typical --samples 0 -j 2 --out build/runs/nolgnd_typical` | 16:02 to 16:05 |
| G3 | `signoff sim signoff/alfselfcal.toml sparam --corner fast_hot --samples 0 --at lgnd=0.2e-9 -j 2 --out build/runs/lgnd_fast_hot` | 16:05 to 16:08 |
| G4 | `signoff sim signoff/alfselfcal.toml sparam --corner fast_hot --samples 0 -j 2 --out build/runs/nolgnd_fast_hot` | 16:08 to 16:11 |
| G5 | `signoff sim signoff/alfselfcal.toml cal --corner typical,fast_hot --samples 0 --at lgnd=0.2e-9 -j 2 --out build/runs/lgnd_cal` | 16:07 to 16:11 |
| G6 | `signoff sim signoff/alfselfcal.toml cal --corner typical,fast_hot --samples 0 -j 2 --out build/runs/nolgnd_cal` | 16:12 to 16:17 |

The rows come from spec/values.csv of each --out folder. Band-centre S21 (2.14 GHz, the seventh
of the band sweep's 13 points) and the per-code K and |Delta| were read from the run folders'
sp_band.txt and sp_s.txt with the project's measure and rf modules, which the sparam post
script uses, through a scratch script under build/runs/. The inductor's value in the deck was
checked once, because signoff's deck sets lgnd both before and after the fixture's default. A
small deck with the same order of .param lines gives 0.2 nH.

## 2. S-parameters

The four sparam runs gave the following figures, with K and |Delta| over 0.1 to 10 GHz at codes
0, 31 and the calibrated code.

| figure | limit | typical, none (G2) | typical, 0.2 nH (G1) | fast_hot, none (G4) | fast_hot, 0.2 nH (G3) |
|---|---|---|---|---|---|
| calibrated code | | 12 | 17 | 7 | 11 |
| s11_band, S11 worst in band (dB) | at most -8 | -13.466 | -12.299 | -10.045 | -9.849 |
| S21 at band centre (dB) | | 12.970 | 13.071 | 13.014 | 13.043 |
| s21_band_low (dB) | at least 11.5 | 12.807 | 12.935 | 12.904 | 12.944 |
| s21_band_high (dB) | at most 14.5 | 13.109 | 13.189 | 13.100 | 13.126 |
| k_stability, K min | above 1 | 3.080 | 1.083 | 2.630 | 1.127 |
| frequency and code of K min | | 0.71 GHz, code 31 | 10 GHz, code 0 | 0.79 GHz, code 31 | 10 GHz, code 0 |
| delta_stability, \|Delta\| max | below 1 | 0.933 | 0.933 | 0.936 | 0.936 |
| s11_band_stretch (dB) | at most -10 | met | met | met | **-9.849, missed** |

Every binding row holds with the 0.2 nH. The stretch row s11_band_stretch misses at fast_hot
with it, by 0.15 dB (G3), where it met by 0.05 dB without (G4). |Delta| is set at 0.1 GHz, the
bottom of the sweep, and does not move.

## 3. Stability margin

K is where the ground return shows. Without it K is lowest near 0.7 to 0.8 GHz and rises to 83
to 214 at 10 GHz. With 0.2 nH it falls steadily above 3 GHz and is lowest at 10 GHz, the top of
the sweep, at every code. The following table gives K at code 0 over the top of the sweep.

| run | 5.01 GHz | 6.31 GHz | 7.94 GHz | 8.91 GHz | 10.00 GHz |
|---|---|---|---|---|---|
| typical, none (G2) | 45.3 | 86.6 | 148.4 | 182.7 | 213.6 |
| typical, 0.2 nH (G1) | 2.57 | 1.80 | 1.27 | 1.15 | 1.08 |
| fast_hot, none (G4) | 35.9 | 70.5 | 125.4 | 158.6 | 192.2 |
| fast_hot, 0.2 nH (G3) | 2.71 | 2.01 | 1.40 | 1.23 | 1.13 |

The cause is common-ground feedback. At 10 GHz, 0.2 nH is 12.6 ohm shared by the input and the
output. |S12| at 10 GHz rises from about 0.001 to 0.22 at typical (0.21 at fast_hot), and |S21|
at 10 GHz from 0.03 to 0.25. The row holds, but at the sweep's edge with 0.08 to 0.13 to spare,
and K falls 0.06 (typical) to 0.09 (fast_hot) per GHz there. Extrapolated, K would cross 1 near
11.3 GHz, outside the specified 0.1 to 10 GHz. That was not simulated. A lower ground return
(several ground pads and bond wires in parallel) or a separate return for the input stage's
degeneration, apart from the output stage and the supply decoupling, would restore the margin.
Neither was run.

## 4. Calibration with the ground return

The ground return lowers the gain at each code, and the calibration takes it up. The cal bench
was run with the same two settings (G5 and G6), beyond the S-parameter runs of D4, to see whether
the code error holds.

| figure | limit | typical, none (G6) | typical, 0.2 nH (G5) | fast_hot, none (G6) | fast_hot, 0.2 nH (G5) |
|---|---|---|---|---|---|
| final code | | 12 | 17 | 7 | 11 |
| sweep's best code | | 12 | 16 | 7 | 11 |
| cal_code (LSB) | at most 6 | 0 | 1 | 0 | 0 |
| function, S21 at final code (dB) | 11.5 to 14.5 | 12.970 | 13.070 | 13.014 | 13.043 |
| cal_time (ns) | at most 500 | 303.14 | 303.14 | 303.08 | 303.08 |
| power (mW) | at most 13 at typical | 6.733 | 7.822 | 9.073 | 10.493 |
| gain_step (dB) | | 0.152 | 0.107 | 0.181 | 0.126 |

The calibration absorbs 0.2 nH with 4 to 5 codes. The cost is 1.1 to 1.4 mW of supply power and
a finer gain step.
