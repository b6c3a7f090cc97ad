* column periphery: the 4:16 column decoder, its CS and CSB drivers and the 16:1 column multiplexer

.subckt col_periphery C0 C0B C1 C1B C2 C2B C3 C3B
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ DL DLB
+ CS0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CS8 CS9 CS10 CS11 CS12 CS13 CS14 CS15
+ CSB0 CSB1 CSB2 CSB3 CSB4 CSB5 CSB6 CSB7 CSB8 CSB9 CSB10 CSB11 CSB12 CSB13 CSB14 CSB15
+ VDD VSS

* predecoders
xqa0 C1 C0 QA0 VDD VSS nor2
xqa1 C1 C0B QA1 VDD VSS nor2
xqa2 C1B C0 QA2 VDD VSS nor2
xqa3 C1B C0B QA3 VDD VSS nor2
xqb0 C3 C2 QB0 VDD VSS nor2
xqb1 C3 C2B QB1 VDD VSS nor2
xqb2 C3B C2 QB2 VDD VSS nor2
xqb3 C3B C2B QB3 VDD VSS nor2

* column selects, column = 4 * C[3:2] + C[1:0]
xcsb0 QA0 QB0 CSB0 VDD VSS nand2
xcsb1 QA1 QB0 CSB1 VDD VSS nand2
xcsb2 QA2 QB0 CSB2 VDD VSS nand2
xcsb3 QA3 QB0 CSB3 VDD VSS nand2
xcsb4 QA0 QB1 CSB4 VDD VSS nand2
xcsb5 QA1 QB1 CSB5 VDD VSS nand2
xcsb6 QA2 QB1 CSB6 VDD VSS nand2
xcsb7 QA3 QB1 CSB7 VDD VSS nand2
xcsb8 QA0 QB2 CSB8 VDD VSS nand2
xcsb9 QA1 QB2 CSB9 VDD VSS nand2
xcsb10 QA2 QB2 CSB10 VDD VSS nand2
xcsb11 QA3 QB2 CSB11 VDD VSS nand2
xcsb12 QA0 QB3 CSB12 VDD VSS nand2
xcsb13 QA1 QB3 CSB13 VDD VSS nand2
xcsb14 QA2 QB3 CSB14 VDD VSS nand2
xcsb15 QA3 QB3 CSB15 VDD VSS nand2
xcs0 CSB0 CS0 VDD VSS inv
xcs1 CSB1 CS1 VDD VSS inv
xcs2 CSB2 CS2 VDD VSS inv
xcs3 CSB3 CS3 VDD VSS inv
xcs4 CSB4 CS4 VDD VSS inv
xcs5 CSB5 CS5 VDD VSS inv
xcs6 CSB6 CS6 VDD VSS inv
xcs7 CSB7 CS7 VDD VSS inv
xcs8 CSB8 CS8 VDD VSS inv
xcs9 CSB9 CS9 VDD VSS inv
xcs10 CSB10 CS10 VDD VSS inv
xcs11 CSB11 CS11 VDD VSS inv
xcs12 CSB12 CS12 VDD VSS inv
xcs13 CSB13 CS13 VDD VSS inv
xcs14 CSB14 CS14 VDD VSS inv
xcs15 CSB15 CS15 VDD VSS inv

* transmission-gate pairs
xm0 BL0 BLB0 DL DLB CS0 CSB0 VDD VSS mux_pair
xm1 BL1 BLB1 DL DLB CS1 CSB1 VDD VSS mux_pair
xm2 BL2 BLB2 DL DLB CS2 CSB2 VDD VSS mux_pair
xm3 BL3 BLB3 DL DLB CS3 CSB3 VDD VSS mux_pair
xm4 BL4 BLB4 DL DLB CS4 CSB4 VDD VSS mux_pair
xm5 BL5 BLB5 DL DLB CS5 CSB5 VDD VSS mux_pair
xm6 BL6 BLB6 DL DLB CS6 CSB6 VDD VSS mux_pair
xm7 BL7 BLB7 DL DLB CS7 CSB7 VDD VSS mux_pair
xm8 BL8 BLB8 DL DLB CS8 CSB8 VDD VSS mux_pair
xm9 BL9 BLB9 DL DLB CS9 CSB9 VDD VSS mux_pair
xm10 BL10 BLB10 DL DLB CS10 CSB10 VDD VSS mux_pair
xm11 BL11 BLB11 DL DLB CS11 CSB11 VDD VSS mux_pair
xm12 BL12 BLB12 DL DLB CS12 CSB12 VDD VSS mux_pair
xm13 BL13 BLB13 DL DLB CS13 CSB13 VDD VSS mux_pair
xm14 BL14 BLB14 DL DLB CS14 CSB14 VDD VSS mux_pair
xm15 BL15 BLB15 DL DLB CS15 CSB15 VDD VSS mux_pair
.ends col_periphery
