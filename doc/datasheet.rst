sram256x1 datasheet
===================

sram256x1 is a synchronous single-port SRAM of 256 one-bit words on IHP SG13G2, built from sg13_lv
devices on one supply. It is the memory under test of an SoC memory BIST. A low-power test mode,
selected access by access with the LPTEST pin, precharges only the selected column and its two
neighbours while a March test walks the array word line after word line, which cuts the energy of
each operation by a third. rtl/mbist.sv is a March C- BIST controller that follows the test mode's
address rule, and rtl/sram256x1_model.sv is a timed model of the macro for chip simulation.

Every figure below names its source. Transistor figures come from the CI run recorded in the
README (section Simulation time), with the core, the column periphery and the sense and write block
drawn in Magic and their capacitance extracted, and the row periphery and the control on their
schematic netlists. Model figures come from the model bench of the same run.

Organisation
------------

The array holds 16 rows of 16 cells. A[7:4] selects the row and A[3:0] the column, so consecutive
addresses walk along one word line and an address-ordered test changes row every sixteen words.
The core measures 66.5 x 40.9 um. The column periphery below it spans the same width and is 20.1
um tall, and the sense and write block below the column periphery's left end measures 8.2 x 41.2
um. The row periphery and the control are not drawn yet, so the macro has no outline or pin
positions.

.. image:: sram_core_layout.png
   :alt: drawn core, bit-cell array above the precharge row

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - Junction temperature
     - -40 C
     - 25 C
     - 105 C
   * - Clock frequency
     -
     -
     - 100 MHz

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - A rising edge captures the other inputs and starts an access
   * - CE
     - input
     - 1 performs the access, 0 is a no-operation cycle
   * - WE
     - input
     - 1 writes D, 0 reads
   * - A[7:0]
     - input
     - Word address, A[7:4] row and A[3:0] column
   * - D
     - input
     - Write data
   * - LPTEST
     - input
     - 1 selects test-mode precharge for this access
   * - Q
     - output
     - Read data, held until the next read
   * - VDD, VSS
     - supply
     - Supply and ground

Q is specified with the D input of a kit flip-flop (sg13g2_dfrbp_1) and 10 fF of wire as its load.

Operation
---------

CE, WE, A, D and LPTEST are captured by edge-triggered registers at the rising edge of CLK. The
access then runs from that edge. A read (CE 1, WE 0) drives Q to the stored bit after the access
time, and Q holds it until the next read. A write (CE 1, WE 1) stores D, and Q keeps the last read
value.

CE is captured at every rising edge. A clock gate passes the edge to the other eleven registers, the
delay chain and the row decoder only when CE is high, so a no-operation cycle (CE 0) moves only the
clock buffers, the CE register and the gate. It opens no word line, keeps every column precharged
and leaves Q as it was. A macro that idles with its clock running therefore draws little more than
its leakage.

Each access opens its word line for a window timed by an inverter delay chain, fires the sense
amplifier on a read, and then precharges the bit lines until the next rising edge. In functional
mode (LPTEST 0) every column is precharged after every access.

Timing
------

Setup and hold are the launch times at which the transistor benches apply every input, and with
which rw_pattern read and wrote without error at all five corners. The input registers need less.
At ss_1p08V_m40C, where every worst case of the five corners lay, they need 0.157 ns setup and
0.102 ns hold at A0, and 0.161 ns setup and 0.044 ns hold at CE, from the design run of
benches/dff_timing.sp on the schematic that the README lists under Block figures. The eleven registers behind the clock
gate take their inputs through delay cells that match the gate's insertion delay, so that their
hold stays inside 0.2 ns.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - Setup of CE, WE, A, D and LPTEST to CLK rising
     - 0.3 ns minimum
     - rw_pattern, every corner
   * - Hold of the same inputs after CLK rising
     - 0.2 ns minimum
     - rw_pattern, every corner
   * - Access time, CLK rising to Q at 50%
     - 1.11 ns minimum, 2.93 ns maximum
     - access, five corners, access_time_hot and the crossing below
   * - Clock period
     - 10 ns minimum
     - every macro bench runs at 10 ns; shorter periods were not simulated
   * - Clock period in test mode
     - 10 ns, the period of every macro bench. A 20 us pause after a test-mode access is clean at
       ff_1p32V_105C and loses data at fs_1p08V_105C.
     - every macro bench at every corner, test_pause at ff_1p32V_105C in CI, and at fs_1p08V_105C
       in the design run of the README's section Test-mode pause

