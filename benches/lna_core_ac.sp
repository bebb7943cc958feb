* lna_core_ac: core alone, S11 over the band, S21 and NF at band centre, nominal bias
* Rows: core_s11, core_nf. The input port's 50 ohm is noiseless in ngspice, so the
* input-referred noise is the amplifier's own; NF takes the source at 290 K, as
* alfselfcal/rf.py's nf_db does for the whole circuit (F = 1 + vn^2/(4 k 290 K 50)).
.include ../ip/lna_core.sp
.include ../ip/coil.sp

* ---- supply and nominal bias
* the bias law at code 10, 10 uA*T/300.15 K*(10+10), into the bias_dac's diode, whose gate is vb
Vdd   vdd 0 {vdd}
Bdac  vdd vb I = 10u*(temper+273.15)/300.15*20
XMd   vb vb vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* ---- the package's ground return: the IP's vss reaches the bench's ground through
* 0.2 nH and 0.05 ohm (design review E3)
Lgnd  vss vss_r 0.2n
Rgnd  vss_r 0 0.05

* ---- core and coils
Xcore rfin lg1 lg2 ls ld rfout vb vdd vss lna_core
XLg   lg1 lg2 coil l={lna_lg}
XLs   ls vss coil l={lna_ls}
XLd   ld vdd coil l={lna_ld}

* ---- pads and 2 kV ESD at rfin and rfout
XPi   rfin bondpad
XPo   rfout bondpad
XCpi  rfin vss cparasitic c=80f
XCpo  rfout vss cparasitic c=80f
XEi1  vdd rfin vss diodevdd_2kv
XEi2  vdd rfin vss diodevss_2kv
XEo1  vdd rfout vss diodevdd_2kv
XEo2  vdd rfout vss diodevss_2kv

* ---- 50 ohm ports
V1    rfin 0 dc 0 ac 1 portnum 1 z0 50
V2    rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
op
let core_ma = -i(vdd)*1e3
print core_ma
* 2.11 to 2.17 GHz in 10 MHz steps: point 3 is 2.14 GHz
sp lin 7 2.11e9 2.17e9
let s11_db = db(S_1_1)
let s21_all = db(S_2_1)
let s11_max_db = vecmax(s11_db)
let s21_db = s21_all[3]
print s11_max_db s21_db
* NF at 2.14 GHz from the input-referred noise, source at 290 K
noise v(rfout) V1 lin 1 2.14e9 2.14e9
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
.endc
.end
