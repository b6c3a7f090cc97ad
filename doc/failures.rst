Design failures
===============

Each failure met while designing sram256x1 is kept here with its cause and fix. Every figure is from
the schematic, and each note names the run that gave it.

Bit cell leakage over its budget
--------------------------------

The first bit cell (pull-down 0.42/0.13 um, access 0.2/0.13 um, pull-up 0.15/0.13 um) leaked 3.87 nA
at ff_1p32V_105C against the 2.5 nA budget, in a deck of the cell alone with the kit's models. In
this kit a wide minimum-length NMOS and a minimum-length PMOS leak most at 105 C. The pull-down was
cut to 0.25/0.13 um and the pull-up lengthened to 0.2/0.35 um, which gives 2.26 nA a cell in the
same deck and a read SNM of 79 mV (mean minus 3 sigma, benches/snm.sp at ff).

Sense amplifier too slow to Q at ss
-----------------------------------

The first sense amplifier took 0.54 ns from SAE to Q at ss_1p08V_m40C against 0.5 ns in
benches/sense_offset.sp, because five gates follow the latch and a 0.6 um stacked NAND drove the
output buffer. The hold stack, the set and reset NANDs and the output buffer were widened, giving
0.45 ns.

Sense amplifier offset near its budget
--------------------------------------

With a 1.5/0.2 um latch pair the offset sigma in benches/sense_offset.sp was 11.5 mV over 20 seeds
at ss, too close to the 15 mV budget. The latch pair was enlarged to 2.0/0.26 um NMOS and 0.8/0.26
um PMOS, giving 7.6 mV over 60 samples at a cost of about 15 ps from SAE to Q.

Input register clock to Q
-------------------------

The first input register gave 0.21 ns from clock to Q at tt in benches/dff_timing.sp, with a minimum
master inverter and slave gate. The master inverter, slave gate and Q inverter were widened, giving
0.155 ns.

Q latch set and reset racing
----------------------------

A sense amplifier tried in the first macro runs drove its set and reset NANDs from plain inverters
on the latch nodes. When SAE fired, both latch nodes dipped below the inverters' threshold before
one recovered, so set and reset were asserted together and Q took whichever won the race, which gave
wrong reads of both values. The inverters on the latch nodes have a low threshold, so a dip of the
winning node does not reach them.

Timing chain too slow
---------------------

In the first macro runs at tt, made with a stand-in register and sense amplifier, delay stages of
0.8 um channel length raised the word line 1.32 ns after the clock edge and fired SAE 2.5 ns after
it, so the access budget could not close at ss. The stages were shortened to 0.5 um, which put the
word line at 0.93 ns and SAE at 1.42 ns in the same runs.

Co-simulation step truncation
-----------------------------

With a d_cosim delay of 1 ps, an output event inside a transient step truncated the step and Icarus
stopped with a time reversal. The tester's model uses a 500 ps delay, and each output is emitted
that much ahead of its time.

Icarus limits in the tester
---------------------------

In Icarus 13, $isunknown on a 33-bit concatenation returned 1 wrongly, string parameters could not
be passed to an instance, and a string variable in a case statement failed at run time. The tester
uses a reduction XOR to test for unknown values and 64-bit vector parameters.

Time step too small in the long benches
---------------------------------------

ngspice lowers trtol from 7 to 1 when XSPICE devices are present, and the tester's bridges are such
devices. With trtol set back to 7 to save time, the energy bench stopped at 15 ns under gear and the
March bench at 155 ns at ss_1p08V_m40C under the trapezoidal rule, each with a time step too small.
The benches now run with ngspice's default trapezoidal rule and trtol of 1, under which both ran to
the end.
Stale cell netlist in the macro
-------------------------------

The first leakage run of the macro at ff_1p32V_105C gave 1.48 uA of array current against 1 uA. The
netlist of the full bit cell was older than its half-cell schematic, because the make rule of each
netlist depended only on its own schematic, so the macro still simulated the first-cut cell. Each
netlist now depends on every schematic and symbol. With the current cell the same run gives
0.96 uA, the figure of the CI run.
