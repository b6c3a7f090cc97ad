dff_timing: setup, hold and clock to output at the macro pins, through the clock gate and the registers
* Setup and hold are the shortest data-to-clock and clock-to-data intervals at the macro's pins for which
* the new value is still captured. An address is captured when AR0 crosses 50% within 1.1 times its nominal
* clock to Q and keeps the value. A CE captured high gives GCLK above 50% within 1.1 times the nominal clock
* to GCLK, staying there until the clock falls and back below 10% of VDD at the end, and CER captured high
* by the address rule. A CE captured low keeps GCLK below 10% of VDD through the cycle and gives CER captured
* low. Nominal delays have the data settled 1 ns either side of the edge. Each figure is the worse of rising
* and falling data.

.include build/cells/dff.spice
.include build/cells/input_delay.spice
.include build/cells/clock_gate.spice
.include build/cells/inv.spice
.include build/cells/inv_drive.spice
.include build/cells/nand2.spice
.include build/cells/delay_inv.spice
.include spice/registers.spice

.param tsetup=1n thold=1n rising=1 ce_moves=0

vdd vdd 0 {vdd}
vss vss 0 0

* The first clock pulse is short, so that no data edge of the searches falls near a clock edge. It stores
* the opposite value, and the second rising edge is measured.
vclk clk_source 0 pwl(0 0 1n 0 1.04n {vdd} 1.6n {vdd} 1.64n 0 3n 0 3.04n {vdd} 4.3n {vdd} 4.34n 0)
xclk clk clk_source vdd vss sg13g2_buf_1

* A0 moves with CE held high, or CE moves with A0 held low
va0 a0_source 0 pwl(0 {vdd*(1-ce_moves)*(1-rising)} {3n-tsetup} {vdd*(1-ce_moves)*(1-rising)}
+ {3n-tsetup+40p} {vdd*(1-ce_moves)*rising} {3n+thold} {vdd*(1-ce_moves)*rising}
+ {3n+thold+40p} {vdd*(1-ce_moves)*(1-rising)})
xa0 a0 a0_source vdd vss sg13g2_buf_1
vce ce_source 0 pwl(0 {vdd*(1-ce_moves*rising)} {3n-tsetup} {vdd*(1-ce_moves*rising)}
+ {3n-tsetup+40p} {vdd*(1-ce_moves+ce_moves*rising)} {3n+thold} {vdd*(1-ce_moves+ce_moves*rising)}
+ {3n+thold+40p} {vdd*(1-ce_moves*rising)})
xce ce ce_source vdd vss sg13g2_buf_1

* the other inputs stay low
xdut clk ce vss vss vss vss vss vss vss vss a0 vss vss
+ gclk ar0 arb0 ar1 arb1 ar2 arb2 ar3 arb3 ar4 arb4 ar5 arb5 ar6 arb6 ar7 arb7
+ wer werb dr lpr vdd vss registers

* GCLK load of the row decoder, the first delay stage and the precharge gate
* The chain's last tap, the gate's other input, is high while the chain rests, so it is tied high here.
xchain1 gclk chain1 vdd vss delay_inv
xchain2 chain1 chain2 vdd vss delay_inv
xact gclk vdd actb vdd vss nand2
xprb actb prb vdd vss inv_drive

* decoder gates on AR0 and ARB0, three kit inverters of 2.9 fF each by the typical Liberty
xar0load1 ar0load1 ar0 vdd vss sg13g2_inv_1
xar0load2 ar0load2 ar0 vdd vss sg13g2_inv_1
xar0load3 ar0load3 ar0 vdd vss sg13g2_inv_1
xarb0load1 arb0load1 arb0 vdd vss sg13g2_inv_1
xarb0load2 arb0load2 arb0 vdd vss sg13g2_inv_1
xarb0load3 arb0load3 arb0 vdd vss sg13g2_inv_1

.control
set num_threads=1
save clk a0 ce gclk ar0 arb0 xdut.cer vdd

