# Attempt: Lg at 15.0 nH with Ld at 8.2 nH for the S11 stretch row (meets it)

match-lg15 meets the stretch row, but slow_cold loses 0.11 dB of S21 at a fixed code. The
cal bench's sweep then puts slow_cold's code closest to 13 dB at 23, one past the
architecture's gain-range budget (3 to 22). Lowering the load coil Ld raises S21 at every
corner with almost no effect on the input. This attempt keeps Lg at 15.0 nH and lowers Ld
from 8.8 to 8.2 nH to give that gain back. In the fixed-code scan (scan.txt, method of
match-lg16 section 1), slow_cold at code 18 reads 12.50 dB against the reference's 12.51 dB,
and the worst S11 stays at -11.08 dB.

Both coils lie outside the drawn core, so the figures are those of the extracted lna_core as
the sign-off takes it, with no schematic-to-extraction shift. The changed file is kept as
lna_core.sp.txt (a record). Its generated sizer block carries `lna_lg=1.5e-08` and
`lna_ld=8.2e-09`, and nothing else differs.

## 1. Runs

The runs were made on 2026-12-24 from the scratch copy build/match/t_lg15ld (HEAD e67477f,
build/extracted and build/gds of the main tree, ip/lna_core.sp changed), with ngspice-45. The
commands were run from the copy's root:

    signoff sim benches/crossings.toml sparam --corner typical,slow_cold,slow_hot,fast_cold,fast_hot,fast_hot_lowv,slow_cold_highv,slow_hot_fastpass,fast_cold_slowpass --samples 0 -j 2 --out ../runs/lg15ld_sparam
    signoff sim benches/crossings.toml cal --corner slow_cold --samples 0 -j 1 --out ../runs/lg15ld_cal
    signoff sim benches/crossings.toml noise --corner fast_hot,typical --samples 0 -j 1 --out ../runs/lg15ld_noise

The console outputs are sparam.txt, cal.txt and noise.txt. The references are those of
match-lg16 and match-lg15.

## 2. Figures

The figures come from the sparam bench, each point calibrating itself. Each cell gives the
attempt's figure over the reference figure.

| row | limit | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| calibrated code | | 12 / 12 | 19 / 18 | 13 / 13 | 11 / 11 | 6 / 7 |
| s21_band_low (dB) | >= 11.5 | 12.817 / 12.807 | 12.385 / 12.304 | 12.465 / 12.493 | 12.816 / 12.763 | 12.790 / 12.904 |
| s21_band_high (dB) | <= 14.5 | 13.181 / 13.109 | 12.844 / 12.701 | 12.901 / 12.866 | 13.098 / 12.983 | 13.042 / 13.100 |
| s11_band, s11_band_stretch (dB) | <= -8, <= -10 | -16.032 / -13.466 | -24.058 / -18.599 | -21.419 / -17.101 | -12.486 / -10.720 | -11.581 / -10.045 |
| k_stability | > 1 | 3.085 / 3.079 | 3.661 / 3.645 | 3.391 / 3.373 | 2.869 / 2.855 | 2.647 / 2.630 |
| delta_stability | < 1 | 0.9338 / 0.9327 | 0.9316 / 0.9304 | 0.9301 / 0.9288 | 0.9379 / 0.9370 | 0.9369 / 0.9360 |
| S21 spread over the band (dB) | | 0.364 / 0.301 | 0.460 / 0.397 | 0.436 / 0.373 | 0.282 / 0.220 | 0.252 / 0.196 |

The four crossings follow in the same form.

| row | limit | fast_hot_lowv | slow_cold_highv | slow_hot_fastpass | fast_cold_slowpass |
|---|---|---|---|---|---|
| calibrated code | | 9 / 10 | 13 / 12 | 12 / 13 | 12 / 12 |
| s21_band_low (dB) | >= 11.5 | 12.761 / 12.854 | 12.360 / 12.239 | 12.746 / 12.802 | 12.501 / 12.553 |
| s21_band_high (dB) | <= 14.5 | 13.025 / 13.062 | 12.811 / 12.627 | 12.986 / 12.984 | 12.972 / 12.963 |
| s11_band, s11_band_stretch (dB) | <= -8, <= -10 | -11.815 / -10.226 | -23.645 / -18.323 | **-11.073** / -9.604 | -22.367 / -19.890 |
| k_stability | > 1 | 2.751 / 2.743 | 3.460 / 3.443 | 2.894 / 2.883 | 3.362 / 3.341 |
| delta_stability | < 1 | 0.9372 / 0.9363 | 0.9311 / 0.9298 | 0.9371 / 0.9362 | 0.9312 / 0.9299 |
| S21 spread over the band (dB) | | 0.264 / 0.207 | 0.451 / 0.388 | 0.239 / 0.182 | 0.471 / 0.410 |

The cal bench at slow_cold, where the code is highest, and the noise bench gave the following
figures. The references are the extraction record (slow_cold) and match-lg16/noise_base.txt.

| figure | limit | corner | attempt | reference |
|---|---|---|---|---|
| calibrated code (cal bench) | | slow_cold | 19 | 18 |
| sweep's code closest to 13 dB | 3 to 22 (budget) | slow_cold | 22 | 22 |
| cal_code | <= 6 LSB | slow_cold | 3 | 4 |
| function | 11.5 to 14.5 dB | slow_cold | 12.626 dB | 12.515 dB |
| nf | <= 4.5 dB | fast_hot (worst) | 3.375 dB (code 6) | 3.335 dB (code 7) |
| nf_typical_stretch | <= 3.0 dB | typical | 2.645 dB (code 12) | 2.608 dB (code 12) |

The sizer's own evaluation (`alfselfcal.sizer.simulate`, five corners, record sizer_deck.txt)
misses no target but Delta, as the chosen core does. It reads S11 -16.99 dB at typical and
-11.82 dB at the worst corner (chosen core -13.91 and -10.22 dB), S21 at code 22 13.34 dB at
its lowest corner (target at least 13.15 dB), a band spread of 0.32 dB (target at most
0.4 dB), NF 2.36 dB and |Delta| 0.922.

## 3. Verdict

The attempt meets the stretch row at every corner and crossing. The worst S11 is -11.07 dB
at slow_hot_fastpass, against -9.60 dB before. Every binding S-parameter row holds at all nine
points, and so do NF at the worst corner and the cal rows at slow_cold. Unlike match-lg15 and
match-lg16, it keeps slow_cold's sweep code at 22, inside the gain-range budget. Its costs are
0.04 dB of NF and about 0.06 dB more S21 spread over the band (at most 0.47 dB, at
fast_cold_slowpass), and |Delta| rises by about 0.001 (0.938 at most). fast_hot now
calibrates at code 6 against 7. The cal bench was not run at fast_hot or at slow_cold_highv
for this attempt, so their sweep codes were not measured.

Both values are coils outside the drawn core, so nothing needs redrawing. They sit in the
sizer's generated block of ip/lna_core.sp, so adoption means writing them there with a note
that names this record, or a sizer run whose targets include the hot crossings. The sizer's
own targets hold with these values.
