* det_conv: the detector chain's det - ref at a fixed tone against the integration setting
* ---------------------------------------------------------------------------------------
* det_conv.sp  hold-node level at the threshold, by method, reltol, chgtol and step
* ---------------------------------------------------------------------------------------
* The chain as det_thr drives it: 80 mV of 2.14 GHz at in (2*a_src through 50 ohm into the
* port's 50 ohm), the threshold dthr, the latch held in reset. One 60 ns transient from the
* operating point; det - ref and det averaged over the last ten periods. meth 1 is gear,
* 0 trapezoidal; hmax is both the print and the largest step. dthr is the threshold that the
* study was run at (runs/blocks/det_conv_*.txt), a trial value of the centring.
.param vdb=0.25 dthr=-0.033875 a_src=0.08152
.param meth=1 rtol=1e-3 ctol=1e-14 hmax=10p
Vsup vdd 0 {vdd}
Bin vdd nbias I = 10u*(temper+273.15)/300.15
XDn nbias nbias 0 0 sg13_lv_nmos w=4u l=2u ng=1
Bip pbias 0 I = 10u*(temper+273.15)/300.15
XDp pbias pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=1
Vrf rf_s 0 dc 0 sin(0 {2*a_src} 2.14e9)
Rs rf_s in 50
Rl in 0 50
Vdb vdb_s 0 {vdb}
Rdb vdb_s vdb 1k
Vthr_s vthr_s 0 {vdb+dthr}
Rthr vthr_s vthr 1k
Vclk clk_s 0 {vdd}
Rclk clk_s clk_b 50
Xbclk clk clk_b vdd 0 sg13g2_buf_2
Xdet in vdb vthr det ref nbias pbias vdd 0 peak_det
Xpre ref det outp outn nbias pbias vdd 0 preamp
Xlat outp outn clk q qb vdd 0 sa_latch
.csparam meth={meth} rtol={rtol} ctol={ctol} hmax={hmax}
.save v(in) v(det) v(ref)
.control
if meth = 1
  option method=gear
else
  option method=trapezoidal
end
option reltol=$&rtol chgtol=$&ctol
tran $&hmax 60n 0 $&hmax
meas tran inmax max v(in) from=55.327n to=60n
meas tran inmin min v(in) from=55.327n to=60n
meas tran det0 avg v(det) from=55.327n to=60n
meas tran ref0 avg v(ref) from=55.327n to=60n
let a_in_mv = 1000*(inmax - inmin)/2
let dr_mv = 1000*(det0 - ref0)
let points = length(v(det))
print a_in_mv dr_mv points
.endc
.end
