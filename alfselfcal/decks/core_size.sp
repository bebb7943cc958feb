* core_size: lna_core at one corner with its pad, ESD and detector loads, for the sizer
* The sizer fills in the kit header, the core text and the coil values (python string.Template).
$header
.include $coil
$core
* supply and the bias law: a bench current source 10 uA*(10+code) into the bias diode
* (the bias_dac's w=4u l=0.13u ng=2 diode), whose gate drives vb
Vdd vdd 0 {vdd}
Idac vdd vb dc {10u*(10+10)}
XMd vb vb 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
* coils outside the cell
XLg lg1 lg2 coil l=$lg
XLs ls 0 coil l=$ls
XLd ld vdd coil l=$ld
Xcore rfin lg1 lg2 ls ld rfout vb vdd 0 lna_core
* pads (bondpad placeholder, its capacitance modelled with cparasitic) and 2 kV ESD at rfin and rfout
XPi rfin bondpad
XPo rfout bondpad
XCpi rfin 0 cparasitic c=$cpad
XCpo rfout 0 cparasitic c=$cpad
XEi1 vdd rfin 0 diodevdd_2kv
XEi2 vdd rfin 0 diodevss_2kv
XEo1 vdd rfout 0 diodevdd_2kv
XEo2 vdd rfout 0 diodevss_2kv
* detector load at rfout: a cap_cmim to vss (side = sqrt(C/1.5 fF/um2))
XCdet rfout 0 cap_cmim w={sqrt($cdet/1.5e-15)*1u} l={sqrt($cdet/1.5e-15)*1u}
* 50 ohm ports (noiseless in .noise: the source at 290 K is added in alfselfcal.rf)
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
* test current into ld for the loaded tank's Q (zero except in its own ac run)
Iq vdd ld dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let id1 = @n.xcore.xm1.nsg13_lv_nmos[ids]
let gm1 = @n.xcore.xm1.nsg13_lv_nmos[gm]
let vds1 = @n.xcore.xm1.nsg13_lv_nmos[vds]
let vdsat1 = @n.xcore.xm1.nsg13_lv_nmos[vdss]
let gmid1 = gm1/id1
let vmarg1 = vds1 - vdsat1
let idd = -i(vdd)
print id1 gm1 gmid1 vds1 vdsat1 vmarg1 idd
noise v(rfout) V1 lin 1 2.14e9 2.14e9
setplot noise1
print inoise_spectrum
alter V1 acmag=0
alter Iq acmag=1
ac dec 60 3e8 1e10
let zld = mag(v(ld))
wrdata zld.txt zld
alter Iq acmag=0
alter V1 acmag=1
foreach code $codes
  let idv = 10e-6*(10+$$code)
  alter Idac dc = $$&idv
  sp lin 3 2.11e9 2.17e9
  wrdata band_c$$code S_1_1 S_2_1 S_1_2 S_2_2
  sp dec 5 1e8 1e10
  wrdata wide_c$$code S_1_1 S_2_1 S_1_2 S_2_2
end
.endc
.end
