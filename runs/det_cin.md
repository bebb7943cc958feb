# det_cin: the detector's load on rfout

Deck: `benches/blocks/det_cin.sp` (.op with no RF at the threshold, then .ac at 2.14 GHz
from an ac source at `in`). Typical. Command:
`python -m alfselfcal.blockrun benches/blocks/det_cin.sp build/runs/cin`.

| figure | value |
|---|---|
| follower Cgg (XMd, 20 uA) | 210 fF |
| input capacitance at rfout, C = Im(Y)/(2 pi f) | **483 fF** |
| input conductance | 33 uS |

It holds Cc = 2.4 pF (40 x 40 um MIM, >= 10 x Cgg), Cc's bottom plate on rfout (240 fF,
10 %) and the follower's gate through Cc. The core's sizer assumes ~150 fF: 483 fF is what
it should carry. Small-signal at the no-RF point; with the 80 mV tone the follower's
capacitance varies over the cycle (not measured).

These figures were made while designing, with a runner that composed the deck as
`alfselfcal.blockrun` does (the kit's header, the blocks, the kit's standard cells, then
the bench); the command above reruns them.
