* access: clock edge to Q of the far row, each value read after a write of the other
.include benches/include/macro_bench.spice
.include benches/include/clock.spice
.include benches/include/solver.spice
.include build/bench/background_zero.spice
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/access.vvp"] delay=500p

* the temperature the simulator used, printed for the hot row that raises it
btemperature temperature 0 v=temper
.save temperature

* 6 accesses
.tran 0.1n 75n uic

.control
set filetype=binary
run
meas tran temperature_c find v(temperature) at=1n
write result.raw
.endc
.end
