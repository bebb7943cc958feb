# Attempt: Lg raised from 14.5 to 15.0 nH for the S11 stretch row (meets it, one code past the gain range)

This is the smaller step of the same idea as match-lg16. The input's series resonance lies
above the band at every corner, highest at the hot corners with best-case MIM capacitors, and
raising the gate coil Lg lowers it. 15.0 nH is the smallest value of the fixed-code scan
(match-lg16, section 1) that meets -10 dB with about 1 dB to spare at the worst point. It
costs less gain at the slow corners than 16.0 nH.

Lg is a coil outside the drawn core, so the figures are those of the extracted lna_core as the
sign-off takes it, with no schematic-to-extraction shift. The changed file is kept as
lna_core.sp.txt (a record). Its generated sizer block carries `lna_lg=1.5e-08`, and nothing
else differs.

## 1. Runs

The runs were made on 2026-12-24 from the scratch copy build/match/t_lg15 (HEAD e67477f,
build/extracted and build/gds of the main tree, ip/lna_core.sp changed), with ngspice-45 and
the extracted lna_core and bias_dac. The commands were run from the copy's root:

    signoff sim benches/crossings.toml sparam --corner typical,slow_cold,slow_hot,fast_cold,fast_hot,fast_hot_lowv,slow_cold_highv,slow_hot_fastpass,fast_cold_slowpass --samples 0 -j 1 --out ../runs/lg15_sparam
    signoff sim benches/crossings.toml noise --corner typical,fast_hot --samples 0 -j 1 --out ../runs/lg15_noise

The references are the same as match-lg16's (the sign-off run of 19:01 UTC, runs/crossings.md
run B, and match-lg16/noise_base.txt). The console outputs are sparam.txt and noise.txt.

## 2. Figures

The figures come from the sparam bench, each point calibrating itself. Each cell below gives
the attempt's figure over the reference figure.

| row | limit | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| calibrated code | | 12 / 12 | 19 / 18 | 14 / 13 | 12 / 11 | 7 / 7 |
| s21_band_low (dB) | >= 11.5 | 12.717 / 12.807 | 12.283 / 12.304 | 12.493 / 12.493 | 12.881 / 12.763 | 12.878 / 12.904 |
| s21_band_high (dB) | <= 14.5 | 13.081 / 13.109 | 12.744 / 12.701 | 12.929 / 12.866 | 13.165 / 12.983 | 13.132 / 13.100 |
| s11_band, s11_band_stretch (dB) | <= -8, <= -10 | -15.982 / -13.466 | -23.973 / -18.599 | -21.136 / -17.101 | -12.446 / -10.720 | -11.563 / -10.045 |
| k_stability | > 1 | 3.075 / 3.079 | 3.641 / 3.645 | 3.368 / 3.373 | 2.850 / 2.855 | 2.625 / 2.630 |
| delta_stability | < 1 | 0.9327 / 0.9327 | 0.9304 / 0.9304 | 0.9288 / 0.9288 | 0.9370 / 0.9370 | 0.9360 / 0.9360 |
| S21 spread over the band (dB) | | 0.364 / 0.301 | 0.460 / 0.397 | 0.436 / 0.373 | 0.284 / 0.220 | 0.255 / 0.196 |

The four crossings follow in the same form.

| row | limit | fast_hot_lowv | slow_cold_highv | slow_hot_fastpass | fast_cold_slowpass |
|---|---|---|---|---|---|
| calibrated code | | 10 / 10 | 14 / 12 | 13 / 13 | 12 / 12 |
| s21_band_low (dB) | >= 11.5 | 12.820 / 12.854 | 12.412 / 12.239 | 12.782 / 12.802 | 12.399 / 12.553 |
| s21_band_high (dB) | <= 14.5 | 13.086 / 13.062 | 12.863 / 12.627 | 13.023 / 12.984 | 12.871 / 12.963 |
| s11_band, s11_band_stretch (dB) | <= -8, <= -10 | -11.787 / -10.226 | -23.218 / -18.323 | **-11.060** / -9.604 | -22.422 / -19.890 |
| k_stability | > 1 | 2.737 / 2.743 | 3.440 / 3.443 | 2.877 / 2.883 | 3.337 / 3.341 |
| delta_stability | < 1 | 0.9363 / 0.9363 | 0.9298 / 0.9298 | 0.9362 / 0.9362 | 0.9299 / 0.9299 |
| S21 spread over the band (dB) | | 0.267 / 0.207 | 0.451 / 0.388 | 0.242 / 0.182 | 0.471 / 0.410 |

The noise bench gave the following figures at 2.14 GHz with the calibrated code.

| row | limit | corner | attempt | reference |
|---|---|---|---|---|
| nf | <= 4.5 dB | fast_hot (worst) | 3.366 dB (code 7) | 3.335 dB (code 7) |
| nf_typical_stretch | <= 3.0 dB | typical | 2.643 dB (code 12) | 2.608 dB (code 12) |

The cal bench was run at the two slow, cold points, where the code is highest. Its command is
the sparam command with `cal --corner slow_cold,slow_cold_highv` and `--out
../runs/lg15_cal` (console output cal.txt). The reference is the extraction record
(slow_cold) and runs/crossings.md run A (slow_cold_highv).

| figure | limit | slow_cold | slow_cold_highv |
|---|---|---|---|
| calibrated code (cal bench) | | 19 / 18 | 14 / 12 |
| sweep's code closest to 13 dB | 3 to 22 (budget) | **23** / 22 | 17 / 16 |
| cal_code (LSB) | <= 6 | 4 / 4 | 3 / 4 |
| function (dB) | 11.5 to 14.5 | 12.525 / 12.515 | 12.649 / 12.445 |

## 3. Verdict

The attempt meets the stretch row at every corner and crossing. The worst S11 is -11.06 dB at
slow_hot_fastpass, against -9.60 dB before, and every binding S-parameter row holds at all nine
points, as does NF at the worst corner. Its costs are about a third of match-lg16's. NF rises
by 0.03 dB, the S21 spread over the band grows by about 0.06 dB (at most 0.47 dB, at
fast_cold_slowpass), and slow_cold calibrates one code higher (19 against 18). The cal
bench's sweep then puts slow_cold's code closest to 13 dB at 23, one code outside the
architecture's gain-range budget (3 to 22). The reference sits at 22, on the budget's edge.
match-lg15-ld lowers Ld to give that code back.

## 4. The sizer's own targets

The sizer's deck (`alfselfcal.sizer.simulate`, five corners) was run with Lg = 15.0 nH and
every other value as chosen (record sizer_deck.txt, from build/match/sizer_probe.py). It
reads S11 -16.94 dB at typical and -11.78 dB at the worst corner, against -13.91 and
-10.22 dB for the chosen core (match-lg16/sizer_deck_base.txt). Every target but Delta stays
met. S21 at code 22 is 13.24 dB at its lowest corner against 13.15 dB, the spread over the
band 0.33 dB against 0.4 dB, and NF 2.36 dB against 2.8 dB. Delta stays at 0.922. If Lg is
adopted, a sizer run should write it, since ip/lna_core.sp's values are generated by the sizer.
