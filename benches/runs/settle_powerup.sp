* settle_powerup: the whole circuit's settling in reset after the supply's ramp, tone on
* ---------------------------------------------------------------------------------------
* settle_powerup.sp  how soon det - ref, vb and vdd settle after power-up
* ---------------------------------------------------------------------------------------
* settle_reset.sp with the supply ramped from 0 V to its corner's vdd over 20 ns (iref rises
* with it, tone and clock on from t = 0), and the run long enough for the bias to come up.
* Times are counted from the start of the ramp.
* Run: signoff sim benches/runs/settle.toml settle_powerup --corner C --samples 0.
.include settle_reset.sp
.param t_up=20n t_end=900n
