* fixture: the whole IP as every calibrating bench drives it
* ---------------------------------------------------------------------------------------
* fixture.sp  supply, ports, clock, reset and bias around the IP
* ---------------------------------------------------------------------------------------
* The whole IP as every calibrating bench drives it (included by cal, sparam, noise, iip3).
* Supply {vdd} from the corner, through a package of 1 nH and 0.1 ohm; a 20 MHz clock and rst_n from
* 50 ohm sources with 0.5 ns edges; the RF tone from port 1 (50 ohm, -25 dBm available at
* 2.14 GHz, 0.0356 V open-circuit amplitude; from t_two on, two tones of a_two each at 2.13 and
* 2.15 GHz instead: only the iip3 bench sets t_two within its run); rfout into port 2 (50 ohm,
* noiseless in .noise, as ngspice's port is); iref PTAT, 10 uA at
* 27 C (the chip's bias generator's law, 10 uA x T/300.15 K, one formula at every corner);
* vdb and vthr through 1 kohm. The supply is up from the operating point (t_up = 0), or ramps
* from 0 V over t_up with iref rising in proportion (power-up: the rows powerup_code and
* powerup_function set t_up and their own hold). Reset is released t_rel after the supply
* reaches vdd, 2.5 ns before a rising edge of the clock, whose edges move with t_up: the phase
* that brings the first decision earliest (review R2). From the operating point the bias is
* settled and t_rel = 60 ns covers the tone: the code stays 16 until the first decision, 77.5 ns
* after the release, and det - ref settles within 20 uV (0.05 of the smallest move for one code)
* by 89.5 ns at the slowest corner, fast_cold (benches/runs/settle_reset.sp, runs/r12-ci-time.md).
* The benches end their transients from the release (t_release), and the post scripts read t_up
* and t_rel here or from the run's own parameters. The logic runs inside this one transient
* (review R1).
.include ../ip/alfselfcal.sp

.param t_up=0 t_rel=60n
.csparam t_release={t_up+t_rel}
.param a_rf=0.03557 t_two=1 a_two=0.02 two=1
.param code_mode=0 code_set=16
* Detector levels: vdb biases the PMOS followers' gates. The threshold vthr - vdb is one
* value at every corner. det_thr (review R9) puts the trip at S21 = 13.065 dB (13 dB and half a
* gain step at -25 dBm into 50 ohm) with -32.631 mV at typical. The slow corners trip lower
* (d6_trip_corners), so the value is centred over the five corners' calibrations instead:
* 0.894 mV lower, within 0.2 codes of the least largest code offset plus three sigma of the
* chain's offset, where the gear 2 ps reference chooses the same codes as the sign-off's setting
* (runs/threshold-centring.md, runs/convergence.md). It is negative because a PMOS follower's
* det falls as the amplitude rises (ip/peak_det.sp).
.param vdb=0.25 vthr_off=-0.033525
.param vthr={vdb+vthr_off}

Vsup vsup 0 dc {vdd} pwl(0 {t_up > 0 ? 0 : vdd} {max(t_up, 1p)} {vdd})
Rpkg vsup vpkg 0.1
Lpkg vpkg vdd 1n
Vrf rfin rf_wave dc 0 ac 1 portnum 1 z0 50
Brf rf_wave 0 V = (time < t_two) * a_rf * sin(2*pi*2.14e9*time) + (time >= t_two) * a_two * (sin(2*pi*2.13e9*time) + two*sin(2*pi*2.15e9*time))
Vload rfout 0 dc 0 ac 0 portnum 2 z0 50
Vclk clk_s 0 pulse(0 {vdd} {t_up+12.5n} 0.5n 0.5n 24.5n 50n)
Rclk clk_s clk 50
Vrst rst_s 0 pwl(0 0 {t_up+t_rel} 0 {t_up+t_rel+0.5n} {vdd})
Rrst rst_s rst_n 50
* Manual code (the logic's force mode), off in the sign-off benches: with force_en=1 the code
* is force_a until t_force, then force_b (used by the code-step run of review R3).
.param force_en=0 force_a=16 force_b=16 t_force=1
.func fbit(n, i) {floor(n/2^i) - 2*floor(n/2^(i+1))}
Vfen fen 0 {force_en*vdd}
Vf4 f4 0 pwl(0 {vdd*fbit(force_a,4)} {t_force} {vdd*fbit(force_a,4)} {t_force+0.5n} {vdd*fbit(force_b,4)})
Vf3 f3 0 pwl(0 {vdd*fbit(force_a,3)} {t_force} {vdd*fbit(force_a,3)} {t_force+0.5n} {vdd*fbit(force_b,3)})
Vf2 f2 0 pwl(0 {vdd*fbit(force_a,2)} {t_force} {vdd*fbit(force_a,2)} {t_force+0.5n} {vdd*fbit(force_b,2)})
Vf1 f1 0 pwl(0 {vdd*fbit(force_a,1)} {t_force} {vdd*fbit(force_a,1)} {t_force+0.5n} {vdd*fbit(force_b,1)})
Vf0 f0 0 pwl(0 {vdd*fbit(force_a,0)} {t_force} {vdd*fbit(force_a,0)} {t_force+0.5n} {vdd*fbit(force_b,0)})
Biref vdd iref I = 10u*(temper+273.15)/300.15*min(1, v(vsup)/{vdd})
Vdb vdb_s 0 {vdb}
Rdb vdb_s vdb 1k
Vthr vthr_s 0 {vthr}
Rthr vthr_s vthr 1k
* The IP's ground returns to the bench's through the package's ground return (design review E3):
* 0.05 ohm and 0.2 nH, shared by both ports, the supply and every bench source
.param lgnd=0.2n rgnd=0.05
Rgnd vss gret {rgnd}
Lgnd gret 0 {lgnd}
Xtop rfin rfout clk rst_n fen f4 f3 f2 f1 f0 done iref vdb vthr vdd vss alfselfcal
