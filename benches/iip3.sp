* iip3: calibration transient, then a two-tone test at the calibrated code, strobe stopped
* ---------------------------------------------------------------------------------------
* iip3.sp  two tones at 2.13 and 2.15 GHz at the code that the calibration chose
* ---------------------------------------------------------------------------------------
* First transient: the calibration at 10 ps, as in the cal bench, ended 310 ns after the
* release (the fixture's t_release; done comes 303.1-303.3 ns after it); its code is read at the
* end, which the post checks comes at least 2 ns after done (saved: done and the code lines,
* which the post reads, and vdd, from which the deck reads the code). Second transient, in
* the same run: the code held by bench DC levels (code_mode=1; alterparam and reset keep the
* mismatch draw), the FSM left out so the latch's strobe is stopped as it is after done
* (review R10), and two tones of -40 dBm each from t = 0 with a 3 ps largest step. Only the
* second transient needs 3 ps: -40 dBm and 3 ps put IM3 35 dB above the one-tone floor with
* an IM3 slope of 2.8 (design review D7; the level sweep's record). The window 50-150 ns
* holds whole periods of both tones and both IM3 products, after the tank, the output
* coupling and the detector's hold node have settled from the operating point (windows from
* 40-140 to 100-200 ns agree within 0.005 dB, runs/r12-ci-time.md). The code lines are
* written with rfout, so that the post reads the code back (review R1). rst_n is held low
* through the second transient, so that no edge of its buffer falls in the window (with the
* release at 110 ns it read -4.018 dBm at typical against -4.033 dBm with rst_n low).
.include fixture.sp
.param a_two=6.325m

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
alterparam code_mode=1
alterparam code_set=$calcode
alterparam t_two=0
* rst_n stays low through the two-tone run: its buffer's edge at the release would fall in the
* window 50-150 ns
alterparam t_rel=1u
reset
save v(rfout) v(vdd) v(xtop.b4) v(xtop.b3) v(xtop.b2) v(xtop.b1) v(xtop.b0)
tran 10p 150n 0 3p
wrdata iip3_tran.txt v(rfout) v(vdd) v(xtop.b4) v(xtop.b3) v(xtop.b2) v(xtop.b1) v(xtop.b0)
.endc
