* the macro under test, its tester and its load; a deck adds the tester's .model line

.include spice/sram256x1.spice
.include benches/include/tester.spice
.include build/bench/saves.spice
.include build/bench/registers_start.spice

* supplies, the tester's own so that vdd feeds the macro alone
vdd vdd 0 {vdd}
vio vio 0 {vdd}
vss vss 0 0

* clock through a kit buffer; the deck's clock source drives node clock
xclock clk clock vio vss sg13g2_buf_1

atester [clk_d q_d] [ce_d we_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d d_d lptest_d check_d expect_d] tester
xpins clk q clk_d q_d ce_d we_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d d_d lptest_d check_d expect_d
+ ce we a7 a6 a5 a4 a3 a2 a1 a0 d lptest check expect vio vss tester_pins

xdut clk ce we a7 a6 a5 a4 a3 a2 a1 a0 d lptest q vdd vss sram256x1

* Q loaded by a kit flip-flop and 10 fF of wire
xcapture captured captured_n clk q vio vio vss sg13g2_dfrbp_1
xwire q vss cparasitic c=10f
