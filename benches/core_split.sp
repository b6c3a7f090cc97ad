* core_split: bit-line split of the corner cells after a fixed word-line pulse, on the core alone
* Row 0 and then row 15 are opened for 0.2 ns from precharged lines, and the split of column 0 and of
* column 15 is read as each word line falls through half the supply. Bit-line and word-line wiring
* set the figure, so it moves with the drawn parasitics.
.include build/bench/background_core_checker.spice

vdd vdd 0 {vdd}
vpre vddpre 0 {vdd}
vss vss 0 0

* precharge off from 3 ns to 5 ns and from 8 ns on
vprb prb_source 0 pwl(0 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0 8n 0 8.05n {vdd})
xprb prb prb_source vdd vss sg13g2_buf_4
xpr pr prb_source vdd vss sg13g2_inv_4
vlpr lpr 0 0

* Word lines 0 and 15, each through a strong kit buffer. The pulse is short so that the split stays well
* short of a full swing at every corner and follows the bit-line load.
vwl0 wl0_source 0 pwl(0 0 3.3n 0 3.35n {vdd} 3.5n {vdd} 3.55n 0)
xwl0 wl0 wl0_source vdd vss sg13g2_buf_8
vwl15 wl15_source 0 pwl(0 0 8.3n 0 8.35n {vdd} 8.5n {vdd} 8.55n 0)
xwl15 wl15 wl15_source vdd vss sg13g2_buf_8

* columns unselected
vcs cs 0 0
vcsb csb 0 {vdd}

xcore bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15
+ cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs
+ csb csb csb csb csb csb csb csb csb csb csb csb csb csb csb csb
+ pr prb lpr vddpre vdd vss sram_core

.tran 10p 10n uic

.control
run
let half = 0.5 * v(vdd)[0]
meas tran near_first find v(bl0) when v(wl0)=$&half fall=last
meas tran near_second find v(blb0) when v(wl0)=$&half fall=last
meas tran far_first find v(bl15) when v(wl0)=$&half fall=last
meas tran far_second find v(blb15) when v(wl0)=$&half fall=last
meas tran low_near_first find v(bl0) when v(wl15)=$&half fall=last
meas tran low_near_second find v(blb0) when v(wl15)=$&half fall=last
meas tran low_far_first find v(bl15) when v(wl15)=$&half fall=last
meas tran low_far_second find v(blb15) when v(wl15)=$&half fall=last
let splits = vector(4)
let splits[0] = abs(near_first - near_second)
let splits[1] = abs(far_first - far_second)
let splits[2] = abs(low_near_first - low_near_second)
let splits[3] = abs(low_far_first - low_far_second)
let split_mv = 1000 * vecmin(splits)
print split_mv
.endc
.end
