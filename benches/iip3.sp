* iip3: calibration transient, then a two-tone test in the same transient after done
* Row: iip3. At t_two = 580 ns (after done, which comes about 350 ns after the release at
* 210 ns; the post script fails if it came later) the -25 dBm tone gives way to two tones of
* -30 dBm each at 2.13 and 2.15 GHz; the latch's strobe has stopped by then (review R10).
* The window 620-720 ns holds whole
* periods of both tones and both IM3 products (2.11, 2.17 GHz). `python -m alfselfcal.post
* iip3` takes IIP3 = Pin + (P_fund - P_IM3)/2 on each side and prints the worse side.
.include fixture.sp
.param t_two=580n

.control
save v(done) v(vdd) v(rfout) v(xtop.b4) v(xtop.b3) v(xtop.b2) v(xtop.b1) v(xtop.b0)
tran 10p 720n 0 10p
set wr_singlescale
set wr_vecnames
wrdata cal_tran.txt v(done) v(vdd) v(xtop.b4) v(xtop.b3) v(xtop.b2) v(xtop.b1) v(xtop.b0)
wrdata iip3_tran.txt v(rfout)
.endc
