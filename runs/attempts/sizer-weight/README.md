# Attempt: the sizer with its Delta target weighted four times (does not meet it)

The sizer's own target |Delta| < 0.9 over 0.1-10 GHz at codes 0, 10 and 31 (typical, its deck)
is the one target that its run of 08:26 UTC missed, at 0.923 (code 0, 10 GHz; runs/size.md).
The binding row delta_stability (below 1) is met at 0.929-0.937 at every corner and crossing.
The attempt runs the sizer again with the Delta target weighted higher, and measures what
each gene can do at the two ends of the sweep.

## 1. The chosen core in today's deck

The sizer's deck now carries the detector as committed at 10:47 UTC (Rb 2 kohm), later than
the sizer's run. With the chosen values it reads |Delta| 0.921 at code 0, at both ends of the
sweep (0.9205 at 0.1 GHz, 0.9213 at 10 GHz). The other targets are met. Between the ends,
|Delta| falls to 0.17 near 1 GHz. Both ports reflect almost fully outside the band, and the
ports set |Delta| = |S11 S22 - S12 S21| there, with S21 small. The magnitudes at code 0 are
listed below.

| frequency | \|S11\| | \|S22\| | \|S21\| | \|Delta\| |
|---|---|---|---|---|
| 0.1 GHz | 0.970 | 0.949 | 0.077 | 0.921 |
| 10 GHz | 0.939 | 0.981 | 0.021 | 0.921 |

At 0.1 GHz the ports see the DC blocks: Cdc (1.5 pF, a fixed value) into the 600 ohm feed at
the input, and Ctap (6 pF, the top of its grid) into the tank at the output. At 10 GHz they see
the pads (80 fF), the ESD diodes, Csh and the tank's capacitance.

## 2. What the genes can move

Each gene was moved eight grid steps up and down from the chosen core, one at a time
(record gene_ends.txt, script gene_ends.py.txt, typical, codes 0, 10 and 31). Seven moves
fall off the grid. Csh (0.05 pF) is at its smallest, Ctap (6 pF) and nf2 (120) at their
largest, and Ct, Cex, Ls and nf1 lie within eight steps of their smallest.

The 0.1 GHz end needs 0.021. Only Ld moves it down, by 0.0014 at 9.6 nH (more coil loss), and
Ctap would, but it is at the top of its grid (5.6 pF reads 0.0018 higher). The 10 GHz end
moves down by 0.0031 with Ls at 0.8 nH (for 2 dB less S21), 0.0024 with Rt at 390 ohm, and
0.0019 each with 116 fingers of M1 or Lg at 12.5 nH. Csh at 0.45 pF raises it to 0.962. The
genes have no lever at the low end, and about half of what is needed at the high end even if
the single moves added up. The ends are set by elements outside the gene list: Cdc, the feed
resistor, the pads and the ESD diodes.

## 3. The weighted run

The driver run_sizer.py.txt imports the sizer unchanged. It divides the Delta target's width
(0.05) by 4, so Delta's miss counts four times in the fitness and in the final choice. It
writes nothing in ip/ or runs/. The command was run on 2026-12-24 from 21:43 to 22:01 UTC:

    .venv/bin/python build/match/sizer/run_sizer.py --tag weight4 --seed 1 --population 30 --generations 20 --workers 1 --delta-scale 4

The budget is smaller than the recorded run's: 589 evaluations against 3485, because only two
ngspice processes could run at once next to the sign-off runs of the other attempts. The record
is weight4.txt. The best grid point meets every other target and reads |Delta| 0.934 (code 0,
0.1 GHz), worse than the chosen core's 0.921. Its values are listed below.

| gene | nf1 | nf2 | lg | ls | ld | csh | ct | rt | ctap | cex |
|---|---|---|---|---|---|---|---|---|---|---|
| value | 92 | 66 | 15.5 nH | 0.6 nH | 1.9 nH | 0.05 pF | 1.6 pF | 1050 ohm | 3.5 pF | 0.15 pF |

## 4. Verdict

Not met. The weighted search found no grid point below 0.9, and the one it kept is worse than
the chosen core. Section 2 shows why more weight cannot close it: at 0.1 GHz no gene moves
|Delta| by more than 0.0014, against the 0.021 needed. The target needs loss at a port
outside the band, from an element that the genes do not hold. The attempts sizer-outseries (30 ohm in series
with the output tap, Rt raised to 1300 ohm) and sizer-inshunt (2 kohm from rfin to vss) add
one.
