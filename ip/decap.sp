* ---------------------------------------------------------------------------------------
* decap.sp  on-chip supply decoupling with a damping leg
* ---------------------------------------------------------------------------------------
* 1 nH of package against plain MIM rings near 1.1 GHz with Q ~70; the rppd leg of about
* sqrt(L/C) damps it (K 0.92 -> 3.4 in the second review's run)
.subckt decap vdd vss
* plain: 2 x 10 pF, bottom plates on vss
XC1 vdd vss cap_cmim w=82u l=82u
XC2 vdd vss cap_cmim w=82u l=82u
* damping leg: 7 ohm (three 20 ohm rppd in parallel) in series with 20 pF
XR1 vdd damp vss rppd w=10u l=0.5u
XR2 vdd damp vss rppd w=10u l=0.5u
XR3 vdd damp vss rppd w=10u l=0.5u
XC3 damp vss cap_cmim w=82u l=82u
XC4 damp vss cap_cmim w=82u l=82u
.ends decap
