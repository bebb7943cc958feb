* det_thr: the threshold vthr - vdb at which the latch trips for a 2.14 GHz tone of a_in at
* the detector's input (review R9), and the detector's move for one gain step.
* Plain deck: prepend the kit's corner header and .include ip/peak_det.sp, ip/preamp.sp,
* ip/sa_latch.sp and the kit's standard cells (python -m alfselfcal.blockrun does it).
* Target (R9): S21 = 13 dB + half a step (0.065 dB) at -25 dBm from 50 ohm:
* P(rfout) = -11.935 dBm -> a_in = sqrt(2*50*10^(-1.1935)*1e-3) = 80.02 mV peak.
* The tone comes from 2*a_src through 50 ohm into in, which has 50 ohm to vss (the port's
* load); a_src = 81.52 mV gives a_in = 80.0 mV with the detector's load (printed: a_in_mv,
* half the peak-to-peak at in over the last 4 RF periods). The chain runs as at the top:
* preamp and latch, clocked at 20 MHz (0.5 ns edges, 50 ohm, kit buffer).
* Bisection on vthr - vdb over -120..0 mV, 15 steps; each step a 100 ns transient from the
* operating point (tone from t = 0), q read after the strobes at 25 and 75 ns; a higher vthr
* raises ref, so q = 1 (ref > det) -> the trip is below the step's value.
* Prints thr_mv; then, at that threshold with the latch held, det averaged over 4 RF
* periods for a_in and for a_in*10^(0.13/20) (one LSB near nominal): det_lsb_mv, and the
* ripple at det (peak-to-peak), ripple_mv.
.param vdb=0.25 dthr=-0.05 a_src=0.08152 ph=0
Vsup vdd 0 {vdd}
Bin vdd nbias I = 10u*(temper+273.15)/300.15
XDn nbias nbias 0 0 sg13_lv_nmos w=4u l=2u ng=1
Bip pbias 0 I = 10u*(temper+273.15)/300.15
XDp pbias pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=1
Vrf rf_s 0 dc 0 sin(0 {2*a_src} 2.14e9 0 0 {ph})
Rs rf_s in 50
Rl in 0 50
Vdb vdb_s 0 {vdb}
Rdb vdb_s vdb 1k
Vthr_s vthr_s 0 {vdb+dthr}
Rthr vthr_s vthr 1k
Vclk clk_s 0 pulse({vdd} 0 25n 0.5n 0.5n 24.5n 50n)
Rclk clk_s clk_b 50
Xbclk clk clk_b vdd 0 sg13g2_buf_2
Xdet in vdb vthr det ref nbias pbias vdd 0 peak_det
Xpre ref det outp outn nbias pbias vdd 0 preamp
Xlat outp outn clk q qb vdd 0 sa_latch
Xbq qbuf q vdd 0 sg13g2_buf_1
.csparam asrc={a_src} phc={ph}
.save v(in) v(det) v(ref) v(q) v(vdd)
.control
set lo = -120000
set hi = 0
set bad = 0
repeat 15
  let m = ($lo + $hi)/2
  set mid = "$&m"
  let vt = 0.25 + m*1e-6
  alter vthr_s dc = $&vt
  tran 1p 100n 0 10p
  let qe = v(q)[length(v(q)) - 1]
  let ve = v(vdd)[length(v(vdd)) - 1]
  set vddv = "$&ve"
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
let thr_mv = ($lo + $hi)/2000
if $bad = 1
  echo "latch output undecided in a search step"
end
print thr_mv
let vt = 0.25 + thr_mv*1e-3
alter vthr_s dc = $&vt
alter @vclk[pulse] = [ $vddv $vddv 1 1n 1n 1 2 ]
tran 1p 40n 0 10p
meas tran inmax max v(in) from=38.131n to=40n
meas tran inmin min v(in) from=38.131n to=40n
meas tran det0 avg v(det) from=38.131n to=40n
meas tran detpp pp v(det) from=38.131n to=40n
let a_in_mv = 1000*(inmax - inmin)/2
let ripple_mv = 1000*detpp
print a_in_mv
print ripple_mv
set det0s = "$&det0"
let a2 = 2*asrc*10^(0.13/20)
alter @vrf[sin] = [ 0 $&a2 2.14e9 0 0 $&phc ]
tran 1p 40n 0 10p
meas tran det1 avg v(det) from=38.131n to=40n
let det_lsb_mv = 1000*($det0s - det1)
print det_lsb_mv
.endc
.end
