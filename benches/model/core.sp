* model_core: the core's S21 and NF at 2.14 GHz against its bias current
* ---------------------------------------------------------------------------------------
* core.sp  gain and noise of the core against bias current
* ---------------------------------------------------------------------------------------
* The core in the IP's RF surroundings (pads and ESD, coils, package, ground return and decoupling, the
* detector's load on rfout). Its bias comes from the DAC at a fixed code, whose reference is
* scaled over npoint values from slo to shi (geometric steps), so that vb keeps the DAC's
* impedance and noise. Writes core_op.txt, core_sp.txt and core_noise.txt, a block a point.
.include ../../ip/coil.sp
.include ../../ip/lna_core.sp
.include ../../ip/decap.sp
.param vdb=0.25 vthr_off=-0.033525 iscale=1 slo=0.3 shi=1.8 npoint=9
.csparam slo={slo}
.csparam shi={shi}
.csparam npoint={npoint}

* ---- the package's ground return from the IP's vss to the bench's, as in the fixture
Rgnd  vss gret 0.05
Lgnd  gret 0 0.2n

* ---- supply through the package, decoupling
Vsup  vsup 0 {vdd}
Rpkg  vsup vpkg 0.1
Lpkg  vpkg vdd 1n
Xdec  vdd vss decap

* ---- ports and pads
Vrf   rfin 0 dc 0 ac 1 portnum 1 z0 50
Vload rfout 0 dc 0 ac 0 portnum 2 z0 50
Xpi   rfin bondpad
XCpi  rfin vss cparasitic c=80f
Xepi  vdd rfin vss diodevdd_2kv
Xeni  vdd rfin vss diodevss_2kv
Xpo   rfout bondpad
XCpo  rfout vss cparasitic c=80f
Xepo  vdd rfout vss diodevdd_2kv
Xeno  vdd rfout vss diodevss_2kv

* ---- core and coils
Xcore rfin lg1 lg2 ls ld rfout vb vdd vss lna_core
XLg   lg1 lg2 coil l={lna_lg}
XLs   ls vss coil l={lna_ls}
XLd   ld vdd coil l={lna_ld}
XCwo  rfout vss cparasitic c=15f

* ---- bias from the DAC at code 16, its reference scaled by iscale; a probe of the replica
* diode's geometry (gate at vb, drain held at vb) reads the current in the replica
Biref vdd iref I = iscale*10u*(temper+273.15)/300.15
Vhi   hi 0 {vdd}
Xdac  iref hi vss vss vss vss vb vbn vbp vdd vss bias_dac
XCwb  vb vss cparasitic c=30f
XMP   dp vb vss vss sg13_lv_nmos w=8u l=0.13u ng=4
Edp   dps vss vb vss 1
Vsns  dps dp 0

* ---- detector on rfout, biased as in the IP
Bn    vdd nbias I = 10u*(temper+273.15)/300.15
XDn   nbias nbias vss vss sg13_lv_nmos w=4u l=2u ng=1
Bp    pbias vss I = 10u*(temper+273.15)/300.15
XDp   pbias pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=1
Vdb   vdb 0 {vdb}
Vthr  vthr 0 {vdb+vthr_off}
Xdet  rfout vdb vthr det ref nbias pbias vdd vss peak_det

.control
set wr_singlescale
set wr_vecnames
set appendwrite
let k = 0
while k < npoint
  let sc = slo*(shi/slo)^(k/(npoint - 1))
  alterparam iscale = $&sc
  reset
  op
  let ib = i(vsns)
  let isup = -i(vsup)
  let vbias = v(vb)
  wrdata core_op.txt ib isup vbias
  sp lin 1 2.14e9 2.14e9
  wrdata core_sp.txt S_2_1 S_1_1
  noise v(rfout) Vrf lin 1 2.14e9 2.14e9
  wrdata core_noise.txt inoise_spectrum
  let k = k + 1
end
.endc
.end
