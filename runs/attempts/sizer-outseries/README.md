# Attempt: 30 ohm in series with the output tap, Rt at 1300 ohm, for the sizer's Delta target

The sizer's |Delta| peaks at the two ends of its 0.1-10 GHz sweep, where both ports reflect
almost fully and no gene moves it (sizer-weight, section 2). At both ends the output is the
port that reflects more (|S22| 0.949 at 0.1 GHz and 0.981 at 10 GHz, code 0). The output tap
Ctap reaches the tank with almost no loss outside the band. A resistor in series with the tap
adds that loss where the port looks into Ctap and the tank. It costs S21 in the band (50 ohm
load, tap ratio), so the tank resistor Rt is raised to give the gain back.

The resistor scan in the sizer's deck (resistor_scan.txt, typical, ideal resistors, no gain
restored) chose the element. A shunt resistor at rfout reaches 0.900 only at 300 ohm, for
1 dB of S21. A series resistor reaches 0.895 at 20 ohm, for 0.5 dB. 30 ohm was taken for
margin, and Rt was stepped until S21 at code 22 met the sizer's range target again (470, 900
and 1300 ohm; 1300 meets it).

Both devices belong inside the drawn core. Neither was drawn. The sign-off figures below come
from the extracted netlist edited in a copy (extracted_edit.txt). The tap MIM's rfout plate
moves to a new node, and `XRtap rtap rfout vss rppd l=0.654u w=8u` (30 ohm by the core's own
rppd law at w = 8 um) is added. The tank rppd X60 goes from l = 14.2 um to 39.76 um (1300 ohm).
The copy adds no wiring capacitance for the new node. The schematic copy is kept as
lna_core.sp.txt (a record).

## 1. Runs

The runs were made on 2026-12-24 from the scratch copy build/match/t_outser (HEAD e67477f,
build/gds of the main tree, build/extracted/lna_core.merged.spice and ip/lna_core.sp changed),
with ngspice-45. The first command runs the sizer's evaluation on a copy of ip/lna_core.sp
from the main tree's root (record sizer_deck.txt, which also holds the variant with Rt at
470 ohm). The others were run from the copy's root:

    .venv/bin/python build/match/variant.py outser30_rt1300 '{"subs": [["XCtap ld rfout", "XCtap ld rtap"]], "add": "XRtap rtap rfout vss rppd w=8u l=0.654u", "values": {"rt": 1300}}'
    signoff sim benches/crossings.toml sparam --corner typical,slow_cold,slow_hot,fast_cold,fast_hot,fast_hot_lowv,slow_cold_highv,slow_hot_fastpass,fast_cold_slowpass --samples 0 -j 1 --out ../runs/outser_sparam
    signoff sim benches/crossings.toml noise --corner typical,fast_hot --samples 0 -j 1 --out ../runs/outser_noise

The console outputs are sparam.txt and noise.txt. The references are those of match-lg16.

## 2. The sizer's own targets

The sizer's evaluation of this core misses no target. The figures below are typical unless a
corner is named.

| figure | target | attempt | Rt at 470 ohm | chosen core |
|---|---|---|---|---|
| max \|Delta\|, codes 0/10/31, 0.1-10 GHz | < 0.9 | **0.883** (code 0, 0.1 GHz) | 0.883 | 0.921 |
| S21 at code 10 (dB) | | 12.69 | 12.00 | 12.79 |
| S21 at code 22, lowest corner (dB) | >= 13.15 | 13.20 | **12.54** | 13.34 |
| S11 over the band, typical / worst corner (dB) | <= -12 / -10 | -14.89 / -11.00 | -14.69 / -10.82 | -13.91 / -10.22 |
| NF at 2.14 GHz, code 10 (dB) | <= 2.8 | 2.31 | 2.34 | 2.32 |
| K min | >= 1.2 | 3.49 | 4.83 | 3.91 |

## 3. Sign-off figures

The figures come from the sparam bench, each point calibrating itself, on the edited
extracted core. Each cell gives the attempt's figure over the reference figure.

