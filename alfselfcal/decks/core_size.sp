* core_size: lna_core with its coils, pads, ESD, detector, supply and ground return, at one corner
* ---------------------------------------------------------------------------------------
* core_size.sp  the sizer's deck of lna_core at one corner
* ---------------------------------------------------------------------------------------
* The sizer fills in the kit header, the core text, the coil values and the analyses
* (python string.Template).
$header
.include $coil
.include $decap
.include $detector
$core

* ---- ground: the package's ground return (0.05 ohm, 0.2 nH) from the IP's vss to the bench's,
* shared by both ports and the supply, as in the sign-off's fixture (design review E3)
Rgnd vss gret 0.05
Lgnd gret 0 0.2n

* ---- supply: package and the IP's own decoupling
Vsup vsup 0 {vdd}
Rpkg vsup vpkg 0.1
Lpkg vpkg vdd 1n
Xdec vdd vss decap

* ---- bias: the PTAT law 10 uA*T/300.15 K times (10 + code) into the replica diode
.param code=10
Bdac vdd vb I = 10u*(temper+273.15)/300.15*(10+code)
XMd vb vb vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* ---- core and coils
XLg lg1 lg2 coil l=$lg
XLs ls vss coil l=$ls
XLd ld vdd coil l=$ld
Xcore rfin lg1 lg2 ls ld rfout vb vdd vss lna_core

* ---- pads (bondpad placeholder, 80 fF estimate) and 2 kV ESD
XPi rfin bondpad
XPo rfout bondpad
XCpi rfin vss cparasitic c=$cpad
XCpo rfout vss cparasitic c=$cpad
XEi1 vdd rfin vss diodevdd_2kv
XEi2 vdd rfin vss diodevss_2kv
XEo1 vdd rfout vss diodevdd_2kv
XEo2 vdd rfout vss diodevss_2kv

* ---- the detector itself at rfout, biased as at the top
Bvbp vbp vss I = 10u*(temper+273.15)/300.15
XDp vbp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1
* vdb and vthr from the bench through 1 kohm each, as in the sign-off's fixture: ideal sources there
* would carry the ground return's bounce into the detector's gates and read K below 1 near 13 GHz
Vdb vdb_s 0 0.25
Rdb vdb_s vdb 1k
Vthr vthr_s 0 0.217
Rthr vthr_s vthr 1k
Xdet rfout vdb vthr det ref vbp vbp vdd vss peak_det

* ---- 50 ohm ports, noiseless in .noise (alfselfcal.rf adds the source at 290 K)
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
* test current into ld for the loaded tank's Q (zero except in its own ac run)
Iq vdd ld dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
$analyses
.endc
.end
