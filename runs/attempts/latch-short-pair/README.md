# Attempt: a short 30 um2 input pair in the latch (not met)

The netlist tried is kept here as sa_latch.sp.txt (a record, not a cell). It aims at design
review R8's latch budget, sigma <= 1.2 mV with an input pair of >= 30 um2 each, where the
first cut reads 1.85 mV rms over 12 seeds with 20 um2. Runs of 2026-12-24, 21:15-22:30 UTC,
schematic with estimated wire loads, ngspice-45.

Against the first cut: the input pair is 30 um2 at l=0.5u (w=60u ng=12, was w=20u l=1u), the
tail w=1u l=1u (was w=2u l=0.5u), the NMOS regenerative pair 32 um2 (w=32u l=1u ng=8, was
16 um2). Nothing else changed.

## 1. Why these sizes

With mismatch kept in one group of the first cut (the kit's mm_ok=0 on every other latch
device, 6 seeds), the input pair read 1.43 mV rms, the NMOS regenerative pair 1.07 mV, the
PMOS pair 0.53 mV and the tail, reset and set-reset devices 0.16 mV. The regenerative pairs
were the fault, not the input pair. A 5 mV source in series with one NMOS regenerative gate
moved the first cut's offset by 3.40 mV (0.68 of it reaches the input). That share falls as
the input pair's gm/Id rises: 0.60 with the pair at w=60u l=0.5u, 0.43 at w=120u l=0.25u or
with a w=1u l=1u tail, 0.34 with the w=60u l=0.5u pair and the w=1u l=1u tail together, and
1.07 with a w=8u l=0.13u tail.

The PMOS pair's part does not come from its threshold. A 5 mV gate source moved the offset by
only 0.12 mV, and four times the PMOS area left the group's 0.5 mV unchanged. One PMOS drawn
2 nm longer (the kit's absolute length mismatch) moved the offset by -0.36 mV: the gate
capacitance that sn and rn carry is unequal, and that imbalance is read through the input
pair's Id/gm. A higher gm/Id of the input pair cuts this term too (0.12 mV rms over 6 seeds with this
attempt's pair and tail).

A shorter pair of the same area is not better: l=0.25u read 1.65 mV rms (dL mismatch of
2 nm is 0.8 % of the length).

## 2. Figures

| figure | first cut | this attempt | limit or budget |
|---|---|---|---|
| latch alone, rms over seeds 1-12 (mV) | 1.851 | **1.288** | 1.2 |
| latch alone, mean / sigma (mV) | -0.368 / 1.895 | -0.164 / 1.335 | |
| latch alone, no mismatch (mV) | -0.0006 | -0.0006 | |
| chain trip at typical, no mismatch (mV) | -14.466 | **-14.653** | -14.09 at DC (no kickback) |
| chain offset at typical, sigma of 10 samples (mV) | 0.582 | 0.578 | 0.7 |
| latch decision, one LSB at slow_hot (ns) | 6.06 | 11.61 | 15 |
| preamp output at the strobe after an 8-code step, slow_cold (code) | 0.459 | 0.485 | 0.1 (r7, open) |
| det at the strobe after an 8-code step, slow_cold (code) | 0.317 | 0.325 | |

Per seed (seeds 1-12, mV): -0.660 +0.579 -1.373 -0.214 +0.202 -3.187 +0.108 -1.000 +2.275
+0.839 +0.107 +0.351.

## 3. Commands

From the project's root:

- Latch alone: `.venv/bin/python build/latch/latchrun.py LATCH benches/blocks/latch_offset.sp
  build/latch/runs/c7 --seeds 0-12`. The scratch runner (build/latch, not committed) composes the deck as
  `python -m alfselfcal.blockrun` does and puts this netlist in place of ip/sa_latch.sp.
- Group and referral runs: the same runner on copies with mm_ok=0 on the other devices, or
  with a 5 mV source in series with one gate (build/latch/groups, build/latch/ref).
- Chain trip (kickback): the same runner on benches/offset.sp, seed 0 (no mismatch).
- Decision time: the same runner on benches/blocks/latch_resolve.sp --corner slow_hot.
- Settling: the same runner on benches/blocks/det_step.sp --corner slow_cold.
- Chain offset: `signoff sim build/latch/cfg/short-pair.toml offset --corner typical
  --samples 10 -j 1 --out build/latch/offset-short-pair/typical`, where the scratch
  configuration equals signoff/alfselfcal.toml but takes its schematics from a folder whose
  sa_latch.sp is this netlist.

## 4. Verdict

Missed. The latch alone reads 1.29 mV rms over 12 seeds against 1.2 mV. At 30 um2 the input
pair's own term is already 1.0 mV (1.04 mV rms over 12 seeds with mismatch in the pair
alone), so the 0.66 mV left for the rest is not met by a weaker tail and a larger
regenerative pair. The kickback came back as doc/failures.md's item 20 describes: the
chain's trip at typical moved 0.19 mV further from its DC point than the first cut's.
