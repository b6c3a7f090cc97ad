* free-running clock, first rising edge at 5 ns, 10 ns period, 50 ps edges
vclock clock 0 pulse(0 {vdd} 4.975n 50p 50p 4.95n 10n)