.. list-table:: Access time by corner, drawn blocks extracted
   :header-rows: 1

   * - Corner
     - Access time
   * - tt_1p20V_25C
     - 1.76 ns
   * - ss_1p08V_m40C
     - 2.43 ns
   * - ff_1p32V_105C
     - 1.50 ns
   * - sf_1p08V_m40C
     - 1.95 ns
   * - fs_1p08V_105C
     - 2.45 ns
   * - ss devices, 1.08 V, 105 C (the row access_time_hot)
     - 2.93 ns
   * - ff devices, 1.32 V, -40 C (crossing, core alone drawn)
     - 1.11 ns

The five corners and the hot row come from the CI run. The fast crossing comes from the access runs
of `make crossings` (benches/crossings.toml), outside CI, made with the core alone extracted before
the column periphery and the sense and write block were drawn, as the README's section Crossings
records, and was not run again. The slowest access is at slow devices, low supply and high temperature, which CI
runs as the project's row access_time_hot.

.. image:: access_time.png
   :alt: access time at the five sign-off corners against the 4 ns limit

Energy and power
----------------

The energy of an operation is the charge drawn from VDD times VDD, from the rising edge that starts
the operation to the next one. It is measured over the March element up(r0,w1) across a whole row
and the first access of the next row, 33 operations in each mode, and over three no-operation
cycles, by the energy bench at tt_1p20V_25C. Each periphery group has its own supply strap, so the
bench also gives the energy of each group.

.. list-table::
   :header-rows: 1

   * - Energy per operation, up(r0,w1) across a row
     - Functional mode
     - Test mode
     - No-operation cycle
   * - Whole macro
     - 1145 fJ
     - 763 fJ (66.6%)
     - 21.4 fJ
   * - Precharge row
     - 392 fJ
     - 115 fJ
     - 0.3 fJ
   * - Clock buffers, clock gate and registers
     - 175 fJ
     - 177 fJ
     - 19.3 fJ
   * - Delay chain with the PR and PRB drivers
     - 301 fJ
     - 201 fJ
     - 0.1 fJ
   * - Row decoder and word-line drivers
     - 125 fJ
     - 122 fJ
     - 0.2 fJ
   * - Column decoder and multiplexer
     - 36 fJ
     - 35 fJ
     - 0.2 fJ
   * - Sense amplifier, data lines and write driver
     - 112 fJ
     - 110 fJ
     - 0.1 fJ

.. image:: energy.png
   :alt: energy per operation in functional and test mode

Energy per read and per write over the whole-array March C- comes from the model with its
tt_1p20V_25C defaults, in the record of `make march-model` given in the README. The defaults were
characterised with the core alone drawn, and the model bench of the CI run at tt_1p20V_25C gives
fixed energies about 11% higher with the column periphery and the sense and write block drawn, so
these figures read low by about as much.

.. list-table::
   :header-rows: 1

   * - Full-array March C-, model at tt_1p20V_25C
     - Functional mode
     - Test mode
   * - Energy per read
     - 1029 fJ
     - 666 fJ
   * - Energy per write
     - 1050 fJ
     - 694 fJ
   * - Energy per operation
     - 1038 fJ
     - 680 fJ (65.5%)

The March benches run the BIST's March C- over words 12 to 19 at every corner, across the row
change after word 15, and give the energy an operation of its 80 accesses in each mode. Test mode
draws a larger share there than over a whole row, because the row changes after four words and
every row change restores all sixteen columns.

.. list-table::
   :header-rows: 1

   * - March C- over words 12 to 19
     - Functional mode
     - Test mode
   * - tt_1p20V_25C
     - 1125 fJ
     - 824 fJ (73.3%)
   * - ss_1p08V_m40C
     - 887 fJ
     - 643 fJ (72.5%)
   * - ff_1p32V_105C
     - 1463 fJ
     - 1110 fJ (75.9%)
   * - sf_1p08V_m40C
     - 893 fJ
     - 651 fJ (72.9%)
   * - fs_1p08V_105C
     - 918 fJ
     - 675 fJ (73.5%)

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Corner
     - Source
   * - Power at 100 MHz, alternating read and write over varied addresses
     - 0.126 mW
     - tt_1p20V_25C
     - power
   * - Power at 100 MHz with CE low, clock running
     - 2.1 uW
     - tt_1p20V_25C
     - energy, no-operation cycles
   * - Standby current of the whole macro, clock stopped low
     - 0.0133 uA
     - tt_1p20V_25C
     - leakage, design run outside CI
   * - Standby current of the array and precharge row
     - 0.0067 uA
     - tt_1p20V_25C
     - leakage, design run outside CI
   * - Standby current of the whole macro, clock stopped low
     - 1.664 uA
     - ff_1p32V_105C
     - leakage
   * - Standby current of the array and precharge row
     - 0.732 uA
     - ff_1p32V_105C
     - leakage

