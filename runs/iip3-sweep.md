# IIP3: level sweep and the one-tone floor (design review D7)

Command: `python -m alfselfcal.iip3sweep --corner typical --code 12 [--levels ...] [--floor-level L]
[--tmax T] --workers 2` (bench benches/runs/iip3_level.sp), 2026-12-24, ngspice-45, schematic
with estimated wire loads (the core before its re-sizing for the drawn layout), typical corner,
code 12 forced through the logic's force mode, window 200-300 ns. IM3 is read by projecting a
cubic spline through the simulator's own steps on each tone; linear resampling of 10 ps steps had
put a 2 dB error on an IM3 80 dB below its tones (tests/test_measure.py).

## 10 ps largest step

| Pin a tone (dBm) | fundamental out (dBm) | IM3 low (dBm) | IM3 high (dBm) | IIP3 low (dBm) | IIP3 high (dBm) |
|---|---|---|---|---|---|
| -35 | -21.67 | -89.21 | -88.36 | -1.23 | -1.72 |
| -30 | -16.67 | -76.42 | -75.35 | -0.13 | -0.73 |
| -25 | -11.66 | -65.35 | -63.97 | 1.84 | 1.10 |
| -20 | -6.63 | -53.75 | -53.12 | 3.56 | 3.19 |

IM3 slope 2.35 (low side) and 2.34 (high side). A one-tone run at -25 dBm shows 54 and 47 dB
less at the IM3 frequencies than the two-tone run.

## 3 ps largest step

| Pin a tone (dBm) | fundamental out (dBm) | IM3 low (dBm) | IM3 high (dBm) | IIP3 low (dBm) | IIP3 high (dBm) |
|---|---|---|---|---|---|
| -50 | -36.65 | -131.47 | -130.09 | -2.59 | -3.35 |
| -45 | -31.65 | -117.78 | -116.21 | -1.94 | -2.79 |
| -40 | -26.65 | -103.25 | -102.56 | -1.70 | -2.12 |
| -35 | -21.65 | -88.35 | -86.84 | -1.65 | -2.47 |
| -30 | -16.65 | -75.39 | -74.26 | -0.63 | -1.26 |
| -25 | -11.63 | -64.07 | -62.84 | 1.22 | 0.55 |

From -50 to -40 dBm the IM3 slope is 2.82 (low) and 2.75 (high), within 3 +- 0.3; from -35 to
-25 dBm it is 2.43 and 2.40. A one-tone run at -40 dBm shows 36.2 and 34.8 dB less at the IM3
frequencies than the two-tone run (at -30 dBm 58 and 50 dB). Going from 10 ps to 3 ps moved IM3 at
-35 dBm by 0.9-1.5 dB.

The slope below 3 above -35 dBm is not the simulator's floor (the one-tone margin grows with the
level); it fits a higher-order term of the core that works against the third-order one there (not
separated here), and IIP3
extrapolated from -30 dBm reads about 1.5 dB high. The sign-off bench therefore takes two tones
of -40 dBm each with a 3 ps largest step, where the slope is 2.8 and the floor 35 dB down.
