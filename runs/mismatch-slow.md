# Calibration under mismatch at slow_cold (design review D1)

The cal bench was run at slow_cold (ss devices, worst-case passives and HBT, 1.08 V, -40 C)
with the kit's mismatch models and 10 fixed seeds, on 2026-12-24 from 15:37 to 15:54 UTC,
ngspice-45. The netlists were the extracted lna_core and bias_dac (merged fingers) with the
schematic detector chain (peak_det, preamp, sa_latch) and the kit's standard cells.

    signoff sim signoff/alfselfcal.toml cal --corner slow_cold --samples 10 -j 3 --out build/runs/mismatch-slow

The figures come from each run's post.log (build/runs/mismatch-slow/spec/cal/CORNER/), and the
rows from spec/table.md of the same folder. The limit is cal_code_mismatch, a code error of at
most 6 LSB at every sample.

## 1. Samples

Each sample's code is compared with the code that the bench's 32-code sweep of the same sample
finds closest to 13 dB at 2.14 GHz.

| sample | seed | final code | best code | code error (LSB) | S21 at final code (dB) | done (ns) |
|---|---|---|---|---|---|---|
| no mismatch | none | 18 | 22 | 4 | 12.515 | 303.25 |
| 1 | 1 | 19 | 24 | 5 | 12.452 | 303.25 |
| 2 | 2 | 19 | 22 | 3 | 12.601 | 303.25 |
| 3 | 3 | 19 | 23 | 4 | 12.568 | 303.25 |
| 4 | 4 | 19 | 23 | 4 | 12.569 | 303.24 |
| 5 | 5 | 21 | 23 | 2 | 12.753 | 303.26 |
| 6 | 6 | 19 | 23 | 4 | 12.509 | 303.25 |
| 7 | 7 | 18 | 22 | 4 | 12.509 | 303.25 |
| 8 | 8 | 19 | 24 | 5 | 12.453 | 303.25 |
| 9 | 9 | 16 | 20 | 4 | 12.462 | 303.25 |
| 10 | 10 | 16 | 20 | 4 | 12.558 | 303.24 |

## 2. Rows

The rows of this run are listed below as the tool judged them.

| row | limit | worst | where | status |
|---|---|---|---|---|
| cal_code_mismatch | at most 6 LSB | 5 LSB | samples 1 and 8 | met |
| cal_time_mismatch | at most 500 ns | 303.26 ns | sample 5 | met |
| cal_code | at most 6 LSB | 4 LSB | no mismatch | met |
| function | 11.5 to 14.5 dB | 12.515 dB | no mismatch | met |
| decision_errors | at most 0 | 0 | every run | met |

The row holds with 1 LSB to spare. The error has one sign in every sample: the circuit stops
2 to 5 codes below the best code, and calibrated S21 reads 12.45 to 12.75 dB against 13 dB.
This is the low trip of design review D6 (one threshold derived at typical), seen here at
slow_cold. Mismatch alone spreads the code error by 0.88 LSB (sigma over the 10 samples), so the
margin is set mostly by that systematic part. Centring the threshold over the corners (D6) would
give the row its margin back. The best codes (20 to 24) lie inside the DAC's range, unlike the
first cut's 29 at slow_cold.

## 3. Make target

`make mismatch-slow` runs the same command with no -j, so signoff takes every core of the
machine (its default), and writes to build/mismatch-slow. This record was made with -j 3 and
--out build/runs/mismatch-slow.
