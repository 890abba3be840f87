* WILCA controller co-simulation

.subckt controller CLK RST_N PHASE CODE0_9 CODE0_8 CODE0_7 CODE0_6 CODE0_5 CODE0_4
+ CODE0_3 CODE0_2 CODE0_1 CODE0_0 CODE1_9 CODE1_8 CODE1_7 CODE1_6 CODE1_5 CODE1_4
+ CODE1_3 CODE1_2 CODE1_1 CODE1_0 AVG32 TEST_EN TEST_CONVERT TEST_TRIM4 TEST_TRIM3
+ TEST_TRIM2 TEST_TRIM1 TEST_TRIM0 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4
+ DOUT3 DOUT2 DOUT1 DOUT0 INVERT CAL_DONE CAL_ERR DIR TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1
+ TRIM1_0 DITHER1 DITHER0 VDD VSS

* Input bridges
* CLK and RST_N cross at one threshold, because Icarus takes 0 to x and x to 1 as two rising edges.
aedges [CLK RST_N] [clk_d rst_n_d] edge_bridge
.model edge_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
ainputs [PHASE CODE0_9 CODE0_8 CODE0_7 CODE0_6 CODE0_5 CODE0_4 CODE0_3 CODE0_2 CODE0_1
+ CODE0_0 CODE1_9 CODE1_8 CODE1_7 CODE1_6 CODE1_5 CODE1_4 CODE1_3 CODE1_2 CODE1_1 CODE1_0
+ AVG32 TEST_EN TEST_CONVERT TEST_TRIM4 TEST_TRIM3 TEST_TRIM2 TEST_TRIM1 TEST_TRIM0]
+ [phase_d code0_9_d code0_8_d code0_7_d code0_6_d code0_5_d code0_4_d code0_3_d code0_2_d
+ code0_1_d code0_0_d code1_9_d code1_8_d code1_7_d code1_6_d code1_5_d code1_4_d code1_3_d
+ code1_2_d code1_1_d code1_0_d avg32_d test_en_d test_convert_d test_trim4_d test_trim3_d
+ test_trim2_d test_trim1_d test_trim0_d] input_bridge
.model input_bridge adc_bridge(in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p)

* Controller in Icarus
* Icarus gets the inputs only when one of them changes after time zero. A bench must therefore let
* RST_N fall after time zero, or hold it low across a CLK edge, or the reset is never seen.
acontroller [clk_d rst_n_d phase_d code0_9_d code0_8_d code0_7_d code0_6_d code0_5_d
+ code0_4_d code0_3_d code0_2_d code0_1_d code0_0_d code1_9_d code1_8_d code1_7_d
+ code1_6_d code1_5_d code1_4_d code1_3_d code1_2_d code1_1_d code1_0_d avg32_d
+ test_en_d test_convert_d test_trim4_d test_trim3_d test_trim2_d test_trim1_d
+ test_trim0_d]
+ [dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d
+ dout1_d dout0_d invert_d cal_done_d cal_err_d dir_d trim1_4_d trim1_3_d trim1_2_d
+ trim1_1_d trim1_0_d dither1_d dither0_d] wilca_ctrl
.model wilca_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/wilca_ctrl.vvp"] delay=10p

* Output bridges
aoutputs [dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d
+ dout2_d dout1_d dout0_d invert_d cal_done_d cal_err_d dir_d trim1_4_d trim1_3_d
+ trim1_2_d trim1_1_d trim1_0_d dither1_d dither0_d]
+ [dout11_a dout10_a dout9_a dout8_a dout7_a dout6_a dout5_a dout4_a dout3_a dout2_a
+ dout1_a dout0_a invert_a cal_done_a cal_err_a dir_a trim1_4_a trim1_3_a trim1_2_a
+ trim1_1_a trim1_0_a dither1_a dither0_a] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* Kit drivers on every output
xdrive_dout11 DOUT11 dout11_a VDD VSS sg13g2_buf_1
xdrive_dout10 DOUT10 dout10_a VDD VSS sg13g2_buf_1
xdrive_dout9 DOUT9 dout9_a VDD VSS sg13g2_buf_1
xdrive_dout8 DOUT8 dout8_a VDD VSS sg13g2_buf_1
xdrive_dout7 DOUT7 dout7_a VDD VSS sg13g2_buf_1
xdrive_dout6 DOUT6 dout6_a VDD VSS sg13g2_buf_1
xdrive_dout5 DOUT5 dout5_a VDD VSS sg13g2_buf_1
xdrive_dout4 DOUT4 dout4_a VDD VSS sg13g2_buf_1
xdrive_dout3 DOUT3 dout3_a VDD VSS sg13g2_buf_1
xdrive_dout2 DOUT2 dout2_a VDD VSS sg13g2_buf_1
xdrive_dout1 DOUT1 dout1_a VDD VSS sg13g2_buf_1
xdrive_dout0 DOUT0 dout0_a VDD VSS sg13g2_buf_1
xdrive_invert INVERT invert_a VDD VSS sg13g2_buf_1
xdrive_cal_done CAL_DONE cal_done_a VDD VSS sg13g2_buf_1
xdrive_cal_err CAL_ERR cal_err_a VDD VSS sg13g2_buf_1
xdrive_dir DIR dir_a VDD VSS sg13g2_buf_1
xdrive_trim1_4 TRIM1_4 trim1_4_a VDD VSS sg13g2_buf_1
xdrive_trim1_3 TRIM1_3 trim1_3_a VDD VSS sg13g2_buf_1
xdrive_trim1_2 TRIM1_2 trim1_2_a VDD VSS sg13g2_buf_1
xdrive_trim1_1 TRIM1_1 trim1_1_a VDD VSS sg13g2_buf_1
xdrive_trim1_0 TRIM1_0 trim1_0_a VDD VSS sg13g2_buf_1
xdrive_dither1 DITHER1 dither1_a VDD VSS sg13g2_buf_1
xdrive_dither0 DITHER0 dither0_a VDD VSS sg13g2_buf_1

.ends controller
