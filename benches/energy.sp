* energy: up(r0,w1) over a row and the first access of the next, in functional then test mode
.include benches/include/macro_bench.spice
.include benches/include/clock.spice
.include benches/include/solver.spice
.include build/bench/background_zero.spice
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/energy.vvp"] delay=500p

* 2 x 33 accesses from edge 1 and four no-operation cycles; energy counted from edge 1 to edge 71
.tran 0.5n 712n uic

.control
set filetype=binary
run
write result.raw
.endc
.end
