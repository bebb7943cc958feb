* offset: trip point and input-referred offset of peak_det + preamp + sa_latch (alfselfcal)
*
* Sign-off bench (plain deck). signoff supplies the kit's models, .temp, the seed and
* .param vdd, and the cells peak_det, preamp and sa_latch (ip/*.sp) and the kit's standard
* cells; the deck names no model file. For a manual run prepend kit.header(corner) and
* .include ip/peak_det.sp, ip/preamp.sp, ip/sa_latch.sp and the kit's standard cells
* (python -m alfselfcal.blockrun does it).
*
* No RF: in (rfout) sits at DC through 50 ohm to vss. vbn/vbp come from the bias interface's
* unit diodes (sg13_lv_nmos w=4u l=2u, sg13_lv_pmos w=16u l=2u) fed with the PTAT law
* 10 uA x T/300.15 K. vdb = 0.25 V and vthr through 1 kohm each. The latch's clock is a
* 20 MHz pulse (0.5 ns edges) from 50 ohm through a kit buffer, as at the top.
*
* Search: bisection on vthr - vdb over -100..+20 mV, 12 steps (29 uV, 0.04 of the offset row's
* 0.7 mV; 15 steps of 3.7 uV until 2026-12-25). Each step alters the
* vthr source (no re-parse: the mismatch draw is kept), runs a 100 ns transient from its
* operating point with clk high (latch in reset) and reads q after the strobes at 25 and
* 75 ns. q = 1 (ref > det: with no RF the replica is above the detector) -> the trip point
* is below the step's value. A step whose q ends between 20 % and 80 % of vdd, or a trip
* point at either end of the range, prints no figure (the check then fails).
*
* trip_mv   = vthr - vdb at the trip point, mV
* offset_mv = trip_mv - trip_typ_mv, where trip_typ_mv = -14.4660 mV is this bench's own result
*             at typical with no mismatch (recorded in runs/det_offset.md)

.param vdb=0.25

Vsup vdd 0 {vdd}
Bin vdd nbias I = 10u*(temper+273.15)/300.15
XDn nbias nbias 0 0 sg13_lv_nmos w=4u l=2u ng=1
Bip pbias 0 I = 10u*(temper+273.15)/300.15
XDp pbias pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=1

Rin in 0 50
Vdb vdb_s 0 {vdb}
Rdb vdb_s vdb 1k
Vthr_s vthr_s 0 {vdb-0.04}
Rthr vthr_s vthr 1k

Vclk clk_s 0 pulse({vdd} 0 25n 0.5n 0.5n 24.5n 50n)
Rclk clk_s clk_b 50
Xbclk clk clk_b vdd 0 sg13g2_buf_2

Xdet in vdb vthr det ref nbias pbias vdd 0 peak_det
Xpre ref det outp outn nbias pbias vdd 0 preamp
Xlat outp outn clk q qb vdd 0 sa_latch
* the logic's input buffer as the latch's load at the top
Xbq qbuf q vdd 0 sg13g2_buf_1

* gmin 1e-11: with the default, one of 30 mismatch samples stopped on 'timestep too small' at
* nbias in every search step (sample 16 in one run, sample 10 in another with bias-line caps
* added); with 1e-11 all 30 ran (sigma 0.510 mV, nominal trip unchanged). chgtol back at
* ngspice's default: the sign-off's 1e-10 suits only the calibration's fixed 10 ps largest step,
* and this search's steps are set by the charge-based control.
.options method=gear reltol=1e-4 chgtol=1e-14 gmin=1e-11
.save v(q) v(vdd)

.control
set lo = -100000
set hi = 20000
set bad = 0
repeat 12
  let m = ($lo + $hi)/2
  set mid = "$&m"
  let vt = 0.25 + m*1e-6
  alter vthr_s dc = $&vt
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
let trip = ($lo + $hi)/2000
let ends = 0
if trip < -99.9
  let ends = 1
end
if trip > 19.9
  let ends = 1
end
if $bad = 0
  if ends = 0
    let trip_mv = trip
    let offset_mv = trip - (-14.4660)
    print trip_mv
    print offset_mv
  else
    echo "no trip point inside the search range"
  end
else
  echo "latch output undecided in a search step"
end
.endc
.end
