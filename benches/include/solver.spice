* With the extracted core, rw_pattern, march_func and march_test stopped with a time step too small
* at corners that had passed on the schematic. A 10 Gohm shunt from every node to ground carries them
* through. It draws 0.1 nA a node at VDD, so the leakage deck leaves it out.
.options rshunt=1e10
