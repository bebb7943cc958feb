* peak_det: source-follower peak detector with a ratioed replica (alfselfcal), hand-written.
*
* Ports: in    rfout (50 ohm node, DC-blocked in the core), read through Cc
*        vdb   detector gate bias (bench DC level, ~0.25 V)
*        vthr  replica gate (bench DC level; vthr - vdb is the threshold, negative here)
*        det   detector output (hold node)         ref   replica output
*        vbn   unused here (the NMOS bias of the interface; kept for the common port list)
*        vbp   gate of the bias's diode-connected sg13_lv_pmos w=16u l=2u at 10 uA (PTAT)
*
* PMOS followers, each in its own n-well tied to its source (no body effect, gain ~1),
* drain at vss, into an NMOS-input preamp (review R5: det 0.62 V at typical, vdb = 0.25 V).
* A PMOS follower follows the NEGATIVE peak: det = vdb + Vsg(I) - X(A), where
* X(A) = n*kT/q*ln I0(A/(n*kT/q)) in weak inversion, so det FALLS as the RF amplitude A rises.
* The replica runs at k = 1.375 times the detector's current density (review R4):
* ref = vthr + Vsg(I) + n*kT/q*ln k. det = ref where X(A) = (vdb - vthr) - n*kT/q*ln k:
* above the threshold amplitude det < ref. The top must give ref to preamp.inp and det to
* preamp.inn so that q = 1 means "above threshold".
*
* Hold node: det carries a 0.6 pF MIM, the preamp's input and the follower's source side;
* tau = C_hold/gm(follower) = C_hold*n*kT/q/I_bleed <= 2.5 ns at 125 C (review R7).

.subckt peak_det in vdb vthr det ref vbn vbp vdd vss

* ---- AC coupling and gate feed (review R3)
* Cc 2.4 pF: >= 10 x the follower's gate capacitance (~0.22 pF). Top plate (PLUS) at the
* gate; the bottom plate sits on the 50 ohm rfout side, where its ~10% to substrate is a
* shunt load that the core's output tap absorbs, not a loss in the divider Cc/(Cc+Cgg).
XCc g in cap_cmim w=40u l=40u
XCc_bp in vss cparasitic c=240f
* gate feed 2 kohm, >> 1/(2*pi*2.14 GHz*Cc) = 31 ohm: the follower's nonlinear gate capacitance
* rectifies the tone into the gate's DC, which settles with Rb*(Cc + Cgg) (5 ns here)
XRb vdb g vss rppd w=0.5u l=3.6u
XCw_g g vss cparasitic c=10f

* ---- Followers: one device geometry, W=100u L=0.5u (50 um2), Cgg ~0.21 pF at rfout.
* The detector is one device at 20 uA; the replica is FOUR copies of it in parallel (same
* gate, same source) sharing 110 uA: 27.5 uA each, 1.375 times the detector's current
* density. Ratio 2 (review R4's figure, from the weak-inversion law) was run first: this
* detector converts less than that law (18.4 mV at 80 mV and 27 C, not ~30), so ln 2 of
* the PTAT term over-corrected and the trip amplitude moved +0.57 dB at -40 C and < -3 dB at
* 125 C (runs/det_trip.md). 1.375 balances the measured X(T) against the ratio term.
* Four copies also cut the replica's share of the offset: pair sigma = sigma_d*sqrt(1 + 1/4),
* sigma_d = 2.2/sqrt(50) = 0.31 mV (Vth) with 0.17 mV from dL = 2 nm at L = 0.5u -> ~0.40 mV.
* A larger detector device would cut this further but loads rfout.
* W/L = 200 keeps it near weak inversion (gm/Id ~ 23 /V at 20 uA).
XMd vss g det det sg13_lv_pmos w=100u l=0.5u ng=20
XMr1 vss vthr ref ref sg13_lv_pmos w=100u l=0.5u ng=20
XMr2 vss vthr ref ref sg13_lv_pmos w=100u l=0.5u ng=20
XMr3 vss vthr ref ref sg13_lv_pmos w=100u l=0.5u ng=20
XMr4 vss vthr ref ref sg13_lv_pmos w=100u l=0.5u ng=20

* ---- Bleeds: units of the bias interface (w=16u l=2u, 10 uA each at 27 C), gate at vbp.
* Detector 2 units (20 uA), replica 11 units (110 uA): the density ratio 11/(4*2) = 1.375
* from matched units. Unit gm/Id ~10 /V, sigma(Vth) = 2.2/sqrt(32) = 0.39 mV, dL 0.1 % ->
* ~0.40 % a unit; ratio 0.40 % * sqrt(1/2 + 1/11) = 0.31 % -> / (23 /V) = 0.13 mV at the input.
* Vsd = vdd - det >= 0.3 V at slow_cold (Vdsat ~0.18 V).
XBd1 det vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XBd2 det vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XBr1 ref vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XBr2 ref vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XBr3 ref vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XBr4 ref vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XBr5 ref vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XBr6 ref vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XBr7 ref vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XBr8 ref vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XBr9 ref vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XBr10 ref vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XBr11 ref vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1

* ---- hold caps, equal on det and ref. With the preamp's input (~0.4 pF effective, its Cgs
* partly bootstrapped) C_hold ~1 pF: tau = C_hold/gm(follower) ~ 1 pF * 43 mV/20 uA
* ~ 2.2 ns at 27 C, and with the PTAT bleed (26.5 uA, Id/gm ~ 59 mV) ~2.2 ns at 125 C
* (review R7: <= 2.5 ns). Ripple at 2.14 GHz: 16 mV p-p (det_thr); with no hold cap it was
* 33 mV and det moved 0.37 mV a step, now 0.53 mV. MINUS (bottom plate) at vss.
XChd det vss cap_cmim w=20u l=20u
XChr ref vss cap_cmim w=20u l=20u

* ---- wire loads (~200 um each to the preamp), equal on both sides
XCw_det det vss cparasitic c=20f
XCw_ref ref vss cparasitic c=20f

.ends peak_det
