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

Strap current read from the drawn resistance
--------------------------------------------

The leakage and energy figures divided the drop across each 1 ohm supply strap by 1 ohm. The kit's
Rparasitic carries a corner factor and a temperature coefficient of 0.00353 per kelvin, so at 105 C
the strap is about 1.27 ohm and the array current read 27% high. The leakage bench gave 0.960 uA at
ff_1p32V_105C, where an operating point of the core alone with the same models gave 0.746 uA. The
figures now read the current of each strap resistor from the simulator.

Longer channels leak more
-------------------------

A longer channel on the pull-down or access device was tried first to widen the leakage margin. In
decks of one device at ff_1p32V_105C with the kit's models, a 0.2 um NMOS leaks 0.87 nA at L = 0.13
um, 1.32 nA at 0.15 um, 3.02 nA at 0.2 um and 9.85 nA at 0.5 um, because the kit's NMOS has a strong
reverse short-channel effect, and a 0.15 um NMOS leaks more than a 0.2 um one. Only the PMOS leaks
less with length (1.90 nA at 0.13 um, 0.26 nA at 0.5 um for 0.2 um wide). The cell keeps minimum
length NMOS, and the margin came from the precharge row's control logic, whose NMOS went to
0.2/0.13 um and whose PMOS to L = 0.25 um, cutting its leakage from about 10 nA to 5 nA a column.

Sense enable pulsing at start-up
--------------------------------

With SAE moved to 5d, rw_mismatch at sf_1p08V_m40C on the schematic printed a smallest split of 0.08
mV in 6 of 20 seeds, with no read error. The delay chain settles from zero at the start of each run
and, in some seeds, pulsed SAE at 0.6 ns with no read behind it. The split is now taken only at SAE
edges after the first capturing clock edge.

Sense enable at 5d too early on the drawn core
----------------------------------------------

SAE was moved from 6d to 5d, with the read window closing on it, to cut the read swing. On the
schematic the split at SAE was 126 mV at ss_1p08V_m40C (access), but on the extracted core it fell
to 38 mV at ss_1p08V_m40C and 46 mV at sf_1p08V_m40C, below six offset sigmas. The word line reaches
half the supply 1.28 ns after the clock edge at ss, only 0.19 ns before SAE at 5d, because the delay
chain does not track the decoder and word-line driver. SAE went back to 6d, where the same runs gave
190 mV at ss and 200 mV at sf.

Write window at 5d too short
----------------------------

Closing the word line at 5d for writes as well left a 0.45 ns WDE pulse at sf_1p08V_m40C, against a
far-cell write time of 0.40 ns at ss_1p08V_m40C in benches/write_far.sp on the schematic. Writes
kept the window to 7d through a second input of the window gate, until the whole window went back
to 7d, as the next note tells.

Time step too small as SAE fired
--------------------------------

