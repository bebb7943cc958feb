# S-parameters in both views of the core's multi-finger devices (design review E7)

The sparam bench of the sign-off at the five corners, once with the extracted core as the sign-off simulates it (each device's equal fingers as m copies of one finger) and once with the same fingers of M1 and M2 written as one device of ng fingers, as the schematic writes them; the kit's model divides its outer-fringe capacitance by ng, so the second view carries less gate capacitance. Each run calibrates, then takes S-parameters at the calibrated code (the figures below), code 0 and code 31 (K and |Delta|).

Made by `python -m alfselfcal.views --workers 3` (`make match-views`), 2026-12-25 14:15 UTC, with ngspice-45; the runs are `signoff sim signoff/alfselfcal.toml sparam --corner typical,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -D lna_core_netlist=build/extracted/lna_core.merged.spice --out build/views/merged`, `signoff sim signoff/alfselfcal.toml sparam --corner typical,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -D lna_core_netlist=build/extracted/lna_core.device.spice --out build/views/device`; figures from each corner's post log.

| corner | view | code | S11 worst (dB) | S21 band (dB) | K 0.1-10 GHz | K 10-20 GHz | abs(Delta) max |
|---|---|---|---|---|---|---|---|
| typical | merged | 12 | -17.37 | 13.16 to 13.54 | 1.089 | 1.011 | 0.945 |
| typical | device | 4 | -11.33 | 12.98 to 13.02 | 1.082 | 1.011 | 0.943 |
| slow_cold | merged | 20 | -13.34 | 12.67 to 13.12 | 1.118 | 1.008 | 0.945 |
| slow_cold | device | 9 | -15.57 | 12.62 to 12.78 | 1.122 | 1.008 | 0.943 |
| slow_hot | merged | 14 | -13.93 | 12.83 to 13.26 | 1.120 | 1.008 | 0.944 |
| slow_hot | device | 5 | -14.42 | 12.91 to 13.04 | 1.122 | 1.008 | 0.942 |
| fast_cold | merged | 10 | -24.44 | 13.04 to 13.35 | 1.082 | 1.014 | 0.947 |
| fast_cold | device | 4 | -8.98 | 12.98 to 13.05 | 1.073 | 1.014 | 0.945 |
| fast_hot | merged | 5 | -21.50 | 13.09 to 13.38 | 1.012 | 1.014 | 0.946 |
| fast_hot | device | 1 | -8.25 | 13.20 to 13.31 | 1.018 | 1.014 | 0.944 |

Views: merged: fingers as m copies (sign-off); device: one device of ng fingers (schematic).

Worst S11 over the five corners: -13.34 dB in the sign-off's view and -8.25 dB in the device view, against -8 dB: the match holds in both views.
