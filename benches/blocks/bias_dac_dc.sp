* bias_dac DC: Idac and vb at all 32 codes, vbn/vbp currents, Vds - Vdsat of every device at codes 0 and 31
* Cells (bias_dac, sg13g2_buf_1) and models come from the corner header that signoff, or
* python -m alfselfcal.blockrun, puts in front of this deck.
* iref: the chip's PTAT law, 10 uA * T/300.15 K, pushed into the pin from vdd.
Vdd vdd 0 {vdd}
Biref vdd iref I = 10u*(temper+273.15)/300.15
.param code=0
* code lines: bench DC levels through the kit's buffers, as in the top
Vc4 a4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc3 a3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc2 a2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc1 a1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc0 a0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Xb4 b4 a4 vdd 0 sg13g2_buf_1
Xb3 b3 a3 vdd 0 sg13g2_buf_1
Xb2 b2 a2 vdd 0 sg13g2_buf_1
Xb1 b1 a1 vdd 0 sg13g2_buf_1
Xb0 b0 a0 vdd 0 sg13g2_buf_1
Xdut iref b4 b3 b2 b1 b0 vb vbn vbp vdd 0 bias_dac
* the core's feed: rppd ~2.6 kohm (10 squares) into a 2 pF DC block/gate node
XRf vb g vss_sub rppd w=1u l=10u
Vsub vss_sub 0 0
XCg g 0 cap_cmim w=36.5u l=36.5u
.control
let c = 0
let prev = 0
let dmin = 100
let dmax = 0
let mono = 1
while c < 32
  alterparam code = $&c
  reset
  op
  let iu = @n.xdut.xmnr.nsg13_lv_nmos[ids]
  let id = @n.xdut.xmd.nsg13_lv_nmos[ids]
  let ratio = id/((10+c)*iu)
  echo "idac_c$&c = $&id"
  echo "vb_c$&c = $&v(vb)"
  echo "ratio_c$&c = $&ratio"
  if c > 0
    let step = (id - prev)/iu
    if step < dmin
      let dmin = step
    end
    if step > dmax
      let dmax = step
    end
    if step <= 0
      let mono = 0
    end
  end
  let prev = id
  if c = 0
    let ivbn = @n.xdut.xmvbn.nsg13_lv_nmos[ids]
    let ivbp = @n.xdut.xmvbp.nsg13_lv_pmos[ids]
    echo "iref = $&iu"
    echo "ivbn = $&ivbn"
    echo "ivbp = $&ivbp"
    echo "vbn = $&v(vbn)"
    echo "vbp = $&v(vbp)"
  end
  if c = 0 or c = 31
*   supply current (DAC and the five idle buffers; iref itself comes from vdd too) and the
*   vb diode's small-signal resistance, which adds to the core's feed resistor in its settling
    let idd = -i(vdd)
    let rvb = 1/@n.xdut.xmd.nsg13_lv_nmos[gm]
    echo "idd_c$&c = $&idd"
    echo "rvb_ohm_c$&c = $&rvb"
    let mmin = 10
    foreach dev xmnr xmna xmnb xmvbn xmd
      let m = @n.xdut.{$dev}.nsg13_lv_nmos[vds] - @n.xdut.{$dev}.nsg13_lv_nmos[vdss]
      echo "margin_c{$&c}_{$dev} = $&m"
      if m < mmin
        let mmin = m
      end
    end
    foreach dev xmpr xmpn xmvbp xu0 xu1 xu2 xu4 xu8 xug
      let m = @n.xdut.{$dev}.nsg13_lv_pmos[vds] - @n.xdut.{$dev}.nsg13_lv_pmos[vdss]
      echo "margin_c{$&c}_{$dev} = $&m"
      if m < mmin
        let mmin = m
      end
    end
    echo "margin_min_c$&c = $&mmin"
*   the dump diode carries (31 - code) units: judged at code 0; at code 31 it is off
    let idump = @n.xdut.xmdd.nsg13_lv_nmos[ids]
    echo "idump_c$&c = $&idump"
    if c = 0
      let m = @n.xdut.xmdd.nsg13_lv_nmos[vds] - @n.xdut.xmdd.nsg13_lv_nmos[vdss]
      echo "margin_c0_xmdd = $&m"
    end
    foreach dev xsb xs0n xs0f xs1n xs1f xs2n xs2f xs3n xs3f xs4n xs4f
      let v = @n.xdut.{$dev}.nsg13_lv_pmos[vds]
      echo "vds_switch_c{$&c}_{$dev} = $&v"
    end
  end
  let c = c + 1
end
echo "step_min_units = $&dmin"
echo "step_max_units = $&dmax"
echo "monotone = $&mono"
.endc
.end
