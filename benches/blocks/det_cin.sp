* det_cin: the detector's input capacitance at rfout (small signal, at its no-RF operating
* point), at 2.14 GHz: C = Im(Y)/(2*pi*f), Y = I/V into in. Includes Cc (2.4 pF), its bottom
* plate on in (240 fF), the follower's gate and the gate feed.
* Plain deck: prepend the kit's corner header and .include ip/peak_det.sp, ip/preamp.sp,
* ip/sa_latch.sp and the kit's standard cells (python -m alfselfcal.blockrun does it).
.param vdb=0.25 dthr=-0.03295
Vsup vdd 0 {vdd}
Bin vdd nbias I = 10u*(temper+273.15)/300.15
XDn nbias nbias 0 0 sg13_lv_nmos w=4u l=2u ng=1
Bip pbias 0 I = 10u*(temper+273.15)/300.15
XDp pbias pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=1
Vin in 0 dc 0 ac 1
Vdb vdb_s 0 {vdb}
Rdb vdb_s vdb 1k
Vthr_s vthr_s 0 {vdb+dthr}
Rthr vthr_s vthr 1k
Vclk clk 0 {vdd}
Xdet in vdb vthr det ref nbias pbias vdd 0 peak_det
Xpre ref det outp outn nbias pbias vdd 0 preamp
Xlat outp outn clk q qb vdd 0 sa_latch
.control
op
print @n.xdet.xmd.nsg13_lv_pmos[cgg]
ac lin 1 2.14e9 2.14e9
let y = -i(vin)
let cin_ff = 1e15*imag(y)/(2*pi*2.14e9)
let gin_us = 1e6*real(y)
print cin_ff gin_us
.endc
.end
