* model characterisation: periphery energy of each operation, line swings and access time on row 5
.include benches/include/macro_bench.spice
.include benches/include/clock.spice
.include benches/include/solver.spice
.include build/bench/background_zero.spice
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/model_characterise.vvp"] delay=500p

.save xdut.bl0 xdut.bl1 xdut.bl2 xdut.bl3 xdut.bl4 xdut.bl5 xdut.bl6 xdut.bl7
.save xdut.bl8 xdut.bl9 xdut.bl10 xdut.bl11 xdut.bl12 xdut.bl13 xdut.bl14 xdut.bl15
.save xdut.blb0 xdut.blb1 xdut.blb2 xdut.blb3 xdut.blb4 xdut.blb5 xdut.blb6 xdut.blb7
.save xdut.blb8 xdut.blb9 xdut.blb10 xdut.blb11 xdut.blb12 xdut.blb13 xdut.blb14 xdut.blb15

* eight accesses from edge 1, the last one closed by edge 9
.tran 0.5n 88n uic

.control
set filetype=binary
run
write result.raw
.endc
.end
