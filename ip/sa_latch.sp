* sa_latch: StrongARM latch with a NOR set-reset stage (alfselfcal), hand-written.
*
* Ports: inp inn  inputs from the preamp (0.9 V common mode at typical: NMOS input pair)
*        clk      strobe: resets while clk is high, decides on the FALLING edge of clk
*        q qb     held between strobes; q = 1 when inp > inn at the strobe
*        (with the top's wiring ref -> preamp.inp, det -> preamp.inn, q = 1 means the RF
*        amplitude is above the threshold)
*
* clkb = not clk (kit inverter, transistor level) drives the tail and the reset devices, so
* the latch evaluates while clk is low. Low-threshold inverters and kit NOR2 cells hold q
* while both outputs sit high in reset.

.subckt sa_latch inp inn clk q qb vdd vss

Xinv clkb clk vdd vss sg13g2_inv_2

* ---- tail switch: on while clk is low. Weak (w=2u l=0.5u) with 20 fF on x and y, so the
* input pair integrates longer before the regenerative pairs take over (their offset then
* divides by more): w=8u l=0.13u read ~3 mV rms in latch_offset.
XM0 tail clkb vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* ---- input pair: 20 um2 each, sigma(pair) = sqrt(2)*3.9/sqrt(20) = 1.2 mV; /gain(~10) of
* the preamp -> ~0.12 mV. BELOW the brief's 30 um2: at 40 um2 its gate charge kicked the
* preamp's outputs by ~300 mV each strobe, which reached det through the preamp's Cgd and,
* rectified by the follower, moved the chain's trip by -0.68 mV; 20 um2 halves that (-0.38).
XM1 x inp tail vss sg13_lv_nmos w=20u l=1u ng=4
XM2 y inn tail vss sg13_lv_nmos w=20u l=1u ng=4

* ---- regenerative pairs, 16 um2 each: at w=8u l=0.5u (4 um2) the latch alone read 3.7 mV
* sigma (4 seeds); their offset divides only by ~gm1/gm3 ~ 2-3.
XM3 sn rn x vss sg13_lv_nmos w=16u l=1u ng=4
XM4 rn sn y vss sg13_lv_nmos w=16u l=1u ng=4
XM5 sn rn vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XM6 rn sn vdd vdd sg13_lv_pmos w=16u l=1u ng=4

* ---- reset to vdd while clk is high (clkb low): outputs and the internal nodes
XM7 sn clkb vdd vdd sg13_lv_pmos w=2u l=0.13u
XM8 rn clkb vdd vdd sg13_lv_pmos w=2u l=0.13u
XM9 x clkb vdd vdd sg13_lv_pmos w=2u l=0.13u
XM10 y clkb vdd vdd sg13_lv_pmos w=2u l=0.13u

* ---- set-reset stage. sn and rn each drive an equal, low-threshold inverter (strong NMOS,
* weak PMOS: trips near 0.35 V), so only the winner, which falls to vss, sets the NOR latch;
* the loser's common-mode dip (to ~0.7 V) no longer reaches it. Kit inverters here (threshold
* ~0.6 V) let both sides pulse during the dip, and the race that followed decided q: the
* latch alone then read -1 to -5 mV, every seed negative. A NAND stage on sn/rn directly
* read -5.4 mV with no mismatch.
* inp > inn pulls sn low -> sset high -> q = 1; sset = rset = 0 in reset -> hold.
XIsn sset sn vss vss sg13_lv_nmos w=2u l=0.13u
XIsp sset sn vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XIrn rset rn vss vss sg13_lv_nmos w=2u l=0.13u
XIrp rset rn vdd vdd sg13_lv_pmos w=0.3u l=0.5u
Xnq q rset qb vdd vss sg13g2_nor2_1
Xnqb qb sset q vdd vss sg13g2_nor2_1

* ---- wire loads, equal
XCw_sn sn vss cparasitic c=5f
XCw_rn rn vss cparasitic c=5f
XCw_x x vss cparasitic c=20f
XCw_y y vss cparasitic c=20f

.ends sa_latch
