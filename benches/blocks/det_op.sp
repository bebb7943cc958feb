* det_op: detector, preamp and latch operating point at the trip (det = ref, no RF); each
* device's Vds - Vdsat (review R5). Plain deck: prepend the kit's corner header and .include
* ip/peak_det.sp, ip/preamp.sp, ip/sa_latch.sp and the kit's standard cells
* (python -m alfselfcal.blockrun does it). No RF: in at DC through 50 ohm to vss as rfout is; vdb, vthr
* through 1 kohm; vbn/vbp from the interface's unit diodes fed with 10 uA x T/300.15 K.
* clk held high (latch in reset). vthr is found by a .dc sweep (det = ref), then .op there.
* The sweep's limits 0.15..0.30 V assume vdb = 0.25 V. Then .ac from vthr: the preamp's gain
* (outp - outn)/(ref - det) and its pole (1/(2*pi*f_3dB)).
.param vdb=0.25
Vsup vdd 0 {vdd}
Bin vdd nbias I = 10u*(temper+273.15)/300.15
XDn nbias nbias 0 0 sg13_lv_nmos w=4u l=2u ng=1
Bip pbias 0 I = 10u*(temper+273.15)/300.15
XDp pbias pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=1
Rin in 0 50
Vdb vdb_s 0 {vdb}
Rdb vdb_s vdb 1k
Vthr_s vthr_s 0 dc {vdb-0.03} ac 1
Rthr vthr_s vthr 1k
Vclk clk 0 {vdd}
Xdet in vdb vthr det ref nbias pbias vdd 0 peak_det
Xpre ref det outp outn nbias pbias vdd 0 preamp
Xlat outp outn clk q qb vdd 0 sa_latch
.control
dc vthr_s 0.15 0.30 0.1m
let dd = v(ref) - v(det)
meas dc vthr_trip when dd=0
let trip_mv = 1000*(vthr_trip - 0.25)
print trip_mv
alter vthr_s dc = $&vthr_trip
op
print v(det) v(ref) v(outp) v(outn) v(xpre.tail) v(nbias) v(pbias)
let idd_ua = -1e6*i(vsup)
print idd_ua
let m_xdet_xmd = @n.xdet.xmd.nsg13_lv_pmos[vds] - @n.xdet.xmd.nsg13_lv_pmos[vdss]
let i_xdet_xmd = @n.xdet.xmd.nsg13_lv_pmos[ids]
let gmid_xdet_xmd = @n.xdet.xmd.nsg13_lv_pmos[gm]/@n.xdet.xmd.nsg13_lv_pmos[ids]
let m_xdet_xmr1 = @n.xdet.xmr1.nsg13_lv_pmos[vds] - @n.xdet.xmr1.nsg13_lv_pmos[vdss]
let i_xdet_xmr1 = @n.xdet.xmr1.nsg13_lv_pmos[ids]
let gmid_xdet_xmr1 = @n.xdet.xmr1.nsg13_lv_pmos[gm]/@n.xdet.xmr1.nsg13_lv_pmos[ids]
let m_xdet_xbd1 = @n.xdet.xbd1.nsg13_lv_pmos[vds] - @n.xdet.xbd1.nsg13_lv_pmos[vdss]
let i_xdet_xbd1 = @n.xdet.xbd1.nsg13_lv_pmos[ids]
let gmid_xdet_xbd1 = @n.xdet.xbd1.nsg13_lv_pmos[gm]/@n.xdet.xbd1.nsg13_lv_pmos[ids]
let m_xdet_xbr1 = @n.xdet.xbr1.nsg13_lv_pmos[vds] - @n.xdet.xbr1.nsg13_lv_pmos[vdss]
let i_xdet_xbr1 = @n.xdet.xbr1.nsg13_lv_pmos[ids]
let gmid_xdet_xbr1 = @n.xdet.xbr1.nsg13_lv_pmos[gm]/@n.xdet.xbr1.nsg13_lv_pmos[ids]
let m_xpre_xm1 = @n.xpre.xm1.nsg13_lv_nmos[vds] - @n.xpre.xm1.nsg13_lv_nmos[vdss]
let i_xpre_xm1 = @n.xpre.xm1.nsg13_lv_nmos[ids]
let gmid_xpre_xm1 = @n.xpre.xm1.nsg13_lv_nmos[gm]/@n.xpre.xm1.nsg13_lv_nmos[ids]
let m_xpre_xm2 = @n.xpre.xm2.nsg13_lv_nmos[vds] - @n.xpre.xm2.nsg13_lv_nmos[vdss]
let i_xpre_xm2 = @n.xpre.xm2.nsg13_lv_nmos[ids]
let gmid_xpre_xm2 = @n.xpre.xm2.nsg13_lv_nmos[gm]/@n.xpre.xm2.nsg13_lv_nmos[ids]
let m_xpre_xmt = @n.xpre.xmt.nsg13_lv_nmos[vds] - @n.xpre.xmt.nsg13_lv_nmos[vdss]
let i_xpre_xmt = @n.xpre.xmt.nsg13_lv_nmos[ids]
let gmid_xpre_xmt = @n.xpre.xmt.nsg13_lv_nmos[gm]/@n.xpre.xmt.nsg13_lv_nmos[ids]
let m_xpre_xpl1a = @n.xpre.xpl1a.nsg13_lv_pmos[vds] - @n.xpre.xpl1a.nsg13_lv_pmos[vdss]
let i_xpre_xpl1a = @n.xpre.xpl1a.nsg13_lv_pmos[ids]
let gmid_xpre_xpl1a = @n.xpre.xpl1a.nsg13_lv_pmos[gm]/@n.xpre.xpl1a.nsg13_lv_pmos[ids]
let m_xpre_xpl2a = @n.xpre.xpl2a.nsg13_lv_pmos[vds] - @n.xpre.xpl2a.nsg13_lv_pmos[vdss]
let i_xpre_xpl2a = @n.xpre.xpl2a.nsg13_lv_pmos[ids]
let gmid_xpre_xpl2a = @n.xpre.xpl2a.nsg13_lv_pmos[gm]/@n.xpre.xpl2a.nsg13_lv_pmos[ids]
print m_xdet_xmd m_xdet_xmr1 m_xdet_xbd1 m_xdet_xbr1 m_xpre_xm1 m_xpre_xm2 m_xpre_xmt m_xpre_xpl1a m_xpre_xpl2a
print i_xdet_xmd i_xdet_xmr1 i_xdet_xbd1 i_xdet_xbr1 i_xpre_xm1 i_xpre_xm2 i_xpre_xmt i_xpre_xpl1a i_xpre_xpl2a
print gmid_xdet_xmd gmid_xdet_xmr1 gmid_xdet_xbd1 gmid_xdet_xbr1 gmid_xpre_xm1 gmid_xpre_xm2 gmid_xpre_xmt gmid_xpre_xpl1a gmid_xpre_xpl2a
print @n.xdet.xmd.nsg13_lv_pmos[cgg] @n.xpre.xm1.nsg13_lv_nmos[cgg] @n.xpre.xm1.nsg13_lv_nmos[gds] @n.xpre.xm1.nsg13_lv_nmos[gm]
* preamp gain and pole: (outp - outn)/(ref - det) with an ac signal on vthr
ac dec 40 1e5 1e10
let hpre = (v(outp) - v(outn))/(v(ref) - v(det))
let gpre = abs(hpre)
let gain_pre = gpre[0]
let g3 = gain_pre/sqrt(2)
meas ac f3db_pre when gpre=g3 fall=1
let pole_pre_ns = 1e9/(2*pi*f3db_pre)
print gain_pre pole_pre_ns
.endc
.end
