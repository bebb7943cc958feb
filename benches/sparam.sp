* sparam: calibration transient, then two-port S-parameters at the calibrated code, 0 and 31
* Rows: s21_band_low/high, s11_band (+ stretch), k_stability, delta_stability. Each
* small-signal pass sets its code by bench DC levels (code_mode=1; alterparam and reset keep
* the mismatch draw) and reads it back at the DAC inputs (review R1): sp_rb.txt. Band
* sweep at the calibrated code: sp_band.txt; 0.1-10 GHz at each code for K and |Delta|:
* sp_s.txt; 10-20 GHz at each code for the project's K row with the ground return: sp_hi.txt.
* `python -m alfselfcal.post sparam` prints the figures.
* The calibration transient ends 310 ns after the release (the fixture's t_release): done comes
* 303.1-303.3 ns after it at every corner, and the code is read at the end, which the post
* checks comes at least 2 ns after done. Saved: done and the code lines, which the post
* reads, and vdd, from which the deck reads the code.
.include fixture.sp

.control
save v(done) v(vdd) v(xtop.b4) v(xtop.b3) v(xtop.b2) v(xtop.b1) v(xtop.b0)
let t_stop = t_release + 310n
tran 10p $&t_stop 0 10p
set wr_singlescale
set wr_vecnames
wrdata cal_tran.txt v(done) v(xtop.b4) v(xtop.b3) v(xtop.b2) v(xtop.b1) v(xtop.b0)
let n = length(time) - 1
let half = v(vdd)[n] / 2
let calcode = 16*(v(xtop.b4)[n] gt half) + 8*(v(xtop.b3)[n] gt half) + 4*(v(xtop.b2)[n] gt half) + 2*(v(xtop.b1)[n] gt half) + (v(xtop.b0)[n] gt half)
set calcode = "$&calcode"
echo "calibrated code in the deck: $calcode"
set appendwrite
alterparam code_mode=1
foreach code $calcode 0 31
  alterparam code_set=$code
  reset
  save all
  op
  wrdata sp_rb.txt v(xtop.b4) v(xtop.b3) v(xtop.b2) v(xtop.b1) v(xtop.b0) v(vdd)
  sp dec 20 0.1e9 10e9
  wrdata sp_s.txt S_1_1 S_2_1 S_1_2 S_2_2
  sp lin 21 10e9 20e9
  wrdata sp_hi.txt S_1_1 S_2_1 S_1_2 S_2_2
  if $code = $calcode
    sp lin 13 2.11e9 2.17e9
    wrdata sp_band.txt S_1_1 S_2_1 S_1_2 S_2_2
  end
end
.endc
