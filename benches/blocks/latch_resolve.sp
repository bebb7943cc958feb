* latch_resolve: preamp and sa_latch, time to resolve one LSB after the strobe
* ---------------------------------------------------------------------------------------
* latch_resolve.sp  decision time of preamp and latch for a one-LSB input
* ---------------------------------------------------------------------------------------
* The preamp's inputs sit at the detector's level (vcm) through 1 kohm each, split by a
* differential input that changes sign every clock (+lsb, -lsb, ...) 10 ns after each rising
* edge, so that every strobe must flip q. The latch's decision time is taken from each falling
* edge of clk (vdd/2) to q crossing vdd/2; prints the longest over six strobes.
.param vcm=0.60 lsb=0.3m
Vsup vdd 0 {vdd}
Bin vdd nbias I = 10u*(temper+273.15)/300.15
XDn nbias nbias 0 0 sg13_lv_nmos w=4u l=2u ng=1
Bip pbias 0 I = 10u*(temper+273.15)/300.15
XDp pbias pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=1

* alternating one-LSB input
Vcm cm 0 {vcm}
Vd dp cm pulse({-lsb/2} {lsb/2} 10n 0.5n 0.5n 49.5n 100n)
Ed dn cm dp cm -1
Rp dp inp 1k
Rn dn inn 1k

* 20 MHz strobe, falling at 25 ns + k x 50 ns, through the kit's buffer
Vclk clk_s 0 pulse({vdd} 0 25n 0.5n 0.5n 24.5n 50n)
Rclk clk_s clk_b 50
Xbclk clk clk_b vdd 0 sg13g2_buf_2

Xpre inp inn outp outn nbias pbias vdd 0 preamp
Xlat outp outn clk q qb vdd 0 sa_latch
Xbq qbuf q vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4 chgtol=1e-14
.save v(q) v(clk) v(vdd)
.control
tran 20p 360n
let half = v(vdd)[0]/2
let worst = 0
let k = 1
while k < 7
  let t0 = 23n + k*50n
  let t1 = 30n + k*50n
  meas tran tc when v(clk)=$&half fall=1 from=$&t0 to=$&t1
  let t2 = tc + 24n
  meas tran tq when v(q)=$&half cross=1 from=$&tc to=$&t2
  let dt = tq - tc
  if dt > worst
    let worst = dt
  end
  let k = k + 1
end
let resolve_ns = worst*1e9
print resolve_ns
.endc
.end
