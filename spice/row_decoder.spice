* row decoder, word-line drivers and the access-window timing chain

.subckt row_decoder CLK R4 R4B R5 R5B R6 R6B R7 R7B WER WERB
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ SAE WDE PR PRB VDDCHAIN VDDROW VSS

* The chain runs from the gated clock, so it moves on accesses only. Stage delay d is about 0.2 ns
* at tt, and odd taps are inverted.
xs1 CLK S1 VDDCHAIN VSS delay_inv
xs2 S1 S2 VDDCHAIN VSS delay_inv
xs3 S2 S3 VDDCHAIN VSS delay_inv
xs4 S3 S4 VDDCHAIN VSS delay_inv
xs5 S4 S5 VDDCHAIN VSS delay_inv
xs6 S5 S6 VDDCHAIN VSS delay_inv
xs7 S6 S7 VDDCHAIN VSS delay_inv
xs8 S7 S8 VDDCHAIN VSS delay_inv
xs9 S8 S9 VDDCHAIN VSS delay_inv

* Precharge is off from the clock edge to 9d. PR is the gate's own output and drives the PRB buffer,
* so the heavy PRB line's slow edge feeds no further stage.
xact CLK S9 PR VDDCHAIN VSS nand2_drive
xprb PR PRB VDDCHAIN VSS inv_drive

* write enable over the word-line window
xwde WLENB WERB WDE VDDCHAIN VSS nor2

* sense enable from 6d to 9d on reads only; the word line falls d after it fires
xsae S6 S9 WERB SAEB VDDCHAIN VSS nand3
* SAE drives the sense and write block's drawn wiring and its 3 um tail device, hence a drive inverter
xsaebuf SAEB SAE VDDCHAIN VSS inv_drive

* word-line window from 2d to 7d, after the registered row address has settled
xwlen S2 S7 WLENB VDDROW VSS nand2_drive

* The window enters the four PB predecode lines rather than the sixteen row gates, so one line of
* four gates moves in an access.
xpa0 R5 R4 PA0 VDDROW VSS nor2
xpa1 R5 R4B PA1 VDDROW VSS nor2
xpa2 R5B R4 PA2 VDDROW VSS nor2
xpa3 R5B R4B PA3 VDDROW VSS nor2
xpbn0 R7B R6B PBN0 VDDROW VSS nand2
xpbn1 R7B R6 PBN1 VDDROW VSS nand2
xpbn2 R7 R6B PBN2 VDDROW VSS nand2
xpbn3 R7 R6 PBN3 VDDROW VSS nand2
xpb0 PBN0 WLENB PB0 VDDROW VSS nor2_drive
xpb1 PBN1 WLENB PB1 VDDROW VSS nor2_drive
xpb2 PBN2 WLENB PB2 VDDROW VSS nor2_drive
xpb3 PBN3 WLENB PB3 VDDROW VSS nor2_drive

* word-line drivers, row = 4 * R[7:6] + R[5:4]
xsel0 PB0 PA0 WLB0 VDDROW VSS nand2
xsel1 PB0 PA1 WLB1 VDDROW VSS nand2
xsel2 PB0 PA2 WLB2 VDDROW VSS nand2
xsel3 PB0 PA3 WLB3 VDDROW VSS nand2
xsel4 PB1 PA0 WLB4 VDDROW VSS nand2
xsel5 PB1 PA1 WLB5 VDDROW VSS nand2
xsel6 PB1 PA2 WLB6 VDDROW VSS nand2
xsel7 PB1 PA3 WLB7 VDDROW VSS nand2
xsel8 PB2 PA0 WLB8 VDDROW VSS nand2
xsel9 PB2 PA1 WLB9 VDDROW VSS nand2
xsel10 PB2 PA2 WLB10 VDDROW VSS nand2
xsel11 PB2 PA3 WLB11 VDDROW VSS nand2
xsel12 PB3 PA0 WLB12 VDDROW VSS nand2
xsel13 PB3 PA1 WLB13 VDDROW VSS nand2
xsel14 PB3 PA2 WLB14 VDDROW VSS nand2
xsel15 PB3 PA3 WLB15 VDDROW VSS nand2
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
xwwlenb WLENB VSS cparasitic c=8f
xwpa0 PA0 VSS cparasitic c=8f
xwpa1 PA1 VSS cparasitic c=8f
xwpa2 PA2 VSS cparasitic c=8f
xwpa3 PA3 VSS cparasitic c=8f
xwpb0 PB0 VSS cparasitic c=8f
xwpb1 PB1 VSS cparasitic c=8f
xwpb2 PB2 VSS cparasitic c=8f
xwpb3 PB3 VSS cparasitic c=8f
.ends row_decoder