Test mode
---------

Test mode is selected access by access. With LPTEST high on an access, the columns other than the
selected one and its neighbours are not precharged after it, and their bit lines float through the
next access. The next access must therefore be in the same row and in the same or an adjacent
column, where the floating lines agree with the cells on the open row. Every line is restored by an
access that carries LPTEST low, from the end of its window to the next rising edge.

A tester or BIST follows these rules:

1. Order the addresses so that the walk stays in one row, ascending or descending by one word, or
   repeating the word, as March elements do.
2. Drive LPTEST high on an access only when the next access is in the same row and within one
   column of it.
3. Drive LPTEST low on the last access before a row change, before a jump to a column that is not
   adjacent, and before the exit from test mode.
4. Keep the clock running at the test-mode period given under Timing. Through a longer pause the
   floating lines leak towards VSS, and at fs_1p08V_105C a 20 us pause loses data.

To enter test mode, drive LPTEST high on the first access of a row walk. To leave it, drive LPTEST
low on the last access, which restores every column before the next access.

A no-operation cycle is always safe. The macro gates the registered LPTEST with the registered CE,
so a cycle with CE low precharges every column whatever LPTEST is. rw_pattern holds LPTEST high
into a no-operation cycle and then changes row onto a column that floated, at every corner.

When the rules are broken, a word line of a new row opens onto bit lines that an earlier row
discharged. A line at VSS on the side of a cell that holds 1 can write that cell, so data in the
new row is lost without any error flag. The model reports such an access as a rule violation and
sets the cells at risk to unknown, so a test program that breaks the rules fails in simulation.

BIST controller
---------------

rtl/mbist.sv runs March C-, {up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0)}, at
100 MHz over a window of words, and drives LPTEST by the rules above when test_mode is set.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clock, reset_n
     - input
     - Clock and asynchronous active-low reset
   * - start
     - input
     - A rising start begins a test
   * - test_mode
     - input
     - 1 runs the test in test mode
   * - first_word, word_count
     - input
     - Window of the test, 0 and 256 by default
   * - q
     - input
     - The macro's Q
   * - ce, we, address, d, lptest
     - output
     - The macro's inputs
   * - done
     - output
     - 1 when the test has ended
   * - fail
     - output
     - 1 when any read differed from its expected value
   * - error_count
     - output
     - Number of failing reads
   * - first_fail_address, first_fail_element
     - output
     - Address and March element (0 to 5, in the order above) of the first failing read

Q is compared one cycle after the macro captures each read. A Q that is unknown in simulation
counts as a failing read.

The timed model
---------------

rtl/sram256x1_model.sv has the macro's pins. Its parameters set one corner: the access time, the
fixed energy of a read, a write and a no-operation cycle, the energy of a column's PCHB gate rising
and of its changing driver between PRB and the column's own gate, and the capacitance and swing of
the bit lines. It keeps the voltage of every bit line and adds the energy of each operation from
these events. Its defaults are the tt_1p20V_25C parameters that the model bench printed in a design
run with the core alone drawn, before the column periphery and the sense and write block were drawn.
The model bench of every CI run prints the parameters of each corner afresh, and the README gives
them.

The model counts three kinds of rule violation: a word line opened onto lines that an earlier row
left discharged (LPTEST rule), a word line opened onto lines that floated longer than the test-mode
clock period allows, and an input change inside the setup or hold window. Each one makes the cells
or the read data at risk unknown.

Over the model bench's comparison walk, the model's energy per operation lies within 6.0% of the
transistors in functional mode and within 3.3% in test mode at all five corners, against the 15% that
the specification allows, as the README's results give by corner. It reads low in both modes. Its
fixed energies are characterised at one address and carry no address change, which the walk makes
on every word.
