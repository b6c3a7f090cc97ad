* rw_pattern: a pattern written and read back in functional and test mode
.include benches/include/macro_bench.spice
.include benches/include/clock.spice
.include benches/include/solver.spice
.include build/bench/background_rows.spice
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/rw_pattern.vvp"] delay=500p

* 27 steps, the last one strobed at edge 28
.tran 0.5n 285n uic

.control
set filetype=binary
run
write result.raw
.endc
.end
