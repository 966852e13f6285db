# Sample of the report tests, the jobs whose results this folder holds

[corner.tt_025C_1v80]
cells = ["inv_svt_r2", "sky130_fd_sc_hd__inv_2"]

[corner.tt_025C_5v00]
cells = ["inv_hv_r2"]
