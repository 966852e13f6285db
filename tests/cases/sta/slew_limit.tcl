# Slew limit of the committed samples in OpenSTA
#
# The net n1 carries 0.32 pF, inside max_capacitance of inv_svt_r2 (0.331 pF),
# which gives a slew of about 2.6 ns at the input of inv_2.

# Read the two samples and the path
read_liberty $::env(SAMPLES)/tt_025C_1v80/inv_svt_r2.lib
read_liberty $::env(SAMPLES)/tt_025C_1v80/sky130_fd_sc_hd__inv_2.lib
read_verilog $::env(CASES)/slew_limit.v
link_design slew_limit

# Drive the input with a 0.1 ns edge and load the inner net
set_input_transition 0.1 [get_ports in]
set_load 0.32 [get_nets n1]
set_load 0.01 [get_ports out]

# Report every pin past its slew limit
report_check_types -max_slew -violators -digits 3
