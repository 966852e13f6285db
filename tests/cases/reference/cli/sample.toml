# Sample of the command line test of the kit comparison

[corner.tt_025C_1v80]
cells = ["sky130_fd_sc_hd__inv_2"]
