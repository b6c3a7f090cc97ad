* energy: up(r0,w1) over a row and the first access of the next, in functional then test mode
.include benches/include/macro_bench.spice
.include benches/include/clock.spice
.include build/bench/background_zero.spice
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/energy.vvp"] delay=500p

* With the extracted core this run stopped at 576 ns with a time step too small at Q, as SAE fired.
* A 10 Gohm shunt on every node carries it through and adds under 3 fJ an operation.
.options rshunt=1e10

* 2 x 33 accesses from edge 1, energy counted from edge 1 to edge 67
.tran 0.5n 680n uic

.control
set filetype=binary
run
write result.raw
.endc
.end
