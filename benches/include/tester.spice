* tester pins

* clk_d and q_d feed the d_cosim instance, and ce_d to expect_d come from it. check and expect
* only go to the measurement, so they skip the kit buffers.
.subckt tester_pins clk q clk_d q_d
+ ce_d we_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d d_d lptest_d check_d expect_d
+ ce we a7 a6 a5 a4 a3 a2 a1 a0 d lptest check expect vdd vss

* XSPICE bridges default to 1 ns delays and edges, so both are set here
.model tester_adc adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model tester_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* clock and data to the tester
aread [clk q] [clk_d q_d] tester_adc

* levels
alevel [ce_d we_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d d_d lptest_d check_d expect_d]
+ [ce_level we_level a7_level a6_level a5_level a4_level a3_level a2_level a1_level a0_level
+ d_level lptest_level check expect] tester_dac

* kit buffers to the macro pins
xce ce ce_level vdd vss sg13g2_buf_1
xwe we we_level vdd vss sg13g2_buf_1
xa7 a7 a7_level vdd vss sg13g2_buf_1
xa6 a6 a6_level vdd vss sg13g2_buf_1
xa5 a5 a5_level vdd vss sg13g2_buf_1
xa4 a4 a4_level vdd vss sg13g2_buf_1
xa3 a3 a3_level vdd vss sg13g2_buf_1
xa2 a2 a2_level vdd vss sg13g2_buf_1
xa1 a1 a1_level vdd vss sg13g2_buf_1
xa0 a0 a0_level vdd vss sg13g2_buf_1
xd d d_level vdd vss sg13g2_buf_1
xlptest lptest lptest_level vdd vss sg13g2_buf_1
.ends
