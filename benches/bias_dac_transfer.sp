* bias_dac_transfer: the core's bias current over the 32 codes, DNL and end-point ratios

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

* ---- DAC and the core's load on vb
Xdut  iref b4 b3 b2 b1 b0 vb vbn vbp vdd 0 bias_dac
* 600 ohm rppd feed into the 1.5 pF DC block, as in lna_core
XRf   vb g 0 rppd w=1u l=2.05u
XCg   g 0 cap_cmim w=31.62u l=31.62u
* four of M1's 2 um fingers, drain at vdd - 0.6 V (the cascode's source): the same size
* as the replica diode, so its current reads Idac through the mirror as the core sees it
XM1   d1 g 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
Vsns  dm d1 0
Vd1   vdd dm 0.6
* iref's value as a voltage, for the ratios
Bunit unit 0 V = 10u*(temper+273.15)/300.15

.control
let c = 0
let i0 = 0
let prev = 0
let smin = 1
let smax = 0
while c < 32
  alterparam code = $&c
  reset
  op
  let id = i(vsns)
  let iu = v(unit)
  if c = 0
    let i0 = id
    let r = id/(10*iu)
    echo "ratio_c0 = $&r"
    let iua = id*1e6
    echo "idac_c0_ua = $&iua"
  end
  if c > 0
    let step = id - prev
    if c = 1
      let smin = step
      let smax = step
    end
    if step < smin
      let smin = step
    end
    if step > smax
      let smax = step
    end
  end
  if c = 31
    let r = id/(41*iu)
    echo "ratio_c31 = $&r"
    let iua = id*1e6
    echo "idac_c31_ua = $&iua"
  end
  let prev = id
  let c = c + 1
end
* mean step over the 31 steps; DNL is a step's departure from it
let lsb = (prev - i0)/31
* a flat or falling transfer has no positive mean step: it reads as a huge DNL
if lsb < 1p
  let lsb = 1p
end
let dnl_low = 1 - smin/lsb
let dnl_high = smax/lsb - 1
let dnl = dnl_low
if dnl_high > dnl
  let dnl = dnl_high
end
let step_min = smin/lsb
let step_max = smax/lsb
echo "step_min_lsb = $&step_min"
echo "step_max_lsb = $&step_max"
echo "dnl_max_lsb = $&dnl"
.endc
.end