| row | limit | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| calibrated code | | 13 / 12 | 19 / 18 | 16 / 13 | 11 / 11 | 7 / 7 |
| s21_band_low (dB) | >= 11.5 | 12.831 / 12.807 | 12.278 / 12.304 | 12.633 / 12.493 | 12.746 / 12.763 | 12.829 / 12.904 |
| s21_band_high (dB) | <= 14.5 | 13.165 / 13.109 | 12.698 / 12.701 | 13.038 / 12.866 | 12.996 / 12.983 | 13.064 / 13.100 |
| s11_band (dB) | <= -8 | -14.412 / -13.466 | -19.953 / -18.599 | -18.506 / -17.101 | -11.342 / -10.720 | -10.771 / -10.045 |
| k_stability | > 1 | 2.704 / 3.079 | 3.385 / 3.645 | 2.787 / 3.373 | 2.722 / 2.855 | 2.252 / 2.630 |
| delta_stability | < 1 | 0.8946 / 0.9327 | 0.8817 / 0.9304 | 0.8810 / 0.9288 | **0.9074** / 0.9370 | **0.9072** / 0.9360 |

The four crossings follow in the same form.

| row | limit | fast_hot_lowv | slow_cold_highv | slow_hot_fastpass | fast_cold_slowpass |
|---|---|---|---|---|---|
| calibrated code | | 10 / 10 | 14 / 12 | 14 / 13 | 12 / 12 |
| s21_band_low (dB) | >= 11.5 | 12.774 / 12.854 | 12.404 / 12.239 | 12.885 / 12.802 | 12.361 / 12.553 |
| s21_band_high (dB) | <= 14.5 | 13.019 / 13.062 | 12.815 / 12.627 | 13.102 / 12.984 | 12.797 / 12.963 |
| s11_band (dB) | <= -8 | -10.942 / -10.226 | -19.597 / -18.323 | -10.195 / -9.604 | -21.842 / -19.890 |
| k_stability | > 1 | 2.348 / 2.743 | 3.229 / 3.443 | 2.617 / 2.883 | 2.896 / 3.341 |
| delta_stability | < 1 | **0.9074** / 0.9363 | 0.8811 / 0.9298 | **0.9074** / 0.9362 | 0.8812 / 0.9299 |

In the sign-off bench, |Delta| peaks at 0.1 GHz at every point (delta_ends.txt), where the
10 GHz end reads 0.73-0.76. It stays above 0.9 at the four points with best-case passives
(0.905-0.907). There the rppd reads lower, so the series resistor adds less loss. The sizer
evaluates Delta at typical only, and there it reads 0.883. The stretch row s11_band_stretch
reads -10.19 dB at slow_hot_fastpass and is met by 0.19 dB, as a side effect of the output
load. The noise bench gave the following figures.

| row | limit | corner | attempt | reference |
|---|---|---|---|---|
| nf | <= 4.5 dB | fast_hot (worst) | 3.319 dB (code 7) | 3.335 dB (code 7) |
| nf_typical_stretch | <= 3.0 dB | typical | 2.589 dB (code 13) | 2.608 dB (code 12) |

## 4. Verdict

The attempt meets the sizer's Delta target in the sizer's own evaluation (0.883 at typical),
with every other sizer target met, and with no NF cost (NF reads 0.02 dB lower). Every binding S-parameter row and NF
hold at all nine points. K falls to 2.25 (fast_hot), and |Delta| in the sign-off bench is
0.881-0.907, below 0.9 at five points and above it at the four with best-case passives. The
margin that the sizer's target stands for is therefore not there at every corner. A larger
series resistor, with Rt raised again, would lower the best-case points. That was not run.
Three devices of the drawn core change (a new rppd, the tap MIM's node, a longer Rt), and the
core would have to be redrawn and extracted before adoption. sizer-inshunt reaches 0.888 at
every point with one added device, for 0.13-0.17 dB of NF.
