# Sizer run: lna_core

Command: `python -m alfselfcal.sizer --workers 4 --start --generations 20`  
Seed: 1; population 50; at most 20 generations; 4 workers  
Date: 2026-12-25 13:07 UTC  
Deck: alfselfcal/decks/core_size.sp: the core's schematic with M1 and M2 and the wiring capacitance as extracted (17 node pairs of 3 fF or more from build/extracted/lna_core.merged.spice), with pads (80 fF), 2 kV ESD diodes, the detector (ip/peak_det.sp) at rfout, the supply through 1 nH and 0.1 ohm into the IP's decoupling (ip/decap.sp) and the IP's ground through 0.05 ohm and 0.2 nH of package return; each corner also in the device view of M1 and M2 (one device of ng fingers, as the schematic writes them); all figures at typical (tt, 1.2 V, 27 C) except those that name their corner.

## Wiring of the drawn core

| nets | capacitance |
|---|---|
| g2 - vss | 53.2 fF |
| lg2 - ls | 41.4 fF |
| rfout - vss | 36.4 fF |
| d1 - ld | 35.9 fF |
| ls - vss | 26.4 fF |
| d1 - ls | 25.8 fF |
| ld - vss | 21.7 fF |
| lg2 - vss | 21.4 fF |
| vdd - vss | 15.8 fF |
| rfin - vss | 15.2 fF |
| g2 - ld | 14.3 fF |
| d1 - vss | 6.5 fF |
| lg1 - vss | 6.2 fF |
| ld - rfout | 5.7 fF |
| lg1 - rfin | 4.6 fF |
| d1 - lg2 | 3.3 fF |
| d1 - g2 | 3.2 fF |

## Fitness history

```
generation   0  fitness     2.0964  misses    2.0964  targets missed 2
generation   1  fitness     3.1446  misses    2.0964  targets missed 2
generation   2  fitness     4.7168  misses    2.0964  targets missed 2
generation   3  fitness     7.0753  misses    2.0964  targets missed 2
generation   4  fitness    10.6129  misses    2.0964  targets missed 2  (LM, rounded onto the grid: 7.1396)
generation   5  fitness     7.3016  misses    2.8163  targets missed 3
generation   6  fitness     9.4898  misses    2.0964  targets missed 2
generation   7  fitness    10.1273  misses    2.0964  targets missed 2
generation   8  fitness     9.3774  misses    2.1800  targets missed 3  (LM, rounded onto the grid: 6.4041)
generation   9  fitness     6.9679  misses    1.5199  targets missed 4
generation  10  fitness     7.8135  misses    1.5199  targets missed 4
generation  11  fitness     9.0820  misses    1.5199  targets missed 4
generation  12  fitness    10.4197  misses    1.3492  targets missed 4
generation  13  fitness     8.5371  misses    2.1532  targets missed 3
generation  14  fitness     8.0375  misses    0.9180  targets missed 3
generation  15  fitness     8.0584  misses    1.3144  targets missed 3
generation  16  fitness     8.2690  misses    1.5028  targets missed 3
generation  17  fitness     8.6630  misses    1.5028  targets missed 3
generation  18  fitness     8.8802  misses    1.3508  targets missed 4  (LM, rounded onto the grid: 6.6787)
generation  19  fitness     7.4118  misses    1.7260  targets missed 3
generation  20  fitness     8.3919  misses    1.9883  targets missed 4
```

## Chosen values (written into ip/lna_core.sp)

| gene | value | grid |
|---|---|---|
| nf1 | 80 fingers | 60 fingers to 140 fingers, step 4 |
| nf2 | 46 fingers | 10 fingers to 120 fingers, step 2 |
| lg | 15.000 nH | 1.000 nH to 30.000 nH, step 2.5e-10 |
| ls | 0.200 nH | 0.100 nH to 3.000 nH, step 5e-11 |
| ld | 4.200 nH | 0.500 nH to 12.000 nH, step 1e-10 |
| csh | 0.050 pF | 0.050 pF to 2.000 pF, step 5e-14 |
| ct | 0.100 pF | 0.100 pF to 5.000 pF, step 5e-14 |
| rt | 420 ohm | 50 ohm to 2000 ohm, step 10 |
| ctap | 4.100 pF | 0.100 pF to 6.000 pF, step 5e-14 |
| cex | 0.200 pF | 0.050 pF to 1.500 pF, step 5e-14 |

## Figures of the chosen core

| figure | value |
|---|---|
| S21 at 2.14 GHz, codes 0 / 10 / 31 | 10.05 / 12.97 / 15.51 dB |
| S21 over 2.11 / 2.14 / 2.17 GHz, code 10 | 13.13 / 12.97 / 12.79 dB |
| dS21/dcode near code 10 ((S21(11) - S21(9))/2) | 0.197 dB |
| S11 max over the band, code 10 | -15.69 dB |
| S21 at 2.14 GHz, codes 3 / 10 / 22, typical | 11.19 / 12.97 / 14.70 dB |
| S21 at 2.14 GHz, codes 3 / 10 / 22, slow_cold | 9.45 / 11.39 / 13.28 dB |
| S21 at 2.14 GHz, codes 3 / 10 / 22, slow_hot | 10.88 / 12.52 / 13.97 dB |
| S21 at 2.14 GHz, codes 3 / 10 / 22, fast_cold | 11.20 / 13.00 / 14.79 dB |
| S21 at 2.14 GHz, codes 3 / 10 / 22, fast_hot | 12.67 / 14.21 / 15.70 dB |
| spread of S21 at code 10 over the corners | 2.82 dB |
| S11 max over the band, code 10, by corner | typical -15.69, slow_cold -11.45, slow_hot -12.23, fast_cold -20.20, fast_hot -21.64 dB |
| NF at 2.14 GHz, code 10 (source at 290 K) | 2.34 dB |
| S11 max over the band, code 10, by corner, device view of M1 and M2 | typical -12.89, slow_cold -17.11, slow_hot -17.59, fast_cold -9.35, fast_hot -9.44 dB |
| K min, 0.1-5 GHz, codes 0/31 at every corner and 10 at typical | 1.016 (code 31, 1.58 GHz, fast_hot) |
| K min, 5-20 GHz, the same codes and corners | 1.004 (code 0, 20.00 GHz, slow_cold) |
| max of abs(Delta), 0.1-10 GHz, codes 0/10/31 | 0.944 (code 0, 0.10 GHz) |
| core current (M1 drain), code 10 | 3.88 mA |
| M1 gm/Id, code 10 | 9.63 /V |
| M1 Vds - Vdsat, code 10 | 387 mV (Vds 0.581 V, Vdsat 0.194 V) |
| M1 Vds - Vdsat, slow_cold (1.08 V, -40 C), code 31 | 168 mV (Vds 0.370 V, Vdsat 0.202 V) |
| loaded tank Q (|Z| at ld, f0/BW) | 0.71 at 2.91 GHz |
| targets missed | k, delta |
| evaluations (ngspice runs), failed | 1571, 1 |
| time per evaluation (wall, per worker) | 3.99 s |
| whole run | 1572 s on 4 workers |
