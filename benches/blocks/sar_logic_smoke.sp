* sar_logic smoke: the SAR FSM through d_cosim, 20 MHz clock, comparator stub cmp = (code > thr)
* Cells and models come from the corner header (signoff, or python -m alfselfcal.blockrun).
* rst_n is low from t = 0 and rises at t = rel (>= 200 ns, design review R2); run it at two
* phases of the clock (rel = 203n: just after a rising edge; rel = 228n: just after a falling
* edge). Prints the landed code, done's delay after release, and whether it lands on thr.
.param code_mode=0 code_set=0
.param rel=203n thr=13
Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}
* clock and reset: real edges (1 ns) through the kit's buffers
Vclk clks 0 PULSE(0 {vdd} 0 1n 1n 24n 50n)
Xbclk clk clks vdd 0 sg13g2_buf_1
Vrst rsts 0 PWL(0 0 {rel} 0 {rel+1n} {vdd})
Xbrst rst_n rsts vdd 0 sg13g2_buf_1
* manual mode off
Vfen fen 0 0
Vf f 0 0
Xlogic clk rst_n cmp fen f f f f f c4 c3 c2 c1 c0 done strobe_en vdd 0 sar_logic
* the code lines drive kit buffers (as in the top), which drive the DAC
Xb4 b4 c4 vdd 0 sg13g2_buf_1
Xb3 b3 c3 vdd 0 sg13g2_buf_1
Xb2 b2 c2 vdd 0 sg13g2_buf_1
Xb1 b1 c1 vdd 0 sg13g2_buf_1
Xb0 b0 c0 vdd 0 sg13g2_buf_1
Biref vdd iref I = 10u*(temper+273.15)/300.15
Xdac iref b4 b3 b2 b1 b0 vb vbn vbp vdd 0 bias_dac
* comparator stub (bench only): reads the code at the DAC's inputs, says 1 when code > thr,
* with a smooth 10%-90% swing over a tenth of a code, through a kit buffer for a real edge
Bcode codev 0 V = 16*(v(b4)>v(half)) + 8*(v(b3)>v(half)) + 4*(v(b2)>v(half)) + 2*(v(b1)>v(half)) + (v(b0)>v(half))
Bcmp cmps 0 V = v(vdd)*(0.5 + 0.5*tanh(20*(v(codev) - thr - 0.5)))
Xbcmp cmp cmps vdd 0 sg13g2_buf_1
.options method=gear reltol=1e-4 chgtol=1e-14
.save v(clk) v(rst_n) v(cmp) v(done) v(strobe_en) v(b4) v(b3) v(b2) v(b1) v(b0) v(codev) v(half) v(vb)
.control
tran 50p 800n
meas tran t_rel when v(rst_n)=v(half) rise=1
meas tran t_done when v(done)=v(half) rise=1
meas tran t_strobe_on when v(strobe_en)=v(half) rise=1
meas tran t_strobe_off when v(strobe_en)=v(half) fall=1
meas tran code_final find v(codev) at=790n
let done_after_release_ns = (t_done - t_rel)*1e9
let strobe_on_after_release_ns = (t_strobe_on - t_rel)*1e9
let strobe_off_minus_done_ns = (t_strobe_off - t_done)*1e9
echo "done_after_release_ns = $&done_after_release_ns"
echo "strobe_on_after_release_ns = $&strobe_on_after_release_ns"
echo "strobe_off_minus_done_ns = $&strobe_off_minus_done_ns"
meas tran code_at_release find v(codev) at=199n
wrdata smoke.txt v(clk) v(rst_n) v(cmp) v(done) v(strobe_en) v(codev) v(vb)
.endc
.end
