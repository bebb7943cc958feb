* settle_reset: the whole circuit's settling in reset, tone on, code 16
* ---------------------------------------------------------------------------------------
* settle_reset.sp  how soon det - ref, vb and vdd settle with reset held
* ---------------------------------------------------------------------------------------
* The fixture as the calibrating benches drive it (supply, -25 dBm tone and clock up from
* t = 0, or the supply ramped from 0 V over t_up), with reset held past the run's end, so the
* code stays 16. The run ends at t_end (400 ns). Each quantity is averaged over five whole
* periods of the 2.14 GHz tone ending at t, on a 0.5 ns grid from 2.5 ns to t_end - 100 ns, and
* compared with the same window shifted by whole clock periods into the run's last clock
* period, so that the 20 MHz clock's edges, which the held FSM still sees, compare like with
* like. A quantity is settled from the first grid instant after which it stays within its
* tolerance up to t_end - 100 ns:
*   det - ref  20 uV, 0.05 of the smallest move for one code (0.433 mV, slow_hot)
*   vb         0.05 of vb's move for one code at code 16, from the operating points below
*   vdd        0.1 mV
* The drift figures bound how final the last clock period is: the largest change of each
* window between t_end - 100 ns and t_end - 50 ns against one clock period later. After the
* transient, operating points at codes 16 and 17 (the small-signal hook, code_mode = 1) give
* vb's step for one code and S21 at 2.14 GHz; a third at code 16 with vdd 10 mV higher gives
* S21's slope in vdd.
* Run: signoff sim benches/runs/settle.toml settle --corner C --samples 0 (runs/r12-ci-time.md);
* after a supply ramp, the bench settle_powerup (benches/runs/settle_powerup.sp).
.include ../fixture.sp
.param t_rel=2u t_end=400n
.csparam vdd_run={vdd} t_end={t_end}

.control
save v(xtop.det) v(xtop.ref) v(xtop.vb) v(vdd) v(xtop.b4) v(xtop.b3) v(xtop.b2) v(xtop.b1) v(xtop.b0)
tran 10p $&t_end 0 10p
* the code held in reset, at 5 ns and at the end
let half = vdd_run/2
let n = length(time) - 1
let code_end = 16*(v(xtop.b4)[n] gt half) + 8*(v(xtop.b3)[n] gt half) + 4*(v(xtop.b2)[n] gt half) + 2*(v(xtop.b1)[n] gt half) + (v(xtop.b0)[n] gt half)
meas tran b4_5 find v(xtop.b4) at=5n
meas tran b3_5 find v(xtop.b3) at=5n
meas tran b2_5 find v(xtop.b2) at=5n
meas tran b1_5 find v(xtop.b1) at=5n
meas tran b0_5 find v(xtop.b0) at=5n
let code_5ns = 16*(b4_5 gt half) + 8*(b3_5 gt half) + 4*(b2_5 gt half) + 2*(b1_5 gt half) + (b0_5 gt half)
print code_5ns code_end

* ---- vb's step for one code and S21's slope in vdd, from operating points after the run
let vdd1 = vdd_run + 0.01
set vdd1 = "$&vdd1"
alterparam code_mode=1
alterparam code_set=16
reset
save all
op
let vb = v(xtop.vb)
set vb16 = "$&vb"
sp lin 1 2.14e9 2.14e9
let g = db(S_2_1)
set s16 = "$&g"
alterparam code_set=17
reset
save all
op
let vb = v(xtop.vb)
set vb17 = "$&vb"
sp lin 1 2.14e9 2.14e9
let g = db(S_2_1)
set s17 = "$&g"
alterparam code_set=16
alterparam vdd=$vdd1
reset
save all
op
sp lin 1 2.14e9 2.14e9
let g = db(S_2_1)
set s16v = "$&g"
setplot tran1
let vb_lsb_mv = 1000*abs($vb17 - $vb16)
let gain_step_db = $s17 - $s16
let s21_per_v = ($s16v - $s16)/0.01
print vb_lsb_mv gain_step_db s21_per_v

