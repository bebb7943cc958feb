* bias_dac settling: vb after code steps 16-24-28-26-27 | 16-8-4-6-7 (SAR paths) | 0 | 31, 100 ns apart, through the kit's buffers
* Cells and models come from the corner header (signoff, or python -m alfselfcal.blockrun).
* Load on vb: the core's feed, rppd 5 squares (~1.3 kohm) into 2 pF (~2.9 ns, the core's feed budget of 3 ns) of DC block and gate.
* Settled: |vb - vb(t+95 ns)| stays within 0.1 LSB, LSB = |step of vb| / |step of code|.
Vdd vdd 0 {vdd}
Biref vdd iref I = 10u*(temper+273.15)/300.15
Vc4 a4 0 PWL(0 {vdd*1} 600n {vdd*1} 601n {vdd*0} 1100n {vdd*0} 1101n {vdd*1})
Vc3 a3 0 PWL(0 {vdd*0} 100n {vdd*0} 101n {vdd*1} 500n {vdd*1} 501n {vdd*0} 600n {vdd*0} 601n {vdd*1} 700n {vdd*1} 701n {vdd*0} 1100n {vdd*0} 1101n {vdd*1})
Vc2 a2 0 PWL(0 {vdd*0} 200n {vdd*0} 201n {vdd*1} 300n {vdd*1} 301n {vdd*0} 700n {vdd*0} 701n {vdd*1} 1000n {vdd*1} 1001n {vdd*0} 1100n {vdd*0} 1101n {vdd*1})
Vc1 a1 0 PWL(0 {vdd*0} 300n {vdd*0} 301n {vdd*1} 500n {vdd*1} 501n {vdd*0} 800n {vdd*0} 801n {vdd*1} 1000n {vdd*1} 1001n {vdd*0} 1100n {vdd*0} 1101n {vdd*1})
Vc0 a0 0 PWL(0 {vdd*0} 400n {vdd*0} 401n {vdd*1} 500n {vdd*1} 501n {vdd*0} 900n {vdd*0} 901n {vdd*1} 1000n {vdd*1} 1001n {vdd*0} 1100n {vdd*0} 1101n {vdd*1})
Xb4 b4 a4 vdd 0 sg13g2_buf_1
Xb3 b3 a3 vdd 0 sg13g2_buf_1
Xb2 b2 a2 vdd 0 sg13g2_buf_1
Xb1 b1 a1 vdd 0 sg13g2_buf_1
Xb0 b0 a0 vdd 0 sg13g2_buf_1
Xdut iref b4 b3 b2 b1 b0 vb vbn vbp vdd 0 bias_dac
XRf vb g 0 rppd w=1u l=5u
XCg g 0 cap_cmim w=36.5u l=36.5u
XCgp g 0 cparasitic c=200f
.options method=gear reltol=1e-4 chgtol=1e-14
.save v(vb) v(g) v(xdut.vgp)
.control
tran 20p 1200n
let step = 1
let codes = vector(12)
let codes[0] = 16
let codes[1] = 24
let codes[2] = 28
let codes[3] = 26
let codes[4] = 27
let codes[5] = 16
let codes[6] = 8
let codes[7] = 4
let codes[8] = 6
let codes[9] = 7
let codes[10] = 0
let codes[11] = 31
let worst = 0
let worstg = 0
while step < 12
  let ts = step*100n
  let i0 = step - 1
  let dcode = abs(codes[step] - codes[i0])
  let ta = ts - 1n
  let tb = ts + 95n
  meas tran vbefore find v(vb) at=$&ta
  meas tran vafter find v(vb) at=$&tb
  meas tran gbefore find v(g) at=$&ta
  meas tran gafter find v(g) at=$&tb
  let tol = 0.1*abs(vafter - vbefore)/dcode
  let tolg = 0.1*abs(gafter - gbefore)/dcode
  let outv = (abs(v(vb) - vafter) gt tol) * (time gt ts) * (time lt ts+95n)
  let outg = (abs(v(g) - gafter) gt tolg) * (time gt ts) * (time lt ts+95n)
  let tset = vecmax(outv*time) - ts
  let tsetg = vecmax(outg*time) - ts
  if tset < 0
    let tset = 0
  end
  if tsetg < 0
    let tsetg = 0
  end
  let t1 = tset*1e9
  let t2 = tsetg*1e9
  let lsbmv = 1000*abs(vafter - vbefore)/dcode
  echo "settle_vb_ns_step$&step = $&t1"
  echo "settle_gate_ns_step$&step = $&t2"
  echo "lsb_vb_mv_step$&step = $&lsbmv"
  if t1 > worst
    if step < 10
      let worst = t1
    end
  end
  if t2 > worstg
    if step < 10
      let worstg = t2
    end
  end
  let step = step + 1
end
echo "settle_vb_ns_worst_sar = $&worst"
echo "settle_gate_ns_worst_sar = $&worstg"
wrdata settle.txt v(vb) v(g) v(xdut.vgp)
.endc
.end
