* model_dac: the DAC's current into the replica diode at each of the 32 codes
* ---------------------------------------------------------------------------------------
* dac.sp  bias current against code, the DAC alone
* ---------------------------------------------------------------------------------------
* A probe of the replica diode's geometry, gate at vb and drain held at vb, carries the
* current that the DAC steers into the replica. Writes dac_codes.txt (one block a code).

* ---- supply, PTAT reference and code lines
Vdd   vdd 0 {vdd}
Biref vdd iref I = 10u*(temper+273.15)/300.15
.param code=0
Vc4   a4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc3   a3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc2   a2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc1   a1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc0   a0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Xb4   b4 a4 vdd 0 sg13g2_buf_1
Xb3   b3 a3 vdd 0 sg13g2_buf_1
Xb2   b2 a2 vdd 0 sg13g2_buf_1
Xb1   b1 a1 vdd 0 sg13g2_buf_1
Xb0   b0 a0 vdd 0 sg13g2_buf_1

* ---- DAC, the wire to the core, and the probe
Xdut  iref b4 b3 b2 b1 b0 vb vbn vbp vdd 0 bias_dac
XCw   vb 0 cparasitic c=30f
XMP   dp vb 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
Edp   dps 0 vb 0 1
Vsns  dps dp 0

.control
set wr_singlescale
set wr_vecnames
set appendwrite
let c = 0
while c < 32
  alterparam code = $&c
  reset
  op
  let ibias = i(vsns)
  let vbias = v(vb)
  wrdata dac_codes.txt ibias vbias
  let c = c + 1
end
.endc
.end
