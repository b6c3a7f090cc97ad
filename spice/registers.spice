* input registers and the clock gate

.include ../build/cells/dff.spice
.include ../build/cells/clock_gate.spice
.include ../build/cells/inv.spice
.include ../build/cells/inv_drive.spice
.include ../build/cells/nand2.spice

.subckt registers CLK CE WE A7 A6 A5 A4 A3 A2 A1 A0 D LPTEST
+ GCLK AR0 ARB0 AR1 ARB1 AR2 ARB2 AR3 ARB3 AR4 ARB4 AR5 ARB5 AR6 ARB6 AR7 ARB7
+ WER WERB DR LPR VDD VSS

* clock buffer; CLKN leads CLKI by one stage
xclk1 CLK CLKN VDD VSS inv_drive
xclk2 CLKN CLKI VDD VSS inv

* CE runs on the free clock, so a no-operation cycle still clears LPR
xrce CE CLKI CLKN CER CERB VDD VSS dff

* clock gate: CE held while the clock is low, GCLK only on an access
xgate CE CLKI CLKN GCLK GCLKB VDD VSS clock_gate

* the other eleven registers load on accesses only, from the gate's phases
xra0 A0 GCLK GCLKB AR0 ARB0 VDD VSS dff
xra1 A1 GCLK GCLKB AR1 ARB1 VDD VSS dff
xra2 A2 GCLK GCLKB AR2 ARB2 VDD VSS dff
xra3 A3 GCLK GCLKB AR3 ARB3 VDD VSS dff
xra4 A4 GCLK GCLKB AR4 ARB4 VDD VSS dff
xra5 A5 GCLK GCLKB AR5 ARB5 VDD VSS dff
xra6 A6 GCLK GCLKB AR6 ARB6 VDD VSS dff
xra7 A7 GCLK GCLKB AR7 ARB7 VDD VSS dff
xrwe WE GCLK GCLKB WER WERB VDD VSS dff
xrd D GCLK GCLKB DR DRB VDD VSS dff
xrlp LPTEST GCLK GCLKB LPT LPTB VDD VSS dff

* test mode only on an access, so a no-operation cycle precharges every column
xlpg LPT CER LPRB VDD VSS nand2
xlpr LPRB LPR VDD VSS inv

* phase lines along the eleven registers
xwgclk GCLK VSS cparasitic c=8f
xwgclkb GCLKB VSS cparasitic c=8f
.ends registers
