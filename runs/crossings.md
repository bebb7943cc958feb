# Sign-off benches at the crossings of the ranges

The four crossings of benches/crossings.toml combine ends of the ranges that the five sign-off
corners never combine. They were run once each on 2026-12-25 with ngspice-45 at commit 2cd835d
(the calibrating benches' integration setting of signoff/alfselfcal.toml [spice], reset released
at 60 ns and the detector threshold at -33.525 mV in benches/fixture.sp, vss on ground),
extracted lna_core and bias_dac, schematic detector chain (peak_det, preamp, sa_latch) and the
kit's standard cells. The DAC's own bench ran on the DAC alone, on signoff's Magic extraction
of build/gds/bias_dac.gds. The offset bench of that commit bisected in 15 steps (3.7 uV); it takes
12 (29 uV) since.

The crossings are defined in the following table.

| crossing | devices | supply | temperature | passives and HBT |
|---|---|---|---|---|
| fast_hot_lowv | ff | 1.08 V | 125 C | bcs |
| slow_cold_highv | ss | 1.32 V | -40 C | wcs |
| slow_hot_fastpass | ss | 1.08 V | 125 C | bcs |
| fast_cold_slowpass | ff | 1.32 V | -40 C | wcs |

## 1. Runs

Each figure below names the run that made it.

| run | command | time (UTC) |
|---|---|---|
| A | `make crossings`' recipe with -j 2 added: for C in fast_hot_lowv, slow_cold_highv, slow_hot_fastpass, fast_cold_slowpass, `signoff sim benches/crossings.toml cal offset --corner C --samples 0 -j 2 --out build/crossings/C` | 07:21 to 07:29 |
| B | `signoff sim benches/crossings.toml sparam --corner fast_hot_lowv,slow_cold_highv,slow_hot_fastpass,fast_cold_slowpass --samples 0 -j 1 --out build/runs/sparam-crossings` | 08:31 to 08:37 |
| C | `signoff sim build/runs/bias_dac_crossings.toml dac_transfer --corner fast_hot_lowv,slow_cold_highv,slow_hot_fastpass,fast_cold_slowpass --samples 0 -j 1 --out build/runs/dac-crossings` | 08:37 to 08:38 |

The recipe of `make crossings` passes no -j, so signoff would take every core; run A added -j 2
and was otherwise the recipe, one crossing after another. Run C reads a scratch configuration
that includes the DAC's sign-off configuration and adds the four crossings as [[corner]] tables.
The figures are those of spec/values.csv and spec/table.md in each --out folder, with the codes,
decisions and per-code sweeps from each run's post.log. Rows with samples (offset_sigma,
offset_sigma_corners, cal_code_mismatch, cal_time_mismatch) were not run here (--samples 0).

## 2. Core: sparam bench (run B)

The small-signal rows are taken at the calibrated code (band) and at codes 0, 31 and the
calibrated code (K and |Delta| over 0.1 to 10 GHz). The sparam bench runs its own calibration
transient, and its codes are those of the cal bench in run A.

| row | limit | fast_hot_lowv | slow_cold_highv | slow_hot_fastpass | fast_cold_slowpass | status |
|---|---|---|---|---|---|---|
| calibrated code | | 12 | 13 | 16 | 12 | |
| s21_band_low | at least 11.5 dB | 13.150 | 12.401 | 13.168 | 12.553 | met |
| s21_band_high | at most 14.5 dB | 13.363 | 12.788 | 13.357 | 12.963 | met |
| s11_band | at most -8 dB | -10.273 | -18.273 | -9.662 | -19.890 | met |
| k_stability | above 1 | 2.743 | 3.443 | 2.880 | 3.341 | met |
| delta_stability | below 1 | 0.936 | 0.930 | 0.936 | 0.930 | met |
| s11_band_stretch | at most -10 dB | -10.273 | -18.273 | **-9.662** | -19.890 | missed at slow_hot_fastpass |

K is lowest at code 31, at 0.79 GHz at the hot crossings and 0.71 GHz at the cold ones.
|Delta| is highest at code 0 at 0.1 GHz, the bottom of the sweep, where both ports reflect
almost fully behind their DC blocks. These per-code figures were read from the run folders'
sp_s.txt with the project's rf module, as the sparam post script reads them.

The S11 stretch row misses by 0.34 dB at slow_hot_fastpass and meets it by 0.27 dB at
fast_hot_lowv, both at 2.11 GHz. The input impedance there is 45 - j33 ohm (slow_hot_fastpass)
and 46 - j31 ohm (fast_hot_lowv), against 48 - j12 and 50 - j10 ohm at the cold crossings. The
real part stays near 50 ohm and the error is reactive, so the input's resonance lies above the
band at the hot crossings with best-case (smaller) MIM capacitors. The stretch row gates nothing,
and the binding row s11_band holds with 1.66 dB to spare. The three recorded attempts on the
off-core coils (runs/attempts/match-lg16, match-lg15, match-lg15-ld) are not adopted; they are
listed in signoff/pending (crossings_s11_stretch).

