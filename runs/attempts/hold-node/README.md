# Attempt: the hold node's current and capacitance, with isolated follower wells (not adopted)

The netlists of the recorded variant h1 are kept here as peak_det.sp.txt and preamp.sp.txt
(records, not cells). The .txt records beside them are h1's block runs, each naming its
command. Every figure is schematic with estimated wire loads, no mismatch unless stated, run
on 2026-12-24 between 15:30 and 17:00 UTC from a scratch copy of the tree (build/hold/t_h1).
Variants were written by a scratch generator (build/hold/gen/mk.py) from the first cut's
ip/peak_det.sp and ip/preamp.sp.

## 1. The idea tried first, and why it fails

The brief's idea was to cut tau = C_hold/gm from both sides: drop the hold MIMs, raise the
bleed currents and re-balance the preamp's input pair. Each step costs conversion (S1), and
conversion is already short in the first cut. Runs of `benches/blocks/det_step.sp`
(`--param nstep=1` at typical for conversion, the default 8 codes at slow_cold for settling):

| variant | change from the first cut | one code at det, typical | against the limit | 8 codes at slow_cold, det / preamp (code) |
|---|---|---|---|---|
| first cut (rerun here) | | 0.527 mV | 66 % | 0.317 / 0.459 |
| e1 | hold MIMs off | 0.470 mV | 58 % | 0.108 / 0.206 |
| e2 | hold MIMs off, detector 2 units on 40 uA | 0.318 mV | 44 % | 0.153 / 0.138 |
| e3 | hold MIMs off, bleeds 40 uA and 220 uA | 0.368 mV | 46 % | 0.085 / 0.055 |

Two effects stop it:

- The follower unit (w=100u l=0.5u) is in moderate inversion at 20 uA. With an ideal tone
  on its gate and its source held by a DC source (scratch deck build/hold/gen/intr.py, Newton
  on the source voltage for the period-average current), it converts 78.5 % of the limit at
  typical and 72.6 % at slow_hot, so 20 uA a unit already misses 80 % before any ripple. At
  10 uA it reads 87 % (typical) and 83 % (slow_hot); at 40 uA 67 % (typical).
- The n-well is tied to the source, so the whole gate capacitance (~0.21 pF a unit) couples the
  tone onto det. Without the hold MIMs det ripples about twice as much (33 mV p-p in the first
  cut's notes against 16 mV), which cuts the effective gate-source amplitude. Conversion drops
  even though the source node is faster.

The preamp's share of the hold node was measured with a small-signal AC source into det (scratch
deck build/hold/benches/zdet.sp, 30 MHz, typical, one follower, no MIM):

| input pair (a side) | C at det |
|---|---|
| w=450u l=1u (first cut) | 2.06 pF |
| w=225u l=2u | 1.95 pF |
| w=150u l=3u | 2.04 pF |
| w=300u l=1.5u | 1.94 pF |
| w=300u l=1u | 1.53 pF |
| w=225u l=1u | 1.24 pF |

The pair's capacitance follows its gate area (~4 fF/um2, mostly gate to substrate in weak
inversion), not its width. A longer, narrower pair of the same area therefore does not help,
and a smaller pair costs offset in proportion. The first cut's hold node is 2.59 pF, of which
0.6 pF is the MIM and 1.85 pF the preamp.

## 2. The variant: isolated follower wells

Each detector unit sits in its own n-well. The well is fed from det through 2 kohm of rppd
and held to the tone at `in` by a 15x15 um MIM (~0.34 pF), so at 2.14 GHz the gate-to-well
capacitance no longer loads det, and the well moves with the gate as a back gate. At DC no current
flows in the feed, so the well sits at det and the DC level and mismatch are those of a
follower with its well at its source. Above ~100 MHz the well lags det, which adds a tail
with the feed's time constant to the settling. With the well isolated (fed through 10 kohm, no coupling MIM), the same one
unit at 20 uA without hold MIMs converts 0.636 mV (77 %) against e1's 0.470 mV.

The settling is then limited by three time constants: the hold node, the preamp's pole and
the gate feed. The gate feed matters because det's move couples back to the gate through Cgs
and relaxes with (Rb + 1 kohm)(Cc + Cgg). Rb at 2 kohm left an 8-code step overshooting det by
0.1-0.2 code at fast_hot; at 1 kohm it reads 0.04 code with a 2 ps step limit.

Steps toward h1, each from the one above (typical one code, slow_cold 8 codes):

