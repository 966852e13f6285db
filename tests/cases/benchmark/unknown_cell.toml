# A sample with a cell that config/cells.toml does not list

[corner.tt_025C_1v80]
cells = ["inv_svt_r2", "inv_absent_r2"]
