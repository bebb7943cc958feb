* core_size: lna_core with its coils, pads, ESD, detector and supply, at one corner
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

* ---- supply: package and the IP's own decoupling
Vsup vsup 0 {vdd}
Rpkg vsup vpkg 0.1
Lpkg vpkg vdd 1n
Xdec vdd 0 decap

* ---- bias: the PTAT law 10 uA*T/300.15 K times (10 + code) into the replica diode
.param code=10
Bdac vdd vb I = 10u*(temper+273.15)/300.15*(10+code)
XMd vb vb 0 0 sg13_lv_nmos w=8u l=0.13u ng=4

* ---- core and coils
XLg lg1 lg2 coil l=$lg
XLs ls 0 coil l=$ls
XLd ld vdd coil l=$ld
Xcore rfin lg1 lg2 ls ld rfout vb vdd 0 lna_core

* ---- pads (bondpad placeholder, 80 fF estimate) and 2 kV ESD
XPi rfin bondpad
XPo rfout bondpad
XCpi rfin 0 cparasitic c=$cpad
XCpo rfout 0 cparasitic c=$cpad
XEi1 vdd rfin 0 diodevdd_2kv
XEi2 vdd rfin 0 diodevss_2kv
XEo1 vdd rfout 0 diodevdd_2kv
XEo2 vdd rfout 0 diodevss_2kv

* ---- the detector itself at rfout, biased as at the top
Bvbp vbp 0 I = 10u*(temper+273.15)/300.15
XDp vbp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1
Vdb vdb 0 0.25
Vthr vthr 0 0.217
Xdet rfout vdb vthr det ref vbp vbp vdd 0 peak_det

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
