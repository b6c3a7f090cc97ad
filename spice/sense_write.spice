* sense and write block: data-line precharge and equaliser, latch sense amplifier, Q latch and write driver

.subckt sense_write DL DLB PRB SAE DR WDE Q VDD VSS
xsense DL DLB PRB SAE Q VDD VSS sense_amp
xwrite DR WDE DL DLB VDD VSS write_driver
.ends sense_write
