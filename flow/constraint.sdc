current_design mbist

create_clock -name clock -period 10 [get_ports clock]

# 5% on-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports driven by a kit buffer, outputs loaded by a register pin and its wire
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port delays count from the mean clock arrival at the BIST's registers once the tree is built,
# so the macro and the SoC are taken to receive the clock balanced with them.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clock]

# macro input registers: setup 0.3 ns, hold 0.2 ns
set macro_pins [get_ports {ce we address[*] d lptest}]
set_output_delay {*}$outside -max 0.3 $macro_pins
set_output_delay {*}$outside -min -0.2 $macro_pins

# macro Q: access time 1.11 ns at ff devices, 1.32 V and -40 C to 2.80 ns at ss devices, 1.08 V
# and 105 C, both crossings of the supply and temperature ranges rather than sign-off corners
set_input_delay {*}$outside -max 2.80 [get_ports q]
set_input_delay {*}$outside -min 1.11 [get_ports q]

# SoC registers on the same clock. A fifth of the period is left for their clock to Q and
# wiring, and no delay is credited to hold, as a register may sit right at the port. reset_n
# is released by the SoC's reset synchroniser, so its release is timed like the others.
set soc_inputs [get_ports {reset_n start test_mode first_word[*] word_count[*]}]
set_input_delay {*}$outside -max 2.0 $soc_inputs
set_input_delay {*}$outside -min 0.0 $soc_inputs

# The SoC's registers get a fifth of the period as setup with wiring, and 0.1 ns of hold, above
# the kit flip-flop's at sharp edges.
set soc_outputs [get_ports {done fail error_count[*] first_fail_address[*] first_fail_element[*]}]
set_output_delay {*}$outside -max 2.0 $soc_outputs
set_output_delay {*}$outside -min -0.1 $soc_outputs
