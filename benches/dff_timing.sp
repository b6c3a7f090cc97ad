dff_timing: setup, hold and clock to Q of the input register
* Setup and hold are the shortest data-to-clock and clock-to-data intervals at the cell's pins for which Q
* still crosses 50% within 1.1 times the nominal clock to Q and keeps the captured value. The nominal clock
* to Q has the data settled 1 ns either side of the edge. Each figure is the worse of rising and falling data.

.param tsetup=1n thold=1n rising=1

vdd vdd 0 {vdd}
vss vss 0 0

* clock and data through kit buffers, the first edge stores the opposite value
vclk clk_source 0 pulse(0 {vdd} 1n 40p 40p 1n 2n)
xclk clk clk_source vdd vss sg13g2_buf_1
vd d_source 0 pwl(0 {vdd*(1-rising)} {3n-tsetup} {vdd*(1-rising)} {3n-tsetup+40p} {vdd*rising}
+ {3n+thold} {vdd*rising} {3n+thold+40p} {vdd*(1-rising)})
xd d d_source vdd vss sg13g2_buf_1

xdut d clk q qb vdd vss dff

* about 8 fF of decoder gates on each output
xq1 q1 q vdd vss sg13g2_inv_1
xq2 q2 q vdd vss sg13g2_inv_1
xqb1 qb1 qb vdd vss sg13g2_inv_1
xqb2 qb2 qb vdd vss sg13g2_inv_1

.control
save clk d q qb vdd

* nominal clock to Q and to QB
foreach rising 1 0
  alterparam rising=$rising
  alterparam tsetup=1n
  alterparam thold=1n
  reset
  tran 5p 4.5n
  let half = v(vdd)[0]/2
  meas tran tclk when v(clk)=$&half rise=2
  if $rising = 1
    meas tran tq when v(q)=$&half rise=1 from=2.5n
    meas tran tqb when v(qb)=$&half fall=1 from=2.5n
  else
    meas tran tq when v(q)=$&half fall=1 from=2.5n
    meas tran tqb when v(qb)=$&half rise=1 from=2.5n
  end
  let delay = tq - tclk
  let delay_b = tqb - tclk
  if $rising = 1
    set clk_q_rise = "$&delay"
    set clk_qb_rise = "$&delay_b"
  else
    set clk_q_fall = "$&delay"
    set clk_qb_fall = "$&delay_b"
  end
  destroy all
end

* binary searches, kind 1 for setup and 2 for hold
foreach kind 1 2
  foreach rising 1 0
    if $rising = 1
      set clk_q_nominal = $clk_q_rise
    else
      set clk_q_nominal = $clk_q_fall
    end
    set low = -0.4e-9
    set high = 0.8e-9
    set found = 0
    set best = 0
    let step = 0
    while step lt 11
      let middle = ($low + $high)/2
      alterparam rising=$rising
      if $kind = 1
        alterparam tsetup=$&middle
        alterparam thold=1n
      else
        alterparam tsetup=1n
        alterparam thold=$&middle
      end
      reset
      tran 5p 4.5n
      let half = v(vdd)[0]/2
      meas tran tclk when v(clk)=$&half rise=2
      if $kind = 1
        meas tran td when v(d)=$&half cross=1 from=1.5n
        let interval = tclk - td
      else
        meas tran td when v(d)=$&half cross=2 from=1.5n
        let interval = td - tclk
      end
      let tcheck = tclk + 1.1*$clk_q_nominal
      meas tran qcheck find v(q) at=$&tcheck
      meas tran qend find v(q) at=4.4n
      if $rising = 1
        let pass = (qcheck gt half) & (qend gt half)
      else
        let pass = (qcheck lt half) & (qend lt half)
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
    if $kind = 1
      if $rising = 1
        set setup_rise = $best
        set setup_found = $found
      else
        set setup_fall = $best
        let both = $setup_found*$found
        set setup_found = "$&both"
      end
    else
      if $rising = 1
        set hold_rise = $best
        set hold_found = $found
      else
        set hold_fall = $best
        let both = $hold_found*$found
        set hold_found = "$&both"
      end
    end
  end
end

* a search that never passed prints its figure as failed
if $setup_found = 1
  let setup_ns = 1e9*max($setup_rise, $setup_fall)
  print setup_ns
else
  echo "setup_ns = failed"
end
if $hold_found = 1
  let hold_ns = 1e9*max($hold_rise, $hold_fall)
  print hold_ns
else
  echo "hold_ns = failed"
end
let clk_q_ns = 1e9*max($clk_q_rise, $clk_q_fall)
let clk_qb_ns = 1e9*max($clk_qb_rise, $clk_qb_fall)
print clk_q_ns clk_qb_ns
.endc
