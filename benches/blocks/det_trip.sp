* det_trip: the detector's trip amplitude at a fixed threshold (review R4, D6), decided by
* the latch as at the top. Run at the five corners (and at typical with --temp); each within
* 0.2 dB of typical's. Plain deck: prepend the kit's corner header and .include
* ip/peak_det.sp, ip/preamp.sp, ip/sa_latch.sp and the kit's standard cells
* (python -m alfselfcal.blockrun does it).
* Threshold vthr - vdb = dthr, the fixture's value (det_thr's, centred over the corners), one
* value at every temperature; vbn/vbp PTAT (10 uA x T/300.15 K) as at the top.
* The tone comes from 2*a through 50 ohm into in, with 50 ohm to vss (the port's load).
* Bisection on the tone's level over -3..+3 dB around a_src (81.52 mV: 80.0 mV at in), nsteps
* steps; q = 1 (above threshold) -> the trip is below the step's level. Resolution: the last
* interval is 6 dB/2^nsteps and the trip is its midpoint: 10 steps (the model bench) keep
* 5.9 mdB, within 2.9 mdB of where 14 steps (0.37 mdB) would put it, since the first ten
* decisions are the same; 6 steps (the model's short bench) keep 94 mdB. Each step is a
* 91 ns transient from the operating point with no tone: strobes at 25 ns and 75 ns, as the
* circuit's decisions after the first carry the kickback of a strobe 50 ns before (single
* strobes at 30 or 45 ns read the trip 0.04-0.19 dB higher over the five corners:
* runs/r12-ci-time.md); q is read 16 ns after the second strobe, beyond the 15 ns that the
* latch may take for one LSB at slow_hot, and a step whose q is still undecided fails the run.
* Prints trip_ain_mv (amplitude at in at the trip, from a 40 ns run with the latch held) and
* trip_db = 20*log10(trip_ain_mv/80.02).
.param vdb=0.25 dthr=-0.033525 a_src=0.08152 nsteps=10
Vsup vdd 0 {vdd}
Bin vdd nbias I = 10u*(temper+273.15)/300.15
XDn nbias nbias 0 0 sg13_lv_nmos w=4u l=2u ng=1
Bip pbias 0 I = 10u*(temper+273.15)/300.15
XDp pbias pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=1
Vrf rf_s 0 dc 0 sin(0 {2*a_src} 2.14e9)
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
.csparam asrc={a_src} nsteps={nsteps}
.save v(in) v(det) v(ref) v(q) v(vdd)
.control
set lo = -3000
set hi = 3000
set bad = 0
set steps = "$&nsteps"
repeat $steps
  let m = ($lo + $hi)/2
  set mid = "$&m"
  let a2 = 2*asrc*10^(m/20000)
  alter @vrf[sin] = [ 0 $&a2 2.14e9 ]
  tran 1p 91n 0 10p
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
if $bad = 1
  echo "Error: the latch output was undecided 16 ns after the strobe in a search step"
end
let m = ($lo + $hi)/2
let a2 = 2*asrc*10^(m/20000)
alter @vrf[sin] = [ 0 $&a2 2.14e9 ]
alter @vclk[pulse] = [ $vddv $vddv 1 1n 1n 1 2 ]
tran 1p 40n 0 10p
meas tran inmax max v(in) from=38.131n to=40n
meas tran inmin min v(in) from=38.131n to=40n
let trip_ain_mv = 1000*(inmax - inmin)/2
let trip_db = 20*log10(trip_ain_mv/80.02)
print trip_ain_mv
print trip_db
.endc
.end
