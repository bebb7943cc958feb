# Core extracted with and without wire resistance (design review E2)

lna_core now signs off on Magic's extraction with wire resistance (`parasitics = "rc"` in
signoff/lna_core.toml), while the whole circuit keeps the capacitance-only extraction with its
fingers merged (build/extracted/lna_core.merged.spice), whose calibration transient takes 2
minutes where the rc netlist's takes 18. This record shows what the layout repair of E2 did to
the core's series resistance and sets the two netlists side by side, on the core alone and in
the whole circuit. Every run was made on 2026-12-25 with ngspice-45, with at most two ngspice
processes at once, on the layout of commit 8551aa1 (layout/lna_core.py) unless it names c3a723d,
the layout before the repair.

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
to the bench's ground through 0.2 nH and 0.05 ohm) was run on both extractions at the five
corners at 11:29:

    signoff sim signoff/lna_core.toml core_ac -D parasitics=c  --out build/extraction-rc/core-c  -j 1
    signoff sim signoff/lna_core.toml core_ac -D parasitics=rc --out build/extraction-rc/core-rc -j 1

| corner | NF c (dB) | NF rc (dB) | rc - c | S21 c (dB) | S21 rc (dB) | rc - c | S11 rc (dB) | current rc (mA) |
|---|---|---|---|---|---|---|---|---|
| typical | 2.301 | 2.334 | +0.033 | 12.339 | 12.246 | -0.093 | -16.160 | 4.320 |
| slow_cold | 1.910 | 1.940 | +0.030 | 11.282 | 11.192 | -0.090 | -22.445 | 3.004 |
| slow_hot | 2.839 | 2.878 | +0.038 | 12.225 | 12.127 | -0.098 | -20.100 | 5.290 |
| fast_cold | 1.918 | 1.948 | +0.030 | 12.125 | 12.040 | -0.085 | -13.162 | 3.663 |
| fast_hot | 2.871 | 2.909 | +0.038 | 13.052 | 12.959 | -0.093 | -11.754 | 6.352 |

The same bench on c3a723d's layout (at 10:52, through a scratch copy of the configuration with
parasitics as a variable) read NF 2.280 dB (c) against 2.686 dB (rc) at typical and 2.863
against 3.343 dB at fast_hot, and S21 0.40 and 0.38 dB lower with resistance. Without the ground
return it read 2.292 against 2.701 dB and 2.883 against 3.365 dB, the review's case.

