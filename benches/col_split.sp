* col_split: data-line split of the far and the near column at the sense time, column periphery alone
* Two reads follow the macro's read timing at tt_1p20V_25C. Precharge ends at the clock edge, the column
* address leaves its register 0.15 ns later, the word line crosses half the supply 1.08 ns after the edge
* and SAE fires 0.34 ns after that. The first read selects column 15 and a cell-like pull-down drains
* BL15, the second selects column 0 and drains BLB0, so each data line carries one read. The split of
* DL and DLB is read 0.34 ns after each word line crosses half the supply.
.include build/cells/sense_amp.spice
.include build/cells/write_driver.spice

vdd vdd 0 {vdd}
vss vss 0 0

* precharge of the data lines and of the two columns' bit lines, off from 1 ns to 3 ns and from 5 ns to 7 ns
vprb prb_source 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0)
xprb prb prb_source vdd vss sg13g2_buf_4

* Column address, all four bits changing at each read: column 0, then 15, then 0. Each bit and its
* complement comes through a kit buffer, as from a register.
vhigh address_high 0 pwl(0 0 1.15n 0 1.2n {vdd} 5.15n {vdd} 5.2n 0)
vlow address_low 0 pwl(0 {vdd} 1.15n {vdd} 1.2n 0 5.15n 0 5.2n {vdd})
xc0 c0 address_high vdd vss sg13g2_buf_2
xc0b c0b address_low vdd vss sg13g2_buf_2
xc1 c1 address_high vdd vss sg13g2_buf_2
xc1b c1b address_low vdd vss sg13g2_buf_2
xc2 c2 address_high vdd vss sg13g2_buf_2
xc2b c2b address_low vdd vss sg13g2_buf_2
xc3 c3 address_high vdd vss sg13g2_buf_2
xc3b c3b address_low vdd vss sg13g2_buf_2

* word lines of the two reads, through strong kit buffers
vwlfar wl_far_source 0 pwl(0 0 2.03n 0 2.08n {vdd} 2.95n {vdd} 3n 0)
xwlfar wl_far wl_far_source vdd vss sg13g2_buf_8
vwlnear wl_near_source 0 pwl(0 0 6.03n 0 6.08n {vdd} 6.95n {vdd} 7n 0)
xwlnear wl_near wl_near_source vdd vss sg13g2_buf_8

* Bit lines of the two columns read: each carries the core's 16.7 fF (the line_ff that the model bench
* fits) and the precharge row's 0.4 um device. The selected cell is its access device in series with
* its pull-down. The other columns' lines stay at VDD.
cbl0 bl0 0 16.7f
cblb0 blb0 0 16.7f
cbl15 bl15 0 16.7f
cblb15 blb15 0 16.7f
xpbl0 bl0 prb vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xpblb0 blb0 prb vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xpbl15 bl15 prb vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xpblb15 blb15 prb vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xafar bl15 wl_far cell_far vss sg13_lv_nmos w=0.2u l=0.13u
xnfar cell_far vdd vss vss sg13_lv_nmos w=0.35u l=0.13u
xanear blb0 wl_near cell_near vss sg13_lv_nmos w=0.2u l=0.13u
xnnear cell_near vdd vss vss sg13_lv_nmos w=0.35u l=0.13u

xcol c0 c0b c1 c1b c2 c2b c3 c3b
+ bl0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl15
+ blb0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd blb15
+ dl dlb
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15
+ csb0 csb1 csb2 csb3 csb4 csb5 csb6 csb7 csb8 csb9 csb10 csb11 csb12 csb13 csb14 csb15
+ vdd vss col_periphery

* the sense and write block's load on the data lines, sense amplifier unfired and write driver off
vsae sae 0 0
vwde wde 0 0
vdr dr 0 0
xsense dl dlb prb sae q vdd vss sense_amp
xwrite dr wde dl dlb vdd vss write_driver

.tran 5p 8n

.control
set num_threads=1
save vdd dl dlb bl0 blb0 bl15 blb15 wl_far wl_near cs0 cs15
run
let half = 0.5 * v(vdd)[0]

* a failed measure keeps the value it had, so each starts from one that flags it
let far_time = 0
let near_time = 0
meas tran far_time when v(wl_far)=$&half rise=1
meas tran near_time when v(wl_near)=$&half rise=1
let far_sense = far_time + 0.34n
let near_sense = near_time + 0.34n
let far_dl = -1
let far_dlb = -1
let near_dl = -1
let near_dlb = -1
meas tran far_dl find v(dl) at=$&far_sense
meas tran far_dlb find v(dlb) at=$&far_sense
meas tran near_dl find v(dl) at=$&near_sense
meas tran near_dlb find v(dlb) at=$&near_sense

if far_time > 1n & near_time > 5n & far_dl >= 0 & far_dlb >= 0 & near_dl >= 0 & near_dlb >= 0
  let far_mv = 1000 * (far_dlb - far_dl)
  let near_mv = 1000 * (near_dl - near_dlb)
  let split_mv = far_mv
  if near_mv < far_mv
    let split_mv = near_mv
  end
  print far_mv near_mv split_mv
else
  echo "col_split: a measure found no event"
end
.endc
.end
