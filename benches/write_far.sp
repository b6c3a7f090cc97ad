write_far: write of the far cell through the data line, the column mux and the bit line
* t_write_ns runs from WDE at 50% until the far cell's nodes cross, for a write of 1 over 0 and of 0 over 1,
* and margin_ns is what is left of the 0.8 ns write window. The word line rises with WDE, through the same
* kind of buffer, since both leave the delay chain at the start of the window. The data line carries its
* 24 fF, the bit line 11 fF of wire, and the other fifteen cells of the column sit on the bit line with their
* word lines low, holding the far cell's old value. A write counts as an error when the cell does not
* hold the new value 1 ns after the window closes.

.include ../build/cells/bitcell.spice
.param value=1

vdd vdd 0 {vdd}
vss vss 0 0

* controls through kit buffers
vdr dr_source 0 {vdd*value}
xdr dr dr_source vdd vss sg13g2_buf_1
vwde wde_source 0 pwl(0 0 1n 0 1.05n {vdd} 1.8n {vdd} 1.85n 0)
xwde wde wde_source vdd vss sg13g2_buf_1
vprb prb_source 0 pwl(0 0 1n 0 1.05n {vdd})
xprb prb prb_source vdd vss sg13g2_buf_1
vsae sae_source 0 0
xsae sae sae_source vdd vss sg13g2_buf_1
vcs cs_source 0 pwl(0 0 0.5n 0 0.55n {vdd})
xcs cs cs_source vdd vss sg13g2_buf_1
xcsb csb cs_source vdd vss sg13g2_inv_1

* word line: wire and the access gates of the row
vwl wl_source 0 pwl(0 0 1n 0 1.05n {vdd} 1.8n {vdd} 1.85n 0)
xwl wl wl_source vdd vss sg13g2_buf_1
cwl wl 0 20f

xdut dr wde dl dlb vdd vss write_driver

* the sense amplifier sits on the data lines with its isolation open
xsense dl dlb prb sae q vdd vss sense_amp
cq q 0 12f
cdl dl 0 24f
cdlb dlb 0 24f

* selected column-mux gates
xmuxn dl cs bl vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmuxp dl csb bl vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmuxnb dlb cs blb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmuxpb dlb csb blb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* bit lines with sixteen cells, the far one on the word line
cbl bl 0 11f
cblb blb 0 11f
xfar bl blb wl vdd vss bitcell
xcell1 bl blb vss vdd vss bitcell
xcell2 bl blb vss vdd vss bitcell
xcell3 bl blb vss vdd vss bitcell
xcell4 bl blb vss vdd vss bitcell
xcell5 bl blb vss vdd vss bitcell
xcell6 bl blb vss vdd vss bitcell
xcell7 bl blb vss vdd vss bitcell
xcell8 bl blb vss vdd vss bitcell
xcell9 bl blb vss vdd vss bitcell
xcell10 bl blb vss vdd vss bitcell
xcell11 bl blb vss vdd vss bitcell
xcell12 bl blb vss vdd vss bitcell
xcell13 bl blb vss vdd vss bitcell
xcell14 bl blb vss vdd vss bitcell
xcell15 bl blb vss vdd vss bitcell

* precharged lines, and every cell at the far cell's old value
.ic v(dl)={vdd} v(dlb)={vdd} v(bl)={vdd} v(blb)={vdd}
.ic v(xfar.q)={vdd*(1-value)} v(xfar.qb)={vdd*value}
.ic v(xcell1.q)={vdd*(1-value)} v(xcell1.qb)={vdd*value} v(xcell2.q)={vdd*(1-value)} v(xcell2.qb)={vdd*value}
.ic v(xcell3.q)={vdd*(1-value)} v(xcell3.qb)={vdd*value} v(xcell4.q)={vdd*(1-value)} v(xcell4.qb)={vdd*value}
.ic v(xcell5.q)={vdd*(1-value)} v(xcell5.qb)={vdd*value} v(xcell6.q)={vdd*(1-value)} v(xcell6.qb)={vdd*value}
.ic v(xcell7.q)={vdd*(1-value)} v(xcell7.qb)={vdd*value} v(xcell8.q)={vdd*(1-value)} v(xcell8.qb)={vdd*value}
.ic v(xcell9.q)={vdd*(1-value)} v(xcell9.qb)={vdd*value} v(xcell10.q)={vdd*(1-value)} v(xcell10.qb)={vdd*value}
.ic v(xcell11.q)={vdd*(1-value)} v(xcell11.qb)={vdd*value} v(xcell12.q)={vdd*(1-value)} v(xcell12.qb)={vdd*value}
.ic v(xcell13.q)={vdd*(1-value)} v(xcell13.qb)={vdd*value} v(xcell14.q)={vdd*(1-value)} v(xcell14.qb)={vdd*value}
.ic v(xcell15.q)={vdd*(1-value)} v(xcell15.qb)={vdd*value}

.control
save wde xfar.q xfar.qb xcell1.q xcell1.qb xcell15.q xcell15.qb vdd
set write_errors = 0
set other_flips = 0
foreach value 1 0
  alterparam value=$value
  reset
  tran 10p 3n
  let half = v(vdd)[0]/2
  meas tran twde when v(wde)=$&half rise=1
  let cell = v(xfar.q)-v(xfar.qb)
  if $value = 1
    meas tran tcross when cell=0 rise=1
  else
    meas tran tcross when cell=0 fall=1
  end
  meas tran held find cell at=2.85n

  * the other cells of the column must keep their value
  let first_other = v(xcell1.q)-v(xcell1.qb)
  let last_other = v(xcell15.q)-v(xcell15.qb)
  meas tran first_held find first_other at=2.85n
  meas tran last_held find last_other at=2.85n
  if $value = 1
    let wrong = held lt 0.8*v(vdd)[0]
    let flipped = (first_held gt 0) + (last_held gt 0)
  else
    let wrong = held gt -0.8*v(vdd)[0]
    let flipped = (first_held lt 0) + (last_held lt 0)
  end
  let errors_now = $write_errors + wrong
  let flips_now = $other_flips + flipped
  set write_errors = "$&errors_now"
  set other_flips = "$&flips_now"
  let write_time = tcross - twde
  if $value = 1
    set write_one = "$&write_time"
  else
    set write_zero = "$&write_time"
  end
  destroy all
end
let t_write1_ns = 1e9*$write_one
let t_write0_ns = 1e9*$write_zero
let t_write_ns = max(t_write1_ns, t_write0_ns)
let margin_ns = 0.8 - t_write_ns
let write_errors = $write_errors
let other_flips = $other_flips
print t_write1_ns t_write0_ns t_write_ns margin_ns write_errors other_flips
.endc
