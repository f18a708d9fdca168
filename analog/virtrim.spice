* ------------------------------------------------------------------------------
* virtrim.spice    Converter top: analog core, logic and interface cells
* ------------------------------------------------------------------------------

.subckt virtrim vinp vinn vr clk rst_n cal_en cal_start test_en
+ test_c9 test_c8 test_c7 test_c6 test_c5 test_c4 test_c3 test_c2 test_c1 test_c0
+ test_q9 test_q8 test_q7 test_q6 test_q5 test_q4 test_q3 test_q2 test_q1 test_q0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ code_valid cal_done cal_fail vdda vddd vss

* ------------------------------------------------------------------------------
* Interface models
* ------------------------------------------------------------------------------

* Bridges carry explicit 100 ps delays because XSPICE defaults to 1 ns.
.model to_logic   adc_bridge (in_low=0.45 in_high=0.65 rise_delay=100p fall_delay=100p)
.model from_logic dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* ------------------------------------------------------------------------------
* Inputs to the logic
* ------------------------------------------------------------------------------

* clock, reset and the decision pass a kit cell; the test and calibration
* pins are logic inputs and go straight to their bridges

XI_clk        clk_buf clk vddd vss sg13g2_buf_1
XI_rst_n      rst_n_buf rst_n vddd vss sg13g2_buf_1
XI_dec        dec_buf dec vddd vss sg13g2_buf_1
XI_decb       decb_buf decb vddd vss sg13g2_buf_1

AI_clk        [clk_buf] [d_clk] to_logic
AI_rst_n      [rst_n_buf] [d_rst_n] to_logic
AI_cal_en     [cal_en] [d_cal_en] to_logic
AI_cal_start  [cal_start] [d_cal_start] to_logic
AI_dec        [dec_buf] [d_dec] to_logic
AI_test_en    [test_en] [d_test_en] to_logic
AI_test_c9    [test_c9] [d_test_c9] to_logic
AI_test_c8    [test_c8] [d_test_c8] to_logic
AI_test_c7    [test_c7] [d_test_c7] to_logic
AI_test_c6    [test_c6] [d_test_c6] to_logic
AI_test_c5    [test_c5] [d_test_c5] to_logic
AI_test_c4    [test_c4] [d_test_c4] to_logic
AI_test_c3    [test_c3] [d_test_c3] to_logic
AI_test_c2    [test_c2] [d_test_c2] to_logic
AI_test_c1    [test_c1] [d_test_c1] to_logic
AI_test_c0    [test_c0] [d_test_c0] to_logic
AI_test_q9    [test_q9] [d_test_q9] to_logic
AI_test_q8    [test_q8] [d_test_q8] to_logic
AI_test_q7    [test_q7] [d_test_q7] to_logic
AI_test_q6    [test_q6] [d_test_q6] to_logic
AI_test_q5    [test_q5] [d_test_q5] to_logic
AI_test_q4    [test_q4] [d_test_q4] to_logic
AI_test_q3    [test_q3] [d_test_q3] to_logic
AI_test_q2    [test_q2] [d_test_q2] to_logic
AI_test_q1    [test_q1] [d_test_q1] to_logic
AI_test_q0    [test_q0] [d_test_q0] to_logic

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------

* d_cosim takes each vector from its top bit down.
ACTRL [ d_test_q9 d_test_q8 d_test_q7 d_test_q6 d_test_q5 d_test_q4 d_test_q3 d_test_q2 d_test_q1
+ d_test_q0 d_test_c9 d_test_c8 d_test_c7 d_test_c6 d_test_c5 d_test_c4 d_test_c3 d_test_c2
+ d_test_c1 d_test_c0 d_test_en d_dec d_cal_start d_cal_en d_rst_n d_clk ]
+ [ q_cal_fail q_cal_done q_code_valid q_code9 q_code8 q_code7 q_code6 q_code5 q_code4 q_code3
+ q_code2 q_code1 q_code0 q_midn9 q_midn8 q_midn7 q_midn6 q_midn5 q_midn4 q_midn3
+ q_midn2 q_midn1 q_midn0 q_hin9 q_hin8 q_hin7 q_hin6 q_hin5 q_hin4 q_hin3
+ q_hin2 q_hin1 q_hin0 q_midp9 q_midp8 q_midp7 q_midp6 q_midp5 q_midp4 q_midp3
+ q_midp2 q_midp1 q_midp0 q_hip9 q_hip8 q_hip7 q_hip6 q_hip5 q_hip4 q_hip3
+ q_hip2 q_hip1 q_hip0 q_ladder_en_b q_cmpclk q_topgnd q_sample ]
+ virtrim_logic

