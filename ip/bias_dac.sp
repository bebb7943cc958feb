* ---------------------------------------------------------------------------------------
* bias_dac.sp  bias mirror, 5-bit current DAC, vbn/vbp references
* ---------------------------------------------------------------------------------------
* Idac = iref*(10 + code) into ONE diode-connected sg13_lv_nmos w=8u l=0.13u ng=4 at vb
* (four of the core's M1 fingers, 2 um x 0.13 um: core current = (nf1/4)*Idac).
* Wire loads come from extraction of the drawn cell (layout/bias_dac.py).
* iref (10 uA*T/300.15 K, PTAT) flows INTO the iref pin from outside.
* code = 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0, logic high (vdd) = unit group on.
*
* Path: iref -> NMOS diode (w=4u l=8u) -> eight NMOS units -> PMOS reference diode (eight
* PMOS units, 80 uA) -> 41 PMOS unit sources of iref each: 10 fixed (base), 31 in binary
* groups 1,2,4,8,16 (each group one device of that many unit fingers). Each group's common drain is
* steered by a PMOS pair: to vb (bit = 1) or to a dump diode like vb's (bit = 0), so every
* unit conducts at every code: its drain moves only between vb and the dump, two nodes at
* similar levels, and its gate node vgp sees a small Cgd kick, not the channel charge of a
* unit falling into triode.
*
* Headroom at code 31 (unit source Vds - Vdsat, schematic): 0.20 V at slow_cold (vb 0.74 V)
* and 95 mV at slow_hot (125 C, iref 13.3 uA, 521 uA into vb at 0.76 V). The switches drop
* 16-23 mV (triode by design). At code 0 the dump diode carries 31 units and the steered-off
* units keep 0.14 V at slow_hot.

.subckt bias_dac iref b4 b3 b2 b1 b0 vb vbn vbp vdd vss

* --- input: iref into an NMOS diode, mirrored by repeated NMOS units of the same size.
* --- w=4u l=8u: long L because the diode sits at Vds ~0.5 V and its copies at 0.6-0.7 V; with
* --- l=2u that 0.2 V read +9% (weak-inversion DIBL), with l=8u +1.8%. 32 um2: sigma Vth
* --- 3.9 mV*um/sqrt(32 um2) = 0.7 mV.
XMNR  iref iref vss vss sg13_lv_nmos w=4u l=8u ng=1
* eight NMOS units (80 uA) into the PMOS reference diode: vgp (~3 pF of unit gates)
* recovers from each code step's Cgd kick with tau = C(vgp)/gm(diode); the DAC alone (no
* load on vb) settled to 0.1 LSB after SAR steps in 11 ns with 40 uA, 6.5 ns with 80 uA
* (eight 4u/8u units, written as one 8-finger device: the same area and the same mismatch
* (area law); the layout draws them as units)
XMNA vgp  iref vss vss sg13_lv_nmos w=32u l=8u ng=8
* one NMOS unit pulls 10 uA from the vbp diode
XMNB  vbp  iref vss vss sg13_lv_nmos w=4u l=8u ng=1

* --- PMOS reference diode: eight units (same device as the sources) at 80 uA
* (eight 8u/0.5u units as one 8-finger device)
XMPR vgp vgp vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8
* vbn's 10 uA comes from a copy of vbp's long-channel PMOS diode: 16u/2u at Vsd ~0.5-0.65 V
* against its diode's ~0.5 V (a 0.5u unit from vgp read ~10% high through channel-length
* modulation)
XMPN  vbn vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1

* --- vbn: diode-connected NMOS w=4u l=2u at 10 uA (one iref unit), fixed
XMVBN vbn vbn vss vss sg13_lv_nmos w=4u l=2u ng=1
* --- vbp: diode-connected PMOS w=16u l=2u at 10 uA, fixed
XMVBP vbp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1

