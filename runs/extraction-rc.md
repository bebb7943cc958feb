# Core extracted with and without wire resistance (design review E2)

lna_core now signs off on Magic's extraction with wire resistance (`parasitics = "rc"` in
signoff/lna_core.toml), while the whole circuit keeps the capacitance-only extraction with its
fingers merged (build/extracted/lna_core.merged.spice), whose calibration transient takes 2
minutes where the rc netlist's takes 18. This record shows what the layout repair of E2 did to
the core's series resistance and sets the two netlists side by side, on the core alone and in
the whole circuit. Every run was made on 2026-12-25 with ngspice-45, with at most two ngspice
processes at once, on the layout of commit 8551aa1 (layout/lna_core.py) unless it names c3a723d,
the layout before the repair. Sections 2 and 3 were renewed on the core re-sized with the ground
return (commit 90687b9: M1 80 fingers, M2 46, the values of runs/size.md), where the pins read
rfin 0.204, lg2 0.679, ls 0.186, g2 0.817 and vss 0.410 ohm (build/extraction-rc/netres.md of that
commit, `make extraction-rc`).

## 1. Series resistance

layout/netres.py solves each pin's resistance to its devices' terminals (all terminals of one
kind tied together) on the rc extraction's resistor network. The table compares the layout of
c3a723d (before the repair; its GDS extracted with `parasitics = "rc"`) with that of 8551aa1
(`signoff extract signoff/lna_core.toml lna_core`, then `.venv/bin/python layout/netres.py
build/extracted/lna_core.spice g2`).

