* sar_logic: the SAR FSM (rtl/sar_fsm.sv through rtl/sar_cosim.sv) in ngspice, by d_cosim on
* Icarus (ivlng), between analog nodes.
*   inputs  clk rst_n cmp force_en f4..f0: adc_bridge, threshold vdd/2
*   outputs c4..c0 done strobe_en: dac_bridge, 0/vdd, 150 ps edges (a standard cell's order;
*           the top drives kit buffers from them, not the DAC directly)
* Small-signal hook (design review R1): d_cosim starts from all-zero outputs and acts only in
* transient. With the global parameters code_mode=1 and code_set=N the five code outputs sit at
* the bits of N (out_low = out_high = out_undef = vdd*bit) whatever the logic says; with
* code_mode=0 they follow the logic. Every deck that instantiates sar_logic defines both:
*   .param code_mode=0 code_set=0
* and a small-signal pass sets them with alterparam, then reset, in the same run.
* $ROOT is the project's root (signoff substitutes it); the .vvp is built by Makefile.rtl.

.subckt sar_logic clk rst_n cmp force_en f4 f3 f2 f1 f0 c4 c3 c2 c1 c0 done strobe_en vdd vss
* analog -> digital: threshold at vdd/2 (in_low = in_high), 10 ps bridge delay
Ain [clk rst_n cmp force_en f4 f3 f2 f1 f0] [dclk drst dcmp dfen df4 df3 df2 df1 df0] sar_adc
.model sar_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
* the FSM: one input vector {clk, rst_n, cmp, force_en, force_code[4:0]}, one output vector
* {code[4:0], done, strobe_en}; delay 100 ps stands for a flop's clock-to-output
* The FSM exists only in the logic's own mode. Icarus can't be restarted in one ngspice
* process: after `reset` a d_cosim instance reloads with no ports (ngspice-45 warns of
* mismatched counts, and its outputs stay frozen). With code_mode=1 (small-signal passes,
* after alterparam and reset) the code comes from code_set alone, so the FSM is left out and
* its digital outputs are held low instead.
.if (code_mode == 0)
Afsm [dclk drst dcmp dfen df4 df3 df2 df1 df0] [dc4 dc3 dc2 dc1 dc0 ddone dstb] sar_fsm_icarus
.else
Ahold [vss vss vss vss vss vss vss] [dc4 dc3 dc2 dc1 dc0 ddone dstb] sar_adc
.endif
.model sar_fsm_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cosim.vvp"] delay=100p
* digital -> analog, code lines: level = vdd*bit of code_set in code_mode 1, else 0/vdd
Ac4 [dc4] [c4] sar_dac4
Ac3 [dc3] [c3] sar_dac3
Ac2 [dc2] [c2] sar_dac2
Ac1 [dc1] [c1] sar_dac1
Ac0 [dc0] [c0] sar_dac0
.model sar_dac4 dac_bridge(out_low={code_mode*vdd*(floor(code_set/16)-2*floor(code_set/32))}
+ out_high={code_mode*vdd*(floor(code_set/16)-2*floor(code_set/32))+(1-code_mode)*vdd}
+ out_undef={code_mode*vdd*(floor(code_set/16)-2*floor(code_set/32))+(1-code_mode)*vdd/2}
+ t_rise=150p t_fall=150p input_load=1e-15)
.model sar_dac3 dac_bridge(out_low={code_mode*vdd*(floor(code_set/8)-2*floor(code_set/16))}
+ out_high={code_mode*vdd*(floor(code_set/8)-2*floor(code_set/16))+(1-code_mode)*vdd}
+ out_undef={code_mode*vdd*(floor(code_set/8)-2*floor(code_set/16))+(1-code_mode)*vdd/2}
+ t_rise=150p t_fall=150p input_load=1e-15)
.model sar_dac2 dac_bridge(out_low={code_mode*vdd*(floor(code_set/4)-2*floor(code_set/8))}
+ out_high={code_mode*vdd*(floor(code_set/4)-2*floor(code_set/8))+(1-code_mode)*vdd}
+ out_undef={code_mode*vdd*(floor(code_set/4)-2*floor(code_set/8))+(1-code_mode)*vdd/2}
+ t_rise=150p t_fall=150p input_load=1e-15)
.model sar_dac1 dac_bridge(out_low={code_mode*vdd*(floor(code_set/2)-2*floor(code_set/4))}
+ out_high={code_mode*vdd*(floor(code_set/2)-2*floor(code_set/4))+(1-code_mode)*vdd}
+ out_undef={code_mode*vdd*(floor(code_set/2)-2*floor(code_set/4))+(1-code_mode)*vdd/2}
+ t_rise=150p t_fall=150p input_load=1e-15)
.model sar_dac0 dac_bridge(out_low={code_mode*vdd*(floor(code_set/1)-2*floor(code_set/2))}
+ out_high={code_mode*vdd*(floor(code_set/1)-2*floor(code_set/2))+(1-code_mode)*vdd}
+ out_undef={code_mode*vdd*(floor(code_set/1)-2*floor(code_set/2))+(1-code_mode)*vdd/2}
+ t_rise=150p t_fall=150p input_load=1e-15)
* digital -> analog, done and strobe_en: always from the logic
Actl [ddone dstb] [done strobe_en] sar_dac
.model sar_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p
+ input_load=1e-15)
.ends sar_logic
