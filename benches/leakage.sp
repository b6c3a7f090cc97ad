* leakage: array standby current after writes, taken at the quiet end of a no-operation cycle
.include benches/include/macro_bench.spice
.include benches/include/clock.spice
.include build/bench/background_checker.spice
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/leakage.vvp"] delay=500p

* four writes, then no-operation cycles; the current is averaged over the 2 ns before edge 8
.tran 0.5n 84.9n uic

.control
set filetype=binary
run
write result.raw
.endc
.end