## 3. Whole circuit: cal bench (run A)

The calibration transient and the 32-code sweep at 2.14 GHz gave the following figures.

| row | limit | fast_hot_lowv | slow_cold_highv | slow_hot_fastpass | fast_cold_slowpass | status |
|---|---|---|---|---|---|---|
| final code | | 12 | 13 | 16 | 12 | |
| sweep's best code | | 10 | 16 | 14 | 13 | |
| cal_time | at most 500 ns | 303.13 | 303.15 | 303.21 | 303.08 | met |
| cal_code | at most 6 LSB | 2 | 3 | 2 | 1 | met |
| function | 11.5 to 14.5 dB | 13.268 | 12.607 | 13.274 | 12.769 | met |
| decision_errors | at most 0 | 0 | 0 | 0 | 0 | met |
| power | at most 13 mW (typical only) | 7.970 | 6.086 | 8.014 | 6.639 | for information |
| gain_step | none (stretch) | 0.135 | 0.153 | 0.108 | 0.157 | measured |
| smallest decision margin (mV) | | 0.054 (third) | 0.079 (fourth) | 0.315 (first) | 0.207 (third) | |
| S21 at code 0 (dB) | | 10.527 | 9.265 | 9.873 | 9.728 | |
| S21 at code 31 (dB) | | 14.928 | 14.520 | 14.434 | 14.813 | |

Every crossing reaches 13 dB inside the DAC's range. The code error has both signs: at the two
hot crossings the circuit stops 2 codes above the sweep's best (13.268 and 13.274 dB), at the
two cold ones 3 and 1 codes below it (12.607 and 12.769 dB). The largest is 3 LSB at
slow_cold_highv. The decision margin is |det - ref|, averaged over whole periods of the tone
before each of the five strobes after release (post.log). Two crossings decided one bit with
less than 0.1 mV of margin (fast_hot_lowv's third trial, code 12; slow_cold_highv's fourth,
code 14), where decision_errors counts only margins beyond 0.5 mV. There the trial code's S21
lies at the trip, so the other outcome would leave the code one step away (11 in place of 12,
14 in place of 13), by the SAR's order; no run with the other outcome was made.

## 4. Detector chain: offset bench (run A)

The offset bench finds the trip point vthr - vdb with no RF, on the nominal models.

| row | limit | fast_hot_lowv | slow_cold_highv | slow_hot_fastpass | fast_cold_slowpass | status |
|---|---|---|---|---|---|---|
| offset_trip_window (trip, mV) | -21.6 to -9.0 mV | -19.333 | -11.185 | -19.362 | -11.404 | met |
| offset_mv, trip less the typical trip (mV) | | -4.867 | 3.281 | -4.896 | 3.062 | |

The trip follows temperature and hardly moves with supply or passives. The hot crossings sit
within 0.19 mV of slow_hot and fast_hot (-19.52 and -19.48 mV), and the cold ones within 0.32 mV
of slow_cold and fast_cold (-11.09 and -11.27 mV), the corner trips of the nominal table of
runs/det_offset.md. The closest edge of the window is 2.19 mV away, at slow_cold_highv (the
upper edge); slow_hot_fastpass lies 2.24 mV from the lower one. The offset bench and the
detector chain's cells are unchanged since the crossings' previous run (2026-12-24), and the
four trips are the same to the last printed digit.

## 5. DAC: dac_transfer bench (run C)

The DAC's bench drives the core's bias device through the lna_core feed and steps all 32 codes.

| row | limit | fast_hot_lowv | slow_cold_highv | slow_hot_fastpass | fast_cold_slowpass | status |
|---|---|---|---|---|---|---|
| dac_dnl | at most 0.5 LSB | 0.046 | 0.036 | 0.037 | 0.046 | met |
| smallest step (LSB) | | 0.963 | 0.976 | 0.964 | 0.972 | |
| largest step (LSB) | | 1.046 | 1.036 | 1.037 | 1.046 | |
| current at code 0 (uA) | | 136.85 | 86.47 | 121.71 | 97.89 | |
| current at code 31 (uA) | | 509.38 | 327.48 | 469.22 | 358.81 | |
| current at code 0 over 10 iref | | 1.032 | 1.113 | 0.918 | 1.260 | |
| current at code 31 over 41 iref | | 0.937 | 1.028 | 0.863 | 1.127 | |

## 6. Result

Every binding row holds at the four crossings (runs A, B and C). The one miss is the stretch row
s11_band_stretch at slow_hot_fastpass (-9.662 dB against -10 dB, run B). No bench stopped or
failed to give a figure.
