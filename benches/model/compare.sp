* model comparison: up(r0,w1) across a row change, functional then test mode, on the transistors
.include benches/include/macro_bench.spice
.include benches/include/clock.spice
.include benches/include/solver.spice
.include build/bench/background_zero.spice
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/model_compare.vvp"] delay=500p

* 7 and 11 accesses from edge 1, energy counted from edge 1 to edge 19
.tran 0.5n 188n uic

.control
set filetype=binary
run
write result.raw
.endc
.end
