* input registers and the clock gate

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

* The gate puts GCLK about 0.2 ns behind CLK at ss_1p08V_m40C, which would add to the hold time of
* every register on it. Each input is delayed to match, and setup grows by as much.
xda0 A0 A0D VDD VSS input_delay
xda1 A1 A1D VDD VSS input_delay
xda2 A2 A2D VDD VSS input_delay
xda3 A3 A3D VDD VSS input_delay
xda4 A4 A4D VDD VSS input_delay
xda5 A5 A5D VDD VSS input_delay
xda6 A6 A6D VDD VSS input_delay
xda7 A7 A7D VDD VSS input_delay
xdwe WE WED VDD VSS input_delay
xdd D DD VDD VSS input_delay
xdlp LPTEST LPTESTD VDD VSS input_delay

* the other eleven registers load on accesses only, from the gate's phases
xra0 A0D GCLK GCLKB AR0 ARB0 VDD VSS dff
xra1 A1D GCLK GCLKB AR1 ARB1 VDD VSS dff
xra2 A2D GCLK GCLKB AR2 ARB2 VDD VSS dff
xra3 A3D GCLK GCLKB AR3 ARB3 VDD VSS dff
xra4 A4D GCLK GCLKB AR4 ARB4 VDD VSS dff
xra5 A5D GCLK GCLKB AR5 ARB5 VDD VSS dff
xra6 A6D GCLK GCLKB AR6 ARB6 VDD VSS dff
xra7 A7D GCLK GCLKB AR7 ARB7 VDD VSS dff
xrwe WED GCLK GCLKB WER WERB VDD VSS dff
xrd DD GCLK GCLKB DR DRB VDD VSS dff
xrlp LPTESTD GCLK GCLKB LPT LPTB VDD VSS dff

* test mode only on an access, so a no-operation cycle precharges every column
xlpg LPT CER LPRB VDD VSS nand2
xlpr LPRB LPR VDD VSS inv

* phase lines along the eleven registers
xwgclk GCLK VSS cparasitic c=8f
xwgclkb GCLKB VSS cparasitic c=8f
.ends registers