* ------------------------------------------------------------------------------
* Outputs of the logic
* ------------------------------------------------------------------------------

AO_sample      [q_sample] [sample_l] from_logic
AO_topgnd      [q_topgnd] [topgnd_l] from_logic
AO_cmpclk      [q_cmpclk] [cmpclk_l] from_logic
AO_ladder_en_b [q_ladder_en_b] [ladder_en_b_l] from_logic
AO_hip0        [q_hip0] [hip0_l] from_logic
AO_hip1        [q_hip1] [hip1_l] from_logic
AO_hip2        [q_hip2] [hip2_l] from_logic
AO_hip3        [q_hip3] [hip3_l] from_logic
AO_hip4        [q_hip4] [hip4_l] from_logic
AO_hip5        [q_hip5] [hip5_l] from_logic
AO_hip6        [q_hip6] [hip6_l] from_logic
AO_hip7        [q_hip7] [hip7_l] from_logic
AO_hip8        [q_hip8] [hip8_l] from_logic
AO_hip9        [q_hip9] [hip9_l] from_logic
AO_midp0       [q_midp0] [midp0_l] from_logic
AO_midp1       [q_midp1] [midp1_l] from_logic
AO_midp2       [q_midp2] [midp2_l] from_logic
AO_midp3       [q_midp3] [midp3_l] from_logic
AO_midp4       [q_midp4] [midp4_l] from_logic
AO_midp5       [q_midp5] [midp5_l] from_logic
AO_midp6       [q_midp6] [midp6_l] from_logic
AO_midp7       [q_midp7] [midp7_l] from_logic
AO_midp8       [q_midp8] [midp8_l] from_logic
AO_midp9       [q_midp9] [midp9_l] from_logic
AO_hin0        [q_hin0] [hin0_l] from_logic
AO_hin1        [q_hin1] [hin1_l] from_logic
AO_hin2        [q_hin2] [hin2_l] from_logic
AO_hin3        [q_hin3] [hin3_l] from_logic
AO_hin4        [q_hin4] [hin4_l] from_logic
AO_hin5        [q_hin5] [hin5_l] from_logic
AO_hin6        [q_hin6] [hin6_l] from_logic
AO_hin7        [q_hin7] [hin7_l] from_logic
AO_hin8        [q_hin8] [hin8_l] from_logic
AO_hin9        [q_hin9] [hin9_l] from_logic
AO_midn0       [q_midn0] [midn0_l] from_logic
AO_midn1       [q_midn1] [midn1_l] from_logic
AO_midn2       [q_midn2] [midn2_l] from_logic
AO_midn3       [q_midn3] [midn3_l] from_logic
AO_midn4       [q_midn4] [midn4_l] from_logic
AO_midn5       [q_midn5] [midn5_l] from_logic
AO_midn6       [q_midn6] [midn6_l] from_logic
AO_midn7       [q_midn7] [midn7_l] from_logic
AO_midn8       [q_midn8] [midn8_l] from_logic
AO_midn9       [q_midn9] [midn9_l] from_logic
AO_code0       [q_code0] [code0] from_logic
AO_code1       [q_code1] [code1] from_logic
AO_code2       [q_code2] [code2] from_logic
AO_code3       [q_code3] [code3] from_logic
AO_code4       [q_code4] [code4] from_logic
AO_code5       [q_code5] [code5] from_logic
AO_code6       [q_code6] [code6] from_logic
AO_code7       [q_code7] [code7] from_logic
AO_code8       [q_code8] [code8] from_logic
AO_code9       [q_code9] [code9] from_logic
AO_code_valid  [q_code_valid] [code_valid] from_logic
AO_cal_done    [q_cal_done] [cal_done] from_logic
AO_cal_fail    [q_cal_fail] [cal_fail] from_logic

