* iip3: calibration transient, then a two-tone test in the same transient after done
* ---------------------------------------------------------------------------------------
* iip3.sp  two tones at 2.13 and 2.15 GHz after the calibration
* ---------------------------------------------------------------------------------------
* At t_two = 580 ns, after done, the -25 dBm tone gives way to two tones of -40 dBm each; the
* latch's strobe has stopped by then (review R10). The window 620-720 ns holds whole periods of
* both tones and both IM3 products. -40 dBm and a 3 ps step put IM3 35 dB above the one-tone
* floor with an IM3 slope of 2.8 (design review D7; the level sweep's record).
.include fixture.sp
.param t_two=580n a_two=6.325m

.control
save v(done) v(vdd) v(rfout) v(xtop.b4) v(xtop.b3) v(xtop.b2) v(xtop.b1) v(xtop.b0)
tran 10p 720n 0 3p
set wr_singlescale
set wr_vecnames
wrdata cal_tran.txt v(done) v(vdd) v(xtop.b4) v(xtop.b3) v(xtop.b2) v(xtop.b1) v(xtop.b0)
wrdata iip3_tran.txt v(rfout)
.endc
