* With the extracted core, rw_pattern, march_func and march_test stopped with a time step too small
* at corners that had passed on the schematic. A 10 Gohm shunt from every node to ground carries them
* through. It draws 0.1 nA a node at VDD, so the leakage deck leaves it out.
* With the clock gate and input delays, march_test at tt_1p20V_25C stopped again as SAE fired, with
* the shunt in place. Gear integration carried it through, at about 30% more time per run.
.options rshunt=1e10 method=gear
