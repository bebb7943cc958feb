# Sizer run: lna_core

Command: `python -m alfselfcal.sizer --workers 3`  
Seed: 1; population 50; at most 40 generations; 3 workers  
Date: 2026-12-24 07:43 UTC  
Deck: alfselfcal/decks/core_size.sp, schematic, with pads (80 fF), 2 kV ESD diodes, the detector (ip/peak_det.sp) at rfout and the supply through 1 nH and 0.1 ohm into the IP's decoupling (ip/decap.sp); all figures at typical (tt, 1.2 V, 27 C) except those that name their corner.

## Fitness history

```
generation   0  fitness    47.1288  misses   47.1288  targets missed 5
generation   1  fitness    12.5891  misses    8.3927  targets missed 3
generation   2  fitness     9.7384  misses    6.2838  targets missed 5
generation   3  fitness    14.6075  misses    6.2838  targets missed 5
generation   4  fitness    20.2259  misses   13.4415  targets missed 3
generation   5  fitness    13.1669  misses    4.1223  targets missed 3
generation   6  fitness    14.4030  misses    3.6979  targets missed 4
generation   7  fitness    16.2797  misses    3.6979  targets missed 4
generation   8  fitness    14.4767  misses    2.7033  targets missed 3
generation   9  fitness    14.3895  misses    3.2470  targets missed 2
generation  10  fitness    14.1059  misses    2.8263  targets missed 4
generation  11  fitness    10.4706  misses    1.1340  targets missed 3
generation  12  fitness     9.5460  misses    3.7700  targets missed 3
generation  13  fitness     8.2519  misses    2.1982  targets missed 3
generation  14  fitness     7.3073  misses    0.7307  targets missed 1
generation  15  fitness     7.3073  misses    0.7307  targets missed 1
generation  16  fitness     6.0394  misses    0.8146  targets missed 3
generation  17  fitness     5.7030  misses    0.5703  targets missed 1
generation  18  fitness     5.7030  misses    0.5703  targets missed 1
generation  19  fitness     5.7030  misses    0.5703  targets missed 1
generation  20  fitness     5.7030  misses    0.5703  targets missed 1
generation  21  fitness     4.6032  misses    1.3676  targets missed 2  (LM, rounded onto the grid: 3.0517)
generation  22  fitness     3.0517  misses    0.3052  targets missed 1
generation  23  fitness     3.0517  misses    0.3052  targets missed 1
generation  24  fitness     3.0517  misses    0.3052  targets missed 1
generation  25  fitness     3.0517  misses    0.3052  targets missed 1  (LM, rounded onto the grid: 3.0918)
generation  26  fitness     3.0517  misses    0.3052  targets missed 1
generation  27  fitness     3.0517  misses    0.3052  targets missed 1
generation  28  fitness     3.0517  misses    0.3052  targets missed 1
generation  29  fitness     3.0517  misses    0.3052  targets missed 1  (LM, rounded onto the grid: 3.0918)
generation  30  fitness     2.7893  misses    0.2789  targets missed 1
generation  31  fitness     2.7893  misses    0.2789  targets missed 1
generation  32  fitness     2.7893  misses    0.2789  targets missed 1
generation  33  fitness     2.7893  misses    0.2789  targets missed 1
generation  34  fitness     2.7893  misses    0.2789  targets missed 1  (LM, rounded onto the grid: 2.7771)
generation  35  fitness     2.7771  misses    0.2777  targets missed 1
generation  36  fitness     2.7771  misses    0.2777  targets missed 1
generation  37  fitness     2.7771  misses    0.2777  targets missed 1
generation  38  fitness     2.7771  misses    0.2777  targets missed 1  (LM, rounded onto the grid: 2.7202)
generation  39  fitness     2.7202  misses    0.2720  targets missed 1
generation  40  fitness     2.7202  misses    0.2720  targets missed 1
```

## Chosen values (written into ip/lna_core.sp)

| gene | value | grid |
|---|---|---|
| nf1 | 80 fingers | 60 fingers to 140 fingers, step 4 |
| nf2 | 72 fingers | 10 fingers to 120 fingers, step 2 |
| lg | 16.750 nH | 1.000 nH to 30.000 nH, step 2.5e-10 |
| ls | 0.400 nH | 0.100 nH to 3.000 nH, step 5e-11 |
| ld | 12.000 nH | 0.500 nH to 12.000 nH, step 1e-10 |
| csh | 0.050 pF | 0.050 pF to 2.000 pF, step 5e-14 |
| ct | 0.200 pF | 0.100 pF to 5.000 pF, step 5e-14 |
| rt | 670 ohm | 50 ohm to 2000 ohm, step 10 |
| ctap | 6.000 pF | 0.100 pF to 6.000 pF, step 5e-14 |
| cex | 0.200 pF | 0.050 pF to 1.500 pF, step 5e-14 |

## Figures of the chosen core

| figure | value |
|---|---|
| S21 at 2.14 GHz, codes 0 / 10 / 31 | 10.57 / 13.16 / 15.37 dB |
| S21 over 2.11 / 2.14 / 2.17 GHz, code 10 | 13.33 / 13.16 / 12.95 dB |
| dS21/dcode near code 10 ((S21(11) - S21(9))/2) | 0.173 dB |
| S11 max over the band, code 10 | -20.62 dB |
| S21 at 2.14 GHz, codes 3 / 10 / 22, typical | 11.59 / 13.16 / 14.67 dB |
| S21 at 2.14 GHz, codes 3 / 10 / 22, slow_cold | 9.97 / 11.74 / 13.44 dB |
| S21 at 2.14 GHz, codes 3 / 10 / 22, slow_hot | 11.34 / 12.79 / 14.09 dB |
| S21 at 2.14 GHz, codes 3 / 10 / 22, fast_cold | 11.53 / 13.12 / 14.69 dB |
| S21 at 2.14 GHz, codes 3 / 10 / 22, fast_hot | 12.82 / 14.16 / 15.42 dB |
| spread of S21 at code 10 over the corners | 2.42 dB |
| S11 max over the band, code 10, by corner | typical -20.62, slow_cold -16.35, slow_hot -18.42, fast_cold -15.46, fast_hot -13.25 dB |
| NF at 2.14 GHz, code 10 (source at 290 K) | 2.43 dB |
| K min, 0.1-10 GHz, codes 0/10/31 | 4.18 (code 31, 1.58 GHz) |
| max of abs(Delta), 0.1-10 GHz, codes 0/10/31 | 0.914 (code 0, 0.10 GHz) |
| core current (M1 drain), code 10 | 3.90 mA |
| M1 gm/Id, code 10 | 9.61 /V |
| M1 Vds - Vdsat, code 10 | 418 mV (Vds 0.612 V, Vdsat 0.194 V) |
| M1 Vds - Vdsat, slow_cold (1.08 V, -40 C), code 31 | 200 mV (Vds 0.401 V, Vdsat 0.201 V) |
| loaded tank Q (|Z| at ld, f0/BW) | 0.47 at 1.25 GHz |
| targets missed | delta |
| evaluations (ngspice runs), failed | 2839, 1 |
| time per evaluation (wall, per worker) | 1.85 s |
| whole run | 1755 s on 3 workers |
