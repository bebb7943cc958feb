# Sizer run: lna_core

Command: `python -m alfselfcal.sizer --workers 3`  
Seed: 1; population 50; at most 40 generations; 3 workers  
Date: 2026-12-24 08:26 UTC  
Deck: alfselfcal/decks/core_size.sp, schematic, with pads (80 fF), 2 kV ESD diodes, the detector (ip/peak_det.sp) at rfout and the supply through 1 nH and 0.1 ohm into the IP's decoupling (ip/decap.sp); all figures at typical (tt, 1.2 V, 27 C) except those that name their corner.

## Fitness history

```
generation   0  fitness    45.2787  misses   45.2787  targets missed 4
generation   1  fitness     6.4812  misses    4.4048  targets missed 3
generation   2  fitness     9.1808  misses    7.0987  targets missed 6
generation   3  fitness     7.3013  misses    4.4048  targets missed 3
generation   4  fitness    10.6498  misses    4.4540  targets missed 4
generation   5  fitness     6.0356  misses    1.4987  targets missed 3
generation   6  fitness     8.0965  misses    1.4987  targets missed 3
generation   7  fitness     8.2685  misses    2.9211  targets missed 3
generation   8  fitness     7.0786  misses    1.6266  targets missed 3
generation   9  fitness     7.2715  misses    0.7271  targets missed 1
generation  10  fitness     7.1958  misses    1.1929  targets missed 2
generation  11  fitness     7.4587  misses    1.1929  targets missed 2
generation  12  fitness     7.8532  misses    1.1929  targets missed 2  (LM, rounded onto the grid: 5.8103)
generation  13  fitness     5.9318  misses    0.7538  targets missed 3
generation  14  fitness     6.1139  misses    0.7538  targets missed 3
generation  15  fitness     6.3872  misses    0.7538  targets missed 3
generation  16  fitness     6.7460  misses    0.7538  targets missed 3  (LM, rounded onto the grid: 9.0011)
generation  17  fitness     5.5382  misses    0.6929  targets missed 2
generation  18  fitness     5.6154  misses    0.6929  targets missed 2
generation  19  fitness     5.7314  misses    0.6929  targets missed 2
generation  20  fitness     5.7507  misses    0.8485  targets missed 2
generation  21  fitness     5.5382  misses    0.6929  targets missed 2  (LM, rounded onto the grid: 4.9462)
generation  22  fitness     5.0179  misses    0.6236  targets missed 2
generation  23  fitness     5.1254  misses    0.6236  targets missed 2
generation  24  fitness     5.2867  misses    0.6236  targets missed 2
generation  25  fitness     5.5285  misses    0.6236  targets missed 2  (LM, rounded onto the grid: 5.5970)
generation  26  fitness     4.8668  misses    0.4867  targets missed 1
generation  27  fitness     4.7105  misses    0.4711  targets missed 1
generation  28  fitness     4.7105  misses    0.4711  targets missed 1
generation  29  fitness     4.7105  misses    0.4711  targets missed 1
generation  30  fitness     4.7105  misses    0.4711  targets missed 1
generation  31  fitness     4.7105  misses    0.4711  targets missed 1  (LM, rounded onto the grid: 4.7105)
generation  32  fitness     4.7105  misses    0.4710  targets missed 1
generation  33  fitness     4.7105  misses    0.4710  targets missed 1
generation  34  fitness     4.7105  misses    0.4710  targets missed 1
generation  35  fitness     4.7105  misses    0.4710  targets missed 1  (LM, rounded onto the grid: 4.6190)
generation  36  fitness     4.6190  misses    0.4619  targets missed 1
generation  37  fitness     4.6190  misses    0.4619  targets missed 1
generation  38  fitness     4.6190  misses    0.4619  targets missed 1
generation  39  fitness     4.6190  misses    0.4619  targets missed 1  (LM, rounded onto the grid: 4.6175)
generation  40  fitness     4.6175  misses    0.4617  targets missed 1
```

## Chosen values (written into ip/lna_core.sp)

| gene | value | grid |
|---|---|---|
| nf1 | 84 fingers | 60 fingers to 140 fingers, step 4 |
| nf2 | 120 fingers | 10 fingers to 120 fingers, step 2 |
| lg | 14.500 nH | 1.000 nH to 30.000 nH, step 2.5e-10 |
| ls | 0.400 nH | 0.100 nH to 3.000 nH, step 5e-11 |
| ld | 8.800 nH | 0.500 nH to 12.000 nH, step 1e-10 |
| csh | 0.050 pF | 0.050 pF to 2.000 pF, step 5e-14 |
| ct | 0.150 pF | 0.100 pF to 5.000 pF, step 5e-14 |
| rt | 470 ohm | 50 ohm to 2000 ohm, step 10 |
| ctap | 6.000 pF | 0.100 pF to 6.000 pF, step 5e-14 |
| cex | 0.200 pF | 0.050 pF to 1.500 pF, step 5e-14 |

## Figures of the chosen core

| figure | value |
|---|---|
| S21 at 2.14 GHz, codes 0 / 10 / 31 | 9.94 / 12.67 / 14.99 dB |
| S21 over 2.11 / 2.14 / 2.17 GHz, code 10 | 12.79 / 12.67 / 12.52 dB |
| dS21/dcode near code 10 ((S21(11) - S21(9))/2) | 0.181 dB |
| S11 max over the band, code 10 | -13.88 dB |
| S21 at 2.14 GHz, codes 3 / 10 / 22, typical | 11.02 / 12.67 / 14.26 dB |
| S21 at 2.14 GHz, codes 3 / 10 / 22, slow_cold | 9.58 / 11.43 / 13.21 dB |
| S21 at 2.14 GHz, codes 3 / 10 / 22, slow_hot | 10.88 / 12.42 / 13.83 dB |
| S21 at 2.14 GHz, codes 3 / 10 / 22, fast_cold | 10.83 / 12.51 / 14.16 dB |
| S21 at 2.14 GHz, codes 3 / 10 / 22, fast_hot | 12.08 / 13.50 / 14.86 dB |
| spread of S21 at code 10 over the corners | 2.07 dB |
| S11 max over the band, code 10, by corner | typical -13.88, slow_cold -19.65, slow_hot -18.39, fast_cold -10.69, fast_hot -10.20 dB |
| NF at 2.14 GHz, code 10 (source at 290 K) | 2.30 dB |
| K min, 0.1-10 GHz, codes 0/10/31 | 3.90 (code 31, 1.58 GHz) |
| max of abs(Delta), 0.1-10 GHz, codes 0/10/31 | 0.923 (code 0, 10.00 GHz) |
| core current (M1 drain), code 10 | 4.16 mA |
| M1 gm/Id, code 10 | 9.56 /V |
| M1 Vds - Vdsat, code 10 | 448 mV (Vds 0.642 V, Vdsat 0.194 V) |
| M1 Vds - Vdsat, slow_cold (1.08 V, -40 C), code 31 | 231 mV (Vds 0.431 V, Vdsat 0.201 V) |
| loaded tank Q (|Z| at ld, f0/BW) | 0.71 at 1.40 GHz |
| targets missed | delta |
| evaluations (ngspice runs), failed | 3485, 0 |
| time per evaluation (wall, per worker) | 2.16 s |
| whole run | 2517 s on 3 workers |
