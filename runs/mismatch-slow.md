# Calibration under mismatch at slow_cold (design review D1)

The cal bench was run at slow_cold (ss devices, worst-case passives and HBT, 1.08 V, -40 C)
with the kit's mismatch models and 10 fixed seeds, on 2026-12-25 from 08:43 to 08:57 UTC,
ngspice-45, at commit 2cd835d (the calibrating benches' integration setting of
signoff/alfselfcal.toml [spice], reset released at 60 ns and the detector threshold at
-33.525 mV in benches/fixture.sp, vss on ground). The netlists were the extracted lna_core and
bias_dac (merged fingers) with the schematic detector chain (peak_det, preamp, sa_latch) and the
kit's standard cells. The run is the second cal-samples step of
`make model-mismatch OFFSETS=/work/records/offset30`, which ran

    signoff sim signoff/alfselfcal.toml cal --corner slow_cold --samples 10 -j 2 --out build/model-records/cal-slow_cold

the command of `make mismatch-slow` with -j 2 and another --out; signoff's samples 1 to 10 take
seeds 1 to 10 in both. The model's mismatch record (runs/model-mismatch.md) takes its common
gain shift from the same samples and sets them against its draws there.

The figures come from each run's post.log (build/model-records/cal-slow_cold/spec/cal/RUN/),
and the rows from spec/table.md of the same folder. The limit is cal_code_mismatch_slow (and the
specification's cal_code_mismatch), a code error of at most 6 LSB at every sample.

## 1. Samples

Each sample's code is compared with the code that the bench's 32-code sweep of the same sample
finds closest to 13 dB at 2.14 GHz. The decision margin is the smallest |det - ref| of the five
decisions after release, averaged over whole periods of the tone before each strobe.

| sample | seed | final code | best code | code error (LSB) | S21 at final code (dB) | done (ns) | decision errors | smallest decision margin (mV) |
|---|---|---|---|---|---|---|---|---|
| no mismatch | none | 19 | 22 | 3 | 12.642 | 303.25 | 0 | 0.343 |
| 1 | 1 | 17 | 21 | 4 | 12.559 | 303.26 | 0 | 0.234 |
| 2 | 2 | 20 | 22 | 2 | 12.776 | 303.25 | 0 | 0.039 |
| 3 | 3 | 19 | 22 | 3 | 12.660 | 303.24 | 0 | 0.384 |
| 4 | 4 | 18 | 20 | 2 | 12.761 | 303.26 | 0 | 0.160 |
| 5 | 5 | 18 | 21 | 3 | 12.614 | 303.25 | 0 | 0.090 |
| 6 | 6 | 22 | 24 | 2 | 12.784 | 303.25 | 0 | 0.039 |
| 7 | 7 | 19 | 22 | 3 | 12.656 | 303.25 | 0 | 0.066 |
| 8 | 8 | 17 | 20 | 3 | 12.605 | 303.25 | 0 | 0.165 |
| 9 | 9 | 19 | 23 | 4 | 12.564 | 303.24 | 0 | 0.092 |
| 10 | 10 | 22 | 24 | 2 | 12.787 | 303.25 | 0 | 0.023 |

## 2. Rows

The rows of this run are listed below as the tool judged them.

| row | limit | worst | where | status |
|---|---|---|---|---|
| cal_code_mismatch_slow | at most 6 LSB | 4 LSB | samples 1 and 9 | met |
| cal_code_mismatch | at most 6 LSB | 4 LSB | samples 1 and 9 | met |
| cal_time_mismatch | at most 500 ns | 303.26 ns | samples 1 and 4 | met |
| cal_code | at most 6 LSB | 3 LSB | no mismatch | met |
| function | 11.5 to 14.5 dB | 12.642 dB | no mismatch | met |
| decision_errors | at most 0 | 0 | no mismatch (every sample's post.log: 0) | met |

The row holds with 2 LSB to spare. The error has one sign in every sample: the circuit stops
2 to 4 codes below the best code (mean 2.8 LSB), and calibrated S21 reads 12.56 to 12.79 dB
against 13 dB. This is the low trip at the slow corners (design review D6, signoff/pending
d6_trip_corners), seen here at slow_cold with the threshold at -33.525 mV. Mismatch alone
spreads the code error by 0.79 LSB (sigma over the 10 samples). The best codes (20 to 24) lie
inside the DAC's range. Six of the ten samples decided one bit with less than 0.1 mV of margin,
where decision_errors counts only margins beyond 0.5 mV.

## 3. Make target

`make mismatch-slow` runs the same command with no -j, so signoff takes every core of the
machine (its default), and writes to build/mismatch-slow. This record was not made by it: it
reads the samples that `make model-mismatch` ran with -j 2 into build/model-records/cal-slow_cold.