| variant | change | one code, typical | against the limit | slow_cold, det / preamp (code) |
|---|---|---|---|---|
| c2 | 2 detector units on 30 uA together, wells through 10 kohm, no coupling MIM, hold MIMs off | 0.519 mV | 69 % | 0.086 / 0.034 |
| c6 | wells through 2 kohm and held to `in` by 0.34 pF | 0.595 mV | 77 % | 0.001 / 0.110 |
| c9 | hold MIMs back (20x20 um) | 0.677 mV | 89 % | 0.099 / 0.265 |
| f2 | preamp pair 300 um2 a side | 0.656 mV | 86 % | 0.040 / 0.029 (fast_hot 0.195 / 0.098) |
| g1 | Rb 1 kohm | 0.653 mV | 86 % | 0.033 / 0.1005 (fast_hot 0.115 / 0.013) |
| h1 | replica 9 bleed units (density ratio 1.5) | 0.653 mV | 86 % | 0.033 / 0.1005 |

c9 read 0.482 mV offset sigma at fast_hot (10 samples) against the first cut's 0.691 mV, so
the second detector unit buys room for the smaller preamp pair of f2 onwards.

h1 in short: detector 2 units w=100u l=0.5u ng=20 on 3 bleed units (15 uA a unit at 27 C),
each unit's well through rppd 2 kohm to det and 0.34 pF to `in`. Replica 4 units on 9 bleed
units (density ratio 1.5). Hold MIMs 20x20 um on det and ref, Cc 40x40 um, Rb 1 kohm. Preamp
pair w=300u l=1u ng=30, every other preamp device as in the first cut. Its threshold from
det_thr at typical is vthr - vdb = -38.289 mV (-33.184 mV for g1 at ratio 4/3). The detector's
heavier load leaves 78.36 mV at `in` where the first cut had 80.02 mV from the same source, so
a_src must be re-derived with the threshold.

## 3. Figures of h1

Each row's command is given below the table. CORNER is the column, and D is
`--param dthr=-0.038289`.

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | limit |
|---|---|---|---|---|---|---|
| 1. 8 codes at the strobe, det (code) | | 0.033 | 0.043 | | **0.118** | 0.1 |
| 1. 8 codes at the strobe, preamp out (code) | | **0.1005** | 0.011 | | 0.017 | 0.1 |
| 1. tau at det, bench fit (ns) | | 5.6 | 4.9 | | 3.8 | |
| 1. top level, det - ref at the strobe (code) | | **0.350** | | | | 0.1 |
| 2. one code at det (mV) | 0.653 | 0.766 | 0.526 | 0.749 | 0.519 | |
| 2. A on the gate (mV) | 69.58 | 70.66 | 69.94 | 69.06 | 68.40 | |
| 2. n of one unit | 1.250 | 1.225 | 1.280 | 1.257 | 1.305 | |
| 2. weak-inversion limit (mV) | 0.757 | 0.852 | 0.652 | 0.821 | 0.622 | |
| 2. conversion against the limit | 86 % | 90 % | 81 % | 91 % | 84 % | 80 % |
| 3. trip amplitude against typical's (dB) | 0 | **-0.406** | **-0.606** | +0.159 | -0.196 | +-0.2 |
| 4. offset sigma (mV; 30 samples at typical, 10 elsewhere) | 0.510 | 0.429 | 0.375 | 0.472 | 0.417 | 0.7 |
| 5. trip spread over the tone's phase (code) | **0.83** | | 0.26 | | | 0.5 |
| 6. least Vds - Vdsat (mV) | | **98** (preamp load) | | **69** (preamp load) | | 100 |
| 7. latch resolves one LSB (ns) | | | 6.1 | | | 15 |
| 8. load on rfout at 2.14 GHz | 635 fF, **704 uS** | | | | | |

Commands (from build/hold/t_h1):

1. `python -m alfselfcal.blockrun benches/blocks/det_step.sp OUT --corner CORNER D`
2. the same with `--param nstep=1`. The limit is I1/I0(A/(n kT/q)) A (10^(0.13/20) - 1) with
   A the printed a_gate_mv. n = 1/(kT/q max(gm/Id)) of one unit from a Vsg sweep with the
   source at 0.65 V, only where Id > 1 nA (build/hold/gen/nfit.py). Without the floor the
   cold corners' maximum sits at Vsg = 0 on leakage and reads n < 1 (0.94 at slow_cold).
3. `python -m alfselfcal.blockrun benches/blocks/det_trip.sp OUT --corner CORNER D`. Typical's
   trip is 78.36 mV at `in` (-0.181 dB against 80.02 mV), the amplitude the threshold was
   derived at.
4. `signoff sim signoff/alfselfcal.toml offset --corner CORNER --samples N -j 2 --out OUT`
5. `python -m alfselfcal.blockrun benches/blocks/det_thr.sp OUT --corner CORNER D --param ph=P`
   for P = 0, 90, 180, 270.