With the read window closing on the sense tap, runs on the extracted core stopped with a time step
too small just as SAE began to rise: the energy bench at tt_1p20V_25C at 576 ns (with SAE at 5d),
and in the first CI run with the drawn core rw_pattern at fs_1p08V_105C at 17 ns, march_func at
fs_1p08V_105C at 137 ns and march_test at tt_1p20V_25C at 536 ns. No net of the extracted core is
floating. A 10 Gohm shunt from every node to ground (ngspice's rshunt) carried each of these runs
past the point where it had stopped, but in the second CI run rw_pattern and march_func at
fs_1p08V_105C stopped later, at 147 ns and 457 ns, again as SAE rose. In each of these runs the
word line closed on the same delay tap that fired SAE. With the word line closing at 7d, d after SAE, as in the first cut,
the rw_pattern deck at fs_1p08V_105C ran to its end with and without the shunt. The window is back at
7d, and the macro decks keep the shunt from benches/include/solver.spice. It draws 0.1 nA a node at
VDD, a few fJ an operation against about 750 fJ in the energy bench, so the leakage deck leaves it
out.

BIST passed unknown read data
-----------------------------

The BIST compared Q with `!=`, which gives x when Q is unknown, so a read that the model had made
unknown was never counted. With the planted LPTEST slip the model returned 952 unknown reads in a
test-mode run of benches/bist/bist_bench.sv, and the BIST counted no error. The compare now uses
`!==`, so an unknown Q in simulation counts as a failing read. Synthesis reads both the same.

Planted BIST slip that no test could see
----------------------------------------

The first planted slip dropped the row comparison from the BIST's LPTEST look-ahead. In a walk in
address order the step from the last word of a row to the first of the next is fifteen columns, so
the column test alone already kept LPTEST low, and the bench gave no failure. The slip that is
planted takes the step between whole addresses instead, which is one at each row change.

Hold time grown by the clock gate
---------------------------------

With the eleven access registers on the gated clock, GCLK reached them 0.21 ns after CLK at
ss_1p08V_m40C, and the hold time at the A0 pin grew to 0.33 ns, against the 0.2 ns at which the
benches and the datasheet launch every input (benches/dff_timing.sp, signoff sim at
ss_1p08V_m40C). Each gated register's input now passes an input_delay cell, a 0.15/0.35 um
inverter and a small one, which gives 0.14 ns setup and 0.16 ns hold at ss_1p08V_m40C and 0.07 ns
of each at tt_1p20V_25C. The delay cells draw about 12 fJ an operation in the energy bench's short
design sequence, in both modes.

Read window closed by SAE
-------------------------

A read window that closed as soon as SAE fired (a third input of the window gate taken from SAEB)
was meant to stop DL falling once the split was sensed. The extra gate on SAEB delayed SAE by about
0.1 ns, so the access grew from 1.68 ns to 1.78 ns at tt_1p20V_25C and from 2.80 ns to 2.96 ns at
ss devices, 1.08 V and 105 C, and the test-mode energy of a short design sequence of the energy
bench rose by 4.5 fJ rather than falling. The window stays at 2d to 7d, and read_swing stays
pending.

Clock gate checks of dff_timing undecided at ss
-----------------------------------------------

The first CE searches of benches/dff_timing.sp checked that GCLK was back below 10% of VDD 0.36 ns
after the clock fell. At ss_1p08V_m40C GCLK was still at 0.42 V there, so every step of the search
failed and the bench printed no CE setup or hold. The run now ends 1.4 ns after the clock falls.

Standby figure read from a running clock
----------------------------------------

The leakage bench averaged the supply current over the last 2 ns of a no-operation cycle with the
clock still running. At tt_1p20V_25C the precharge row had not settled there and the trapezoidal
rule's ringing swung the supply current by 11 uA from point to point, so macro_ua read -0.611 uA.
The bench now stops the clock, integrates with gear and averages the last 5 us of a 10 us run, and
the figures print each current's drift between the two halves of that window.

Time step too small as the registers settled
--------------------------------------------

In a design run of rw_mismatch at sf_1p08V_m40C, sample 7 stopped with a time step too small at
1.59 ns, before the first clock edge. Under uic every node starts at VSS, and the slave latch of the
D register, closed while GCLK is low, was still resolving from mid-rail through its minimum clocked
keeper. scripts/bench_include.py now types out build/bench/registers_start.spice, which every macro
deck includes and which starts each register with Q low and the clock gate closed. The 20 samples
then ran to their ends with no error.

Time step too small as SAE fired, again
---------------------------------------

The clean-clone CI run of commit 4d70819 stopped march_test at tt_1p20V_25C at 376 ns, as SAE rose,
with a time step too small, although the shunt of benches/include/solver.spice was in place. The
same deck run to 390 ns stopped at the same point under the trapezoidal rule and ran through under
gear integration, in 589 s against 429 s. The macro decks now integrate with gear, which the kit's
notes also advise for SG13G2's MOS.

Test-mode gate charge in the model's fixed energies
---------------------------------------------------

The model put 774.4 fJ an operation on the energy bench's test-mode element, 13% above the
transistors' 684.5 fJ, and 809.3 fJ on the March benches' window against 742.1 fJ (make model-energy
and make march-window on the model of commit ad295a2, the transistors from the CI run named in the
README at tt_1p20V_25C). PRB charges each column's PCHB gate through the column's transmission gates
from the chain group's strap. The characterisation fitted the gate energy to the precharge row's
strap alone, found 0.18 fJ a column, and left the rest in read_fj and write_fj, which were taken in
functional mode with all sixteen gates switching. The model now charges each column whose precharge
was on with its own gate energy, fitted to the chain and precharge groups together, and gives 685.2
fJ and 743.3 fJ on the same two sequences.

Leaf netlists included at every level
-------------------------------------

registers.spice, row_decoder.spice and col_mux.spice each included the leaf netlists that they use,
and the top level included them again, so a macro run redefined leaf subcircuits 18 times and
ngspice kept the first copy of each. The blocks now include no leaf, and spice/sram256x1.spice
includes each leaf once. The 6 redefinitions left in a macro run come from the copies that signoff
writes into its own cells.spice.

March window counted from the BIST's start cycle
------------------------------------------------

The first energy figures of the March benches counted the 80 cycles from the first clock edge. The
BIST starts at that edge and the second edge captures its first access, so the window took in the
start cycle and left out the last access, and the CI run of commit 6d7b836 printed 1026.5 and 730.0
fJ an operation at tt_1p20V_25C. The word lines of that run open after edges 2 to 81, which placed
the window. scripts/figures.py now counts from the second edge, and the same waveforms give 1038.8
and 742.1 fJ.

Data lines coupled to each other in the column periphery
--------------------------------------------------------

The first column periphery ran the DL and DLB buses on Metal3 0.24 um apart along 62.5 um, and the
extraction gave 14.4 fF between them (signoff extract of signoff/col_periphery.toml). Coupling
between the two lines counts twice against the split. The buses were moved 1.5 um apart with Metal2
VDD shields at the column boundaries, which left 3.9 fF, most of it in the column drops.

Data line coupled to a predecoder track
---------------------------------------

Magic's sidewall coupling reaches about 3 um, so each data-line bus coupled to its nearest Metal3
line. For DLB that was QA0's track, 0.99 fF to a line that switches while the data lines float,
and DL carried 0.9 fF more to VSS than DLB. Metal3 lines on VDD now flank the bus pair, and DL and
DLB differ by under 0.1 fF to each supply.

Column select late in the block's own bench
-------------------------------------------

With eight QA and QB tracks at a 0.42 um pitch, QA3 carried 31.5 fF, and in benches/col_split.sp
at ss_1p08V_m40C CS15 rose 0.2 ns after the word line and the far read gave 87 mV against 90 mV. A QB
line serves only its own four columns, so the four QB lines now share one track cut into segments,
which leaves five tracks at a 0.75 um pitch. QA3 fell to 18 fF and CS15 rose 0.13 ns before the
word line. No device was resized.

DRC slips in the column periphery
---------------------------------

The first drawn column periphery failed three rules of the kit's deck: M3.c1 at the via ends of the
shield lines, V1.c and V1.c1 at a via on the edge of the VDD plate at x = 64, and M3.e, 0.21 um
between column 0's Metal3 shield and QA0's track against 0.24 um beside a wide line. Each was fixed
by extending or moving metal.

Address lines coupled to each other on the macro
------------------------------------------------

The first drawn column periphery ran the eight address lines C0 to C3B side by side at a 0.42 um
pitch across the block, and each carried 10.6 to 21.6 fF, mostly to its neighbours: C2 had 10.0 fF
to C1B and 9.9 fF to C2B, which switches the other way. The block's own bench drives these lines
from strong kit buffers and did not see it. On the macro, at ss_1p08V_m40C in the access bench
(signoff sim with the drawn column periphery and the sense and write block still on its
schematic), CS15 rose 0.21 ns after the word line and only 0.06 ns before SAE, and the split at SAE
fell from 79 mV to 39 mV. The address lines now lie at a 1.0 um pitch, each carries 4.2 to 7.9 fF,
CS15 rises 0.14 ns before the word line and the split at SAE is 47 mV in the same run. Stronger
register outputs for ARB were tried next and left the split unchanged, so they were not kept: the
rest of the loss comes from the data lines' own 27 fF of wiring.

Sense and write block open on VSS
---------------------------------

The first drawn sense and write block placed its VSS column beyond the end of the VSS rail. LVS
found an untied substrate net, and DRC flagged a Metal2 area and a Via2 end cap there. The rails now
run past the last column.

Columns placed outside the sense and write block
------------------------------------------------

Partner nets such as set_b and reset_b, or drb and DR, were given mirrored Metal3 columns although
their terminals were not mirror images, and two columns landed at x = -2.6 and -4.1, outside the
block. Columns are now paired only where the middles of the two nets' terminals are mirror images.

Systematic offset of the drawn sense amplifier
----------------------------------------------

The first extraction of the sense and write block gave a 10 mV systematic offset in
benches/sense_split.sp against 0.3 mV on the schematic. The SAE and PRB columns sat on one side of
the axis, so latch coupled 2.6 fF to SAE and latch_b 1.4 fF, and the crossing latch tracks had
different neighbours. The latch falls in common mode before it regenerates, which turns each fF of
imbalance into about 20 mV of offset. SAE's column now lies on the axis, PRB and WDE have mirrored
column pairs, and the latch crossing has tracks of its own. A later floor plan gave -7.7 mV, from
single off-axis PRB and supply columns and the equaliser's PRB track in the latch channel. Mirrored
supply and PRB columns and the equaliser in the precharge row brought it to -0.6 mV.

Q path too slow on the drawn sense and write block
--------------------------------------------------

Reads of 1 failed at ss_1p08V_m40C in the block's own bench even at a 60 mV split, since read_one,
read_zero and set_b carried up to 14 fF each and read_one coupled 7.9 fF to read_zero, so Q missed
the SAE pulse. Those nets were taken off the widened crossing pairs and the set gate placed beside
its read inverter. The bench's SAE pulse was also 0.5 ns, shorter than the macro's 6d to 9d, and
now comes from three copies of the delay chain's stage, so that it follows the corner.

Bench offset judged on Q
------------------------

The first offset search of benches/sense_split.sp judged each decision by Q, which mixed the
latch's offset with the timing of the Q path. The decision is now judged on the latch nodes. A
`set x = -4*$y` in the same bench does not evaluate in ngspice and gave offsets of 900 mV; the
value is computed with `let` first.

Access too slow with the drawn sense and write block
----------------------------------------------------

With both blocks drawn, clock to Q at ss_1p08V_m40C raised to 105 C was 3.26 ns in the access
bench against the 3.0 ns of access_time_hot (signoff sim, both blocks extracted). SAE, latch,
latch_b and set_b carried 16.8, 11.8, 11.7 and 11.2 fF of wiring, and each stage from SAEB to Q
took 0.015 to 0.13 ns longer than on the schematic. A drive inverter on SAE gave 3.14 ns. The block
was redrawn as eight rows stacked in the order of the read path, each facing a short channel,
which cut its wiring from 98 to 70 fF and gave 3.04 ns. A wider clock gate gave 2.99 ns, and read
inverters of 0.8/1.2 um in place of 0.4/0.6 um, which keep their low threshold, gave 2.93 ns.

Tie spacing in the redrawn sense and write block
------------------------------------------------

The row-end ties of the redrawn block were 0.3 um long and 0.1 um from their row's diffusion, which
failed Act.b, Act.d, pSD.a, pSD.c, pSD.d, pSD.k and V1.b. They are now 0.5 um long, at least 0.6 um
tall and 0.6 um from the diffusion. Metal3 pads 0.38 um square where DL and DLB step down failed
M3.b and are now 0.3 x 0.5 um, and the PRB and VSS pin lines, 0.40 um apart after rounding, failed
M2.b and are now 0.42 um apart. The first redrawn Q latch rows put the output driver's source on
hold_b, which LVS found.

Model bench without the inverter leaf
-------------------------------------

With the column periphery extracted flat and SAE's buffer changed to a drive inverter, no block
listed in the model bench's cell list used the leaf inv any longer, so signoff's netlist for the
bench held no copy of it, and the characterisation stopped on the registers' clock inverter as an
unknown subcircuit (`signoff sim signoff/sram256x1.toml model --corner tt_1p20V_25C`). inv is now
listed in the bench's cells.

Q latch starting high on the drawn block
----------------------------------------

Under uic the drawn sense amplifier's Q latch resolved to Q high, where the schematic's had resolved
low, so the model bench's first read of 1 left Q unchanged and its access time could not be taken
(the same design run at tt_1p20V_25C). Every macro bench now starts the Q latch with Q low, beside
the registers' start.

Test-mode period stated from one corner
---------------------------------------

The datasheet allowed a test-mode clock period of 20 us from test_pause at ff_1p32V_105C alone,
taken as the corner of fastest leakage. At fs_1p08V_105C the fast NMOS access devices and the
junctions pull both lines of a floating column towards VSS, and the slow PMOS precharge devices,
which are off, hold neither up. A design run of test_pause at that corner, recorded in the README's
section Test-mode pause, read right after pauses up to 5 us and lost the single 1 of row 5 after the
20 us pause. The datasheet now states the 10 ns period of the macro benches for test mode, and the
model's float_limit_ns is 10 ns, so a longer pause counts a violation.
