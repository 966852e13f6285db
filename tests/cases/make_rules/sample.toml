# Sample of the make rules tests, one own, one hd and one hv cell
#
# The fake kit of the tests holds the netlist and LEF of sky130_fd_sc_hd__inv_2
# alone, and each cell here has the one arc A to Y.

[corner.tt_025C_1v80]
cells = ["inv_svt_r2", "sky130_fd_sc_hd__inv_2"]

[corner.tt_025C_5v00]
cells = ["inv_hv_r2"]
