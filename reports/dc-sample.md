<!-- Copied from build/report/summary.md, which `unfurl report` wrote in the .ci/run of commit bde8f76 on a clean clone. -->

# DC noise sample summary

Each row is one cell at one corner. VM is the least over the cell's inputs and side vectors. The worst holdout error is the one nearest its allowance.

| Corner | Cell | VM (mV) | Worst holdout error (mV) | Figure | Allowed (mV) | Result | DC core-s | Holdout core-s |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | inv_svt_r2 | 806.47 | 0.00068 | VIL of A liberty | 35.381 | pass | 4.0 | 4.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | 797.22 | 0.00090 | VIL of A liberty | 34.796 | pass | 4.7 | 4.2 |
| tt_025C_5v00 | inv_hv_r2 | 2358.96 | 0.00090 | VIL of A liberty | 92.351 | pass | 4.0 | 4.2 |

Simulator: ngspice-45 : Circuit level simulation program.

## Square-law estimate of the own cells

Each row gives the square-law estimate less the bench's level, a figure for reading and not a gate. The cell reports give the device figures and the reason where there is no estimate.

| Corner | Cell | Input | Side vector | VM (mV) | VIL (mV) | VIH (mV) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | inv_svt_r2 | A | none | -38.21 | -15.08 | -47.27 |
| tt_025C_5v00 | inv_hv_r2 | A | none | none | none | none |

The run that made these figures is the `.ci/run` of commit bde8f76 on a clean clone with an empty HOME. Its stages took these core-seconds.

| Stage | Core-seconds | Wall seconds |
|---|---|---|
| setup | 18.5 | 19.22 |
| test | 85.3 | 86.27 |
| sample | 51.0 | 22.27 |
| check | 0.5 | 0.47 |
| pending | 0.0 | 0.05 |
| signoff-own-sample | 28.1 | 16.83 |
| signoff-hv-sample | 24.4 | 18.60 |
| signoff-hd-sample | 4.0 | 2.57 |

With the halved gain target of `tests/faults/gain_target_half.patch` applied to a copy of the tree of commit c531323, the holdout of inv_svt_r2 gave a worst error of 30.16 mV against 35.381 mV allowed and passed, while that of inv_hv_r2 gave 533.28 mV against 92.351 mV allowed and failed. The 1.8 V holdout alone misses this fault.

With the same patch applied to a copy of the tree of commit e8981f6, the extraction test on the square-law curve of the symmetric inverter found VIL at 1.722222 V against 2.062500 V in closed form, and failed. In the CI run of bde8f76, signoff's faults check of hv-sample passed 2 of 2, the holdout catch and this one.
