* ---------------------------------------------------------------------------------------
* alfselfcal.sp  the whole IP, the top that benches include
* ---------------------------------------------------------------------------------------
* alfselfcal: the whole IP, hand-written. Not a sign-off cell: benches .include it.
*
* rfin, rfout  RF ports (bond pads with the kit's 2 kV ESD diodes; 50 ohm outside)
* clk          20 MHz calibration clock (logic level)      rst_n     reset, active low
* force_en, f4..f0   manual code (the logic's force mode)   done      calibration done
* iref         PTAT bias current into the pin, 10 uA at 27 C
* vdb, vthr    detector bias and threshold levels (vthr - vdb is one value at every corner)
*
* Signal path: rfin pad -> lna_core (L-section, Lg, M1/M2 cascode, Ls, Ld tank, C tap) ->
* rfout pad. Calibration: peak_det reads rfout through its Cc, preamp, sa_latch -> sar_fsm
* (Icarus through d_cosim) -> code -> bias_dac -> vb -> M1. Every digital line passes a kit
* buffer at transistor level. The small-signal hook: .param code_mode=1 code_set=N makes the
* logic's code outputs sit at the bits of N (see ip/sar_logic.sp), for .op/.sp/.noise.

.include coil.sp
* the core's coil values (lna_lg, lna_ls, lna_ld) are global parameters of its file, which an
* extracted core leaves out
.include lna_core.sp
.include sar_logic.sp
.include decap.sp

.subckt alfselfcal rfin rfout clk rst_n force_en f4 f3 f2 f1 f0 done iref vdb vthr vdd vss

* ---- RF pads: the kit's bondpad (a placeholder without a model) and its capacitance as an
* estimate (80 um pad on TopMetal2 over substrate, ~80 fF), the kit's 2 kV ESD diodes.
Xpad_in rfin bondpad
XCpad_in rfin vss cparasitic c=80f
Xesd_in_p vdd rfin vss diodevdd_2kv
Xesd_in_n vdd rfin vss diodevss_2kv
Xpad_out rfout bondpad
XCpad_out rfout vss cparasitic c=80f
Xesd_out_p vdd rfout vss diodevdd_2kv
Xesd_out_n vdd rfout vss diodevss_2kv

* ---- LNA core and its coils (Q 10 lumped models outside the core; values from the sizer's
* run named in ip/lna_core.sp)
Xcore rfin lg1 lg2 ls ld rfout vb vdd vss lna_core
XLg lg1 lg2 coil l={lna_lg}
XLs ls vss coil l={lna_ls}
XLd ld vdd coil l={lna_ld}
* route from the core's output tap to the pad and the detector: ~150 um of Metal5
XCw_rfout rfout vss cparasitic c=15f

* ---- Bias: mirror and 5-bit DAC into the core's replica diode
Xdac iref b4 b3 b2 b1 b0 vb vbn vbp vdd vss bias_dac
* vb runs ~300 um from the DAC to the core's feed resistor
XCw_vb vb vss cparasitic c=30f

* ---- Detector, preamplifier and latch. The PMOS followers' det FALLS as the amplitude rises,
* so ref drives the preamp's + input and det its - input: q = 1 means "above threshold".
Xdet rfout vdb vthr det ref vbn vbp vdd vss peak_det
Xpre ref det pout nout vbn vbp vdd vss preamp
Xlat pout nout lclk q qb vdd vss sa_latch

* ---- Logic: the SAR FSM in Icarus through d_cosim, and a kit buffer on every digital line
Xbuf_clk clk_i clk vdd vss sg13g2_buf_1
Xbuf_rst rst_i rst_n vdd vss sg13g2_buf_1
Xbuf_fen fen_i force_en vdd vss sg13g2_buf_1
Xbuf_f4 f4_i f4 vdd vss sg13g2_buf_1
Xbuf_f3 f3_i f3 vdd vss sg13g2_buf_1
Xbuf_f2 f2_i f2 vdd vss sg13g2_buf_1
Xbuf_f1 f1_i f1 vdd vss sg13g2_buf_1
Xbuf_f0 f0_i f0 vdd vss sg13g2_buf_1
Xbuf_cmp cmp_i q vdd vss sg13g2_buf_1
Xlogic clk_i rst_i cmp_i fen_i f4_i f3_i f2_i f1_i f0_i c4 c3 c2 c1 c0 done_l strobe_l vdd vss sar_logic
Xbuf_c4 b4 c4 vdd vss sg13g2_buf_1
Xbuf_c3 b3 c3 vdd vss sg13g2_buf_1
Xbuf_c2 b2 c2 vdd vss sg13g2_buf_1
Xbuf_c1 b1 c1 vdd vss sg13g2_buf_1
Xbuf_c0 b0 c0 vdd vss sg13g2_buf_1
Xbuf_done done done_l vdd vss sg13g2_buf_1
Xbuf_stb stb_i strobe_l vdd vss sg13g2_buf_1
* The latch decides on the falling edge of its clock. lclk = clk OR NOT strobe_en: with
* strobe_en low it is held high (no strobe, no kickback: review R10), and since strobe_en
* changes just after a rising edge of clk, while clk is high, no extra edge appears (an AND
* gate gave a 0.7 ns pulse, and a sixth strobe, when strobe_en fell at done)
Xgate_lclk lclk clk_i stb_i vdd vss sg13g2_nand2b_1
* code lines run ~200 um to the DAC
XCw_b4 b4 vss cparasitic c=20f
XCw_b3 b3 vss cparasitic c=20f
XCw_b2 b2 vss cparasitic c=20f
XCw_b1 b1 vss cparasitic c=20f
XCw_b0 b0 vss cparasitic c=20f

* ---- On-chip supply decoupling, damped against the package's inductance
Xdec vdd vss decap
.ends alfselfcal
