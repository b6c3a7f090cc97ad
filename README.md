# sram256x1

sram256x1 is a single-port synchronous SRAM of 256 one-bit words for the memory BIST of an SoC on
IHP SG13G2. It is built from sg13_lv devices on one supply of 1.08 to 1.32 V over -40 to 105 C.
Its low-power test mode precharges only the selected column and its two neighbours while a March C-
test walks the array word line after word line, as described in "Minimizing Test Power in SRAM
through Pre-charge Activity Reduction" (sections 3 and 4). Every analog block is a transistor
circuit of this project. The March C- controller that drives the macro in its benches is
synthesisable SystemVerilog.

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
A dash means the row has not been run at that corner. The runs are named in the notes below the
table.

RESULTS_TABLE

## Tools

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45,
Icarus Verilog, xschem and the IHP SG13G2 kit under PDK_ROOT. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is listed in
signoff/pending, which the test command prints.

| Command | What it does |
|---|---|
| `make typical` | Builds the netlists and co-simulation programs and runs every macro bench at tt_1p20V_25C |
| `make test` | Builds everything, runs the unit tests, runs `signoff run` on signoff/sram256x1.toml and prints signoff/pending |

CI runs `.ci/run`, which installs the Python packages and calls `make test`.

SIMULATION_RATE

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
