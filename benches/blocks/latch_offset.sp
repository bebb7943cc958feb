* latch_offset: sa_latch alone, its input-referred offset by bisection (review R8)
* Plain deck: prepend the kit's corner header (mismatch sections for a sample) and .include
* ip/sa_latch.sp and the kit's standard cells (python -m alfselfcal.blockrun does it).
* Inputs at the preamp's output level (0.89 V at typical: det_op) through 6 kohm each (the
* preamp's output resistance ~6.5 kohm) from a common level vcm and a differential source
* vd split +-vd/2. 20 MHz clock (0.5 ns edges) from 50 ohm through a kit buffer; q drives the
* logic's input buffer. Bisection over -20..+20 mV, 15 steps; each step runs a 100 ns
* transient from the operating point (clk high) and reads q after the strobes at 25 and 75 ns.
* Prints latch_offset_mv = the differential input at which q flips (q = 1 when inp > inn).
.param vcm=0.89
Vsup vdd 0 {vdd}
Vcm cm 0 {vcm}
Vdp p_s cm 0
Vdn cm n_s 0
Rp p_s inp 6k
Rn n_s inn 6k
XCp inp 0 cparasitic c=200f
XCn inn 0 cparasitic c=200f
Vclk clk_s 0 pulse({vdd} 0 25n 0.5n 0.5n 24.5n 50n)
Rclk clk_s clk_b 50
Xbclk clk clk_b vdd 0 sg13g2_buf_2
Xlat inp inn clk q qb vdd 0 sa_latch
Xbq qbuf q vdd 0 sg13g2_buf_1
.options method=gear reltol=1e-4 chgtol=1e-14
.save v(q) v(vdd) v(inp) v(inn)
.control
set lo = -20000
set hi = 20000
set bad = 0
repeat 15
  let m = ($lo + $hi)/2
  set mid = "$&m"
  let vh = m*0.5e-6
  alter vdp dc = $&vh
  alter vdn dc = $&vh
  tran 0.1n 100n
  let qe = v(q)[length(v(q)) - 1]
  let ve = v(vdd)[length(v(vdd)) - 1]
  if qe > 0.8*ve
    set hi = "$mid"
  else
    if qe < 0.2*ve
      set lo = "$mid"
    else
      set bad = 1
    end
  end
  destroy all
end
let latch_offset_mv = ($lo + $hi)/2000
if $bad = 0
  print latch_offset_mv
else
  echo "latch output undecided in a search step"
end
.endc
.end
