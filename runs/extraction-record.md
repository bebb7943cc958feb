# Schematic against extracted layout, every binding row

The binding rows were run at typical and at the corner where each is worst, once with lna_core
and bias_dac as schematics (`--schematic`) and once on their extracted layouts (merged
fingers, as the sign-off takes them). peak_det, preamp and sa_latch are schematics in both.
The runs were made on 2026-12-24 with ngspice-45, from 15:29 to 16:25 UTC, by these
commands, extracted first:

    signoff sim signoff/alfselfcal.toml sparam cal --corner typical,slow_cold,fast_hot,fast_cold --samples 0 -j 2 [--schematic]
    signoff sim signoff/alfselfcal.toml noise --corner typical,fast_hot --samples 0 -j 2 [--schematic]
    signoff sim signoff/alfselfcal.toml iip3 --corner typical,fast_cold --samples 0 -j 2 [--schematic]

The figures are those of spec/values.csv in each run's folder. Note that `signoff sim` labels
every figure of these runs "schematic" in values.csv and table.md, while its cells.spice holds
the extracted lna_core and bias_dac; the footer of each log names only the schematic cells.

## 1. Rows

Each bench calibrates itself, so each column holds the code that its own transient chose.

| row | limit | corner | schematic | extracted | change |
|---|---|---|---|---|---|
| s21_band_low | >= 11.5 dB | typical | 12.648 | 12.807 | +0.160 |
| | | slow_cold (worst) | 12.402 | 12.304 | -0.098 |
| s21_band_high | <= 14.5 dB | typical (worst) | 12.790 | 13.109 | +0.319 |
| | | fast_hot | 12.713 | 13.100 | +0.387 |
| s11_band | <= -8 dB | typical | -9.644 | -13.466 | -3.822 |
| | | fast_hot (worst) | **-7.193** | -10.045 | -2.852 |
| | | fast_cold | -8.019 | -10.720 | -2.701 |
| nf | <= 4.5 dB | typical | 2.624 | 2.608 | -0.016 |
| | | fast_hot (worst) | 3.354 | 3.335 | -0.019 |
| iip3 | >= -12 dBm | typical | -4.667 | -3.701 | +0.966 |
| | | fast_cold (worst) | -6.323 | -5.591 | +0.732 |
| k_stability | > 1 | typical | 3.594 | 3.080 | -0.514 |
| | | fast_hot (worst) | 3.023 | 2.630 | -0.393 |
| delta_stability | < 1 | typical | 0.932 | 0.933 | +0.001 |
| | | fast_cold (worst) | 0.936 | 0.937 | +0.001 |
| cal_time | <= 500 ns | typical | 303.14 | 303.14 | 0 |
| | | slow_cold (worst) | 303.25 | 303.25 | 0 |
| cal_code | <= 6 LSB | typical | 1 | 0 | -1 |
| | | slow_cold (worst) | 3 | 4 | +1 |
| function | 11.5-14.5 dB | typical | 12.731 | 12.970 | +0.239 |
| | | slow_cold (worst) | 12.544 | 12.515 | -0.029 |
| power | <= 13 mW | typical | 5.617 | 6.733 | +1.116 |
| decision_errors | 0 | all four | 0 | 0 | 0 |

The codes that the calibration chose are listed below (sparam and cal share their transient's
settings; noise chose the same codes as sparam; iip3, with its 3 ps step, chose 10 on the
extracted netlist at both corners and 7 on the schematic).

| corner | schematic code (best) | extracted code (best) |
|---|---|---|
| typical | 7 (8) | 12 (12) |
| slow_cold | 13 (16) | 18 (22) |
| fast_hot | 3 (4) | 7 (7) |
| fast_cold | 7 (9) | 11 (12) |

## 2. Reading

The extracted core calibrates 4 to 5 codes higher than the schematic for the same gain (the
cause was not separated in these runs). The sizer was run on a model of the drawn core
(its devices and wiring as extraction reads them, runs/size.md), so the input match is centred
for the extracted layout. On the schematic alone S11 misses its limit at fast_hot (-7.19 dB),
which the sign-off never judges, since it takes the extracted lna_core. The higher code also
accounts for the 1.1 mW more power and the better IIP3. K falls by 0.4-0.6 but stays above 2.6.
