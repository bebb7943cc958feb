* det_step: a code step seen by the detector and preamp (review R7, S1)
* ---------------------------------------------------------------------------------------
* det_step.sp  code step at the hold nodes and the preamp
* ---------------------------------------------------------------------------------------
* The tone at in (80 mV) steps by nstep codes of 0.13 dB at t0 = 100 ns (at a zero crossing;
* nstep = 8 the settling case, 1 the conversion case, negative a step down). A step in the
* core's bias settles in <= 3 ns, so a sharp step is the worst case. det - ref and outp - outn
* are averaged over five whole periods of the tone just before t0, t0 + 5, 10 and 25 ns (the
* strobe) and over the last twenty periods before 200 ns (final). Prints:
*   err_det_lsb, err_pre_lsb  |value(t0+25n) - final| in codes (nstep*error/step), <= 0.1
*   tau_det_ns                det's time constant from the residues at t0 + 5 and 10 ns
*   lsb_det_mv                det - ref moved per code (final - before)/nstep
*   dref_mv                   det - ref before the step: 0 at the trip amplitude
*   a_gate_mv, a_in_mv        the tone's amplitude on the follower's gate and at in
* Plain deck: prepend the kit's corner header and .include ip/peak_det.sp, ip/preamp.sp,
* ip/sa_latch.sp and the kit's standard cells (python -m alfselfcal.blockrun does it).
* Threshold dthr and the level a_src (80 mV at in) as in det_thr; the latch is held in reset
* (clk high) as the preamp's load.
.param vdb=0.25 dthr=-0.033525 a_src=0.08152 t0=100n nstep=8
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
.csparam t0={t0} nstep={nstep}
.save v(det) v(ref) v(outp) v(outn) v(xdet.g) v(in)
.control
tran 1p 200n 0 10p
let dd = v(det) - v(ref)
let dp = v(outp) - v(outn)
* five whole periods of the tone before each instant
let w = 5/2.14e9
let ta = t0 - w
let tb = t0 + 10n - w
let tb2 = t0 + 10n
let ta5 = t0 + 5n - w
let tb5 = t0 + 5n
let tc = t0 + 25n - w
let tc2 = t0 + 25n
let td = 200n - 20*w
meas tran d0 avg dd from=$&ta to=$&t0
meas tran d5 avg dd from=$&ta5 to=$&tb5
meas tran d10 avg dd from=$&tb to=$&tb2
meas tran d25 avg dd from=$&tc to=$&tc2
meas tran d2 avg dd from=$&td to=200n
meas tran gmax max v(xdet.g) from=$&ta to=$&t0
meas tran gmin min v(xdet.g) from=$&ta to=$&t0
meas tran imax max v(in) from=$&ta to=$&t0
meas tran imin min v(in) from=$&ta to=$&t0
meas tran p0 avg dp from=$&ta to=$&t0
meas tran p25 avg dp from=$&tc to=$&tc2
meas tran p2 avg dp from=$&td to=200n
let err_det_lsb = abs(nstep)*abs(d25 - d2)/abs(d2 - d0)
let err_pre_lsb = abs(nstep)*abs(p25 - p2)/abs(p2 - p0)
let tau_det_ns = 5/ln(abs(d5 - d2)/abs(d10 - d2))
let lsb_det_mv = 1000*abs(d2 - d0)/abs(nstep)
let dref_mv = 1000*d0
let a_gate_mv = 1000*(gmax - gmin)/2
let a_in_mv = 1000*(imax - imin)/2
print err_det_lsb err_pre_lsb tau_det_ns lsb_det_mv dref_mv a_gate_mv a_in_mv
.endc
.end
