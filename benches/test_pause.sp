* test_pause: the clock held low between two test-mode accesses of one row, and the row read back
.include benches/include/macro_bench.spice
.include benches/include/solver.spice
.include build/bench/background_zero.spice
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/test_pause.vvp"] delay=500p
.save xdut.bl0 xdut.bl1 xdut.bl2 xdut.bl3 xdut.bl4 xdut.bl5 xdut.bl6 xdut.bl7
.save xdut.bl8 xdut.bl9 xdut.bl10 xdut.bl11 xdut.bl12 xdut.bl13 xdut.bl14 xdut.bl15
.save xdut.blb0 xdut.blb1 xdut.blb2 xdut.blb3 xdut.blb4 xdut.blb5 xdut.blb6 xdut.blb7
.save xdut.blb8 xdut.blb9 xdut.blb10 xdut.blb11 xdut.blb12 xdut.blb13 xdut.blb14 xdut.blb15

* one pause in each row, each lengthening the low phase before the row's third access
.param pause1=100n pause2=500n pause3=1u pause4=2u pause5=5u pause6=20u

* rising edges at 50%, 10 ns apart except across the pauses
.param e1=5n e2={e1+10n} e3={e2+10n+pause1} e4={e3+10n}
.param e5={e4+10n} e6={e5+10n} e7={e6+10n+pause2} e8={e7+10n}
.param e9={e8+10n} e10={e9+10n} e11={e10+10n+pause3} e12={e11+10n}
.param e13={e12+10n} e14={e13+10n} e15={e14+10n+pause4} e16={e15+10n}
.param e17={e16+10n} e18={e17+10n} e19={e18+10n+pause5} e20={e19+10n}
.param e21={e20+10n} e22={e21+10n} e23={e22+10n+pause6} e24={e23+10n}
.param e25={e24+10n}

* the clock of benches/include/clock.spice with the pauses, high for 5 ns after each edge
vclock clock 0 pwl(0 0
+ {e1-25p} 0 {e1+25p} {vdd} {e1+4.975n} {vdd} {e1+5.025n} 0
+ {e2-25p} 0 {e2+25p} {vdd} {e2+4.975n} {vdd} {e2+5.025n} 0
+ {e3-25p} 0 {e3+25p} {vdd} {e3+4.975n} {vdd} {e3+5.025n} 0
+ {e4-25p} 0 {e4+25p} {vdd} {e4+4.975n} {vdd} {e4+5.025n} 0
+ {e5-25p} 0 {e5+25p} {vdd} {e5+4.975n} {vdd} {e5+5.025n} 0
+ {e6-25p} 0 {e6+25p} {vdd} {e6+4.975n} {vdd} {e6+5.025n} 0
+ {e7-25p} 0 {e7+25p} {vdd} {e7+4.975n} {vdd} {e7+5.025n} 0
+ {e8-25p} 0 {e8+25p} {vdd} {e8+4.975n} {vdd} {e8+5.025n} 0
+ {e9-25p} 0 {e9+25p} {vdd} {e9+4.975n} {vdd} {e9+5.025n} 0
+ {e10-25p} 0 {e10+25p} {vdd} {e10+4.975n} {vdd} {e10+5.025n} 0
+ {e11-25p} 0 {e11+25p} {vdd} {e11+4.975n} {vdd} {e11+5.025n} 0
+ {e12-25p} 0 {e12+25p} {vdd} {e12+4.975n} {vdd} {e12+5.025n} 0
+ {e13-25p} 0 {e13+25p} {vdd} {e13+4.975n} {vdd} {e13+5.025n} 0
+ {e14-25p} 0 {e14+25p} {vdd} {e14+4.975n} {vdd} {e14+5.025n} 0
+ {e15-25p} 0 {e15+25p} {vdd} {e15+4.975n} {vdd} {e15+5.025n} 0
+ {e16-25p} 0 {e16+25p} {vdd} {e16+4.975n} {vdd} {e16+5.025n} 0
+ {e17-25p} 0 {e17+25p} {vdd} {e17+4.975n} {vdd} {e17+5.025n} 0
+ {e18-25p} 0 {e18+25p} {vdd} {e18+4.975n} {vdd} {e18+5.025n} 0
+ {e19-25p} 0 {e19+25p} {vdd} {e19+4.975n} {vdd} {e19+5.025n} 0
+ {e20-25p} 0 {e20+25p} {vdd} {e20+4.975n} {vdd} {e20+5.025n} 0
+ {e21-25p} 0 {e21+25p} {vdd} {e21+4.975n} {vdd} {e21+5.025n} 0
+ {e22-25p} 0 {e22+25p} {vdd} {e22+4.975n} {vdd} {e22+5.025n} 0
+ {e23-25p} 0 {e23+25p} {vdd} {e23+4.975n} {vdd} {e23+5.025n} 0
+ {e24-25p} 0 {e24+25p} {vdd} {e24+4.975n} {vdd} {e24+5.025n} 0
+ {e25-25p} 0 {e25+25p} {vdd} {e25+4.975n} {vdd} {e25+5.025n} 0)

* 24 accesses, the last one strobed at edge 25. Nothing switches through a pause, so the step limit is
* 100 ns rather than the 0.5 ns of the other decks, and the solver still takes short steps at each edge.
* Over the first two rows a 0.5 ns limit moved no word-line, SAE or Q edge by more than 5 ps, and no bit
* line at the end of a pause by more than 4 mV.
.tran 0.5n {e25+2n} 0 100n uic

.control
set filetype=binary
run
write result.raw
.endc
.end