* nominal delays, A0 moving and then CE moving
foreach moves 0 1
  foreach rising 1 0
    alterparam ce_moves=$moves
    alterparam rising=$rising
    alterparam tsetup=1n
    alterparam thold=1n
    reset
    tran 5p 5.8n 0 10p
    let half = v(vdd)[0]/2
    meas tran clock_edge when v(clk)=$&half rise=2
    if $moves = 0
      if $rising = 1
        meas tran q_edge when v(ar0)=$&half rise=1 from=2.5n
        meas tran qb_edge when v(arb0)=$&half fall=1 from=2.5n
      else
        meas tran q_edge when v(ar0)=$&half fall=1 from=2.5n
        meas tran qb_edge when v(arb0)=$&half rise=1 from=2.5n
      end
      let delay = q_edge - clock_edge
      let delay_b = qb_edge - clock_edge
      if $rising = 1
        set clk_q_rise = "$&delay"
        set clk_qb_rise = "$&delay_b"
      else
        set clk_q_fall = "$&delay"
        set clk_qb_fall = "$&delay_b"
      end
    else
      if $rising = 1
        meas tran gclk_edge when v(gclk)=$&half rise=1 from=2.5n
        meas tran cer_edge when v(xdut.cer)=$&half rise=1 from=2.5n
        let delay = gclk_edge - clock_edge
        let delay_cer = cer_edge - clock_edge
        set clk_gclk = "$&delay"
        set clk_cer_rise = "$&delay_cer"
      else
        meas tran cer_edge when v(xdut.cer)=$&half fall=1 from=2.5n
        let delay_cer = cer_edge - clock_edge
        set clk_cer_fall = "$&delay_cer"
      end
    end
    destroy all
  end
end

* binary searches, kind 1 for setup and 2 for hold
foreach moves 0 1
  foreach kind 1 2
    foreach rising 1 0
      if $rising = 1
        set q_nominal = $clk_q_rise
        set cer_nominal = $clk_cer_rise
      else
        set q_nominal = $clk_q_fall
        set cer_nominal = $clk_cer_fall
      end
      set low = -0.4e-9
      set high = 0.8e-9
      set found = 0
      set best = 0
      let step = 0
      while step lt 11
        let middle = ($low + $high)/2
        alterparam ce_moves=$moves
        alterparam rising=$rising
        if $kind = 1
          alterparam tsetup=$&middle
          alterparam thold=1n
        else
          alterparam tsetup=1n
          alterparam thold=$&middle
        end
        reset
        tran 5p 5.8n 0 10p
        let half = v(vdd)[0]/2
        let tenth = v(vdd)[0]/10
        meas tran clock_edge when v(clk)=$&half rise=2
        meas tran clock_fall when v(clk)=$&half fall=2
        if $moves = 0
          meas tran data_edge when v(a0)=$&half cross=$kind from=1.5n
        else
          meas tran data_edge when v(ce)=$&half cross=$kind from=1.5n
        end
        if $kind = 1
          let interval = clock_edge - data_edge
        else
          let interval = data_edge - clock_edge
        end

        * address through the gated register
        if $moves = 0
          let q_time = clock_edge + 1.1*$q_nominal
          meas tran q_check find v(ar0) at=$&q_time
          meas tran q_end find v(ar0) at=5.7n
          if $rising = 1
            let pass = (q_check gt half) & (q_end gt half)
          else
            let pass = (q_check lt half) & (q_end lt half)
          end
        end

        * CE through the clock gate and the CE register
        if $moves = 1
          let cer_time = clock_edge + 1.1*$cer_nominal
          meas tran cer_check find v(xdut.cer) at=$&cer_time
          meas tran cer_end find v(xdut.cer) at=5.7n
          if $rising = 1
            let gclk_time = clock_edge + 1.1*$clk_gclk
            meas tran gclk_check find v(gclk) at=$&gclk_time
            meas tran gclk_low min v(gclk) from=$&gclk_time to=$&clock_fall
            meas tran gclk_end find v(gclk) at=5.7n
            let pass = (gclk_check gt half) & (gclk_low gt half) & (gclk_end lt tenth)
            let pass = pass & (cer_check gt half) & (cer_end gt half)
          else
            meas tran gclk_peak max v(gclk) from=2.4n to=5.7n
            let pass = (gclk_peak lt tenth) & (cer_check lt half) & (cer_end lt half)
          end
        end

        if pass
          set high = "$&middle"
          set best = "$&interval"
          set found = 1
        else
          set low = "$&middle"
        end
        set step_done = "$&step"
        destroy all
        let step = $step_done + 1
      end
      if $rising = 1
        set best_rise = $best
        set found_rise = $found
      end
    end

    * a search that never passed prints its figure as failed
    if $moves = 0
      set figure = setup_ns
      if $kind = 2
        set figure = hold_ns
      end
    else
      set figure = ce_setup_ns
      if $kind = 2
        set figure = ce_hold_ns
      end
    end
    let both = $found_rise*$found
    if both
      let {$figure} = 1e9*max($best_rise, $best)
      print {$figure}
    else
      echo "$figure = failed"
    end
    destroy all
  end
end

let clk_q_ns = 1e9*max($clk_q_rise, $clk_q_fall)
let clk_qb_ns = 1e9*max($clk_qb_rise, $clk_qb_fall)
let clk_gclk_ns = 1e9*$clk_gclk
let clk_cer_ns = 1e9*max($clk_cer_rise, $clk_cer_fall)
print clk_q_ns clk_qb_ns clk_gclk_ns clk_cer_ns
.endc
