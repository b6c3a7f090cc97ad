sense_split: reads at a small data-line split after a write of the other value, drawn sense and write block
* Each value is read from a 15 mV split that the selected cell builds on DL and DLB before SAE, after
* a read that sets Q to the other value and a write of the other value, whose residue on the data lines
* works against the read. read_errors counts wrong values of Q. offset_mv is the split v(DL) - v(DLB)
* at SAE at which the latch's decision flips, found in the same sequence for a read of 1 and judged on
* the latch nodes. sae_pulse_ns is the width of SAE at half the supply.

.param value=1 read_current=0.5u
.param first_current=8u stage_load=1.6f

vdd vdd 0 {vdd}
vss vss 0 0

* A read that sets Q to the other value, a write of the other value and the read at the small split.
* SAE rises with fire and falls three delay stages later, as the macro's delay chain holds it from 6d to
* 9d. The stages copy the chain's long-gate inverter, each loaded to the chain's stage delay of about
* 0.2 ns at tt_1p20V_25C (1.6 fF gives 0.6 ns there), so that the pulse follows the corner as the
* macro's does.
vprb prb_source 0 pwl(0 0 1n 0 1.05n {vdd} 3.1n {vdd} 3.15n 0 3.3n 0 3.35n {vdd} 4.3n {vdd} 4.35n 0
+ 6n 0 6.05n {vdd} 8.1n {vdd} 8.15n 0)
xprb prb prb_source vdd vss sg13g2_buf_1
vfire fire 0 pwl(0 0 2n 0 2.05n {vdd} 3.2n {vdd} 3.25n 0 7n 0 7.05n {vdd} 8.2n {vdd} 8.25n 0)
xstage1p late1 fire vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xstage1n late1 fire vss vss sg13_lv_nmos w=0.15u l=0.5u
xstage2p late2 late1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xstage2n late2 late1 vss vss sg13_lv_nmos w=0.15u l=0.5u
xstage3p late_b late2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xstage3n late_b late2 vss vss sg13_lv_nmos w=0.15u l=0.5u
cstage1 late1 0 {stage_load}
cstage2 late2 0 {stage_load}
cstage3 late_b 0 {stage_load}
xsaeb sae_b fire late_b vdd vss sg13g2_nand2_1
xsae sae sae_b vdd vss sg13g2_inv_1
vwde wde_source 0 pwl(0 0 3.4n 0 3.45n {vdd} 4.2n {vdd} 4.25n 0)
xwde wde wde_source vdd vss sg13g2_buf_1
vdr dr_source 0 {vdd*(1-value)/2}
xdr dr dr_source vdd vss sg13g2_buf_1

* data lines as the column periphery loads them: wire, sixteen mux junctions and the selected bit line
cdl dl 0 24f
cdlb dlb 0 24f

* The selected cell is a current source on the falling line: DL for a read of 0 (value -1), DLB for a
* read of 1 (value 1). read_current is signed like value.
idl dl 0 pwl(0 0 1.1n 0 1.15n {max(value,0)*first_current} 2.1n {max(value,0)*first_current} 2.15n 0
+ 6.1n 0 6.15n {max(-read_current,0)} 7.1n {max(-read_current,0)} 7.15n 0)
idlb dlb 0 pwl(0 0 1.1n 0 1.15n {max(-value,0)*first_current} 2.1n {max(-value,0)*first_current} 2.15n 0
+ 6.1n 0 6.15n {max(read_current,0)} 7.1n {max(read_current,0)} 7.15n 0)

xdut dl dlb prb sae dr wde q vdd vss sense_write

* Q drives a kit flip-flop and 10 fF of wire
xcapture captured captured_b clock_off q vdd vdd vss sg13g2_dfrbp_1
vclock_off clock_off 0 0
cq q 0 10f

.ic v(dl)={vdd} v(dlb)={vdd}

.control
set num_threads=1
save dl dlb sae q xdut.xsense.latch xdut.xsense.latch_b

* The first pass finds the current that builds 15 mV from where the lines stand as the cell starts,
* the second reads with it.
set read_errors = 0
set lost = 0
foreach value 1 -1
  set current = 0.5e-6
  foreach pass 1 2
    let signed_current = $value*$current
    alterparam value=$value
    alterparam read_current=$&signed_current
    reset
    tran 10p 9.5n
    let half = v(vdd)[0]/2
    let tsae = -1
    meas tran tsae when v(sae)=$&half rise=2
    if tsae < 0
      set lost = 1
      let tsae = 7.05e-9
    end
    let split_now = v(dl)-v(dlb)
    meas tran start find split_now at=6.1n
    meas tran split find split_now at=tsae
    let tsae_end = -1
    meas tran tsae_end when v(sae)=$&half fall=2
    if tsae_end < 0
      set lost = 1
    end
    let built = abs(split - start)
    let next = $current*0.015/built
    set current = "$&next"
  end
  meas tran q_first find v(q) at=3.3n
  meas tran q_read find v(q) at=9.4n
  let high = 0.9*v(vdd)[0]
  let low = 0.1*v(vdd)[0]
  if $value = 1
    let wrong = (q_first gt low) + (q_read lt high)
  else
    let wrong = (q_first lt high) + (q_read gt low)
  end
  let built_mv = 1e3*built
  let pulse_ns = 1e9*(tsae_end - tsae)
  set sae_pulse = "$&pulse_ns"
  let residue_mv = 1e3*start
  if $value = 1
    set built_one = "$&built_mv"
    set residue_one = "$&residue_mv"
    set current_one = "$current"
  else
    set built_zero = "$&built_mv"
    set residue_zero = "$&residue_mv"
  end
  let errors_now = $read_errors + wrong
  set read_errors = "$&errors_now"
  destroy all
end

* offset: binary search of the read current for a read of 1, judged on the latch nodes 0.25 ns after SAE
* The search spans four times the 15 mV current either way.
let bound = 4*$current_one
set low_current = "-$&bound"
set high_current = "$&bound"
set split_low = 0
set split_high = 0
set found_low = 0
set found_high = 0
let step = 0
while step lt 10
  let middle = ($low_current + $high_current)/2
  alterparam value=1
  alterparam read_current=$&middle
  reset
  tran 10p 9.5n
  let half = v(vdd)[0]/2
  let tsae = -1
  meas tran tsae when v(sae)=$&half rise=2
  if tsae < 0
    set lost = 1
    let tsae = 7.05e-9
  end
  let split_now = v(dl)-v(dlb)
  meas tran split find split_now at=tsae
  let latch_difference = v(xdut.xsense.latch)-v(xdut.xsense.latch_b)
  let decide_at = tsae + 0.25e-9
  meas tran decision find latch_difference at=$&decide_at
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

* a search that never saw both values, or a lost SAE edge, prints its figure as failed
let both = $found_low*$found_high
if both
  let offset_mv = 1e3*($split_low + $split_high)/2
  print offset_mv
else
  echo "offset_mv = failed"
end
if $lost
  echo "read_errors = failed"
else
  let read_errors = $read_errors
  print read_errors
end
let built_one_mv = $built_one
let built_zero_mv = $built_zero
let residue_one_mv = $residue_one
let residue_zero_mv = $residue_zero
let sae_pulse_ns = $sae_pulse
print built_one_mv built_zero_mv residue_one_mv residue_zero_mv sae_pulse_ns
.endc
.end
