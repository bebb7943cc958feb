# Attempt: 2 kohm of rppd from rfin to vss for the sizer's Delta target (meets it, costs NF)

The sizer's |Delta| peaks at the two ends of its 0.1-10 GHz sweep, where both ports reflect
almost fully and no gene moves it (sizer-weight, section 2). A resistor from rfin to vss adds
loss at the input at every frequency. At the input's 50 ohm level, 2 kohm costs about 0.1 dB
of S21 and a noise term of about Rs/R (50/2000). At 0.1 GHz and 10 GHz, where the port sees a
reactance, it bounds |S11|. rfin sits at 0 V behind the input DC block, so no current flows in
it. It also gives the pad a DC path to vss.

The resistor belongs inside the drawn core, beside Csh. It was not drawn. The sign-off figures
below come from the extracted netlist with the device added in a copy (extracted_edit.txt):
`XRsh rfin vss vss rppd l=7.468u w=1u` (2 kohm by the core's own rppd law, w = 1 um). The
copy has no wiring or plate capacitance for it, and its own model's capacitance is all it
adds. The schematic copy is kept as lna_core.sp.txt (a record).

## 1. Runs

The runs were made on 2026-12-24 from the scratch copy build/match/t_inshunt (HEAD e67477f,
build/gds of the main tree, build/extracted/lna_core.merged.spice and ip/lna_core.sp changed),
with ngspice-45. The commands were run from the copy's root:

    .venv/bin/python build/match/variant.py inshunt2000 '{"add": "XRsh rfin vss vss rppd w=1u l=7.468u"}'
    signoff sim benches/crossings.toml sparam --corner typical,slow_cold,slow_hot,fast_cold,fast_hot,fast_hot_lowv,slow_cold_highv,slow_hot_fastpass,fast_cold_slowpass --samples 0 -j 1 --out ../runs/inshunt_sparam
    signoff sim benches/crossings.toml noise --corner typical,fast_hot --samples 0 -j 1 --out ../runs/inshunt_noise

The first command runs the sizer's own evaluation (`alfselfcal.sizer.simulate`, five corners)
on a copy of ip/lna_core.sp with the device added, from the main tree's root (record
sizer_deck.txt, script variant.py.txt). The console outputs are sparam.txt and noise.txt. The
references are those of match-lg16 (the sign-off run of 19:01 UTC, runs/crossings.md run B,
match-lg16/noise_base.txt, match-lg16/sizer_deck_base.txt).

## 2. The sizer's own targets

The sizer's evaluation of this core misses no target. The figures below are typical unless a
corner is named.

| figure | target | attempt | chosen core |
|---|---|---|---|
| max \|Delta\|, codes 0/10/31, 0.1-10 GHz | < 0.9 | **0.888** (code 0, 10 GHz; 0.875 at 0.1 GHz) | 0.921 |
| S21 at code 10 (dB) | | 12.68 | 12.79 |
| S21 at code 22, lowest corner (dB) | >= 13.15 | 13.24 | 13.34 |
| S11 over the band, typical / worst corner (dB) | <= -12 / -10 | -14.07 / -10.53 | -13.91 / -10.22 |
| NF at 2.14 GHz, code 10 (dB) | <= 2.8 | 2.46 | 2.32 |
| K min | >= 1.2 | 4.43 | 3.91 |

## 3. Sign-off figures

The figures come from the sparam bench, each point calibrating itself, on the extracted core
with the device added. Each cell gives the attempt's figure over the reference figure.

| row | limit | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| calibrated code | | 13 / 12 | 19 / 18 | 14 / 13 | 12 / 11 | 7 / 7 |
| s21_band_low (dB) | >= 11.5 | 12.848 / 12.807 | 12.330 / 12.304 | 12.524 / 12.493 | 12.802 / 12.763 | 12.781 / 12.904 |
| s21_band_high (dB) | <= 14.5 | 13.151 / 13.109 | 12.729 / 12.701 | 12.899 / 12.866 | 13.023 / 12.983 | 12.975 / 13.100 |
| s11_band (dB) | <= -8 | -13.703 / -13.466 | -18.625 / -18.599 | -17.227 / -17.101 | -11.033 / -10.720 | -10.345 / -10.045 |
| k_stability | > 1 | 3.702 / 3.079 | 4.718 / 3.645 | 3.670 / 3.373 | 3.886 / 2.855 | 3.037 / 2.630 |
| delta_stability | < 1 | **0.8870** / 0.9327 | **0.8884** / 0.9304 | **0.8878** / 0.9288 | **0.8860** / 0.9370 | **0.8861** / 0.9360 |

The four crossings follow in the same form.

| row | limit | fast_hot_lowv | slow_cold_highv | slow_hot_fastpass | fast_cold_slowpass |
|---|---|---|---|---|---|
| calibrated code | | 11 / 10 | 13 / 12 | 14 / 13 | 12 / 12 |
| s21_band_low (dB) | >= 11.5 | 12.883 / 12.854 | 12.299 / 12.239 | 12.808 / 12.802 | 12.450 / 12.553 |
| s21_band_high (dB) | <= 14.5 | 13.092 / 13.062 | 12.689 / 12.627 | 12.990 / 12.984 | 12.862 / 12.963 |
| s11_band (dB) | <= -8 | -10.552 / -10.226 | -18.355 / -18.323 | -9.915 / -9.604 | -20.070 / -19.890 |
| k_stability | > 1 | 3.167 / 2.743 | 4.490 / 3.443 | 3.654 / 2.883 | 3.925 / 3.341 |
| delta_stability | < 1 | **0.8864** / 0.9363 | **0.8878** / 0.9298 | **0.8863** / 0.9362 | **0.8879** / 0.9299 |

In the sign-off bench, |Delta| still peaks at 0.1 GHz (0.883-0.888), and the 10 GHz end reads
0.81-0.86 (record delta_ends.txt, from each run's sp_s.txt). The stretch row s11_band_stretch
moves from -9.60 to -9.92 dB at slow_hot_fastpass and stays missed. The noise bench gave the
following figures.

| row | limit | corner | attempt | reference |
|---|---|---|---|---|
| nf | <= 4.5 dB | fast_hot (worst) | 3.503 dB (code 7) | 3.335 dB (code 7) |
| nf_typical_stretch | <= 3.0 dB | typical | 2.734 dB (code 13) | 2.608 dB (code 12) |

## 4. Verdict

The attempt meets the sizer's Delta target (0.888 in its deck) with every other sizer target
met. In the sign-off bench, |Delta| falls below 0.9 at all nine points (0.889 at most, against
0.937). K rises at every point, and every binding S-parameter row and NF hold. The cost is
NF: +0.13 dB at typical and +0.17 dB at fast_hot. That spends a third of the margin between
the typical NF and its 3.0 dB stretch row, for a margin that the binding row (below 1) does
not ask for. The device must also be drawn and extracted before adoption. sizer-outseries
gets the target with no NF cost.
