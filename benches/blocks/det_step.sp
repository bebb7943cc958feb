* det_step: a code step seen by the detector and preamp (review R7): the tone at in steps up
* by one LSB (0.13 dB) at t0 = 100 ns (at a zero crossing; a step in the core's bias settles in
* <= 3 ns, so a sharp step is the worst case); det - ref and outp - outn, each averaged over
* 4 RF periods (1.869 ns), are read just before t0, at t0 + 21 ns and at t0 + 80 ns (final).
* Prints err_det_lsb and err_pre_lsb: |value(t0+21n) - final| / |final - before|, to be
* <= 0.1; and step_det_mv, step_pre_mv (final - before).
* Plain deck: prepend the kit's corner header and .include ip/peak_det.sp, ip/preamp.sp,
* ip/sa_latch.sp and the kit's standard cells (python -m alfselfcal.blockrun does it).
* Threshold dthr and the level a_src (80 mV at in) as in det_thr; the latch is held in reset
* (clk high) as the preamp's load.
.param vdb=0.25 dthr=-0.03295 a_src=0.08115 t0=100n
Vsup vdd 0 {vdd}
Bin vdd nbias I = 10u*(temper+273.15)/300.15
XDn nbias nbias 0 0 sg13_lv_nmos w=4u l=2u ng=1
Bip pbias 0 I = 10u*(temper+273.15)/300.15
XDp pbias pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=1
Brf rf_s 0 V = 2*a_src*(1 + (time > t0)*(10^(0.13/20) - 1))*sin(2*pi*2.14e9*time)
Rs rf_s in 50
Rl in 0 50
Vdb vdb_s 0 {vdb}
Rdb vdb_s vdb 1k
Vthr_s vthr_s 0 {vdb+dthr}
Rthr vthr_s vthr 1k
Vclk clk 0 {vdd}
Xdet in vdb vthr det ref nbias pbias vdd 0 peak_det
Xpre ref det outp outn nbias pbias vdd 0 preamp
Xlat outp outn clk q qb vdd 0 sa_latch
.options method=gear reltol=1e-4
.save v(det) v(ref) v(outp) v(outn)
.control
tran 1p 180n 0 10p
let dd = v(det) - v(ref)
let dp = v(outp) - v(outn)
meas tran d0 avg dd from=98.131n to=100n
meas tran d1 avg dd from=121n to=122.869n
meas tran d2 avg dd from=178.131n to=180n
meas tran p0 avg dp from=98.131n to=100n
meas tran p1 avg dp from=121n to=122.869n
meas tran p2 avg dp from=178.131n to=180n
let err_det_lsb = abs(d1 - d2)/abs(d2 - d0)
let err_pre_lsb = abs(p1 - p2)/abs(p2 - p0)
let step_det_mv = 1000*(d2 - d0)
let step_pre_mv = 1000*(p2 - p0)
print err_det_lsb
print err_pre_lsb
print step_det_mv
print step_pre_mv
.endc
.end
