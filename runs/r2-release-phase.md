# R2: release of rst_n at two clock phases, whole circuit

Bench: the cal bench (benches/cal.sp through benches/fixture.sp: pads, ESD, core and
coils, bias DAC, detector, preamp, latch, the logic in Icarus through d_cosim, kit buffers),
typical corner, no mismatch, schematic with estimated wire loads, ngspice-45, 10 ps steps.
The 20 MHz clock rises at 12.5 ns + k x 50 ns and falls 25 ns later. Reset is held low with
supply and the -25 dBm tone up; done_ns counts from the release.

| t_rel | phase of the release | code | sweep's best | done_ns | decision_errors | S21 at the code | run |
|---|---|---|---|---|---|---|---|
| 210 ns | 2.5 ns before a rising edge | 12 | 13 | 303.1 | 0 | 12.87 dB | whole `signoff run signoff/alfselfcal.toml`, 2026-12-24 (cal, typical) |
| 237.5 ns | on a falling edge | 12 | 13 | 325.64 | 0 | 12.873 dB | `signoff sim signoff/alfselfcal.toml cal --corner typical --samples 0 --at t_rel=2.375e-7`, 2026-12-24 |

Both releases land on the same code with no wrong decision. done comes one clock period
later in absolute time for the later release (513.1 ns against 563.1 ns), as the two-flop
release synchronises rst_n to the clock; from the release that is 303.1 and 325.6 ns, both
within the 500 ns row. The logic alone and the DAC at releases of 203 and 228 ns, at
typical, slow_cold and fast_hot: runs/blocks/sar_logic_smoke_*.txt.