6. `python -m alfselfcal.blockrun benches/blocks/det_op.sp OUT --corner CORNER`
7. `python -m alfselfcal.blockrun benches/blocks/latch_resolve.sp OUT --corner slow_hot`
8. `python -m alfselfcal.blockrun benches/blocks/det_cin.sp OUT D`

Notes on the figures:

- Settling (1). det's 5-period average in the bench carries an integration error of about
  0.05-0.08 code at this variant's 26 mV p-p ripple (10 ps step limit). With the step limit at
  2 ps (scratch copy build/hold/benches/det_step_z.sp, nothing else changed) fast_hot reads
  0.042 code at det and 0.020 at the preamp's output, against 0.118 and 0.017 in the bench.
  The preamp's output, which the latch reads, is within 0.1 code at every corner except
  slow_cold (0.1005).
- Trip amplitude (3). With ratio 4/3 (g1, threshold -33.184 mV) the trips read slow_cold
  -0.640, fast_cold -0.059, slow_hot -0.114 and fast_hot +0.285 dB against typical. With 3/2
  (h1) they read -0.406, +0.159, -0.606 and -0.196 dB. At one temperature the slow corner trips
  0.4-0.6 dB below the fast one, a split that no ratio removes. Interpolating between the two
  ratios gives at best about -0.47 dB at slow_cold and slow_hot together (near ratio 1.45).
- Offset (4). The offset bench's trip window row misses at the hot corners (-23.07 and -23.04
  mV against -21.6 mV) because ratio 3/2 moves the no-RF trip by about -nkT/q ln(1.5/1.375).
  The window belongs to the first cut and would be re-derived.
- Ripple phase (5). Trips over ph = 0, 90, 180, 270 read -38.289, -38.593, -38.370 and -38.081
  mV at typical (spread 0.513 mV, one code 0.619 mV from det_thr) and -40.497, -40.468,
  -40.362 and -40.384 mV at slow_hot (0.135 mV, one code 0.520 mV). det ripples 26 mV p-p
  against the first cut's 16 mV.
- Levels (6). Every detector device keeps more than 250 mV. The preamp's PMOS load units read
  98 mV at slow_cold and 69 mV at fast_cold, the first cut's known fault (101 and 72 mV there).
  The preamp's gain is 10.6 and 10.5 and its pole 1.46 and 1.31 ns at those corners.
- Load on rfout (8). 635 fF and 704 uS at typical against the first cut's 534 fF and 213 uS.
  The wells' feed (2 kohm in series with each 0.34 pF) and Rb at 1 kohm add it, in shares
  not measured. With the threshold's source the tone at `in` is 78.36 mV instead of 80.02 mV
  (-0.18 dB).
- Top-level settling (`python -m alfselfcal.blockrun benches/runs/r7_settle.sp OUT --corner
  slow_cold --param vthr_off=-0.038289`, the whole chip with h1's cells): det - ref is 0.350
  code from its final value at the strobe, against the first cut's 0.75 (limit 0.1). The block
  bench reads 0.033 at det at the same corner, so the top adds a slower part that the block
  bench does not have (the core's own response to the code step, or the bias lines). It was
  not traced.
- Rb at 1.5 kohm (h2, scratch) read 0.005 / 0.062 code at slow_cold, 0.087 / 0.034 at slow_hot
  and 0.156 / 0.058 at fast_hot in the bench (0.083 / 0.064 at fast_hot with the 2 ps step
  limit). It meets the preamp's output at every corner. Its other figures were not run.

## 4. Verdict

Not adopted. The first idea (hold MIMs off, more bleed current, a re-balanced pair) loses
conversion outright: the unit's moderate inversion and the tone coupled onto det through the
gate-to-well capacitance take it to 44-58 % of the limit. The pair's capacitance follows its
area, so rebalancing its shape does not shrink the hold node.

h1 isolates the detector's wells and uses two units at 15 uA. It meets conversion at every
corner (81-91 % of the limit against the first cut's 66 % at typical). It keeps the offset row
at 0.375-0.510 mV, the latch at 6.1 ns and the preamp's output settling at slow_hot and
fast_hot. It misses the following:

- settling at the preamp's output at slow_cold by 0.0005 code (h2's Rb of 1.5 kohm meets it)
- settling at det at fast_hot in the bench (0.118), which reads 0.042 with a 2 ps step limit
- settling at the top level at slow_cold (0.350 code; the first cut 0.75)
- the trip amplitude over the corners (-0.61 to +0.16 dB), from a process split that the
  ratio cannot remove
- the ripple phase at typical (0.83 code, from 26 mV p-p at det)
- the preamp loads' margin, the first cut's fault

It also triples the real load on rfout.
