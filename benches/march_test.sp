* march_test: March C- from the BIST over words 12 to 19, test mode
.include benches/include/macro_bench.spice
.include benches/include/clock.spice
.include benches/include/solver.spice
.include build/bench/background_checker.spice
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/march_test.vvp"] delay=500p

* 80 accesses after the BIST starts, the last read strobed at edge 81
.tran 0.5n 825n uic

.control
set filetype=binary
run
write result.raw
.endc
.end
