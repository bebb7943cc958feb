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
.param vdb=0.25 dthr=-0.03295 a_src=0.08115 t0=100n nstep=8
Vsup vdd 0 {vdd}
Bin vdd nbias I = 10u*(temper+273.15)/300.15
XDn nbias nbias 0 0 sg13_lv_nmos w=4u l=2u ng=1
Bip pbias 0 I = 10u*(temper+273.15)/300.15
XDp pbias pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=1
Brf rf_s 0 V = 2*a_src*(1 + (time > t0)*(10^(nstep*0.13/20) - 1))*sin(2*pi*2.14e9*time)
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
.csparam t0={t0} nstep={nstep}
.save v(det) v(ref) v(outp) v(outn) v(xdet.g) v(in)
.control
tran 1p 200n 0 10p
let dd = v(det) - v(ref)
let dp = v(outp) - v(outn)
* five whole periods of the tone before each instant
let w = 5/2.14e9
let ta = t0 - w
let tb = t0 + 15n - w
let tb2 = t0 + 15n
let tc = t0 + 25n - w
let tc2 = t0 + 25n
let td = 200n - 20*w
meas tran d0 avg dd from=$&ta to=$&t0
meas tran d15 avg dd from=$&tb to=$&tb2
meas tran d25 avg dd from=$&tc to=$&tc2
meas tran d2 avg dd from=$&td to=200n
meas tran gmax max v(xdet.g) from=$&ta to=$&t0
meas tran gmin min v(xdet.g) from=$&ta to=$&t0
meas tran imax max v(in) from=$&ta to=$&t0
meas tran imin min v(in) from=$&ta to=$&t0
meas tran p0 avg dp from=$&ta to=$&t0
meas tran p25 avg dp from=$&tc to=$&tc2
meas tran p2 avg dp from=$&td to=200n
let err_det_lsb = nstep*abs(d25 - d2)/abs(d2 - d0)
let err_pre_lsb = nstep*abs(p25 - p2)/abs(p2 - p0)
let tau_det_ns = 10/ln(abs(d15 - d2)/abs(d25 - d2))
let lsb_det_mv = 1000*abs(d2 - d0)/nstep
let dref_mv = 1000*d0
let a_gate_mv = 1000*(gmax - gmin)/2
let a_in_mv = 1000*(imax - imin)/2
print err_det_lsb err_pre_lsb tau_det_ns lsb_det_mv dref_mv a_gate_mv a_in_mv
.endc
.end
