# Offset bench, the attempt's preamps

Sign-off's offset bench through `signoff sim signoff/alfselfcal.toml offset --corner C --samples N -j 2 --out DIR`
(-j 1 for the ideal-cap run at slow_hot), run from the scratch tree's root on 2026-12-24, schematic.
offset_mv is trip_mv - (-14.466 mV), the first cut's nominal trip written in the bench; sigma with N - 1.

| netlist | corner | samples | sigma (mV) | nominal trip (mV) |
|---|---|---|---|---|
| neutralized (cap_cmim) | typical | 30 | no figure: sample 7 stopped on 'timestep too small' at nbias; 0.571 from the other 29 | -15.055 |
| neutralized (cap_cmim) | slow_cold | 10 | 0.626 | -11.690 |
| neutralized (cap_cmim) | slow_hot | 10 | 0.791 | -20.029 |
| neutralized (cap_cmim) | fast_cold | 10 | 0.694 | -11.602 |
| neutralized (cap_cmim) | fast_hot | 10 | 0.871 | -19.945 |
| neutralized (cap_cmim) | fast_hot | 30 | 0.679 | -19.945 |
| neutralized (ideal 181 fF caps) | fast_hot | 10 | 0.692 | -19.999 |
| neutralized (ideal 181 fF caps) | slow_hot | 10 | 0.649 | -19.970 |
| first cut | fast_hot | 10 | 0.691 | -19.410 |

Samples 1..10 at fast_hot, offset_mv:

- first cut: -4.442 -5.336 -4.208 -4.911 -4.636 -4.563 -4.841 -6.145 -4.281 -3.589 
- neutralized, ideal caps: -5.035 -5.929 -4.797 -5.500 -5.244 -5.156 -5.409 -6.738 -4.867 -4.178 
- neutralized, cap_cmim: -4.508 -5.841 -4.347 -5.500 -5.259 -5.233 -4.603 -6.896 -5.149 -3.801 

With ideal caps every sample moved by -0.59 +- 0.02 mV from the first cut's (the kickback
path through the caps), so the caps change no offset. The kit's cap_cmim carries its own
mismatch draw. A capacitor's mismatch can't move a DC trip, yet with cap_cmim the same seeds
give other offsets (sample 4 alone is unchanged): the other devices got other draws, so
the seeds read another sample of the same spread.

Typical, samples 1..30, offset_mv: +0.150 -0.798 +0.264 -0.549 -0.366 -0.176 none -1.875 -0.304 +0.773 -0.447 -0.626 -1.377 -0.696 -0.271 -0.542 -0.586 -1.370 -0.919 -0.839 -0.121 -0.952 -0.637 -1.520 -0.622 -0.571 +0.073 -0.981 -0.297 -1.340 
