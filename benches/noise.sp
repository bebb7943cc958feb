* noise: calibration transient, then .noise at 2.14 GHz at the calibrated code
* Row: nf (+ stretch). The code is set by bench DC levels (code_mode=1; alterparam and reset
* keep the mismatch draw) and read back at the DAC inputs (review R1): nf_rb.txt. The input
* port's 50 ohm is noiseless in ngspice, so the input-referred noise is the amplifier's own;
* `python -m alfselfcal.post noise` takes the source at 290 K (F = 1 + vn^2/(4 k 290 K 50)).
* A second .noise over 1-4 GHz writes nf_sweep.txt for the datasheet; a sweep of more than
* one point leaves its integrated noise as the current plot, hence setplot previous.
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
alterparam code_mode=1
alterparam code_set=$calcode
reset
save all
op
wrdata nf_rb.txt v(xtop.b4) v(xtop.b3) v(xtop.b2) v(xtop.b1) v(xtop.b0) v(vdd)
noise v(rfout) Vrf lin 1 2.14e9 2.14e9
wrdata nf_noise.txt inoise_spectrum onoise_spectrum
noise v(rfout) Vrf lin 61 1e9 4e9
setplot previous
wrdata nf_sweep.txt inoise_spectrum onoise_spectrum
.endc
