# sram256x1

sram256x1 is a single-port synchronous SRAM of 256 one-bit words for the memory BIST of an SoC on
IHP SG13G2. It is built from sg13_lv devices on one supply of 1.08 to 1.32 V over -40 to 105 C. Its
low-power test mode precharges only the selected column and its two neighbours while a March C- test
walks the array word line after word line, as described in "Minimizing Test Power in SRAM through
Pre-charge Activity Reduction" (sections 3 and 4). Every analog block is a transistor circuit of
this project. The March C- controller that drives the macro in its benches is synthesisable
SystemVerilog, and a timed SystemVerilog model of the macro, characterised from the transistors at
each corner, serves chip simulation and the full-array March C- record. doc/datasheet.rst is the
macro's datasheet.

## Block diagram

```
 CLK CE WE D LPTEST A[7:0]
  |  |  |  |   |      |
 +v--v--v--v---v------v-------+  AR[7:4]  +--------------------------------------+
 | CE register, clock gate,   +---------->| row_decoder: 2:4 predecoders, 16     |
 | eleven registers on GCLK   |   GCLK    | word-line drivers, delay chain for   |
 | LPR = LPTEST and CE        |           | PR/PRB, WL window, SAE, WDE          |
 +----+-------------+---------+           +------------------+-------------------+
      | AR[3:0]     | DR, WER, LPR                           | WL[15:0], PR, PRB
 +----v-------------+--+   CS, CSB[15:0]   +-----------------v-------------------+
 | col_periphery:     +------------------->| sram_core: precharge row with the   |
 | 4:16 decoder, CS   |<==================>| test-mode control, 16 x 16 6T cells |
 | drivers, 16 pairs  |   BL, BLB[15:0]    +-------------------------------------+
 | of transmission    |
 | gates              |
 +----------+---------+
            | DL, DLB
 +----------v------------------------------+
 | sense_write: DL/DLB precharge, latch    |
 | sense amplifier, Q latch, write driver  |
 +----------+------------------------------+
            v Q
```

A[7:4] selects the row and A[3:0] the column, so ascending addresses walk along one word line.

## Results

Every row of the specification, with its value at each corner of the CI run named under Simulation
time. The macro rows simulate the core, the column periphery and the sense and write block drawn
in Magic with their capacitance extracted, and the row periphery and the control on their schematic
netlists. read_snm is a bench of the bit cell's schematic. A blank cell is a corner that the row
does not name.

