# Attempt: a detector of short, wide follower units (not adopted)

The netlist tried is kept here as peak_det.sp.txt (a record, not a cell); the det_*.md files and
the .txt records beside it are that netlist's block runs, each naming its command (2026-12-24,
08:00-09:36 UTC, schematic with estimated wire loads, no mismatch unless stated).

The attempt aimed at the settling and conversion budgets of design review R7, S1 and D5:
follower units of w=75u l=0.18u ng=15 (detector 4 units on 40 uA, replica 7 units on 110 uA,
density ratio 1.571), hold MIMs of 2.4 pF on det and ref, Rb 2 kohm.

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | limit |
|---|---|---|---|---|---|---|
| 8-code step at the strobe, det (code) | 0.038 | 0.022 | 0.056 | 0.024 | 0.053 | 0.1 |
| one code at det (mV) | 0.629 | 0.744 | 0.550 | 0.682 | 0.499 | |
| conversion against the gate amplitude's limit | 85 % | 85 % | 83 % | 87 % | 82 % | 80 % |
| trip amplitude against typical's (dB) | 0 | -0.371 | -0.326 | +0.124 | -0.071 | +-0.2 |
| offset sigma (mV; 30 samples at typical, 10 elsewhere) | 0.601 | 0.688 | 0.752 | 0.773 | 1.016 | 0.7 |
| trip spread over the tone's phase (code) | 0.31 | | 0.14 | | | 0.5 |

It met the settling, conversion and ripple-phase budgets, but it missed the offset row that the
first cut meets at every corner (offset_sigma_corners, fast_hot 1.016 mV against the first cut's
0.691 mV), which a design change must not lose. Two variants at fast_hot: detector 6 and replica
14 units with 3.75 pF hold caps, 0.904 mV; units at l=0.25u, 0.800 mV with conversion at 78 %
and slow_hot's trip at -0.46 dB. The follower pair alone read 0.56 mV rms at typical: the gate
capacitance that conversion allows leaves too little gate area for the offset row. The first
cut's followers were kept, with Rb at 2 kohm.
