* iip3_level: two tones (or one) at a forced code, for the linearity sweep
* ---------------------------------------------------------------------------------------
* iip3_level.sp  two-tone output at one level and a forced code
* ---------------------------------------------------------------------------------------
* The logic's force mode holds the code; two tones of a_two (open circuit) at 2.13 and
* 2.15 GHz from t = 0, or 2.13 GHz alone with two = 0. The window 200-300 ns holds whole
* periods of both tones and both IM3 products; alfselfcal.iip3sweep reads rfout.
.include ../fixture.sp
.param force_en=1 force_a=12 force_b=12 t_two=0

.control
save v(rfout)
tran 10p 300n 0 10p
set wr_singlescale
set wr_vecnames
wrdata iip3_tran.txt v(rfout)
.endc
