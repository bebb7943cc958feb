# R3: det - ref across a code step with no tone

Deck: `benches/runs/r3_code_step.sp` (the whole circuit through benches/fixture.sp: pads,
ESD, core and coils, bias DAC, detector, preamp, latch, the logic in Icarus through d_cosim,
kit buffers). Typical corner, schematic with estimated wire loads, no mismatch.
Command: `python -m alfselfcal.blockrun benches/runs/r3_code_step.sp build/runs/r3 --corner typical`
(run on 2026-12-24, ngspice-45, 78 s).

No RF (a_rf = 0). The logic's force mode holds code 10, then 11 from 400 ns.

| figure | value |
|---|---|
| det - ref, average 300-400 ns (code 10) | 18.6746 mV |
| det - ref, average 450-550 ns (code 11) | 18.6758 mV |
| change | 0.0011 mV = 0.002 LSB (one LSB at the detector: 0.53 mV, runs/det_thr.md) |
| vb change (the step did happen) | +6.28 mV |

The plan asks for less than 0.1 LSB: met. rfout is DC-blocked by the core's output tap,
so the core's DC step does not reach the detector.
