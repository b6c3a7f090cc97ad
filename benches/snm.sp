* bit cell read static noise margin
.include build/cells/bitcell_half.spice

* read condition, word line and bit line at the supply
vsupply vdd 0 {vdd}
vinput in 0 0

* loop opened, both halves swept from one input
xleft in q vdd vdd vdd 0 bitcell_half
xright in qb vdd vdd vdd 0 bitcell_half

.dc vinput 0 {vdd} 1m

.control
set wr_singlescale
set wr_vecnames
run
wrdata snm_curves.txt v(q) v(qb)
.endc

.end