* analog controls; the driver controls arrive inverted and pass an inverter
XO_sample      sample_a sample_l vddd vss sg13g2_buf_4
XO_topgnd      topgnd_a topgnd_l vddd vss sg13g2_buf_2
XO_cmpclk      cmpclk_a cmpclk_l vddd vss sg13g2_buf_2
XO_ladder_en_b ladder_en_b_a ladder_en_b_l vddd vss sg13g2_buf_1
XO_hip9        hip9_a hip9_l vddd vss sg13g2_inv_1
XO_hip8        hip8_a hip8_l vddd vss sg13g2_inv_1
XO_hip7        hip7_a hip7_l vddd vss sg13g2_inv_1
XO_hip6        hip6_a hip6_l vddd vss sg13g2_inv_1
XO_hip5        hip5_a hip5_l vddd vss sg13g2_inv_1
XO_hip4        hip4_a hip4_l vddd vss sg13g2_inv_1
XO_hip3        hip3_a hip3_l vddd vss sg13g2_inv_1
XO_hip2        hip2_a hip2_l vddd vss sg13g2_inv_1
XO_hip1        hip1_a hip1_l vddd vss sg13g2_inv_1
XO_hip0        hip0_a hip0_l vddd vss sg13g2_inv_1
XO_midp9       midp9_a midp9_l vddd vss sg13g2_inv_1
XO_midp8       midp8_a midp8_l vddd vss sg13g2_inv_1
XO_midp7       midp7_a midp7_l vddd vss sg13g2_inv_1
XO_midp6       midp6_a midp6_l vddd vss sg13g2_inv_1
XO_midp5       midp5_a midp5_l vddd vss sg13g2_inv_1
XO_midp4       midp4_a midp4_l vddd vss sg13g2_inv_1
XO_midp3       midp3_a midp3_l vddd vss sg13g2_inv_1
XO_midp2       midp2_a midp2_l vddd vss sg13g2_inv_1
XO_midp1       midp1_a midp1_l vddd vss sg13g2_inv_1
XO_midp0       midp0_a midp0_l vddd vss sg13g2_inv_1
XO_hin9        hin9_a hin9_l vddd vss sg13g2_inv_1
XO_hin8        hin8_a hin8_l vddd vss sg13g2_inv_1
XO_hin7        hin7_a hin7_l vddd vss sg13g2_inv_1
XO_hin6        hin6_a hin6_l vddd vss sg13g2_inv_1
XO_hin5        hin5_a hin5_l vddd vss sg13g2_inv_1
XO_hin4        hin4_a hin4_l vddd vss sg13g2_inv_1
XO_hin3        hin3_a hin3_l vddd vss sg13g2_inv_1
XO_hin2        hin2_a hin2_l vddd vss sg13g2_inv_1
XO_hin1        hin1_a hin1_l vddd vss sg13g2_inv_1
XO_hin0        hin0_a hin0_l vddd vss sg13g2_inv_1
XO_midn9       midn9_a midn9_l vddd vss sg13g2_inv_1
XO_midn8       midn8_a midn8_l vddd vss sg13g2_inv_1
XO_midn7       midn7_a midn7_l vddd vss sg13g2_inv_1
XO_midn6       midn6_a midn6_l vddd vss sg13g2_inv_1
XO_midn5       midn5_a midn5_l vddd vss sg13g2_inv_1
XO_midn4       midn4_a midn4_l vddd vss sg13g2_inv_1
XO_midn3       midn3_a midn3_l vddd vss sg13g2_inv_1
XO_midn2       midn2_a midn2_l vddd vss sg13g2_inv_1
XO_midn1       midn1_a midn1_l vddd vss sg13g2_inv_1
XO_midn0       midn0_a midn0_l vddd vss sg13g2_inv_1

* SAMPLE and TOPGND drive a few small gates, and on the bridges' 0.1 ns edges
* the cells' own Miller kick put SAMPLE 0.128 V over VDDA and 0.091 V below
* ground at slow_cold. About 38 fF on each line holds that near 0.04 V.
XC_sample_load sample_a vss cap_cmim w=5u l=5u
XC_topgnd_load topgnd_a vss cap_cmim w=5u l=5u

* ------------------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------------------

XCORE vinp vinn vr vbeta topp topn sample_a topgnd_a cmpclk_a ladder_en_b_a
+ hip9_a hip8_a hip7_a hip6_a hip5_a hip4_a hip3_a hip2_a hip1_a hip0_a
+ midp9_a midp8_a midp7_a midp6_a midp5_a midp4_a midp3_a midp2_a midp1_a midp0_a
+ hin9_a hin8_a hin7_a hin6_a hin5_a hin4_a hin3_a hin2_a hin1_a hin0_a
+ midn9_a midn8_a midn7_a midn6_a midn5_a midn4_a midn3_a midn2_a midn1_a midn0_a
+ dec decb vdda vss sar_core

.ends virtrim
