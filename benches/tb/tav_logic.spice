* tav_logic

.subckt tav_logic TICK WIN EN START RECAL RUN CONV SAMP_STORE SAMP_CAL SELECT
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8
+ RAW0 RAW1 RAW2 RAW3 RAW4 RAW5 RAW6 RAW7
+ VALID UNDER OVF CALERR VDDL VSS params: vlogic={vdd}

* buffer the inputs
XIN_TICK tick_in TICK VDDL VSS sg13g2_buf_1
XIN_WIN win_in WIN VDDL VSS sg13g2_buf_1
XIN_EN en_in EN VDDL VSS sg13g2_buf_1
XIN_START start_in START VDDL VSS sg13g2_buf_1
XIN_RECAL recal_in RECAL VDDL VSS sg13g2_buf_1

* bridge into the logic
AIN [tick_in win_in en_in start_in recal_in] [tick_d win_d en_d start_d recal_d] tav_logic_adc

* run tav_ctrl in Icarus
* The d_cosim lists follow the bit order of din and dout in the wrapper, most significant bit first.
ACTRL [tick_d win_d en_d start_d recal_d]
+ [run_d conv_d samp_store_d samp_cal_d select_d code8_d code7_d code6_d code5_d
+ code4_d code3_d code2_d code1_d code0_d raw7_d raw6_d raw5_d raw4_d
+ raw3_d raw2_d raw1_d raw0_d valid_d under_d ovf_d calerr_d] tav_logic_ctrl

* bridge out of the logic
AOUT [run_d conv_d samp_store_d samp_cal_d select_d code8_d code7_d code6_d code5_d
+ code4_d code3_d code2_d code1_d code0_d raw7_d raw6_d raw5_d raw4_d
+ raw3_d raw2_d raw1_d raw0_d valid_d under_d ovf_d calerr_d]
+ [run_a conv_a samp_store_a samp_cal_a select_a CODE8 CODE7 CODE6 CODE5
+ CODE4 CODE3 CODE2 CODE1 CODE0 RAW7 RAW6 RAW5 RAW4
+ RAW3 RAW2 RAW1 RAW0 VALID UNDER OVF CALERR] tav_logic_dac

* buffer the outputs that drive the analog blocks
* CODE, RAW and the flags reach only the bench, so they leave the bridge directly. Their
* twenty buffers took a quarter of the whole-circuit simulation time.
XOUT_RUN RUN run_a VDDL VSS sg13g2_buf_1
XOUT_CONV CONV conv_a VDDL VSS sg13g2_buf_1
XOUT_SAMP_STORE SAMP_STORE samp_store_a VDDL VSS sg13g2_buf_1
XOUT_SAMP_CAL SAMP_CAL samp_cal_a VDDL VSS sg13g2_buf_1
XOUT_SELECT SELECT select_a VDDL VSS sg13g2_buf_1

* Both thresholds sit at mid-rail, because a level between them reads as x and
* Icarus takes 0 to x and x to 1 as two rising edges of TICK.
.model tav_logic_adc adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p
.model tav_logic_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/tav_ctrl.vvp"] delay=10p
.model tav_logic_dac dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} input_load=1f t_rise=50p t_fall=50p
.ends
