* sram256x1 top level

* Every leaf cell is included here once, so that the blocks share one definition of each.
.include ../build/cells/inv.spice
.include ../build/cells/inv_drive.spice
.include ../build/cells/nand2.spice
.include ../build/cells/nand2_drive.spice
.include ../build/cells/nand3.spice
.include ../build/cells/nor2.spice
.include ../build/cells/nor2_drive.spice
.include ../build/cells/delay_inv.spice
.include ../build/cells/input_delay.spice
.include ../build/cells/clock_gate.spice
.include ../build/cells/dff.spice
.include ../build/cells/mux_pair.spice
.include ../build/cells/sense_amp.spice
.include ../build/cells/write_driver.spice

* blocks
.include registers.spice
.include row_decoder.spice
.include col_periphery.spice
.include sense_write.spice
.include sram_core.spice

.subckt sram256x1 CLK CE WE A7 A6 A5 A4 A3 A2 A1 A0 D LPTEST Q VDD VSS

xregisters CLK CE WE A7 A6 A5 A4 A3 A2 A1 A0 D LPTEST
+ GCLK AR0 ARB0 AR1 ARB1 AR2 ARB2 AR3 ARB3 AR4 ARB4 AR5 ARB5 AR6 ARB6 AR7 ARB7
+ WER WERB DR LPR VDDCLOCK VSS registers

xrow GCLK AR4 ARB4 AR5 ARB5 AR6 ARB6 AR7 ARB7 WER WERB
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ SAE WDE PR PRB VDDCHAIN VDDROW VSS row_decoder

xcol AR0 ARB0 AR1 ARB1 AR2 ARB2 AR3 ARB3
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ DL DLB
+ CS0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CS8 CS9 CS10 CS11 CS12 CS13 CS14 CS15
+ CSB0 CSB1 CSB2 CSB3 CSB4 CSB5 CSB6 CSB7 CSB8 CSB9 CSB10 CSB11 CSB12 CSB13 CSB14 CSB15
+ VDDCOLUMN VSS col_periphery

xcore BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ CS0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CS8 CS9 CS10 CS11 CS12 CS13 CS14 CS15
+ CSB0 CSB1 CSB2 CSB3 CSB4 CSB5 CSB6 CSB7 CSB8 CSB9 CSB10 CSB11 CSB12 CSB13 CSB14 CSB15
+ PR PRB LPR VDDPRE VDDARRAY VSS sram_core

xdata DL DLB PRB SAE DR WDE Q VDDDATA VSS sense_write

* Each energy group takes its supply through a 1 ohm Metal strap of its own, whose current gives the
* benches that group's share of the supply charge.
xstrappre VDD VDDPRE Rparasitic r=1
xstraparray VDD VDDARRAY Rparasitic r=1
xstrapclock VDD VDDCLOCK Rparasitic r=1
xstrapchain VDD VDDCHAIN Rparasitic r=1
xstraprow VDD VDDROW Rparasitic r=1
xstrapcolumn VDD VDDCOLUMN Rparasitic r=1
xstrapdata VDD VDDDATA Rparasitic r=1
.ends sram256x1
