# det_cin: the detector's load on rfout

Deck: `benches/blocks/det_cin.sp` (.op with no RF at the threshold, then .ac at 2.14 GHz
from an ac source at `in`). Schematic (estimated wire loads), run on 2026-12-24. Command:
`python -m alfselfcal.blockrun benches/blocks/det_cin.sp build/det/runs/det_cin_CORNER --corner CORNER --record runs/blocks/det_cin_CORNER.txt`.

| corner | C = Im(Y)/(2 pi f) at rfout | conductance | follower unit Cgg |
|---|---|---|---|
| typical | 534 fF | 213 uS | 25.8 fF (4 units on the gate) |
| slow_cold | 559 fF | 206 uS | |
| fast_hot | 509 fF | 220 uS | |

The load holds Cc = 2.4 pF (40 x 40 um MIM), its bottom plate on rfout (240 fF), the four
follower units (~0.10 pF) through Cc and the 2 kohm gate feed Rb, which through Cc's 31 ohm
is almost a plain shunt on rfout. Against the first cut (483 fF, 33 uS with a single
w=100u l=0.5u follower and Rb = 10 kohm) the capacitance is 51 fF higher and the
conductance 180 uS higher. The conductance is Rb's: the same deck with Rb at 10 kohm
(scratch copy, typical) reads 535 fF and 25 uS. With this load the tone at `in` from the
bench's 25 ohm is ~0.8 % lower than with the first cut's (a_src rose from 81.15 to 81.77 mV
for 80.0 mV at `in`). Small-signal at the no-RF point.
