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
+ [run_a conv_a samp_store_a samp_cal_a select_a code8_a code7_a code6_a code5_a
+ code4_a code3_a code2_a code1_a code0_a raw7_a raw6_a raw5_a raw4_a
+ raw3_a raw2_a raw1_a raw0_a valid_a under_a ovf_a calerr_a] tav_logic_dac

* buffer the outputs
XOUT_RUN RUN run_a VDDL VSS sg13g2_buf_1
XOUT_CONV CONV conv_a VDDL VSS sg13g2_buf_1
XOUT_SAMP_STORE SAMP_STORE samp_store_a VDDL VSS sg13g2_buf_1
XOUT_SAMP_CAL SAMP_CAL samp_cal_a VDDL VSS sg13g2_buf_1
XOUT_SELECT SELECT select_a VDDL VSS sg13g2_buf_1
XOUT_CODE8 CODE8 code8_a VDDL VSS sg13g2_buf_1
XOUT_CODE7 CODE7 code7_a VDDL VSS sg13g2_buf_1
XOUT_CODE6 CODE6 code6_a VDDL VSS sg13g2_buf_1
XOUT_CODE5 CODE5 code5_a VDDL VSS sg13g2_buf_1
XOUT_CODE4 CODE4 code4_a VDDL VSS sg13g2_buf_1
XOUT_CODE3 CODE3 code3_a VDDL VSS sg13g2_buf_1
XOUT_CODE2 CODE2 code2_a VDDL VSS sg13g2_buf_1
XOUT_CODE1 CODE1 code1_a VDDL VSS sg13g2_buf_1
XOUT_CODE0 CODE0 code0_a VDDL VSS sg13g2_buf_1
XOUT_RAW7 RAW7 raw7_a VDDL VSS sg13g2_buf_1
XOUT_RAW6 RAW6 raw6_a VDDL VSS sg13g2_buf_1
XOUT_RAW5 RAW5 raw5_a VDDL VSS sg13g2_buf_1
XOUT_RAW4 RAW4 raw4_a VDDL VSS sg13g2_buf_1
XOUT_RAW3 RAW3 raw3_a VDDL VSS sg13g2_buf_1
XOUT_RAW2 RAW2 raw2_a VDDL VSS sg13g2_buf_1
XOUT_RAW1 RAW1 raw1_a VDDL VSS sg13g2_buf_1
XOUT_RAW0 RAW0 raw0_a VDDL VSS sg13g2_buf_1
XOUT_VALID VALID valid_a VDDL VSS sg13g2_buf_1
XOUT_UNDER UNDER under_a VDDL VSS sg13g2_buf_1
XOUT_OVF OVF ovf_a VDDL VSS sg13g2_buf_1
XOUT_CALERR CALERR calerr_a VDDL VSS sg13g2_buf_1

* Both thresholds sit at mid-rail, because a level between them reads as x and
* Icarus takes 0 to x and x to 1 as two rising edges of TICK.
.model tav_logic_adc adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p
.model tav_logic_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/tav_ctrl.vvp"] delay=10p
.model tav_logic_dac dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} input_load=1f t_rise=50p t_fall=50p
.ends
