* ---------------------------------------------------------------------------------------
* sa_latch.sp  StrongARM latch with a NOR set-reset stage, tail cut once decided
* ---------------------------------------------------------------------------------------
* Hand-written.
* Ports: inp inn  inputs from the preamp (0.9 V common mode at typical: NMOS input pair)
*        clk      strobe: resets while clk is high, decides on the FALLING edge of clk
*        q qb     held between strobes; q = 1 when inp > inn at the strobe
*        (with the top's wiring ref -> preamp.inp, det -> preamp.inn, q = 1 means the RF
*        amplitude is above the threshold)
*
* clkb = not clk (kit inverter, transistor level) drives the reset devices; the tail's gate
* is NOR(clk, sset, rset), so the latch evaluates from clk's falling edge until either side
* has decided. Low-threshold inverters and kit NOR2 cells hold q while both outputs sit high
* in reset. Latch alone 1.12 mV rms over 24 seeds against review R8's 1.2 mV
* (runs/attempts/latch-gated-tail; the first cut, 20 um2 pair with the tail on clkb, read
* 1.85 mV).

.subckt sa_latch inp inn clk q qb vdd vss

Xinv clkb clk vdd vss sg13g2_inv_2

* ---- tail: weak (w=1u l=0.5u), so the pair runs near weak inversion and its high gm/Id
* divides the regenerative pairs' offset; w=2u decided in 6.3 ns at slow_hot but read
* 1.23 mV rms, w=1u l=1u took 12.8 ns (limit 15 ns)
XM0 tail tg vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* ---- input pair: 45 um2 each, Vth term sqrt(2)*3.9/sqrt(45) = 0.82 mV; l=0.5u for gm/Id,
* not shorter (l=0.25u read 1.65 mV rms: 2 nm of length mismatch is 0.8 % there). The first
* cut's 40 um2 pair with an uncut tail kicked the preamp's outputs by ~300 mV each strobe
* (its whole channel charge in deep triode); cut at the decision it draws a fraction of it
XM1 x inp tail vss sg13_lv_nmos w=90u l=0.5u ng=18
XM2 y inn tail vss sg13_lv_nmos w=90u l=0.5u ng=18

* ---- regenerative pairs: NMOS 32 um2 (0.41 mV at the input), PMOS 16 um2 (0.15 mV; their
* length mismatch unbalances the capacitance at sn and rn, which the pair's gm/Id divides)
XM3 sn rn x vss sg13_lv_nmos w=32u l=1u ng=8
XM4 rn sn y vss sg13_lv_nmos w=32u l=1u ng=8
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

* ---- tail gate: NOR(clk, sset, rset) conducts from the falling edge until either side has
* decided; the winner stays low on its charge, the loser high on its PMOS, q in the NOR stage
Xtg tg clk sset rset vdd vss sg13g2_nor3_1

* ---- wire loads, equal
XCw_sn sn vss cparasitic c=5f
XCw_rn rn vss cparasitic c=5f
XCw_x x vss cparasitic c=20f
XCw_y y vss cparasitic c=20f

.ends sa_latch
