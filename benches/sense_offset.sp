sense_offset: offset, resolution, SAE to Q and data-line restore of the sense amplifier
* t_resolve_ns runs from SAE at 50% until the losing latch node falls to 10% of VDD, and t_q_ns until Q
* crosses 50%, both at a 90 mV split. t_restore_ns runs from PRB falling through 50% until the written line
* is back at VDD - 50 mV. offset_mv is the split v(DL) - v(DLB) at SAE at which the decision flips.

.param first_read=-1 read_current=3.2u
.param first_read_current=8u

vdd vdd 0 {vdd}
vss vss 0 0

* controls through kit buffers: a read that sets Q to the opposite value, a write of the value to be read,
* and the measured read
vprb prb_source 0 pwl(0 0 1n 0 1.05n {vdd} 2.6n {vdd} 2.65n 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0
+ 6n 0 6.05n {vdd} 7.6n {vdd} 7.65n 0)
xprb prb prb_source vdd vss sg13g2_buf_1
vsae sae_source 0 pwl(0 0 2n 0 2.05n {vdd} 2.5n {vdd} 2.55n 0 7n 0 7.05n {vdd} 7.5n {vdd} 7.55n 0)
xsae sae sae_source vdd vss sg13g2_buf_1
vwde wde_source 0 pwl(0 0 3.1n 0 3.15n {vdd} 3.9n {vdd} 3.95n 0)
xwde wde wde_source vdd vss sg13g2_buf_1
vdr dr_source 0 {vdd*(1-first_read)/2}
xdr dr dr_source vdd vss sg13g2_buf_1

* data lines: wire, sixteen mux junctions and the selected bit line
cdl dl 0 24f
cdlb dlb 0 24f

* The selected cell is a current source on the falling line, so the split at SAE can be set and searched.
* first_read is the sign of the first read, read_current is signed and positive discharges DLB.
idl dl 0 pwl(0 0 1.1n 0 1.15n {max(-first_read,0)*first_read_current}
+ 2.1n {max(-first_read,0)*first_read_current} 2.15n 0
+ 6.1n 0 6.15n {max(-read_current,0)} 7.1n {max(-read_current,0)} 7.15n 0)
idlb dlb 0 pwl(0 0 1.1n 0 1.15n {max(first_read,0)*first_read_current}
+ 2.1n {max(first_read,0)*first_read_current} 2.15n 0
+ 6.1n 0 6.15n {max(read_current,0)} 7.1n {max(read_current,0)} 7.15n 0)

xdut dl dlb prb sae q vdd vss sense_amp
xwrite dr wde dl dlb vdd vss write_driver

* Q drives a kit flip-flop and 10 fF of wire
xcapture captured captured_b clock_off q vdd vdd vss sg13g2_dfrbp_1
vclock_off clock_off 0 0
cq q 0 10f

.ic v(dl)={vdd} v(dlb)={vdd}

.control
save dl dlb sae prb q vdd xdut.latch xdut.latch_b

* read of each value at a 90 mV split, after a write of that value
set read_errors = 0
set write_upsets = 0
foreach value 1 -1
  set amplitude = 3.2e-6

  * the second pass runs at the current that gave 90 mV in the first
  foreach pass 1 2
    let first_value = -$value
    let current_value = $value*$amplitude
    alterparam first_read=$&first_value
    alterparam read_current=$&current_value
    reset
    tran 10p 9n
    let half = v(vdd)[0]/2
    meas tran tsae when v(sae)=$&half rise=2
    let split_now = v(dl)-v(dlb)
    meas tran split find split_now at=tsae
    let next = $amplitude*0.09/abs(split)
    set amplitude = "$&next"
  end

  let low = 0.1*v(vdd)[0]
  let restored = v(vdd)[0] - 0.05
  meas tran tprb when v(prb)=$&half fall=2
  meas tran q_first find v(q) at=2.9n
  meas tran q_written find v(q) at=5.9n
  meas tran q_read find v(q) at=8.9n
  meas tran tq when v(q)=$&half cross=1 from=$&tsae
  if $value = 1
    meas tran tresolve when v(xdut.latch_b)=$&low fall=1 from=$&tsae
    meas tran written find v(dlb) at=tprb
    meas tran trestore when v(dlb)=$&restored rise=1 from=$&tprb
    let wrong = (q_first gt low) + (q_read lt 0.9*v(vdd)[0])
  else
    meas tran tresolve when v(xdut.latch)=$&low fall=1 from=$&tsae
    meas tran written find v(dl) at=tprb
    meas tran trestore when v(dl)=$&restored rise=1 from=$&tprb
    let wrong = (q_first lt 0.9*v(vdd)[0]) + (q_read gt low)
  end

  * a write must leave Q within 10% of VDD of where the first read put it
  let upset = abs(q_written - q_first) gt low
  let errors_now = $read_errors + wrong
  let upsets_now = $write_upsets + upset
  set read_errors = "$&errors_now"
  set write_upsets = "$&upsets_now"
  let resolve_time = tresolve - tsae
  let q_time = tq - tsae
  let restore_time = trestore - tprb
  let split_size = 1e3*abs(split)
  let written_size = 1e3*written
  if $value = 1
    set resolve_one = "$&resolve_time"
    set q_one = "$&q_time"
    set restore_one = "$&restore_time"
    set split_one = "$&split_size"
    set written_one = "$&written_size"
  else
    set resolve_zero = "$&resolve_time"
    set q_zero = "$&q_time"
    set restore_zero = "$&restore_time"
    set split_zero = "$&split_size"
    set written_zero = "$&written_size"
  end
  destroy all
end

* offset: binary search of the signed read current, decided on the latch nodes before SAE falls
set low_current = -8e-6
set high_current = 8e-6
set split_low = 0
set split_high = 0
set found_low = 0
set found_high = 0
let step = 0
while step lt 14
  let middle = ($low_current + $high_current)/2
  alterparam first_read=-1
  alterparam read_current=$&middle
  reset
  tran 10p 7.5n
  let half = v(vdd)[0]/2
  meas tran tsae when v(sae)=$&half rise=2
  let split_now = v(dl)-v(dlb)
  meas tran split find split_now at=tsae
  let latch_difference = v(xdut.latch)-v(xdut.latch_b)
  meas tran decision find latch_difference at=7.45n
  if decision gt 0
    set high_current = "$&middle"
    set split_high = "$&split"
    set found_high = 1
  else
    set low_current = "$&middle"
    set split_low = "$&split"
    set found_low = 1
  end
  set step_done = "$&step"
  destroy all
  let step = $step_done + 1
end

* a search that never saw both decisions prints the offset as failed
let both = $found_low*$found_high
if both
  let offset_mv = 1e3*($split_low + $split_high)/2
  print offset_mv
else
  echo "offset_mv = failed"
end
let t_resolve_ns = 1e9*max($resolve_one, $resolve_zero)
let t_q_ns = 1e9*max($q_one, $q_zero)
let t_restore_ns = 1e9*max($restore_one, $restore_zero)
let split_mv = min($split_one, $split_zero)
let written_line_mv = max($written_one, $written_zero)
let read_errors = $read_errors
let write_upsets = $write_upsets
print t_resolve_ns t_q_ns t_restore_ns split_mv written_line_mv read_errors write_upsets
.endc
