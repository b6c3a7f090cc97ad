
* sram_core, extracted by Magic
.subckt sram_core BL0 VSS
.ends