* ---- settling on the grid
let x = v(xtop.det) - v(xtop.ref)
let vbn = v(xtop.vb)
let vdn = v(vdd)
let tp = 1/2.14e9
let w = 5*tp
let tclk = 50n
let tend = t_end
let kgrid = floor((tend - 100n)/0.5n + 0.5)
let tol_x = 20e-6
let tol_vb = 0.05*vb_lsb_mv*1e-3
let tol_vdd = 0.1e-3
let last_x = 0
let last_vb = 0
let last_vdd = 0
echo "grid t_ns det-ref_err_uV vb_err_uV vdd_err_uV (every 5 ns)"
let k = 5
let j = 0
while k <= kgrid
  let tk = k*0.5e-9
  let ta = tk - w
  let tr = tk + tclk*floor((tend - tk)/tclk)
  let tra = tr - w
  meas tran xa avg x from=$&ta to=$&tk
  meas tran xr avg x from=$&tra to=$&tr
  meas tran ba avg vbn from=$&ta to=$&tk
  meas tran br avg vbn from=$&tra to=$&tr
  meas tran da avg vdn from=$&ta to=$&tk
  meas tran dr avg vdn from=$&tra to=$&tr
  let ex = xa - xr
  let eb = ba - br
  let ed = da - dr
  if abs(ex) > tol_x
    let last_x = tk
  end
  if abs(eb) > tol_vb
    let last_vb = tk
  end
  if abs(ed) > tol_vdd
    let last_vdd = tk
  end
  if j eq 0
    let tkn = tk*1e9
    let exu = 1e6*ex
    let ebu = 1e6*eb
    let edu = 1e6*ed
    echo "grid $&tkn $&exu $&ebu $&edu"
  end
  let j = j + 1
  if j eq 10
    let j = 0
  end
  let k = k + 1
end

* ---- drift: each window from t_end - 100 ns to t_end - 50 ns against one clock period later
let drift_x = 0
let drift_vb = 0
let drift_vdd = 0
let k = kgrid
while k <= kgrid + 100
  let tk = k*0.5e-9
  let ta = tk - w
  let tr = tk + tclk
  let tra = tr - w
  meas tran xa avg x from=$&ta to=$&tk
  meas tran xr avg x from=$&tra to=$&tr
  meas tran ba avg vbn from=$&ta to=$&tk
  meas tran br avg vbn from=$&tra to=$&tr
  meas tran da avg vdn from=$&ta to=$&tk
  meas tran dr avg vdn from=$&tra to=$&tr
  if abs(xa - xr) > drift_x
    let drift_x = abs(xa - xr)
  end
  if abs(ba - br) > drift_vb
    let drift_vb = abs(ba - br)
  end
  if abs(da - dr) > drift_vdd
    let drift_vdd = abs(da - dr)
  end
  let k = k + 2
end

* ---- final values (the last clock period: 107 whole periods of the tone) and figures
let tfinal = tend - tclk
meas tran x_final avg x from=$&tfinal to=$&tend
meas tran vb_final avg vbn from=$&tfinal to=$&tend
meas tran vdd_final avg vdn from=$&tfinal to=$&tend
let settle_det_ns = 1e9*(last_x + 0.5n)
let settle_vb_ns = 1e9*(last_vb + 0.5n)
let settle_vdd_ns = 1e9*(last_vdd + 0.5n)
let tol_det_uv = 1e6*tol_x
let tol_vb_uv = 1e6*tol_vb
let tol_vdd_uv = 1e6*tol_vdd
let drift_det_uv = 1e6*drift_x
let drift_vb_uv = 1e6*drift_vb
let drift_vdd_uv = 1e6*drift_vdd
let det_final_mv = 1000*x_final
let vb_final_mv = 1000*vb_final
let vdd_final_mv = 1000*vdd_final
print det_final_mv vb_final_mv vdd_final_mv
print tol_det_uv tol_vb_uv tol_vdd_uv
print drift_det_uv drift_vb_uv drift_vdd_uv
print settle_det_ns settle_vb_ns settle_vdd_ns
.endc
