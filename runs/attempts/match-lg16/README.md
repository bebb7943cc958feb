# Attempt: Lg raised from 14.5 to 16.0 nH for the S11 stretch row (meets it, misses the gain range)

The stretch row s11_band_stretch (S11 at most -10 dB over 2.11-2.17 GHz) missed at the
crossing slow_hot_fastpass by 0.40 dB (runs/crossings.md). There the input impedance at
2.11 GHz is 44 - j32 ohm, against 47 - j11 ohm at slow_cold. The real part is near 50 ohm at
every corner and the error is reactive and capacitive everywhere, so the input's series
resonance lies above the band. It lies highest at the hot corners with best-case (smaller)
MIM capacitors. The attempt raises the gate coil Lg so that the band sits between the
capacitive hot corners and the cold ones.

Lg is one of the three coils that the specification places outside the drawn core (lumped,
Q 10). Only its value changes, so the figures below are those of the extracted lna_core as
the sign-off takes it. Nothing was redrawn and no shift from schematic to extraction applies.
The changed file is kept as lna_core.sp.txt (a record, not a cell). Its generated sizer block
carries `lna_lg=1.6e-08` in place of 1.45e-08, and nothing else differs.

## 1. Runs

The runs were made on 2026-12-24 from a scratch copy of the tree (build/match/t_lg16: HEAD
e67477f, build/extracted and build/gds of the main tree, ip/lna_core.sp changed), with
ngspice-45 and the extracted lna_core and bias_dac. The commands were run from the copy's root:

    signoff sim benches/crossings.toml sparam --corner typical,slow_cold,slow_hot,fast_cold,fast_hot,fast_hot_lowv,slow_cold_highv,slow_hot_fastpass,fast_cold_slowpass --samples 0 -j 2 --out ../runs/lg16_sparam
    signoff sim benches/crossings.toml noise --corner typical,fast_hot --samples 0 -j 2 --out ../runs/lg16_noise

The reference noise run used the same command on the unchanged copy (build/match/tree, out
build/match/runs/base_noise). The reference S-parameters are those of the sign-off run of
19:01 UTC (the five corners) and runs/crossings.md, run B (the four crossings). The unchanged
copy reproduced slow_hot_fastpass exactly (-9.6035 dB, code 13). The console outputs are
sparam.txt, noise.txt and noise_base.txt.

The value was chosen beforehand with a fixed-code scan (records scan_lg.txt, scan_lg.py.txt
and fixed_code.py.txt, run from build/match). The scan takes each point's sign-off deck and
cells, sets the reference run's calibrated code through the bench's code_mode, leaves out the
calibration transient and sweeps Lg. At Lg = 14.5 nH it gives the reference S11 to 0.01 dB at
all nine points. The worst S11 over the nine points
moved as follows.

| Lg (nH) | 14.5 | 15.0 | 15.25 | 15.5 | 16.0 |
|---|---|---|---|---|---|
| worst S11 (dB) | -9.60 | -11.06 | -11.89 | -12.79 | -14.75 |
| where | slow_hot_fastpass | slow_hot_fastpass | slow_hot_fastpass | slow_hot_fastpass | fast_cold_slowpass |
| S21 at slow_cold, code 18 (dB) | 12.51 | 12.40 | 12.32 | 12.24 | 12.06 |

16.0 nH centres the band: the hot corners stay capacitive and the cold ones turn inductive.

## 2. Figures

The figures come from the sparam bench, each point calibrating itself. Each cell below gives
the attempt's figure over the reference figure.

| row | limit | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| calibrated code | | 14 / 12 | **23** / 18 | 17 / 13 | 12 / 11 | 7 / 7 |
| s21_band_low (dB) | >= 11.5 | 12.726 / 12.807 | 12.356 / 12.304 | 12.489 / 12.493 | 12.676 / 12.763 | 12.711 / 12.904 |
| s21_band_high (dB) | <= 14.5 | 13.209 / 13.109 | 12.927 / 12.701 | 13.037 / 12.866 | 13.084 / 12.983 | 13.089 / 13.100 |
| s11_band, s11_band_stretch (dB) | <= -8, <= -10 | -19.365 / -13.466 | -15.765 / -18.599 | -16.412 / -17.101 | -16.804 / -10.720 | -15.375 / -10.045 |
| k_stability | > 1 | 3.066 / 3.079 | 3.634 / 3.645 | 3.359 / 3.373 | 2.841 / 2.855 | 2.614 / 2.630 |
| delta_stability | < 1 | 0.9327 / 0.9327 | 0.9304 / 0.9304 | 0.9288 / 0.9288 | 0.9370 / 0.9370 | 0.9360 / 0.9360 |
| S21 spread over the band (dB) | | 0.484 / 0.301 | 0.570 / 0.397 | 0.548 / 0.373 | 0.409 / 0.220 | 0.378 / 0.196 |

