* bias_dac ratio: a copy of the core's M1 (ng=50, 2 um x 0.13 um fingers) mirrored from the plain vb diode
* Cells and models come from the corner header (signoff, or python -m alfselfcal.blockrun).
* M1's gate at vb, its drain at vdd - 0.6 V (standing for the cascode's source). Prints
* I(M1)/Idac/25 at codes 0, 10, 31 and vdd 1.08, 1.2, 1.32 V (the diode's drain sits at its
* gate, M1's does not: channel-length modulation shows here as the ratio's spread).
.param code=0 vsup=1.2
Vdd vdd 0 {vsup}
Biref vdd iref I = 10u*(temper+273.15)/300.15
Vc4 a4 0 {vsup*(floor(code/16)-2*floor(code/32))}
Vc3 a3 0 {vsup*(floor(code/8)-2*floor(code/16))}
Vc2 a2 0 {vsup*(floor(code/4)-2*floor(code/8))}
Vc1 a1 0 {vsup*(floor(code/2)-2*floor(code/4))}
Vc0 a0 0 {vsup*(floor(code/1)-2*floor(code/2))}
Xb4 b4 a4 vdd 0 sg13g2_buf_1
Xb3 b3 a3 vdd 0 sg13g2_buf_1
Xb2 b2 a2 vdd 0 sg13g2_buf_1
Xb1 b1 a1 vdd 0 sg13g2_buf_1
Xb0 b0 a0 vdd 0 sg13g2_buf_1
Xdut iref b4 b3 b2 b1 b0 vb vbn vbp vdd 0 bias_dac
XM1 d1 vb 0 0 sg13_lv_nmos w=100u l=0.13u ng=50
Vd1 vdd d1 0.6
.control
foreach vs 1.08 1.2 1.32
  foreach cd 0 10 31
    alterparam vsup = $vs
    alterparam code = $cd
    reset
    op
    let idac = @n.xdut.xmd.nsg13_lv_nmos[ids]
    let r = @n.xm1.nsg13_lv_nmos[ids]/idac/25
    let vsm = $vs*1000
    echo "ratio_v{$&vsm}_c{$cd} = $&r"
  end
end
.endc
.end