| Row | Limit | tt_1p20V_25C | ss_1p08V_m40C | ff_1p32V_105C | sf_1p08V_m40C | fs_1p08V_105C |
|---|---|---|---|---|---|---|
| function_typical: read errors of rw_pattern | 0 | 0 of 21 reads, met |  |  |  |  |
| function_corners: read errors of rw_pattern | 0 | 0 of 21, met | 0 of 21, met | 0 of 21, met | 0 of 21, met | 0 of 21, met |
| function_mismatch: read errors of rw_mismatch, 20 seeds | 0 |  |  |  | 0 errors in 20 seeds, met; smallest split at SAE 48.8 mV, smallest cell node difference after a write 1016 mV |  |
| march_functional: read errors of March C- | 0 | 0 of 40, met | 0 of 40, met | 0 of 40, met | 0 of 40, met | 0 of 40, met |
| march_test_mode: read errors of March C- in test mode | 0 | 0 of 40, met | 0 of 40, met | 0 of 40, met | 0 of 40, met | 0 of 40, met |
| access_time: clock edge to Q, and split at SAE | at most 4 ns | 1.76 ns, met; 152 mV | 2.43 ns, met; 50 mV | 1.50 ns, met; 299 mV | 1.95 ns, met; 69 mV | 2.45 ns, met; 171 mV |
| access_time_hot (the project's own): the access bench at ss_1p08V_m40C raised to 105 C | at most 3.0 ns |  | 2.93 ns at 105 C, met; 135 mV |  |  |  |
| read_snm: mean minus 3 sigma at 1.08 V, 50 seeds, schematic | at least 60 mV | 165.8 mV, met | 210.7 mV, met | 101.9 mV, met | 205.9 mV, met | 110.8 mV, met |
| energy_ratio: test-mode energy as a share of functional | at most 75% | 66.6%, met |  |  |  |  |
| energy_ratio_stretch | at most 60% | 66.6%, missed (stretch, gates nothing), pending |  |  |  |  |
| idle_energy (the project's own): a no-operation cycle with the clock running | at most 150 fJ | 21.4 fJ, met |  |  |  |  |
| standby_leakage: array current | at most 1 uA |  |  | 0.732 uA, met |  |  |
| functional_power at 100 MHz | at most 0.15 mW | 0.126 mW, met |  |  |  |  |
| test_mode_pause (the project's own): longest clean clock-low pause at ff_1p32V_105C | at least 20 us |  |  | 20 us, met |  |  |
| model_energy_functional: model against transistors, functional mode | within 15% | 5.89%, met | 5.68%, met | 5.95%, met | 5.64%, met | 5.76%, met |
| model_energy_test: model against transistors, test mode | within 15% | 3.02%, met | 2.97%, met | 3.25%, met | 2.81%, met | 3.02%, met |
| bist_bench: failed checks of the BIST bench around the model | 0 | 0, met |  |  |  |  |
| bist_reset: BIST outputs unknown after reset | 0 | 0, met |  |  |  |  |
| bist_routing: router violations of the BIST | 0 | 0, met |  |  |  |  |
| bist_setup_slow, bist_hold_slow: BIST slack at the kit's slow corner | at least 0 | 3.436 ns and 0.248 ns, met |  |  |  |  |
| bist_setup_fast, bist_hold_fast: BIST slack at the kit's fast corner | at least 0 | 6.077 ns and 0.096 ns, met |  |  |  |  |

The energy bench measures 1145 fJ an operation in functional mode and 763 fJ in test mode. The
precharge row draws 392 fJ and 115 fJ of these, and the periphery 749 fJ and 644 fJ, so the fixed
periphery keeps the ratio above the 60% stretch, as the section Periphery energy shows by group.
functional_power comes from the power bench's alternating reads and writes.

The BIST rows sit at tt_1p20V_25C, since no corner bears on a logic simulation and the flow times
the kit's own slow and fast libraries.

Four slips are planted as patches under tests/faults, and the faults checks of the CI run caught
each one.

| Planted slip | Patched | Caught by |
|---|---|---|
| Column 5's NAND takes LPTEST from the supply | schematic and drawn column | function_typical |
| Every column's NAND takes LPTEST from VSS, so test mode precharges every column | schematic, its generator and drawn column | energy_ratio |
| The tie straps lose their substrate ties | drawn core | the LU.b measurement in signoff/sram_core.toml |
| The BIST keeps LPTEST high across a row change | rtl/mbist.sv | bist_bench, through the model's LPTEST rule check |

The split at SAE is the smallest DL/DLB difference when the sense amplifier fires, printed by access
at every corner and by rw_mismatch for each seed. No PCHB is low while a word line is above VDD/2 in
either mode, and the undecided count of storage nodes at the first capturing edge is 0 in every
macro run.

The benches launch each access 1.0 ns after the previous edge, or at 0.3 ns before its edge (the
setup time used by the benches) or 0.2 ns after the previous edge (the hold time), as the sequence
in tests/cases says. Those are the setup and hold times that the datasheet will state.

rw_pattern ends with a test-mode walk of row 7 whose last read keeps LPTEST high into a no-operation
cycle, as a BIST that pauses between two test-mode accesses would hold it. The next access changes
row at the setup time and reads column 10 of row 6, which holds 0. Column 10 floated through the
three word-line pulses of row 7, which holds 1 there, so without the no-operation cycle's precharge
row 6 would open onto a line near VSS on the side of its cell's 1.

## Periphery energy

Each periphery group takes its supply through a 1 ohm strap of its own in spice/sram256x1.spice,
beside the straps of the precharge row and the array. The energy bench prints every group's energy
an operation in both modes, and over three no-operation cycles (CE low, clock running) that follow a
first one left out for the last access to settle. scripts/figures.py fails the run when more than 1%
of the supply charge passes no strap. The table gives the energy run of the CI run named under
Simulation time, at tt_1p20V_25C with the three drawn blocks extracted.

| Group | Blocks on its strap | Functional | Test | No-operation |
|---|---|---|---|---|
| clock | clock buffers, CE register, clock gate, input delays, eleven registers, LPR gate | 175.1 fJ | 176.7 fJ | 19.3 fJ |
| chain | delay chain, PR and PRB drivers, SAE and WDE gates | 301.3 fJ | 200.7 fJ | 0.1 fJ |
| row | window gate, predecoders, word-line drivers | 125.2 fJ | 121.7 fJ | 0.2 fJ |
| column | column decoder and mux pairs | 35.6 fJ | 35.4 fJ | 0.2 fJ |
| data | data-line precharge, sense amplifier, Q latch, write driver | 112.2 fJ | 110.0 fJ | 0.1 fJ |
| precharge row | | 391.6 fJ | 115.5 fJ | 0.3 fJ |
| whole macro | | 1144.7 fJ | 762.9 fJ (66.6%) | 21.4 fJ |

The chain draws 100 fJ more in functional mode, because there PRB drives the PCHB lines of all
sixteen columns through the precharge row's transmission gates, against three in test mode. Of the
rest, the PR and PRB lines took about 130 fJ an operation in a short design run with a strap on each
driver, set by the core's 23 fF and 15 fF of extracted wiring and the gates along them.

### Cuts

The cuts were made one step at a time and each was run with the energy bench at tt_1p20V_25C and the
access bench at tt_1p20V_25C and at ss_1p08V_m40C raised to 105 C, with the extracted core. Steps 3
and 4 were judged on a short design sequence of the same bench, eight operations in each mode, and
were undone. The rank is the test-mode energy saved per picosecond of access spent at tt_1p20V_25C.

| Step | Change | Functional | Test | Ratio | Access, tt | Access, ss at 105 C | Rank |
|---|---|---|---|---|---|---|---|
| 0 | the periphery of commit d4496b2, with the group straps | 1115.9 fJ | 743.3 fJ | 66.6% | 1.561 ns | 2.590 ns | |
| 1 | clock gate on CE, one pair of phases for the registers, WLEN into the four PB lines (commit 29cd01d) | 1084.6 fJ | 713.0 fJ | 65.7% | 1.677 ns | 2.793 ns | second, 0.26 fJ/ps |
| 2 | registers and clock gate sized to their loads, PR taken from the precharge gate's own output | 1051.8 fJ | 677.6 fJ | 64.4% | 1.681 ns | 2.802 ns | first, 8.9 fJ/ps |
| 3 | read window closed by SAEB | | 4.5 fJ more | | 1.777 ns | 2.958 ns | none, undone |
| 4 | PB drivers at 1.2/0.3 um and sense tail at 2.0 um | | 2.1 fJ less | | 1.679 ns | 2.799 ns | undone, 0.3% of test-mode energy |
| 5 | input delays, which restore the hold time (doc/failures.rst) | 1063.4 fJ | 688.3 fJ | 64.7% | | | costs 11 fJ |
| 6 | gear integration in the macro decks (doc/failures.rst), the design of commit 882966f in CI | 1057.9 fJ | 684.5 fJ | 64.7% | 1.685 ns | 2.802 ns | |

Steps 0 to 5 ran under the trapezoidal rule with the registers starting from VSS. Step 6 ran under
gear with the registers started settled (doc/failures.rst), and the two changes together moved the
energies by less than 0.6% and the ratio by 0.02%. Most of step 1's access time went into the extra predecode stage of the window and the clock gate's
insertion delay. Step 2 cut the clock group by 30 fJ and the PR and PRB drivers by 13 fJ in the
short design sequence.

energy_ratio_stretch stayed pending at 64.7% after these attempts, and the drawn column periphery
and sense and write block raise it to 66.6% (the CI run named under Simulation time). For 60% the
periphery that both modes share would now have to fall by another 190 fJ an operation, while the
clock group (177 fJ in test mode) and the PR and PRB lines are near the floors that their loads set.

### The read window

The word line of a read stays open from 2d to 7d of the delay chain, while SAE fires at 6d, so every
open column's line on its cell's 0 side keeps falling after the data has been sensed. In the access
runs of the CI run of commit 882966f, read from their saved waveforms at VDD/2, the word
line of a read of row 15 rises 1.08 ns after the clock edge at tt_1p20V_25C, SAE fires at 1.42 ns
and the word line falls at 2.02 ns. The lines therefore keep falling for 0.60 ns after the data is
sensed, and for 0.92 ns at ss_1p08V_m40C, on the extracted core.

Step 3 of the cuts closed the read window as SAE fired, with SAEB as a third input of the window
gate (a 3-input NAND, 0.6 um PMOS and 1.5 um NMOS, in place of the 2-input window gate). A design
run of the energy bench at tt_1p20V_25C with that change, on the extracted core, is set against the
energy run of the CI run of commit 8d96ba5, whose circuit it otherwise shares.

| Group | Window to 7d, functional | Window to 7d, test | Closed by SAEB, functional | Closed by SAEB, test |
|---|---|---|---|---|
| precharge row | 377.1 fJ | 109.9 fJ | 375.8 fJ | 109.1 fJ |
| chain | 289.5 fJ | 188.2 fJ | 294.0 fJ | 192.7 fJ |
| row | 125.2 fJ | 121.7 fJ | 129.8 fJ | 126.3 fJ |
| whole macro | 1057.9 fJ | 684.5 fJ (64.7%) | 1063.7 fJ | 690.6 fJ (64.9%) |

The shorter window saved 1.3 fJ an operation in the precharge row in functional mode and 0.8 fJ in
test mode. The 3-input gate and its load on SAEB cost 4.6 fJ in the row group and 4.5 fJ in the
chain group in both modes, so both modes drew more, and the access time at tt_1p20V_25C grew from
1.68 ns to 1.78 ns (step 3 of the cuts). A shorter window saves restore charge in all sixteen
columns after a functional read, but only in the three columns that test mode restores, so a window
that cost nothing elsewhere would lower functional energy more than test-mode energy and raise
energy_ratio. The window stays at 2d to 7d, and the pending row read_swing keeps these figures.

### No-operation cycle and idle power

A no-operation cycle moves the clock buffers, the CE register and the clock gate's latch, and
nothing else. The project's row idle_energy holds it to at most 150 fJ at tt_1p20V_25C. At 21.4 fJ a
cycle (the CI run above), a macro idling at 100 MHz with CE low draws 2.1 uW.

## The drawn core

layout/sram_core.tcl draws the bit cell, the tie strap and the precharge column once each and
steps them into the core. The bit cell is 4.0 um along the word line and 1.8 um along the bit line,
drawn as a left half and its copy turned 180 degrees, so that BL and BLB see the same shapes. Rows
alternate mirrored and share contacts. Bit lines and VDD run on Metal2, word lines and VSS on Metal3,
and each access gate has its own contact to its word line. The precharge row sits below the array,
one column of 4.0 x 9.76 um under each column of cells, with the bit lines crossing it on Metal4.
Tie straps with substrate and N-well ties lie below, between and above the two blocks of eight
rows, 15.18 um apart. The core measures 66.5 x 40.9 um.

![sram_core](doc/sram_core_layout.png)

| Check | Result in the CI run |
|---|---|
| DRC, kit deck (signoff/sram_core.toml) | no violation |
| LVS against spice/sram_core.spice | 1840 devices and 86 ports match |
| Extracted wiring capacitance | 1136 fF |
| LU.b, scripts/layout_rules.py | worst distance from N+ to a substrate tie 7.44 um, against 20 um |
| Wide-metal spacing, scripts/layout_rules.py | no violation |
| core_split, the core's own row | at least 150 mV; 666 mV at tt_1p20V_25C, 351 mV at ss_1p08V_m40C, 920 mV at ff_1p32V_105C, 407 mV at sf_1p08V_m40C, 505 mV at fs_1p08V_105C, met |

In columns 1 to 14, BL and BLB each carry 10.21 fF of extracted wiring with the same junction area
and perimeter. The outer line of the end columns (BL0 and BLB15) carries 9.93 fF, 2.7% less,
because it has no neighbouring column. VSS spines and a dummy Metal4 line stand where that
neighbour would be, and dummy columns would close the rest.

core_split opens row 0 and then row 15 for 0.2 ns from precharged lines and prints the smallest
split of columns 0 and 15, on the core alone. Its minimum of 150 mV is the project's own. On the
schematic, which carries no wire load, the same deck gives a full swing of 1175 mV at ss_1p08V_m40C
(a design run of the deck on the schematic netlists), against the extracted figure above.

The planted layout fault, tests/faults/strap_without_substrate_ties.patch, draws the tie straps
without their substrate ties. DRC and LVS still pass, and the project's LU.b measurement finds 96
N+ areas with no substrate tie, which the faults check of signoff/sram_core.toml caught in the CI run.

## The drawn column periphery

Below the core, layout/col_periphery.tcl draws the column periphery and layout/sense_write.tcl the
sense and write block. Both are drawn in the core's own frame, so that the blocks meet by abutment
when each is placed at the origin. The column periphery spans the core's width at its 4.0 um column
pitch, from y = 0 down to -20.08 um. The sense and write block sits below its left end, where DL
and DLB leave it, from x = -1.5 to 6.7 um and from y = -20.08 down to -61.27 um.

Every position on a shared edge is one line of layout/edges.txt: the edge's axis and coordinate,
the blocks on its two sides, and each pin's net, layer, centre and width. The core, the column
periphery and the sense and write block read the table through layout/shapes.tcl, and
tests/test_edges.py checks each drawn block's box and pins against it. The table already holds the
column periphery's and the sense and write block's left edges, where the control block will meet
them.

| Edge | Between | Pins |
|---|---|---|
| core_bottom, y = 0 | sram_core above, col_periphery below | BL and BLB on Metal4, CS and CSB on Metal2, in every column, and the two VSS lines beside the end columns |
| col_periphery_bottom, y = -20.08 um | col_periphery above, sense_write below | DL and DLB on Metal4 at x = 1.40 and 2.60 um |
| col_periphery_left, x = -1.5 um | control, col_periphery | C0 to C3B on Metal3 at a 1.0 um pitch, VDD and VSS on Metal1 |
| sense_write_left, x = -1.5 um | control, sense_write | PRB, SAE, DR, WDE, VDD and VSS on Metal2 |
| sense_write_bottom, y = -61.27 um | the macro's pins, sense_write | Q on Metal3 |

The column periphery steps three tiles. Under each column a mux tile holds the mux pair, drawn as a
left half and its mirror image, so that DL and DLB meet the same junctions, between a row of
substrate ties and an N-well tie plate. The bit lines come down from Metal4 in its top band, and the
DL and DLB buses cross it on Metal3, 1.5 um apart between two VDD lines. A select tile below holds
the NAND2 and inverter that drive CSB and CS. Eight predecoder tiles, one NOR2 across two columns
each, drive the QA and QB tracks, and the eight address lines run along the bottom of the block.

The sense and write block stacks eight rows in the order of the read path: the write driver, the
precharge and equaliser, the isolation and latch PMOS, the latch NMOS and tail, then the read
inverters and set and reset stacks in NMOS and in PMOS, and the Q latch with the output driver in
PMOS and in NMOS. The matched rows are mirrored about x = 2.0 um, the middle of DL and DLB, with
dummies at their ends, and each net and its partner take mirrored columns. SAE runs on the axis.
The block is narrow and tall, so the space right of it below the column periphery is left free for
the assembly of the macro.

![col_periphery](doc/col_periphery_layout.png)

![sense_write](doc/sense_write_layout.png)

| Check, CI run named under Simulation time | col_periphery | sense_write |
|---|---|---|
| DRC, kit deck | no violation | no violation |
| LVS against spice/col_periphery.spice and spice/sense_write.spice | 192 devices and 76 ports match | 38 devices and 9 ports match |
| Extracted wiring capacitance | 198.1 fF | 70.9 fF |
| Size | 66.4 x 20.08 um, 1333 um2 | 8.2 x 41.19 um, 338 um2 |
| LU.b, scripts/layout_rules.py | worst distance from N+ to a substrate tie 1.26 um | 5.51 um |
| Wide-metal spacing, scripts/layout_rules.py | no violation | no violation |

Each block's own row runs on that block alone, extracted, at the five corners.

| Row (the project's own) | Limit | tt_1p20V_25C | ss_1p08V_m40C | ff_1p32V_105C | sf_1p08V_m40C | fs_1p08V_105C |
|---|---|---|---|---|---|---|
| col_split: smallest DL/DLB split of columns 15 and 0, 0.34 ns after the word line | at least 90 mV | 184.3 mV | 95.7 mV | 272.1 mV | 118.2 mV | 130.5 mV |
| sense_split_errors: wrong reads at a 15 mV split of either sign | 0 | 0 | 0 | 0 | 0 | 0 |
| offset of the drawn sense amplifier, printed by the same bench | | -0.63 mV | -0.89 mV | -0.63 mV | -0.81 mV | -0.61 mV |

col_split follows one read at the macro's tt timing. Precharge ends at the clock edge, the column
address changes 0.15 ns later through kit buffers, and a pull-down of an access device and a cell
pull-down drains one bit line of 16.7 fF, in column 15 and then in column 0. The sense amplifier
and the write driver load the data lines on their schematic. Its limit is six times the sense
amplifier's 15 mV offset budget. sense_split reads each value at a 15 mV split after a write of the
other, with SAE from three copies of the delay chain's stage so that the pulse follows the corner,
and judges the offset on the latch nodes. With no mismatch in the run, the offset is what the
drawn shapes add.

DL and DLB carry 27.0 and 26.7 fF of extracted wiring in the column periphery and 3.3 and 3.4 fF in
the sense and write block, 30.3 and 30.1 fF in all, against the 11 fF that the schematic carried as
its estimate for each line. Of each line's wiring in the column periphery, 11.1 fF lies to VDD, 4.2
fF to the other data line and about 0.4 fF to each column's select line (signoff extract of each
block). The estimate of 16 columns at 3.5 um of wire left out the VDD shields, the column drops and
the crossings with the select lines.

The macro's figures with only the core extracted (CI run of commit 882966f) and with the core,
the column periphery and the sense and write block extracted (the CI run named under Simulation
time) are set side by side below. The later run also has the changes that the drawn blocks called
for: the spread address lines, the drive inverter on SAE, the 3.6 um clock gate pull-up and the
0.8/1.2 um read inverters (doc/failures.rst).

| Figure | Core extracted | Three blocks extracted |
|---|---|---|
| access time, tt / ss / ff / sf / fs | 1.68 / 2.35 / 1.44 / 1.85 / 2.34 ns | 1.76 / 2.43 / 1.50 / 1.95 / 2.45 ns |
| access_time_hot, ss devices at 105 C | 2.80 ns | 2.93 ns |
| split at SAE, tt / ss / ff / sf / fs | 243 / 79 / 467 / 103 / 269 mV | 152 / 50 / 299 / 69 / 171 mV |
| smallest split at SAE of rw_mismatch, 20 seeds at sf | 77 mV | 48.8 mV |
| energy an operation, functional / test | 1057.9 / 684.5 fJ (64.7%) | 1144.7 / 762.9 fJ (66.6%) |
| March window at tt, functional / test | 1038.8 / 742.1 fJ (71.4%) | 1125.0 / 824.2 fJ (73.3%) |
| March window at ff, functional / test | 1337.6 / 990.9 fJ (74.1%) | 1463.0 / 1109.8 fJ (75.9%) |
| no-operation cycle | 20.1 fJ | 21.4 fJ |
| functional power at 100 MHz | 0.116 mW | 0.126 mW |
| array standby current at ff | 0.732 uA | 0.732 uA |
| model error, functional / test, worst corner | 4.71% / 2.08% | 5.95% / 3.25% |

The data group grew by 31 fJ an operation and the column group by 13 fJ with their drawn wiring,
the clock group by 16 fJ from the wider clock gate and the address lines that the registers now
drive, and the chain group by 12 fJ from SAE's drive inverter and PRB's wiring in the sense and
write block. Both modes carry these alike, so the ratio rises. The precharge row restores 15 fJ
more in functional mode and 6 fJ more in test mode, since each bit line now carries the column
periphery's wiring as well. The split at SAE falls with the 30
fF of data-line wiring and the earlier SAE that its drive inverter gives.

## Test-mode pause

test_pause holds the clock low between two test-mode accesses of one row. In each of rows 0 to 5
it writes a single 1 into a column of zeros, the pattern that March C- leaves behind its walk, makes
a test-mode write at column 0 with LPTEST high, pauses, reads column 1 and then reads the single 1
back. Columns 2 to 15 float through the pause. The project's own row test_mode_pause runs the bench
at ff_1p32V_105C, and the first table comes from that row in the CI run named under Simulation time,
with the three drawn blocks extracted.

| Pause | Read errors | Cells changed | Split on the floating line, cell's 1 side less its 0 side | Lower line |
|---|---|---|---|---|
| 100 ns | 0 | 0 | 1144 mV | 88 mV |
| 500 ns | 0 | 0 | 739 mV | 293 mV |
| 1 us | 0 | 0 | 355 mV | 492 mV |
| 2 us | 0 | 0 | -201 mV | 612 mV |
| 5 us | 0 | 0 | -851 mV | 437 mV |
| 20 us | 0 | 0 | -833 mV | 456 mV |

A negative split means that the lines stand against the cell, as in a write of the opposite value,
when the row opens.

At ff_1p32V_105C the floating lines do not both fall to VSS. One test-mode access takes the line on
the cell's 0 side to VSS, and through the pause the fifteen other cells of the column pull that line
up and the other line down, to a level set by the column's data that is reached after about 2 us.
No pause up to 20 us flips a cell at this corner.

At fs_1p08V_105C both floating lines fall. The fast NMOS access devices and the junctions pull each
line of a floating column towards VSS, and the slow PMOS precharge devices, which are off, hold
neither up. A design run of the bench at that corner (`signoff sim signoff/sram256x1.toml test_pause
--corner fs_1p08V_105C`, on the circuits of commit 4ea210d with the same three blocks extracted)
gave the second table. The split is gone after 5 us, and when row 5 opens after the 20 us pause its
single 1 flips and reads back as 0.

| Pause | Read errors | Cells changed | Split on the floating line, cell's 1 side less its 0 side | Lower line |
|---|---|---|---|---|
| 100 ns | 0 | 0 | 978 mV | 8 mV |
| 500 ns | 0 | 0 | 867 mV | 67 mV |
| 1 us | 0 | 0 | 720 mV | 92 mV |
| 2 us | 0 | 0 | 476 mV | 120 mV |
| 5 us | 0 | 0 | -13 mV | 156 mV |
| 20 us | 1 | 1 | -290 mV | 25 mV |

A 20 us pause in test mode therefore loses data, and the datasheet states no pause. Its test-mode
clock period is the 10 ns of every macro bench.

## Standby current

The leakage bench writes four cells over the checker background, runs one no-operation cycle and
then holds the clock low from 50 ns to the end of a 10 us run. The figures are mean supply currents
over the last 5 us, a window that opens 4.9 us after the clock stopped and holds about 50 time
points. A run whose window holds fewer than 40 points, whose clock is not low from 4.9 us before the window
onwards, or which lacks a supply or strap vector gives no figures.

| Figure | Meaning |
|---|---|
| array_ua | Current of the precharge row and the cell array, through xstrappre and xstraparray; standby_leakage reads it |
| macro_ua | Current of the whole macro, all of VDD |
| array_drift_ua, macro_drift_ua | Mean over the window's second half less the mean over its first half |
| window_points | Time points in the window |

Design runs of the bench with signoff sim, on the extracted core and the periphery committed with
this table, gave the figures below. The whole macro's standby current is about twice the array's,
the rest being the periphery's leakage with the clock held low.

| Figure | tt_1p20V_25C | ff_1p32V_105C |
|---|---|---|
| array_ua | 0.00670 uA | 0.7324 uA |
| macro_ua | 0.01330 uA | 1.6467 uA |
| array_drift_ua | -0.000014 uA | below 0.000001 uA |
| macro_drift_ua | -0.000025 uA | below 0.000001 uA |
| window_points | 51 | 51 |

The earlier bench averaged 2 ns of a running clock, 2.9 ns after a falling edge. Design runs of it at
commit d4496b2 gave array_ua of 0.0123 uA at tt_1p20V_25C and 0.7390 uA at ff_1p32V_105C, and
macro_ua of -0.611 uA and 1.510 uA. Its macro_ua was set by the trapezoidal rule's ringing, which
swung the supply current by 11 uA from point to point, and at tt_1p20V_25C the precharge row had not
yet settled, which put array_ua 84% above its standby value. At ff_1p32V_105C array_ua moved by 0.9%.

The bench took 5098 Newton iterations at ff_1p32V_105C in the run above, against 5396 for the earlier
bench at the same corner on its own periphery, and 4877 at tt_1p20V_25C.

## Timed model

rtl/sram256x1_model.sv is a real-number, timed model with the macro's pins. It registers the inputs
on the rising clock edge, drives Q the access time after the edge of a read and holds it otherwise.
It keeps the voltage of both bit lines of every column and whether the column is precharged or
floating, and since when. Each access drains the line on each cell's 0 side of the open row, the
selected column by the read swing and the others by one word-line pulse, and its precharge phase
restores every column, or in test mode only the selected column and its neighbours.

The energy of an operation is

```
E = E_kind + toggle_fj * N_risen + switch_fj * N_switched + vdd * line_ff * sum(dV_BL + dV_BLB)
```

E_kind is the fixed energy of a read, a write or a no-operation cycle (read_fj, write_fj or nop_fj).
N_risen counts the columns whose PCHB gate rises as the access starts, which are the columns that
were precharged before it. PRB raises that gate through the column's transmission gates from the
chain group's strap, and in test mode the column's own gate raises it from the precharge row's
strap. The model charges toggle_fj whichever drives it. N_switched counts the columns whose PCHB
gate passes from PRB to the column's own gate or back, as LPR or the selection changes. The sum runs
over the restored columns, dV being how far each line fell since it was last restored.

Floating lines settle through a pause as test_pause found at ff_1p32V_105C. Over 2 us the line on
the column's majority-0 side falls to 35% of VDD and the other rises to 98%. These are the levels of
ff, which is not the worst corner for a pause, since at fs_1p08V_105C both lines fall (section
Test-mode pause). A word line that opens onto floating lines more than float_limit_ns after the
previous access counts a violation. float_limit_ns is 10 ns, the test-mode period of the datasheet
and the longest float between two accesses that the macro benches show clean at every corner. A
word line that opens onto lines that an earlier row left discharged, because LPTEST stayed high
across the row change, counts a violation too. Either makes the cells of the open row in those
columns unknown. An input change inside the 0.3 ns setup or 0.2 ns hold window loses that access and
counts a timing violation.

The model bench (scripts/model_bench.py, bench model) runs at each corner through the corner's
models and netlists, with the three drawn blocks extracted. A characterisation run of the macro on row 5
(tests/cases/model_characterise.seq) gives the parameters. toggle_fj, switch_fj and line_ff are
fitted by least squares to the energy that the chain and precharge groups draw in each operation,
against N_risen, N_switched and vdd times the volts restored, with a constant of its own for each
kind of operation. The fixed energies are each operation's whole energy less these three terms. The
run also gives the swing of one pulse on each line and the access time. The model and a second
macro run then walk up(r0,w1) across a row change (tests/cases/model_compare.seq): three words and
the next row's first read in functional mode, seven operations, and five words and the next row's
first read in test mode, eleven operations, so that the columns behind the test-mode walk float
through several pulses. The figures are from the CI run named under Simulation time.

| Parameter | tt_1p20V_25C | ss_1p08V_m40C | ff_1p32V_105C | sf_1p08V_m40C | fs_1p08V_105C |
|---|---|---|---|---|---|
| access_ns | 1.758 | 2.433 | 1.498 | 1.948 | 2.444 |
| read_fj, fixed energy of a read | 610.2 | 479.4 | 816.1 | 482.7 | 504.4 |
| write_fj, fixed energy of a write | 624.0 | 475.8 | 882.9 | 494.1 | 507.4 |
| nop_fj, fixed energy of a no-operation cycle | 54.9 | 43.0 | 94.4 | 43.8 | 48.7 |
| toggle_fj, a column's PCHB gate rising | 4.843 | 4.119 | 5.672 | 4.004 | 4.058 |
| switch_fj, a column's PCHB gate changing driver | 5.020 | 3.825 | 6.728 | 3.926 | 3.974 |
| line_ff, bit-line capacitance | 16.79 | 16.64 | 16.75 | 16.59 | 16.76 |
| pulse_drop_v, one pulse on a line | 1.225 | 1.101 | 1.343 | 1.093 | 1.102 |
| selected_drop_v, read swing of the selected line | 0.822 | 0.732 | 0.905 | 0.619 | 0.756 |
| opposite_drop_v, the cell's 1-side line | 0.122 | 0.107 | 0.136 | 0.107 | 0.109 |
| Model, functional, fJ an operation | 1112.9 | 879.5 | 1442.4 | 885.5 | 909.7 |
| Transistors, functional | 1182.6 | 932.5 | 1533.6 | 938.4 | 965.3 |
| Model, test mode | 819.1 | 640.1 | 1092.8 | 648.6 | 670.0 |
| Transistors, test mode | 844.6 | 659.7 | 1129.5 | 667.4 | 690.9 |

The no-operation cycle of the characterisation follows a read and includes the CE register and the
clock gate turning off, so nop_fj is larger than the settled cycles of the energy bench.
One pulse takes a floating line from VDD to within 30 mV of VSS at every corner, so the model drains
a line by one pulse's drop and no further.

The characterisation holds one address through its functional operations, so the fixed energies
carry no address change. The comparison walk changes column on every word, which cost the column
group 34 to 59 fJ an operation in the transistor run of the design run below, and the row group
about 32 fJ more on the row change. The model leaves this out and reads low in both modes.

### Design run of the model

The defaults of rtl/sram256x1_model.sv are the parameters that the model bench printed at
tt_1p20V_25C in a design run on the committed periphery with the extracted core (`signoff sim
signoff/sram256x1.toml model --corner tt_1p20V_25C`). `make model-energy` runs the model with these
defaults over the energy bench's element, up(r0,w1) across row 3 in functional mode and across row 9
in test mode (tests/cases/energy.seq without its no-operation cycles). `make march-window` runs the
BIST on the model over the March benches' window of words 12 to 19 and counts the energy of its 80
accesses a mode as the benches do. The transistor figures are those of the same sequences in the CI
run of commit 882966f, at tt_1p20V_25C with the core alone extracted.

| Sequence | Mode | Model | Transistors | Model error |
|---|---|---|---|---|
| energy bench's element | functional | 1038.9 fJ | 1057.9 fJ | -1.8% |
| energy bench's element | test | 685.2 fJ (66.0%) | 684.5 fJ (64.7%) | +0.1% |
| March benches' window | functional | 1039.2 fJ | 1038.8 fJ | +0.04% |
| March benches' window | test | 743.3 fJ (71.5%) | 742.1 fJ (71.4%) | +0.2% |
| model bench's comparison walk | functional | 1037.6 fJ | 1086.6 fJ | -4.5% |
| model bench's comparison walk | test | 747.3 fJ (72.0%) | 759.2 fJ (69.9%) | -1.6% |

The comparison walk's figures are the same in the design run and in the CI run of commit 882966f.

These defaults were characterised with the core alone drawn. With the column periphery and the sense and write block drawn, the model
bench at tt_1p20V_25C prints access_ns 1.758, read_fj 610.2, write_fj 624.0 and nop_fj 54.9 (a
design run of `signoff sim signoff/sram256x1.toml model --corner tt_1p20V_25C` on commit aa5e666),
against the defaults' 1.683, 546.1, 560.3 and 50.3, so the defaults read about 11% low in energy and
75 ps fast. The model rows of CI characterise the model afresh at every corner and are not affected.
The defaults were left as they were, so the model's records in this section and the next still
describe the macro with the core alone drawn. Before each column
carried its own gate energy, the model of commit ad295a2 with its defaults gave 1066.8 and 774.4 fJ
(72.6%) over the energy bench's element and 1067.3 and 809.3 fJ over the March benches' window, test
mode 13% and 9% above the transistors (doc/failures.rst).

## March C- on the model

`make march-model` runs the BIST (rtl/mbist.sv) on the whole array in each mode against the model
with its tt_1p20V_25C defaults, 2,560 accesses a mode, from an array of zeros. The record below is
from a run on the defaults of the design run named in the section Timed model.

| Mode | Read errors | LPTEST violations | Floating-line violations | Timing violations | Reads | Writes | No-ops | Energy per operation | Per read | Per write |
|---|---|---|---|---|---|---|---|---|---|---|
| Functional | 0 | 0 | 0 | 0 | 1280 | 1280 | 2 | 1038.4 fJ | 1028.9 fJ | 1049.5 fJ |
| Test | 0 | 0 | 0 | 0 | 1280 | 1280 | 2 | 679.9 fJ | 666.4 fJ | 694.4 fJ |

Test mode draws 65.5% of the functional energy over the whole March C-. The March benches' window of
words 12 to 19 changes row after four words, and every row change restores all sixteen columns, so
test mode draws more of the functional energy there, 71.5% on the model and 71.4% on the transistors
at tt_1p20V_25C (section Timed model).

## BIST

rtl/mbist.sv drives the macro at 100 MHz and reports done, fail, the error count and the address and
element of the first failing read. benches/bist/bist_bench.sv runs it on the model over the whole
array in both modes, with a good model and with a stuck-at-0 cell at address 55 and a stuck-at-1
cell at address 192 planted by the bench. It checks the counts of accesses, reads and writes, that
test mode keeps LPTEST high on 2,464 accesses, that the model counts no violation, and that each
stuck cell is reported at its address and at the first element whose read sees it (element 2 for
the stuck-at-0 cell, element 1 for the stuck-at-1 cell). benches/bist/bist_reset.sv counts the
BIST's output bits that are unknown at six edges after reset.

The flow (`make flow`, flow/config.mk) takes rtl/mbist.sv through the kit's stock OpenROAD flow with
CORNERS slow fast and the kit's Liberty, and scripts/flow_figures.py times the routed result with
OpenSTA, one corner at a time, with the extracted wiring and a 5% derate. flow/constraint.sdc holds
the BIST's outputs to the macro's 0.3 ns setup and 0.2 ns hold, and its Q input to the macro's
access time, 1.11 ns to 2.80 ns over the crossings of the core alone drawn. With the column
periphery and the sense and write block drawn, access_time_hot is 2.93 ns, and the constraint was
not raised to it, so the flow's slack at Q still assumes 2.80 ns (pending row flow_q_arrival). In
the CI run the BIST has 719 cells, 95 of them
flip-flops, on a 188.4 um square die. In the flow's design runs the worst setup path at the slow
corner ran from start to the LPTEST register, and the worst hold path at the fast corner lay between
the two compare stages. Both corners are timed on the flow's one wiring extraction, made with the
platform's nominal rules, so the wiring is not scaled to the slow or fast corner.

## Crossings

`make crossings` runs each block's shortest bench once at the crossings of the specification's
ranges, outside CI, from benches/crossings.toml. The run recorded here was made on the committed
periphery with the extracted core, after the cuts of the section Periphery energy. The access bench
also ran each crossing at 105 C for the row access_time_hot, which adds nothing new except at
ss_1p08V_105C, its own condition. That row's corner in CI, ss_1p08V_m40C raised to 105 C, gave the
same 2.80 ns in a design run. The crossings were not run again after the column periphery and the
sense and write block were drawn, and with them drawn that row gives 2.93 ns in the CI run named
under Simulation time.

| Bench | ss_1p08V_105C | ff_1p08V_105C | ff_1p32V_m40C | ss devices, bcs passives, 1.08 V, -40 C | ff devices, wcs passives, 1.32 V, 105 C |
|---|---|---|---|---|---|
| access: access time, split at SAE | 2.80 ns, 209 mV | 1.89 ns, 309 mV | 1.11 ns, 294 mV | 2.29 ns, 100 mV | 1.44 ns, 430 mV |
| leakage: array current, whole macro | 0.0134 uA, 0.0287 uA | 0.646 uA, 1.426 uA | 0.0135 uA, 0.0248 uA | 0.0005 uA, 0.0008 uA | 0.732 uA, 1.647 uA |
| snm: read SNM, minimum of 50 seeds at 1.08 V | 182.0 mV | 112.9 mV | 171.5 mV | 224.7 mV | 112.9 mV |
| sense_offset: SAE to Q, 90 mV split | 0.445 ns | 0.272 ns | 0.176 ns | 0.451 ns | 0.190 ns |
| dff_timing: setup and hold at A0, CLK pin to AR0 | 0.132, 0.099, 0.704 ns | 0.067, 0.041, 0.422 ns | 0.042, 0.040, 0.281 ns | 0.145, 0.146, 0.696 ns | 0.044, 0.029, 0.311 ns |
| dff_timing: setup and hold at CE | 0.134, 0.039 ns | 0.081, 0.024 ns | 0.051, 0.016 ns | 0.138, 0.042 ns | 0.056, 0.017 ns |
| write_far: far-cell write time | 0.405 ns | 0.264 ns | 0.166 ns | 0.404 ns | 0.187 ns |

Every block works at every crossing, with no read or write error. The slowest access is hot rather
than cold, 2.80 ns at ss_1p08V_105C against 2.34 ns at ss_1p08V_m40C, inside the 3.0 ns of
access_time_hot. The smallest split at SAE is 100 mV, at ss devices with bcs passives and -40 C.

## Block figures

The leaf blocks were characterised on their own with the benches below, run with `signoff sim` at
the five corners on the schematic. benches/dff_timing.sp drives spice/registers.spice from its pins,
so its figures include the clock buffers, the clock gate and the input delays. The sense amplifier's offset sigma comes from 60 mismatch samples
at ss_1p08V_m40C, taken before its read inverters were widened to 0.8/1.2 um, which load both latch
nodes alike. Its SAE to Q and restore times come from runs of the deck without mismatch at the five
corners with the widened inverters. The register figures come from a run at ss_1p08V_m40C after the clock
gate's pull-up was widened to 3.6 um, where the five-corner runs before the change put every worst
case. The other four corners were not run again.

| Block | Figure | Budget | Worst of the five corners |
|---|---|---|---|
| Input registers with the clock gate and input delays (benches/dff_timing.sp) | setup, hold at A0 | 0.3 ns, 0.2 ns | 0.157 ns, 0.102 ns at ss |
| The same | setup, hold at CE | 0.3 ns, 0.2 ns | 0.161 ns, 0.044 ns at ss |
| The same | CLK pin to AR0 | about 0.15 ns at tt for the register alone | 0.652 ns at ss |
| Sense amplifier (benches/sense_offset.sp) | offset sigma | 15 mV | 7.6 mV at ss |
| Sense amplifier | SAE to Q at 50%, 90 mV split | 0.5 ns | 0.420 ns at ss |
| Sense amplifier | data-line restore after a write | 1.0 ns | 0.382 ns at fs |
| Write driver (benches/write_far.sp) | far-cell write through the mux | 0.8 ns window | 0.404 ns at ss |

Two budgets of the plan are missed on the macro, none of them a row of the specification. The word
line reached 50% 1.30 ns after the clock edge at ss_1p08V_m40C against 1.1 ns, on the periphery
before the clock gate (access in the CI run of commit 10d0a8e). With the clock gate and the extra
predecode stage it reaches 50% at 1.57 ns, read from the waveforms of the access run at
ss_1p08V_m40C in the CI run of commit 882966f, where the access time is 2.35 ns. The
periphery, everything outside the core's two straps, draws more than the 250 fJ an operation
budgeted for it, as the section Periphery energy gives. The core's standby leakage now meets its
0.8 uA budget.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45, Icarus
Verilog, xschem, Magic, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME (/opt/orfs/flow by
default), OpenSTA and the IHP SG13G2 kit under PDK_ROOT, and the Python packages NumPy, pytest,
KLayout and matplotlib, which .ci/run installs. flow/constraint.sdc sources the SDC helpers that
signoff installs (/opt/signoff/sdc.tcl). Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything failing is listed in signoff/pending, which the test command prints.

| Command | What it does |
|---|---|
| `make typical` | Builds the netlists, the drawn core and the co-simulation programs, and runs every macro bench at tt_1p20V_25C |
| `make test` | Builds everything, runs the unit tests and the LU.b and wide-metal measurement of each drawn block, runs `signoff run` on signoff/sram_core.toml, signoff/col_periphery.toml, signoff/sense_write.toml and signoff/sram256x1.toml, and prints signoff/pending |
| `make crossings` | Runs each block's shortest bench at the crossings of the specification's ranges, outside CI |
| `make layout` | Draws the core, the column periphery and the sense and write block into build/layout |
| `make bist` | Runs the BIST bench around the model and the reset test in Icarus |
| `make march-model` | Runs the full-array March C- on the model in both modes and prints its record |
| `make march-window` | Runs the model on the March benches' window of words 12 to 19 in both modes and prints each mode's energy an operation |
| `make model-energy` | Runs the model over the energy bench's up(r0,w1) element in both modes, without its no-operation cycles |
| `make flow` | Takes the BIST through the kit's OpenROAD flow into build/flow |
| `python3 scripts/datasheet_plots.py` | Draws the datasheet's plots from the last `signoff run` of signoff/sram256x1.toml |

CI runs `.ci/run`, which installs the Python packages and calls `make test`.

## Simulation time

The extracted core adds 1136 fF of wiring capacitance to the macro, the column periphery 198 fF and
the sense and write block 71 fF, and the drawn blocks add nodes but no devices. Each run is one
ngspice thread, and the macro decks integrate with gear. The table gives the CPU time of each bench
in the clean-clone CI run of commit aa5e666 on eight cores, and in the clean-clone CI run of commit
882966f on the same machine, with the core alone drawn, taken from the times at which signoff wrote
each run's deck and its last output.

| Bench | Runs | Longest run | CPU minutes | CPU minutes, commit 882966f |
|---|---|---|---|---|
| march_func | 5 | 26.3 min | 124.0 | 114.4 |
| march_test | 5 | 25.9 min | 120.7 | 115.8 |
| rw_pattern | 5 | 9.5 min | 44.4 | 38.9 |
| rw_mismatch | 20 | 2.4 min | 40.8 | 34.6 |
| model | 5 | 8.3 min | 39.5 | 37.7 |
| energy | 1 | 19.0 min | 19.0 | 18.8 |
| access | 6 | 2.4 min | 13.7 | 12.7 |
| test_pause | 1 | 7.8 min | 7.8 | 7.7 |
| power | 1 | 6.4 min | 6.4 | 6.1 |
| core_split (signoff/sram_core.toml) | 5 | 0.8 min | 4.0 | 3.8 |
| flow | 1 | 3.0 min | 3.0 | 2.7 |
| snm | 250 | under 0.1 min | 1.7 | 1.8 |
| sense_split (signoff/sense_write.toml) | 5 | 0.3 min | 1.6 | |
| leakage | 1 | 1.4 min | 1.4 | 1.4 |
| col_split (signoff/col_periphery.toml) | 5 | 0.1 min | 0.6 | |
| bist | 1 | 0.1 min | 0.1 | 0.1 |

The spec check of signoff/sram256x1.toml took 3457 s and its faults check 1148 s, against 3234 s
and 1112 s for commit 882966f. The configurations of the two new blocks took 34 s and 26 s with
their DRC, LVS and extraction. The whole clean-clone `.ci/run` took 78 min 24 s on eight cores and
445.1 CPU minutes (user and system time of the run), against 73 min 32 s and 421.8 CPU minutes for
commit 882966f, 5.5% more. It ended in SIGNOFF PASS for signoff/sram_core.toml,
signoff/col_periphery.toml, signoff/sense_write.toml and signoff/sram256x1.toml, with every faults
check passing. Part of the design runs named in doc/failures.rst and under Block figures ran on the
same machine during the CI run, which lengthened its wall time and the longest runs above. A machine
with two cores would need about 225 minutes, more than CI's 120, so that item stays open in
signoff/pending. Every listed case is kept.

A clean-clone run of commit 9dcf31f, which lacked the inverter leaf in the model bench's cells, was
stopped a few minutes after it started, once a design run of the model bench had shown the failure
(doc/failures.rst).

A clean-clone run of commit 6d7b836, which printed the March benches' energy one edge early
(doc/failures.rst) and otherwise ran the same simulations, took 75 min 7 s and 430.1 CPU minutes on
the same machine, with SIGNOFF PASS for both configurations. Its figures differ from those of commit
882966f only in the March energies.

A clean-clone run of commit 33a8518, which changed the timed model's float limit and the documents
but no deck, netlist or cell, gave the same value for every row of the Results table and ended in
SIGNOFF PASS for all four configurations. It took 99 min 55 s and 583.0 CPU minutes on eight cores,
31% more than commit aa5e666. The CPU time of every bench of more than five minutes rose alike, by
23% (rw_pattern) to 36% (test_pause), so the rise comes from the machine and not from the
simulations.

An earlier clean-clone run of commit 4d70819, with the trapezoidal rule, took 52 min 34 s and 297
CPU minutes and stopped march_test at tt_1p20V_25C, as doc/failures.rst records. Gear costs about a
third more time in the march benches.

## Files

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells: bit cell, precharge column, input register, clock gate, input delay, sense amplifier, write driver, mux pair and gates |
| spice/ | The levels above: registers, row_decoder, col_periphery, sense_write and sram256x1 written by hand, sram_core typed out by scripts/core_netlist.py |
| layout/ | Magic scripts that draw the core, the column periphery and the sense and write block, the table of their shared edges (edges.txt) and the procedures that all three use (shapes.tcl) |
| rtl/mbist.sv | March C- BIST controller |
| rtl/sram256x1_model.sv | Timed model of the macro |
| flow/ | Configuration and constraints of the BIST's OpenROAD flow |
| benches/ | ngspice decks, the crossings configuration, the co-simulated tester (benches/cosim) and its pins and clock (benches/include), the model bench's decks and sequence driver (benches/model), and the BIST bench and reset test (benches/bist) |
| scripts/ | Figures of the macro benches, the read SNM, the pause figures, the model bench, the flow's figures, the LU.b and wide-metal measurement, the datasheet plots, the layout picture and the generators of regular netlists |
| tests/ | Unit tests, sequence files (tests/cases) and the planted faults (tests/faults) |
| doc/ | Datasheet with its plots, design review table, design failures and the layout picture |
| signoff/ | Sign-off configurations of the macro and of each drawn block, the locked limits and the pending list |
