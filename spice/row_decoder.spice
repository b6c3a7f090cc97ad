* row decoder, word-line drivers and the access-window timing chain

.include ../build/cells/inv.spice
.include ../build/cells/inv_drive.spice
.include ../build/cells/nand2.spice
.include ../build/cells/nand3.spice
.include ../build/cells/nor2.spice
.include ../build/cells/delay_inv.spice

.subckt row_decoder CLK R4 R4B R5 R5B R6 R6B R7 R7B CER CERB WER WERB
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ SAE WDE PR PRB VDDCHAIN VDDROW VSS

* delay chain, stage delay d of about 0.2 ns at tt; odd taps are inverted
xs1 CLK S1 VDDCHAIN VSS delay_inv
xs2 S1 S2 VDDCHAIN VSS delay_inv
xs3 S2 S3 VDDCHAIN VSS delay_inv
xs4 S3 S4 VDDCHAIN VSS delay_inv
xs5 S4 S5 VDDCHAIN VSS delay_inv
xs6 S5 S6 VDDCHAIN VSS delay_inv
xs7 S6 S7 VDDCHAIN VSS delay_inv
xs8 S7 S8 VDDCHAIN VSS delay_inv
xs9 S8 S9 VDDCHAIN VSS delay_inv

* precharge off from the clock edge to 9d
xact CLK S9 ACTB VDDCHAIN VSS nand2
xprb ACTB PRB VDDCHAIN VSS inv_drive
xpr PRB PR VDDCHAIN VSS inv_drive

* word-line window from 2d to 7d, after the registered row address has settled
xwlen S2 S7 CER WLENB VDDROW VSS nand3
xwlenbuf WLENB WLEN VDDROW VSS inv_drive

* write enable over the word-line window
xwde WLENB WERB WDE VDDCHAIN VSS nor2

* sense enable from 6d to 9d on reads only; the word line falls d after it fires
xrd CERB WER READ VDDCHAIN VSS nor2
xsae S6 S9 READ SAEB VDDCHAIN VSS nand3
xsaebuf SAEB SAE VDDCHAIN VSS inv

* predecoders
xpa0 R5 R4 PA0 VDDROW VSS nor2
xpa1 R5 R4B PA1 VDDROW VSS nor2
xpa2 R5B R4 PA2 VDDROW VSS nor2
xpa3 R5B R4B PA3 VDDROW VSS nor2
xpb0 R7 R6 PB0 VDDROW VSS nor2
xpb1 R7 R6B PB1 VDDROW VSS nor2
xpb2 R7B R6 PB2 VDDROW VSS nor2
xpb3 R7B R6B PB3 VDDROW VSS nor2

* word-line drivers, row = 4 * R[7:6] + R[5:4]
xsel0 WLEN PA0 PB0 WLB0 VDDROW VSS nand3
xsel1 WLEN PA1 PB0 WLB1 VDDROW VSS nand3
xsel2 WLEN PA2 PB0 WLB2 VDDROW VSS nand3
xsel3 WLEN PA3 PB0 WLB3 VDDROW VSS nand3
xsel4 WLEN PA0 PB1 WLB4 VDDROW VSS nand3
xsel5 WLEN PA1 PB1 WLB5 VDDROW VSS nand3
xsel6 WLEN PA2 PB1 WLB6 VDDROW VSS nand3
xsel7 WLEN PA3 PB1 WLB7 VDDROW VSS nand3
xsel8 WLEN PA0 PB2 WLB8 VDDROW VSS nand3
xsel9 WLEN PA1 PB2 WLB9 VDDROW VSS nand3
xsel10 WLEN PA2 PB2 WLB10 VDDROW VSS nand3
xsel11 WLEN PA3 PB2 WLB11 VDDROW VSS nand3
xsel12 WLEN PA0 PB3 WLB12 VDDROW VSS nand3
xsel13 WLEN PA1 PB3 WLB13 VDDROW VSS nand3
xsel14 WLEN PA2 PB3 WLB14 VDDROW VSS nand3
xsel15 WLEN PA3 PB3 WLB15 VDDROW VSS nand3
xwl0 WLB0 WL0 VDDROW VSS inv_drive
xwl1 WLB1 WL1 VDDROW VSS inv_drive
xwl2 WLB2 WL2 VDDROW VSS inv_drive
xwl3 WLB3 WL3 VDDROW VSS inv_drive
xwl4 WLB4 WL4 VDDROW VSS inv_drive
xwl5 WLB5 WL5 VDDROW VSS inv_drive
xwl6 WLB6 WL6 VDDROW VSS inv_drive
xwl7 WLB7 WL7 VDDROW VSS inv_drive
xwl8 WLB8 WL8 VDDROW VSS inv_drive
xwl9 WLB9 WL9 VDDROW VSS inv_drive
xwl10 WLB10 WL10 VDDROW VSS inv_drive
xwl11 WLB11 WL11 VDDROW VSS inv_drive
xwl12 WLB12 WL12 VDDROW VSS inv_drive
xwl13 WLB13 WL13 VDDROW VSS inv_drive
xwl14 WLB14 WL14 VDDROW VSS inv_drive
xwl15 WLB15 WL15 VDDROW VSS inv_drive

* wire loads of the decoder column, 16 rows at 2.5 um
xwwlen WLEN VSS cparasitic c=8f
xwpa0 PA0 VSS cparasitic c=8f
xwpa1 PA1 VSS cparasitic c=8f
xwpa2 PA2 VSS cparasitic c=8f
xwpa3 PA3 VSS cparasitic c=8f
xwpb0 PB0 VSS cparasitic c=8f
xwpb1 PB1 VSS cparasitic c=8f
xwpb2 PB2 VSS cparasitic c=8f
xwpb3 PB3 VSS cparasitic c=8f
.ends row_decoder
