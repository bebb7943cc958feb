* model_core_band: the core's S21 over 2.08-2.20 GHz against its bias current
* ---------------------------------------------------------------------------------------
* core_band.sp  the core's S21 over frequency against bias current
* ---------------------------------------------------------------------------------------
* The core as the core bench has it (pads and ESD, coils, package, ground return and decoupling, the
* detector's load on rfout, bias from the DAC at code 16 with its reference scaled over
* npoint values from slo to shi). S21 over 2.08-2.20 GHz in 10 MHz steps, for the
* calibration tone's frequency error. Writes band_op.txt and band_sp.txt, a block a point.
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
  wrdata band_op.txt ib
  sp lin 13 2.08e9 2.20e9
  wrdata band_sp.txt S_2_1
  let k = k + 1
end
.endc
.end
