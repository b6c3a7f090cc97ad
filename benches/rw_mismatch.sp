* rw_mismatch: write and read of both values on the far cell under mismatch
.include benches/include/macro_bench.spice
.include benches/include/clock.spice
.include benches/include/solver.spice
.include build/bench/background_zero.spice
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/rw_mismatch.vvp"] delay=500p

* 6 steps, the last read strobed at edge 7
.tran 0.5n 75n uic

.control
set filetype=binary
run
write result.raw
.endc
.end
