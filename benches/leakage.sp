* leakage: standby current of the macro with the clock held low after four writes and a no-operation cycle
.include benches/include/macro_bench.spice
.include build/bench/background_checker.spice
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/leakage.vvp"] delay=500p

* the clock of benches/include/clock.spice stopped after five edges, low from 50 ns on
vclock clock 0 pulse(0 {vdd} 4.975n 50p 50p 4.95n 10n 5)

* The trapezoidal rule kept the supply current ringing from point to point after the last edge, by
* 11 uA at tt_1p20V_25C, so this deck integrates with gear. Gear takes about 40% more time points over
* the five clock cycles.
.options method=gear

* After the clock stops, the supply current at tt_1p20V_25C falls from 30 nA to 14 nA over about 5 us,
* in the precharge row and the periphery, while the array's own current stays flat. The figures
* average the last 5 us of the run, and the 100 ns step limit puts at least 50 points into that window.
.tran 0.5n 10u 0 100n uic

.control
set filetype=binary
run
write result.raw
rusage traniter tranpoints trantime
.endc
.end
