# A sample with a corner that config/corners.toml does not list

[corner.ff_n40C_9v99]
cells = ["inv_svt_r2"]
