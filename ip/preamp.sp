* preamp: resistor-loaded differential preamplifier (alfselfcal), hand-written.
*
* Ports: inp inn    inputs (from peak_det: ref to inp, det to inn; 0.45-0.70 V common mode)
*        outp outn  outputs, outp - outn = A*(inp - inn), A = 8.2-11 over corners; 0.90 V
*                   common mode at typical (0.66-1.11 V), which the sa_latch's NMOS pair takes
*        vbn        gate of the bias's diode-connected sg13_lv_nmos w=4u l=2u at 10 uA (PTAT)
*        vbp        gate of the bias's diode-connected sg13_lv_pmos w=16u l=2u at 10 uA (PTAT)
*
* NMOS input pair (the PMOS followers put det/ref near 0.6 V, review R5), loads of PMOS
* sources in parallel with rppd, NMOS tail from the bias interface's units. Both outputs
* see the same load and pole (1.4-1.9 ns over corners).

.subckt preamp inp inn outp outn vbn vbp vdd vss

* ---- input pair: 450 um2 each, sigma(pair) = sqrt(2)*3.9 mV*um/sqrt(450 um2) = 0.26 mV
* (300 um2 read 0.38 mV rms over 6 seeds, pair alone). W/L = 450 at 80 uA a side keeps it
* in weak inversion (gm/Id ~ 25 /V). Its input capacitance is part of the detector's hold cap.
XM1 outn inp tail vss sg13_lv_nmos w=450u l=1u ng=45
XM2 outp inn tail vss sg13_lv_nmos w=450u l=1u ng=45

* ---- loads: PMOS sources from vbp (4 units of the interface's w=16u l=2u, 40 uA a side at
* 27 C) carry half the pair's 80 uA; rppd (~7.5 kohm) to vdd carries the rest (40 uA). Both
* currents are PTAT from the same bias, so the resistor's drop (~0.3 V at typical) stays
* between ~0.25 V (slow_cold: the PMOS sources' headroom) and ~0.45 V (slow_hot: the pair's),
* which a resistor carrying all 80 uA could not (its drop grows 1.7x from -40 to 125 C).
* A = gm * (R || ro_n || ro_p) ~ 2.2 mS * 4.6 kohm ~ 10; pole ~ 4.6 kohm * 0.4 pF ~ 1.9 ns.
* (With 6 units and 15 kohm: A = 15, pole 2.9 ns.)
* Offset: sources sigma(Vth) 2.2/sqrt(128) = 0.19 mV a side, gm_p/gm_n ~ 0.2 -> ~0.06 mV
* for the pair; rppd sigma(R)*40 uA/gm ~ 0.03 mV.
XRL1 vdd outn vss rppd w=1u l=28u
XRL2 vdd outp vss rppd w=1u l=28u
XPL1a outn vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XPL1b outn vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XPL1c outn vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XPL1d outn vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XPL2a outp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XPL2b outp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XPL2c outp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XPL2d outp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1

* ---- tail: 16 units of the interface's w=4u l=2u device (160 uA at 27 C), one instance
* with 16 fingers of the unit's geometry. Vds ~0.3 V against Vdsat ~0.18 V.
XMt tail vbn vss vss sg13_lv_nmos w=64u l=2u ng=16

* ---- wire loads to the latch (~100 um), equal
XCw_p outp vss cparasitic c=10f
XCw_n outn vss cparasitic c=10f

.ends preamp
