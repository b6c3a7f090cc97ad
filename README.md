# sram256x1

sram256x1 is a single-port synchronous SRAM of 256 one-bit words for the memory BIST of an SoC on
IHP SG13G2. It is built from sg13_lv devices on one supply of 1.08 to 1.32 V over -40 to 105 C. Its
low-power test mode precharges only the selected column and its two neighbours while a March C- test
walks the array word line after word line, as described in "Minimizing Test Power in SRAM through
Pre-charge Activity Reduction" (sections 3 and 4). Every analog block is a transistor circuit of
this project. The March C- controller that drives the macro in its benches is synthesisable
SystemVerilog.

## Block diagram

```
 CLK CE WE D LPTEST A[7:0]
  |  |  |  |   |      |
 +v--v--v--v---v------v-------+  AR[7:4]  +--------------------------------------+
 | twelve input registers,    +---------->| row_decoder: 2:4 predecoders, 16     |
 | rising edge of CLK         |           | word-line drivers, delay chain for   |
 | LPR = LPTEST and CE        |           | PR/PRB, WL window, SAE, WDE          |
 +----+-------------+---------+           +------------------+-------------------+
      | AR[3:0]     | DR, WER, LPR                           | WL[15:0], PR, PRB
 +----v-------------+--+   CS, CSB[15:0]   +-----------------v-------------------+
 | col_mux: 4:16      +------------------->| sram_core: precharge row with the   |
 | decoder, 16 pairs  |<==================>| test-mode control, 16 x 16 6T cells |
 | of transmission    |   BL, BLB[15:0]    +-------------------------------------+
 | gates              |
 +----------+---------+
            | DL, DLB
 +----------v------------------------------+
 | sense_amp: DL/DLB precharge, latch      |
 | sense amplifier, Q latch; write_driver  |
 +----------+------------------------------+
            v Q
```

A[7:4] selects the row and A[3:0] the column, so ascending addresses walk along one word line.

## Results

Every row of the specification, with its value at each corner run so far. All figures are from the
schematic netlists with estimated wire loads; the core is not drawn yet, so no figure is extracted.
A blank cell is a corner that the row does not name. The runs are named in the notes below the
table.

| Row | Limit | tt_1p20V_25C | ss_1p08V_m40C | ff_1p32V_105C | sf_1p08V_m40C | fs_1p08V_105C |
|---|---|---|---|---|---|---|
| function_typical: read errors of rw_pattern | 0 | 0 of 19 reads, met | | | | |
| function_corners: read errors of rw_pattern | 0 | 0 of 19, met | 0 of 19, met | 0 of 19, met | 0 of 19, met | 0 of 19, met |
| function_mismatch: read errors of rw_mismatch, 20 seeds | 0 | | | | 0 in every seed, met; smallest DL/DLB split 130 mV | |
| march_functional: read errors of March C- | 0 | 0 of 40, met | 0 of 40, met | 0 of 40, met | 0 of 40, met | 0 of 40, met |
| march_test_mode: read errors of March C- in test mode | 0 | 0 of 40, met | 0 of 40, met | 0 of 40, met | 0 of 40, met | 0 of 40, met |
| access_time: clock edge to Q | at most 4 ns | 1.56 ns, met | 2.11 ns, met | 1.34 ns, met | 1.71 ns, met | 2.18 ns, met |
| read_snm: mean minus 3 sigma at 1.08 V, 50 seeds | at least 60 mV | 147.2 mV, met | 195.4 mV, met | 79.3 mV, met | 190.8 mV, met | 88.7 mV, met |
| energy_ratio: test-mode energy as a share of functional | at most 75% | 70.1%, met | | | | |
| energy_ratio_stretch | at most 60% | 70.1%, missed (stretch, gates nothing) | | | | |
| standby_leakage: array current | at most 1 uA | | | 0.960 uA, met | | |
| functional_power at 100 MHz | at most 0.15 mW | 0.109 mW, met | | | | |
| model_energy_functional | within 15% | not built | | | | |
| model_energy_test | within 15% | not built | | | | |
| bist_bench, bist_reset, bist_routing, bist slack rows | | not built | | | | |