The repair moved the capacitance-only core too. Its wiring took lg2 to ls from 10 fF to 41 fF
(lg2's bar and posts lie over and beside the ls ribbons), in parallel with Cex's 200 fF, and g2
to vss from 50 to 76 fF (build/extracted/lna_core.merged.spice of each layout). At typical S11
went from -12.49 to -16.10 dB, S21 from 12.67 to 12.34 dB and NF from 2.280 to 2.301 dB (c, with
the ground return).

## 3. The whole circuit

The whole circuit's sparam and noise benches ran at typical and fast_hot, each calibrating
itself first, on the merged c-only core and on the rc core unmerged (finger by finger, nets
split into sub-nodes). bias_dac was its merged extraction in both, and the detector chain its
schematic.

| run | command | time (UTC) |
|---|---|---|
| W1 | `signoff sim signoff/alfselfcal.toml sparam noise --corner typical,fast_hot --samples 0 -j 1 --out build/extraction-rc/c` | 11:18 to 11:27 |
| W2 | `signoff sim signoff/alfselfcal.toml sparam --corner typical --samples 0 -D lna_core_netlist=build/extraction-rc/lna_core.rc.spice --out build/extraction-rc/rc-sparam-typical` | 11:18 to 11:37 |
| W3 | `signoff sim signoff/alfselfcal.toml noise --corner typical,fast_hot --samples 0 -j 1 -D lna_core_netlist=build/extraction-rc/lna_core.rc.spice --out build/extraction-rc/rc-noise` | 11:35 to 12:15 |
| W4 | `signoff sim benches/extraction-rc.toml sparam --corner fast_hot --samples 0 -j 1 -D lna_core_netlist=build/extraction-rc/lna_core.rc.spice --out build/extraction-rc/rc-sparam-fast_hot-p3` | 11:59 to 12:33 |
| W5 | `signoff sim benches/extraction-rc.toml noise --corner fast_hot --samples 0 -j 1 -D lna_core_netlist=build/extraction-rc/lna_core.rc.spice --out build/extraction-rc/rc-noise-fast_hot-p3` | 12:16 to 12:50 |

build/extraction-rc/lna_core.rc.spice is a copy of build/extracted/lna_core.spice of 8551aa1. W2
timed one rc calibration transient: 18.0 minutes (the run started at 11:18:34 and the
transient's data was written at 11:36:36), against about 2 minutes for W1's at typical. W3 was
started at 11:35, when W2 had run 17 minutes. At fast_hot the rc runs took longer: a first
sparam run there (signoff/alfselfcal.toml, 11:37 to 11:57) and W3's noise run stopped at the
benches' 20-minute time-out with no figures, so W4 and W5 ran them again under
benches/extraction-rc.toml, which includes the sign-off configuration and triples its time-outs
(W1 ran under the sign-off configuration, which differs only in them). W4 took 34.0 minutes.
`make extraction-rc` runs the same benches under that file, c first and rc second, each with -j
2; it was not run as a whole here. The table is the output of `.venv/bin/python -m
alfselfcal.extraction_rc build/extraction-rc/c build/extraction-rc/rc`, where build/extraction-
rc/rc links the rc run folders of W2 to W5.

| corner | figure | c (merged) | rc | rc - c |
|---|---|---|---|---|
| typical | code | 16 | 17 | 1 |
| typical | S21 lowest in band (dB) | 12.890 | 12.896 | 0.007 |
| typical | S21 highest in band (dB) | 13.286 | 13.292 | 0.006 |
| typical | S11 worst in band (dB) | -17.788 | -17.738 | 0.050 |
| typical | Rollett K, least | 3.089 | 3.142 | 0.053 |
| typical | abs(Delta), greatest | 0.9334 | 0.9331 | -0.0003 |
| typical | code (noise) | 16 | 17 | 1 |
| typical | NF at 2.14 GHz (dB) | 2.599 | 2.617 | 0.018 |
| fast_hot | code | 10 | 11 | 1 |
| fast_hot | S21 lowest in band (dB) | 13.003 | 13.032 | 0.029 |
| fast_hot | S21 highest in band (dB) | 13.303 | 13.332 | 0.029 |
| fast_hot | S11 worst in band (dB) | -12.885 | -12.880 | 0.005 |
| fast_hot | Rollett K, least | 2.642 | 2.684 | 0.042 |
| fast_hot | abs(Delta), greatest | 0.9367 | 0.9364 | -0.0003 |
| fast_hot | code (noise) | 10 | 11 | 1 |
| fast_hot | NF at 2.14 GHz (dB) | 3.317 | 3.336 | 0.019 |

largest NF or S21 difference: 0.029 dB, within 0.1 dB

## 4. Reading

The merged c-only core stays within 0.1 dB of the rc core in the whole circuit: NF 0.018 dB
higher on rc at typical and 0.019 dB at fast_hot, S21 0.007 and 0.029 dB, S11, K and |Delta|
within 0.05 dB, 0.06 and 0.0003. The rc core calibrates one code higher at both corners (17
against 16, 11 against 10), which fits ls's resistance lowering M1's current at a given code
(section 1), so the S21 figures compare two codes that reach the same gain. The core alone at
the fixed nominal bias, where no calibration hides it, reads 0.03-0.04 dB more NF and 0.08-0.10
dB less S21 with resistance at the five corners; the scaled runs of section 1 put 0.062 dB of
that S21 on ls, then 0.016 dB on rfin and 0.014 dB on lg2.

What still carries resistance is ls (0.18 ohm, by section 1's estimate mostly the source strips'
own contacts and Via1 cuts), lg2 (0.66 ohm) and rfin (0.20 ohm). The whole circuit's sign-off
may keep the merged c-only core on this record; a re-drawn or re-sized core needs the record
made again (`make extraction-rc`).