The four crossings follow in the same form.

| row | limit | fast_hot_lowv | slow_cold_highv | slow_hot_fastpass | fast_cold_slowpass |
|---|---|---|---|---|---|
| calibrated code | | 11 / 10 | 16 / 12 | 14 / 13 | 16 / 12 |
| s21_band_low (dB) | >= 11.5 | 12.788 / 12.854 | 12.319 / 12.239 | 12.753 / 12.802 | 12.599 / 12.553 |
| s21_band_high (dB) | <= 14.5 | 13.178 / 13.062 | 12.884 / 12.627 | 13.120 / 12.984 | 13.173 / 12.963 |
| s11_band, s11_band_stretch (dB) | <= -8, <= -10 | -15.596 / -10.226 | -15.795 / -18.323 | **-14.753** / -9.604 | -14.740 / -19.890 |
| k_stability | > 1 | 2.720 / 2.743 | 3.433 / 3.443 | 2.867 / 2.883 | 3.329 / 3.341 |
| delta_stability | < 1 | 0.9363 / 0.9363 | 0.9298 / 0.9298 | 0.9362 / 0.9362 | 0.9299 / 0.9299 |
| S21 spread over the band (dB) | | 0.390 / 0.207 | 0.565 / 0.388 | 0.367 / 0.182 | 0.574 / 0.410 |

The noise bench gave the following figures at 2.14 GHz with the calibrated code.

| row | limit | corner | attempt | reference |
|---|---|---|---|---|
| nf | <= 4.5 dB | fast_hot (worst) | 3.441 dB (code 7) | 3.335 dB (code 7) |
| nf_typical_stretch | <= 3.0 dB | typical | 2.712 dB (code 14) | 2.608 dB (code 12) |

The cal bench was run at the two slow, cold points, where the code is highest. Its command is
the sparam command with `cal --corner slow_cold,slow_cold_highv` and `--out
../runs/lg16_cal` (console output cal.txt). The reference is the extraction record
(slow_cold) and runs/crossings.md run A (slow_cold_highv).

| figure | limit | slow_cold | slow_cold_highv |
|---|---|---|---|
| calibrated code (cal bench) | | 23 / 18 | 16 / 12 |
| sweep's code closest to 13 dB | 3 to 22 (budget) | **26** / 22 | 19 / 16 |
| cal_code (LSB) | <= 6 | 3 / 4 | 3 / 4 |
| function (dB) | 11.5 to 14.5 | 12.651 / 12.515 | 12.612 / 12.445 |

## 3. Verdict

The attempt meets the stretch row at every corner and crossing: the worst S11 is -14.74 dB
at fast_cold_slowpass, against -9.60 dB before. It keeps every binding S-parameter row at all
nine points, and NF at the worst corner. It costs the following:

- NF rises by 0.10 dB (the coil's Q-10 loss grows with L).
- The S21 spread over the band grows from 0.18-0.41 dB to 0.37-0.57 dB, because the cold
  corners' resonance now lies below the band. The sizer's own flatness target is 0.4 dB at
  typical, and its deck reads 0.45 dB with this Lg (section 4).
- slow_cold loses 0.45 dB of S21 at a fixed code (section 1), so it calibrates at
  code 23 against 18. The cal bench's sweep puts slow_cold's code closest to 13 dB at 26,
  outside the architecture's gain-range budget (3 to 22). The reference sits at 22, on the
  budget's edge.

The smaller step match-lg15 (15.0 nH) costs less of each, and match-lg15-ld also restores the
slow corners' gain.

## 4. The sizer's own targets

The sizer's deck (`alfselfcal.sizer.simulate`, the sizer's model of the drawn core, five
corners) was run with Lg = 16.0 nH and every other value as chosen (record sizer_deck.txt,
and sizer_deck_base.txt for the chosen core, from build/match/sizer_probe.py). It reads S11 -20.53 dB at typical and -14.16 dB at the worst
corner, against -13.91 and -10.22 dB. It misses range_high, with S21 at code 22 below 13.15 dB
at one corner, by 0.22 dB (miss 1.12), and flat, with a 0.45 dB spread against 0.4 dB (miss
0.27). Delta stays missed (0.922). If Lg is adopted, a sizer run should write it, since
ip/lna_core.sp's values are generated by the sizer.