| pin | terminals | c3a723d (ohm) | 8551aa1 (ohm) | what changed |
|---|---|---|---|---|
| rfin | Cdc's bottom plate | 3.494 | 0.204 | an 8 x 8 um Metal5 plate on Cdc's side under 81 TopVia1 and 16 TopVia2 cuts, in place of one 2 x 2 stack |
| rfin | Csh's top plate | 0.291 | 0.295 | unchanged |
| lg2 | M1's 84 gates | 7.286 | 0.664 | Metal2 strap under the whole bar, four posts of cut arrays to a TopMetal1/TopMetal2 bar, in place of one stack at each end of a Metal1 bar |
| lg2 | Cex's top plate | 0.183 | 0.080 | Cex's riser meets the bar's middle |
| ls | M1's sources | 0.193 | 0.184 | Metal3-Metal5 ribbons between lg2's posts, in place of a Metal2 plane over the gate bar |
| g2 (M2's gates) | Cg2's top plates | 11.725 | 0.435 | M2's gate strap stacked to TopMetal2 each side of ld's riser, in place of one stack at its end |
| vss | Cg2's and Csh's bottom plates | 1.650 | 0.411 | Metal5 as tall as the ring from its right column to Cg2, columns strapped Metal1 to Metal5, a pin on each column |
| vss | the transistors' bodies | 0.488 | 0.468 | a ptap row under the ls strap |

Which of these moves the core's figures was found in copies of the core bench's rc run folder at
typical (the bench of section 2): each net's resistors in cells.spice were scaled by 0.05 in
turn and ngspice rerun, by a scratch script that was not kept (c3a723d's run folder at 11:14,
8551aa1's, build/extraction-rc/core-rc, at 12:41). The table gives what NF and S21 at 2.14 GHz
gained with the net's resistance scaled.

| net scaled | c3a723d: NF (dB) | c3a723d: S21 (dB) | 8551aa1: NF (dB) | 8551aa1: S21 (dB) |
|---|---|---|---|---|
| rfin | -0.213 | +0.255 | -0.013 | +0.016 |
| lg2 | -0.144 | +0.152 | -0.013 | +0.014 |
| ls | -0.007 | +0.066 | -0.006 | +0.062 |
| g2 | -0.015 | -0.064 | -0.001 | -0.003 |
| vss | -0.005 | -0.010 | -0.002 | 0.000 |
| every net | -0.383 | +0.383 | -0.029 | +0.088 |

ls acts through the bias: its 0.18 ohm in series with M1's sources lowers M1's current by 0.7 %
(4.320 mA against 4.352 mA with ls scaled, 8551aa1). Most of it lies in the transistor's own
strips, which a strap can't shorten: six diffusion contacts of 17 ohm and four Via1 cuts of 9
ohm on each of 43 source strips come to about 0.12 ohm, estimated from the kit's extraction
rules for Magic.

## 2. The core alone

The core bench (benches/lna_core_ac.sp: coils, pads and ESD, the bias at code 10, vss returned
to the bench's ground through 0.2 nH and 0.05 ohm) was run on both extractions of 90687b9's
layout at the five corners, 2026-12-25 14:17 UTC, ngspice-45:

    signoff sim signoff/lna_core.toml core_ac -D parasitics=c --out build/extraction-rc/core-c -j 2
    signoff sim signoff/lna_core.toml core_ac --out build/extraction-rc/core-rc -j 2

Figures from each run's log (NF the core_nf row, S21 at 2.14 GHz, current of the core).

| corner | NF c (dB) | NF rc (dB) | rc - c | S21 c (dB) | S21 rc (dB) | rc - c | S11 rc (dB) | current rc (mA) |
|---|---|---|---|---|---|---|---|---|
| typical | 2.347 | 2.382 | +0.035 | 12.535 | 12.433 | -0.102 | -24.18 | 4.050 |
| slow_cold | 1.957 | 1.988 | +0.031 | 11.140 | 11.042 | -0.098 | -15.48 | 2.814 |
| slow_hot | 2.910 | 2.951 | +0.040 | 12.245 | 12.138 | -0.107 | -17.22 | 4.926 |
| fast_cold | 1.951 | 1.982 | +0.031 | 12.427 | 12.334 | -0.093 | -17.82 | 3.451 |
| fast_hot | 2.920 | 2.960 | +0.040 | 13.587 | 13.483 | -0.103 | -16.30 | 5.971 |

On the layout of 8551aa1 with c3a723d's core values the same bench read +0.030 to +0.038 dB of
NF and -0.085 to -0.098 dB of S21; on c3a723d's layout NF 2.280 dB (c) against 2.686 dB (rc) at
typical and 2.863 against 3.343 dB at fast_hot, S21 0.40 and 0.38 dB lower with resistance (at
10:52, through a scratch copy of the configuration with parasitics as a variable; without the
ground return 2.292 against 2.701 dB and 2.883 against 3.365 dB, the review's case).

## 3. The whole circuit

`make extraction-rc` on commit 90687b9 (2026-12-25, 13:50 to 14:12 UTC, -j 2, while CI's
clean-clone run shared the machine): the whole circuit's sparam and noise benches at typical and
fast_hot, each calibrating itself first, under benches/extraction-rc.toml (the sign-off
configuration with tripled time-outs), on the merged c-only core and on the rc core unmerged
(finger by finger, nets split into sub-nodes); bias_dac its merged extraction in both, the
detector chain its schematic. The rc runs of the re-sized core (46 M2 fingers against 120) took
about 8 minutes a bench. The table is the output of `.venv/bin/python -m alfselfcal.extraction_rc
build/extraction-rc/c build/extraction-rc/rc`.

| corner | figure | c (merged) | rc | rc - c |
|---|---|---|---|---|
| typical | code | 12 | 12 | 0 |
| typical | S21 lowest in band (dB) | 13.155 | 13.050 | -0.106 |
| typical | S21 highest in band (dB) | 13.536 | 13.425 | -0.111 |
| typical | S11 worst in band (dB) | -17.367 | -17.466 | -0.100 |
| typical | Rollett K, least | 1.089 | 1.119 | 0.029 |
| typical | abs(Delta), greatest | 0.9450 | 0.9450 | 0.0000 |
| typical | code (noise) | 12 | 12 | 0 |
| typical | NF at 2.14 GHz (dB) | 2.614 | 2.640 | 0.026 |
| fast_hot | code | 5 | 6 | 1 |
| fast_hot | S21 lowest in band (dB) | 13.095 | 13.216 | 0.122 |
| fast_hot | S21 highest in band (dB) | 13.380 | 13.501 | 0.121 |
| fast_hot | S11 worst in band (dB) | -21.500 | -21.940 | -0.440 |
| fast_hot | Rollett K, least | 1.012 | 1.036 | 0.024 |
| fast_hot | abs(Delta), greatest | 0.9461 | 0.9461 | 0.0000 |
| fast_hot | code (noise) | 5 | 6 | 1 |
| fast_hot | NF at 2.14 GHz (dB) | 3.335 | 3.353 | 0.018 |

largest NF or S21 difference: 0.122 dB, outside 0.1 dB

The first cut of this section (c3a723d's core values, no ground return in the fixture, W1 to W5
at 11:18 to 12:50) read NF +0.018 and +0.019 dB and S21 +0.007 and +0.029 dB, the rc core one
code higher at both corners.

## 4. Reading

NF holds: the rc core reads 0.026 dB (typical) and 0.018 dB (fast_hot) more in the whole circuit,
0.03-0.04 dB on the core alone. S21 does not hold within 0.1 dB. At typical both netlists choose
code 12 and the rc core's band lies 0.106-0.111 dB lower: the core alone at a fixed bias reads
0.09-0.11 dB lower with resistance at every corner, most of it ls's 0.19 ohm in M1's sources,
which lowers M1's current by 0.8 % (4.050 against 4.083 mA at typical), and the calibration
absorbs it only to within a code step (0.12-0.23 dB). At fast_hot the rc core chooses code 6
against 5 and its band lies 0.12 dB higher, the code step's share. So the capacitance-only
netlist does not stay within 0.1 dB of S21, by 0.006-0.022 dB; the whole circuit's sign-off
keeps it all the same, because the rc netlist's calibration transient takes about 8 minutes
against 2 and CI's 30 minutes can't hold the calibrating benches on it. That stands open in
signoff/pending (rc_whole_circuit). What still carries resistance is ls (0.19 ohm, mostly the
source strips' own contacts and Via1 cuts, section 1), lg2 (0.68 ohm) and rfin (0.20 ohm).
