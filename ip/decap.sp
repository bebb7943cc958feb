* ---------------------------------------------------------------------------------------
* decap.sp  on-chip supply decoupling with a damping leg
* ---------------------------------------------------------------------------------------
* 1 nH of package against plain MIM rings near 1.1 GHz with Q ~70; the rppd leg of about
* sqrt(L/C) damps it (K 0.92 -> 3.4 in the second review's run)
* Each 10 pF is two MIMs of 57.97 um (3360 um2, within the kit's 5625 um2 a MIM, MIM.g):
* with the model's 1.5 fF/um2 and 40 aF/um of edge they hold the 10.10 pF of one 82 um plate
.subckt decap vdd vss
* plain: 2 x 10 pF, bottom plates on vss
XC1A vdd vss cap_cmim w=57.97u l=57.97u
XC1B vdd vss cap_cmim w=57.97u l=57.97u
XC2A vdd vss cap_cmim w=57.97u l=57.97u
XC2B vdd vss cap_cmim w=57.97u l=57.97u
* damping leg: 7 ohm (three 20 ohm rppd in parallel) in series with 20 pF
XR1 vdd damp vss rppd w=10u l=0.5u
XR2 vdd damp vss rppd w=10u l=0.5u
XR3 vdd damp vss rppd w=10u l=0.5u
XC3A damp vss cap_cmim w=57.97u l=57.97u
XC3B damp vss cap_cmim w=57.97u l=57.97u
XC4A damp vss cap_cmim w=57.97u l=57.97u
XC4B damp vss cap_cmim w=57.97u l=57.97u
.ends decap
