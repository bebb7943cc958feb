* cal: start-up calibration on transistors, then S21 at band centre at all 32 codes
* Rows: cal_time, cal_code (+ mismatch), function, function_typical, power, gain_step,
* decision_errors. The calibration transient writes cal_tran.txt; the 32-code sweep sets
* the code by bench DC levels (code_mode=1, alterparam and reset, which keep the mismatch
* draw), reads the code back at the DAC inputs at each operating point (cal_rb.txt) and
* takes S21 at 2.14 GHz (cal_sp.txt). `python -m alfselfcal.post cal` prints the figures and
* fails when a code read back differs from the one set (review R1).
* The transient ends 355 ns after the release (the fixture's t_release): done comes 303.1-303.3 ns
* after it at every corner, and the post reads supply power from done + 10 to done + 50 ns.
* Saved: what the post reads (done, supply current, strobe, det, ref, q and the code lines).
* t_max is the transient's largest step; the power-up rows set their own (signoff/alfselfcal.toml).
.include fixture.sp
.param t_max=10p
.csparam t_max={t_max}

.control
save v(done) i(vsup) v(xtop.lclk) v(xtop.det) v(xtop.ref) v(xtop.q) v(xtop.b4) v(xtop.b3) v(xtop.b2) v(xtop.b1) v(xtop.b0)
let t_stop = t_release + 355n
tran 10p $&t_stop 0 $&t_max
set wr_singlescale
set wr_vecnames
wrdata cal_tran.txt v(done) i(vsup) v(xtop.lclk) v(xtop.det) v(xtop.ref) v(xtop.q) v(xtop.b4) v(xtop.b3) v(xtop.b2) v(xtop.b1) v(xtop.b0)
set appendwrite
alterparam code_mode=1
let c = 0
while c < 32
  alterparam code_set=$&c
  reset
  save all
  op
  wrdata cal_rb.txt v(xtop.b4) v(xtop.b3) v(xtop.b2) v(xtop.b1) v(xtop.b0) v(vdd)
  sp lin 1 2.14e9 2.14e9
  wrdata cal_sp.txt S_2_1
  let c = c + 1
end
.endc