Every figure above comes from the CI run recorded under Simulation rate (`make test` in a clean
clone, `signoff run signoff/sram256x1.toml`), on the schematic. The planted fault in which column
5's NAND takes LPTEST from the supply gave 2 read errors in rw_pattern at tt_1p20V_25C in a design
run of the patched copy, and the faults check of the CI run caught it through function_typical. The
energy bench measures 957 fJ an operation in functional mode and 671 fJ in test mode. The precharge
row draws 305 fJ and 87 fJ of these, and the periphery 651 fJ and 582 fJ, so the fixed periphery,
not the precharge row, keeps the ratio above the 60% stretch. No PCHB is low while a word line is
above VDD/2 in either mode. The undecided count of storage nodes at the first capturing edge is 0 in
every macro run.

The benches launch each access 1.0 ns after the previous edge, or at 0.3 ns before its edge (the
setup time used by the benches) or 0.2 ns after the previous edge (the hold time), as the sequence
in tests/cases says. Those are the setup and hold times that the datasheet will state.

## Block figures

The leaf blocks were characterised on their own with the benches below, run with `signoff sim` at
the five corners on the schematic. The sense amplifier's offset sigma comes from 60 mismatch samples
at ss_1p08V_m40C.

| Block | Figure | Budget | Worst of the five corners |
|---|---|---|---|
| Input register (benches/dff_timing.sp) | setup, hold | 0.3 ns, 0.2 ns | 0.068 ns, 0.044 ns at ss |
| Input register | clock to Q | about 0.15 ns at tt | 0.155 ns at tt, 0.251 ns at ss |
| Sense amplifier (benches/sense_offset.sp) | offset sigma | 15 mV | 7.6 mV at ss |
| Sense amplifier | SAE to Q at 50%, 90 mV split | 0.5 ns | 0.450 ns at ss |
| Sense amplifier | data-line restore after a write | 1.0 ns | 0.369 ns at fs |
| Write driver (benches/write_far.sp) | far-cell write through the mux | 0.8 ns window | 0.414 ns at ss |

Three budgets of the plan are missed on the macro, none of them a row of the specification. The word
line reaches 50% 1.25 ns after the clock edge at ss_1p08V_m40C against 1.1 ns (rw_pattern in the CI
run), yet the access time there stays at 2.11 ns. The core's standby leakage, given under Results,
exceeds the 0.8 uA budgeted for it, and the periphery energy exceeds the 250 fJ an operation
budgeted for it.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45, Icarus
Verilog, xschem and the IHP SG13G2 kit under PDK_ROOT. Only a run whose last line reads SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything failing is listed in signoff/pending, which the
test command prints.

| Command | What it does |
|---|---|
| `make typical` | Builds the netlists and co-simulation programs and runs every macro bench at tt_1p20V_25C |
| `make test` | Builds everything, runs the unit tests, runs `signoff run` on signoff/sram256x1.toml and prints signoff/pending |

CI runs `.ci/run`, which installs the Python packages and calls `make test`.

## Simulation rate

The whole macro holds 2,578 devices. The first macro runs, under earlier solver settings, took 14 to
24 s a cycle. The rate below was measured on design runs under the settings that CI uses
(trapezoidal rule, trtol of 1 with the co-simulated tester, KLU, a 0.5 ns step limit), one ngspice
thread each with six runs sharing eight cores:

| Run | Corner | Cycles | Wall time | Seconds per 10 ns cycle |
|---|---|---|---|---|
| energy | tt_1p20V_25C | 68 | 18 min 25 s | 16.3 |
| march_func | ss_1p08V_m40C | 82.5 | 19 min 53 s | 14.5 |

Both rates exceed the 6 s a cycle that the plan allowed, so the cycle counts were reviewed first.
March C- over eight words needs its 80 accesses and the energy bench its 66, and the remaining
benches run 6 to 24 accesses that each exercise a listed case, so no count was cut.

A whole `.ci/run` in a clean clone took 52 min 15 s on eight cores, or 298 CPU minutes, of which
the March benches took about half. It ended in SIGNOFF OPEN, with the faults check catching the
planted column fault. A machine with two cores would need about 150 minutes, over CI's 120, so the
CI time stays an open item in signoff/pending.

## Files

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells: bit cell, precharge column, input register, sense amplifier, write driver, mux pair and gates |
| spice/ | The levels above: row_decoder, col_mux and sram256x1 written by hand, sram_core typed out by scripts/core_netlist.py |
| rtl/mbist.sv | March C- BIST controller |
| benches/ | ngspice decks, the co-simulated tester (benches/cosim) and its pins (benches/include) |
| scripts/ | Figures of the macro benches, the read SNM and the generators of regular netlists |
| tests/ | Unit tests, sequence files (tests/cases) and the planted fault (tests/faults) |
| doc/ | Design review table and design failures |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
