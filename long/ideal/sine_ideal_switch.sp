Cenrad sine bench with the core's switches ideal
.include ../../benches/environment.inc
.include ../../benches/stimulus/sine_logic.inc
.include ../../spice/cenrad_taps.sp
.include cenrad_core_tg_ideal.sp
.include ../../spice/cenrad_core.sp
.include ../../spice/cenrad_amp.sp
.save v(outp) v(outn)

* cenrad_ctrl in Icarus, between bridges. d_cosim takes one vector of inputs and one
* of outputs, each in the module's port order, most significant bit first.
abridge [clk rst_n_source mode_source code9_source code8_source code7_source code6_source
+ code5_source code4_source code3_source code2_source code1_source code0_source fcw23_source
+ fcw22_source fcw21_source fcw20_source fcw19_source fcw18_source fcw17_source fcw16_source
+ fcw15_source fcw14_source fcw13_source fcw12_source fcw11_source fcw10_source fcw9_source
+ fcw8_source fcw7_source fcw6_source fcw5_source fcw4_source fcw3_source fcw2_source
+ fcw1_source fcw0_source offset7_source offset6_source offset5_source offset4_source
+ offset3_source offset2_source offset1_source offset0_source] [clk_logic rst_n_logic
+ mode_logic code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 fcw23 fcw22 fcw21
+ fcw20 fcw19 fcw18 fcw17 fcw16 fcw15 fcw14 fcw13 fcw12 fcw11 fcw10 fcw9 fcw8 fcw7 fcw6 fcw5
+ fcw4 fcw3 fcw2 fcw1 fcw0 offset7 offset6 offset5 offset4 offset3 offset2 offset1 offset0]
+ logic_in
actrl [clk_logic rst_n_logic mode_logic code9 code8 code7 code6 code5 code4 code3 code2
+ code1 code0 fcw23 fcw22 fcw21 fcw20 fcw19 fcw18 fcw17 fcw16 fcw15 fcw14 fcw13 fcw12 fcw11
+ fcw10 fcw9 fcw8 fcw7 fcw6 fcw5 fcw4 fcw3 fcw2 fcw1 fcw0 offset7 offset6 offset5 offset4
+ offset3 offset2 offset1 offset0] [d9_logic d8_logic d7_logic d6_logic d5_logic d4_logic
+ d3_logic d2_logic d1_logic d0_logic sync_logic] cenrad_ctrl
adrive [d9_logic d8_logic d7_logic d6_logic d5_logic d4_logic d3_logic d2_logic d1_logic
+ d0_logic sync_logic] [d9_source d8_source d7_source d6_source d5_source d4_source
+ d3_source d2_source d1_source d0_source sync] logic_out
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model cenrad_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cenrad_ctrl.vvp"]
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
rd0 d0_source d0 50
rd1 d1_source d1 50
rd2 d2_source d2 50
rd3 d3_source d3 50
rd4 d4_source d4 50
rd5 d5_source d5 50
rd6 d6_source d6 50
rd7 d7_source d7 50
rd8 d8_source d8 50
rd9 d9_source d9 50
rsync sync 0 1meg

* KLU solves the whole circuit's matrix about a fifth faster than ngspice's default
* SPARSE 1.3, with the same equations (2026-12-23, inl and func at tt).
.options klu

.control
set num_threads=1
* XSPICE devices cut trtol to 1, which doubled the func bench's run time; 7 is
* ngspice's default and what the benches ran with before the logic drove them.
set xtrtol=7
set wr_singlescale
set wr_vecnames
tran 5n $&tstop 0 50n
let vout = v(outp) - v(outn)
wrdata sine.txt vout
.endc
.end
