# Sizer run: lna_core

Command: `python -m alfselfcal.sizer`  
Seed: 1; population 50; at most 40 generations; 4 workers  
Date: 2026-12-24 04:38 UTC  
Deck: alfselfcal/decks/core_size.sp at typical (tt, 1.2 V, 27 C), schematic, with pads (80 fF), 2 kV ESD diodes and the detector load (cap_cmim 150 fF) at rfout.

## Fitness history

```
generation   0  fitness    34.5219  misses   34.5219  targets missed 4
generation   1  fitness    23.2196  misses   15.4979  targets missed 4
generation   2  fitness    12.1863  misses    5.7974  targets missed 3
generation   3  fitness    12.1363  misses    8.3227  targets missed 4
generation   4  fitness    13.4340  misses    5.7974  targets missed 3
generation   5  fitness    12.0766  misses    2.3296  targets missed 2
generation   6  fitness    14.4698  misses    2.2593  targets missed 3
generation   7  fitness    14.9211  misses    2.2593  targets missed 3
generation   8  fitness    15.5980  misses    2.2593  targets missed 3
generation   9  fitness    16.6135  misses    2.2593  targets missed 3
generation  10  fitness    18.1366  misses    2.2593  targets missed 3  (LM, rounded onto the grid: 10.6660)
generation  11  fitness    11.0050  misses    1.4670  targets missed 4
generation  12  fitness    11.4418  misses    1.4670  targets missed 4
generation  13  fitness    11.9104  misses    1.4670  targets missed 4
generation  14  fitness    12.6134  misses    1.4670  targets missed 4  (LM, rounded onto the grid: 14.9797)
generation  15  fitness    13.6679  misses    1.4670  targets missed 4
generation  16  fitness    14.6703  misses    1.4670  targets missed 4
generation  17  fitness    14.6703  misses    1.4670  targets missed 4
generation  18  fitness    14.6703  misses    1.4670  targets missed 4  (LM, rounded onto the grid: 19.3403)
generation  19  fitness    14.4769  misses    1.4477  targets missed 3
generation  20  fitness    11.7567  misses    1.8896  targets missed 3
generation  21  fitness    12.1534  misses    1.8896  targets missed 3
generation  22  fitness    12.7483  misses    1.8896  targets missed 3
generation  23  fitness    12.9403  misses    1.5901  targets missed 2  (LM, rounded onto the grid: 13.1196)
generation  24  fitness    13.1048  misses    1.5901  targets missed 2
generation  25  fitness    13.3478  misses    1.5890  targets missed 2
generation  26  fitness    12.4906  misses    1.4883  targets missed 2
generation  27  fitness    12.6235  misses    1.4883  targets missed 2  (LM, rounded onto the grid: 12.6817)
generation  28  fitness    12.7530  misses    1.8718  targets missed 3
generation  29  fitness    12.8827  misses    1.7003  targets missed 3
generation  30  fitness    12.4483  misses    1.3196  targets missed 2
generation  31  fitness    12.4898  misses    1.3196  targets missed 2
generation  32  fitness    12.5521  misses    1.3196  targets missed 2
generation  33  fitness    12.5299  misses    1.3112  targets missed 2
generation  34  fitness    12.6783  misses    1.3112  targets missed 2
generation  35  fitness    12.1824  misses    1.2182  targets missed 1
generation  36  fitness    12.1824  misses    1.2182  targets missed 1
generation  37  fitness    12.1824  misses    1.2182  targets missed 1
generation  38  fitness    12.1824  misses    1.2182  targets missed 1
generation  39  fitness    12.1824  misses    1.2182  targets missed 1  (LM, rounded onto the grid: 12.1817)
generation  40  fitness    10.6370  misses    1.1905  targets missed 2
```

## Chosen values (written into ip/lna_core.sp)

| gene | value | grid |
|---|---|---|
| nf1 | 50 fingers | 20 fingers to 60 fingers, step 2 |
| nf2 | 300 fingers | 10 fingers to 300 fingers, step 2 |
| lg | 15.750 nH | 1.000 nH to 30.000 nH, step 2.5e-10 |
| ls | 0.250 nH | 0.100 nH to 3.000 nH, step 5e-11 |
| ld | 6.000 nH | 0.500 nH to 12.000 nH, step 1e-10 |
| csh | 0.050 pF | 0.050 pF to 2.000 pF, step 5e-14 |
| ct | 0.200 pF | 0.100 pF to 5.000 pF, step 5e-14 |
| rt | 250 ohm | 50 ohm to 2000 ohm, step 10 |
| ctap | 5.950 pF | 0.100 pF to 6.000 pF, step 5e-14 |
| cex | 0.300 pF | 0.050 pF to 1.500 pF, step 5e-14 |

## Figures of the chosen core

| figure | value |
|---|---|
| S21 at 2.14 GHz, codes 0 / 10 / 31 | 10.46 / 13.25 / 15.53 dB |
| S21 over 2.11 / 2.14 / 2.17 GHz, code 10 | 13.37 / 13.25 / 13.08 dB |
| dS21/dcode near code 10 ((S21(11) - S21(9))/2) | 0.183 dB |
| S11 max over the band, code 10 | -13.75 dB |
| NF at 2.14 GHz, code 10 (source at 290 K) | 2.41 dB |
| K min, 0.1-10 GHz, codes 0/10/31 | 10.95 (code 31, 1.58 GHz) |
| max of abs(Delta), 0.1-10 GHz, codes 0/10/31 | 0.961 (code 0, 0.10 GHz) |
| core current (M1 drain), code 10 | 4.78 mA |
| M1 gm/Id, code 10 | 7.51 /V |
| M1 Vds - Vdsat, code 10 | 380 mV (Vds 0.617 V, Vdsat 0.236 V) |
| M1 Vds - Vdsat, slow_cold (1.08 V, -40 C), code 31 | 109 mV (Vds 0.385 V, Vdsat 0.276 V) |
| loaded tank Q (|Z| at ld, f0/BW) | 0.68 at 1.57 GHz |
| targets missed | delta |
| evaluations (ngspice runs), failed | 2895, 0 |
| time per evaluation (wall, per worker) | 0.65 s |
| whole run | 469 s on 4 workers |
