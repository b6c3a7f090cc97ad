* power: functional mode at 100 MHz, alternating write and read over varied addresses
.include benches/include/macro_bench.spice
.include benches/include/clock.spice
.include benches/include/solver.spice
.include build/bench/background_checker.spice
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/power.vvp"] delay=500p

* 20 accesses from edge 1, power averaged from edge 1 to edge 21
.tran 0.5n 215n uic

.control
set filetype=binary
run
write result.raw
.endc
.end
