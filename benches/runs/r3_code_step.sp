* r3_code_step: det - ref across a code step with no tone (review R3), whole circuit
* The logic's force mode holds code 10 until 400 ns, then 11. No RF (a_rf = 0): a DC step
* of the core would reach det only through rfout, which is DC-blocked. Prints the average
* of det - ref over 300-400 ns (before) and 450-550 ns (after) and their difference, in mV,
* against one LSB at the detector (0.53 mV: runs/det_thr.md); the plan asks < 0.1 LSB.
* Run: python -m alfselfcal.blockrun benches/runs/r3_code_step.sp build/runs/r3 --corner typical
.include ../fixture.sp
.param a_rf=0 force_en=1 force_a=10 force_b=11 t_force=400n

.control
save v(xtop.det) v(xtop.ref) v(xtop.b0) v(xtop.vb)
tran 20p 550n 0 20p
let diff = v(xtop.det) - v(xtop.ref)
meas tran before_v avg diff from=300n to=400n
meas tran after_v avg diff from=450n to=550n
meas tran vb_before avg v(xtop.vb) from=300n to=400n
meas tran vb_after avg v(xtop.vb) from=450n to=550n
let before_mv = before_v*1e3
let after_mv = after_v*1e3
let step_mv = (after_v - before_v)*1e3
let step_lsb = step_mv/0.53
let vb_step_mv = (vb_after - vb_before)*1e3
print before_mv after_mv step_mv step_lsb vb_step_mv
.endc