* --- unit sources: sg13_lv_pmos w=8u l=0.5u. W/L 16 keeps Vdsat ~0.12 V at slow_cold
* --- (>= 100 mV margin at code 31); 4 um2 gives sigma Vth 2.2/2 = 1.1 mV, ~1.7% a unit
* --- (the 15->16 carry: ~0.1 LSB sigma). A 32u/0.5u unit (W/L 64) had ~15 mV more margin
* --- but 4x the gate area on vgp, and settled 2-3x slower after a code step.
* --- Each group is written as one device of as many 8u/0.5u fingers as it has units: the
* --- same currents and the same area-law mismatch as repeated units, with fewer devices
* --- for the whole-circuit transients; the layout draws the units (common centroid).
* base: 10 units, always on (drain node dbase)
* (ten units as one 10-finger device)
XU0 dbase vgp vdd vdd sg13_lv_pmos w=80u l=0.5u ng=10
* bit 0: 1 unit
XU1 d0 vgp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1
* bit 1: 2 units
XU2 d1 vgp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
* bit 2: 4 units
XU4 d2 vgp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4
* bit 3: 8 units
XU8 d3 vgp vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8
* bit 4: 16 units
XUG d4 vgp vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16

* --- steering switches: 4 um x 0.13 um of PMOS a unit (triode, gate at 0 V, Vsg ~0.8 V:
* --- ~4 kohm a unit, 10-40 mV at 7.8-13 uA over the corners). The base has an always-on
* --- switch of the same size so that base and code units see the same drain voltage.
* --- No matching asks for narrow switch fingers: up to 16 um a finger keeps the extracted
* --- netlist short (Magic gives a device a finger).
XSB  dbase vss vb vdd sg13_lv_pmos w=40u l=0.13u ng=4
XS0N d0 bn0 vb  vdd sg13_lv_pmos w=4u  l=0.13u ng=1
XS0F d0 bp0 dump vdd sg13_lv_pmos w=4u  l=0.13u ng=1
XS1N d1 bn1 vb  vdd sg13_lv_pmos w=8u  l=0.13u ng=1
XS1F d1 bp1 dump vdd sg13_lv_pmos w=8u  l=0.13u ng=1
XS2N d2 bn2 vb  vdd sg13_lv_pmos w=16u l=0.13u ng=1
XS2F d2 bp2 dump vdd sg13_lv_pmos w=16u l=0.13u ng=1
XS3N d3 bn3 vb  vdd sg13_lv_pmos w=32u l=0.13u ng=2
XS3F d3 bp3 dump vdd sg13_lv_pmos w=32u l=0.13u ng=2
XS4N d4 bn4 vb  vdd sg13_lv_pmos w=64u l=0.13u ng=4
XS4F d4 bp4 dump vdd sg13_lv_pmos w=64u l=0.13u ng=4

* --- bit drivers: bn = not b (drives the to-vb switch: on when b = 1), bp = not bn (the
* --- to-dump switch: on when b = 0). Two stages each way keep the pair's edges within one
* --- inverter delay (~20 ps). Minimum-length inverters, P:N = 2:1; the largest load is
* --- bit 4's 64u x 0.13u gate (~0.13 pF).
XI0N bn0 b0  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI0P bn0 b0  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XJ0N bp0 bn0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XJ0P bp0 bn0 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XI1N bn1 b1  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI1P bn1 b1  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XJ1N bp1 bn1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XJ1P bp1 bn1 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XI2N bn2 b2  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
XI2P bn2 b2  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XJ2N bp2 bn2 vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
XJ2P bp2 bn2 vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XI3N bn3 b3  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
XI3P bn3 b3  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XJ3N bp3 bn3 vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
XJ3P bp3 bn3 vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XI4N bn4 b4  vss vss sg13_lv_nmos w=2u   l=0.13u ng=2
XI4P bn4 b4  vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2
XJ4N bp4 bn4 vss vss sg13_lv_nmos w=2u   l=0.13u ng=2
XJ4P bp4 bn4 vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2

* --- the replica diode: M1's 2 um x 0.13 um finger, four of them, so that M1 and the diode run
* --- at half the first cut's density and vb leaves the unit sources their headroom at slow_hot
XMD vb vb vss vss sg13_lv_nmos w=8u l=0.13u ng=4
* --- the dump: the same diode takes the units steered away, so a unit's drain moves only
* --- between vb and a node at a similar level (~50 mV apart near mid-code, not ~0.3 V as
* --- into vss): the Cgd kick into vgp, which recovers with tau = C(vgp)/gm, shrinks with it
XMDD dump dump vss vss sg13_lv_nmos w=8u l=0.13u ng=4

.ends bias_dac
