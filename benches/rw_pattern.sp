* rw_pattern: a pattern written and read back in functional and test mode
.include benches/include/macro_bench.spice
.include benches/include/clock.spice
.include benches/include/solver.spice
.include build/bench/background_rows.spice
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/rw_pattern.vvp"] delay=500p

* 24 accesses, the last one strobed at edge 25
.tran 0.5n 255n uic

.control
set filetype=binary
run
write result.raw
.endc
.end
