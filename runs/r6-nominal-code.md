# R6: S21 at the nominal code over the five corners

From the cal bench's 32-code sweep (.sp at 2.14 GHz, each code set by bench DC levels and
read back) in the whole `signoff run signoff/alfselfcal.toml` of 2026-12-24 (build
folder build/signoff/alfselfcal/spec/cal/CORNER/post.log), schematic with estimated wire
loads. Budget (architecture, gain slope and range): S21 at the nominal code within
13 +- 1.4 dB at the five corners.

| corner | S21 code 0 | S21 code 10 | S21 code 31 | code chosen | sweep's best | S21 chosen |
|---|---|---|---|---|---|---|
| typical | 9.83 | 12.54 | 14.75 | 12 | 13 | 12.87 |
| slow_cold | 7.68 | **10.65** | 13.12 | 24 | 29 | 12.55 |
| slow_hot | 9.01 | **11.37** | 12.84 | 26 | 31 | 12.58 |
| fast_cold | 10.11 | 12.92 | 15.37 | 10 | 10 | 12.92 |
| fast_hot | 11.21 | 13.60 | 15.43 | 5 | 7 | 12.67 |

The budget is missed at slow_cold and slow_hot (open, signoff/pending r6_nominal_spread),
and slow_hot cannot reach 13 dB at any code. The binding rows still hold (S21 within
11.5-14.5 dB after calibration, code within 6 LSB). Two causes seen: the core was sized
with 150 fF of detector load at rfout while the detector presents 483 fF (runs/det_cin.md),
which lowers S21 at code 10 from the sizer's 13.25 dB to 12.54 dB at typical; and the slow
corners take the kit's worst-case passives and ss devices together. The step near code 10
is 0.15-0.22 dB, near code 31 0.03-0.07 dB.
