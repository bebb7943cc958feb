* sar_logic small-signal hook (design review R1): code lines from code_set in .op, moved by alterparam + reset
* Cells and models come from the corner header (signoff, or python -m alfselfcal.blockrun).
* 1) code_mode=0: tran with force_en high and force_code = 22 (not a palindrome): the logic's
*    manual mode through d_cosim must read 22 (checks the input vector's bit order). The
*    transient comes first: a transient after an op in the same run leaves d_cosim's outputs
*    at zero (run on ngspice-45), as the calibration benches' order (tran, then .sp) expects.
* 2) alterparam code_mode=1 code_set=5, reset, op: the code read back at the DAC's inputs is 5
* 3) alterparam code_set=17, reset, op: 17 (same run)
.param code_mode=0 code_set=0
.param fcode=22
Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Vclk clks 0 PULSE(0 {vdd} 0 1n 1n 24n 50n)
Xbclk clk clks vdd 0 sg13g2_buf_1
Vrst rst_n 0 0
Vfen fen 0 {vdd}
Vf4 f4 0 {vdd*(floor(fcode/16)-2*floor(fcode/32))}
Vf3 f3 0 {vdd*(floor(fcode/8)-2*floor(fcode/16))}
Vf2 f2 0 {vdd*(floor(fcode/4)-2*floor(fcode/8))}
Vf1 f1 0 {vdd*(floor(fcode/2)-2*floor(fcode/4))}
Vf0 f0 0 {vdd*(floor(fcode/1)-2*floor(fcode/2))}
Vcmp cmp 0 0
Xlogic clk rst_n cmp fen f4 f3 f2 f1 f0 c4 c3 c2 c1 c0 done strobe_en vdd 0 sar_logic
Xb4 b4 c4 vdd 0 sg13g2_buf_1
Xb3 b3 c3 vdd 0 sg13g2_buf_1
Xb2 b2 c2 vdd 0 sg13g2_buf_1
Xb1 b1 c1 vdd 0 sg13g2_buf_1
Xb0 b0 c0 vdd 0 sg13g2_buf_1
Biref vdd iref I = 10u*(temper+273.15)/300.15
Xdac iref b4 b3 b2 b1 b0 vb vbn vbp vdd 0 bias_dac
Bcode codev 0 V = 16*(v(b4)>v(half)) + 8*(v(b3)>v(half)) + 4*(v(b2)>v(half)) + 2*(v(b1)>v(half)) + (v(b0)>v(half))
.control
tran 100p 200n
meas tran code_read_forced find v(codev) at=190n
alterparam code_mode=1
alterparam code_set=5
reset
op
echo "code_read_set5 = $&v(codev)"
echo "vb_set5 = $&v(vb)"
alterparam code_set=17
reset
op
echo "code_read_set17 = $&v(codev)"
echo "vb_set17 = $&v(vb)"
.endc
.end
