* r7_settle: the whole chain's settling after a forced code step, with the tone on
* ---------------------------------------------------------------------------------------
* r7_settle.sp  settling of det - ref at the strobe after a code step
* ---------------------------------------------------------------------------------------
* The logic's force mode holds force_a until t_force, then force_b (the code follows at
* once in force mode). The strobe would fall 25 ns after a code change: det - ref, averaged
* over five whole periods of the tone before that instant, is compared with its final value
* (averaged over 100 periods at the end) in units of the mean step per code over this step.
* Also the DAC's gate node vgp and the bias node vb at the same instant. The latch is not
* strobed in force mode, so its kickback is absent here.
.include ../fixture.sp
.param force_en=1 force_a=16 force_b=24 t_force=400n

.control
save v(xtop.det) v(xtop.ref) v(xtop.vb) v(xtop.xdac.vgp)
tran 10p 600n 0 10p
let x = v(xtop.det) - v(xtop.ref)
let tp = 1/2.14e9
let ts = 425n
let t0 = ts - 5*tp
let t1 = 600n - 100*tp
meas tran x_init avg x from=350n to=398n
meas tran x_strobe avg x from=$&t0 to=$&ts
meas tran x_final avg x from=$&t1 to=600n
meas tran vb_init avg v(xtop.vb) from=350n to=398n
meas tran vb_strobe avg v(xtop.vb) from=$&t0 to=$&ts
meas tran vb_final avg v(xtop.vb) from=$&t1 to=600n
meas tran vgp_strobe avg v(xtop.xdac.vgp) from=$&t0 to=$&ts
meas tran vgp_final avg v(xtop.xdac.vgp) from=$&t1 to=600n
let codes = abs(8)
let lsb_mv = 1e3*abs(x_final - x_init)/codes
let settle_err_lsb = abs(x_strobe - x_final)/abs(x_final - x_init)*codes
let vb_lsb_mv = 1e3*abs(vb_final - vb_init)/codes
let vb_err_lsb = abs(vb_strobe - vb_final)/abs(vb_final - vb_init)*codes
let vgp_err_mv = 1e3*abs(vgp_strobe - vgp_final)
print lsb_mv settle_err_lsb vb_lsb_mv vb_err_lsb vgp_err_mv
.endc
