<!-- Copied from build/report/summary.md, which `unfurl report` wrote in the .ci/run of commit be1a9d3 on a clean clone. -->

# DC noise sample summary

Each row is one cell at one corner. VM is the least over the cell's inputs and side vectors. The worst holdout error is the one nearest its allowance.

| Corner | Cell | VM (mV) | Worst holdout error (mV) | Figure | Allowed (mV) | Result | DC core-s | Holdout core-s |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | inv_svt_r2 | 806.47 | 0.00068 | VIL of A liberty | 35.381 | pass | 4.6 | 4.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | 797.22 | 0.00090 | VIL of A liberty | 34.796 | pass | 5.6 | 5.0 |
| tt_025C_5v00 | inv_hv_r2 | 2358.96 | 0.00090 | VIL of A liberty | 92.351 | pass | 4.3 | 4.9 |

Simulator: ngspice-45 : Circuit level simulation program.

The run that made these figures is the `.ci/run` of commit be1a9d3 on a clean clone with an empty HOME. Its stages took these core-seconds.

| Stage | Core-seconds | Wall seconds |
|---|---|---|
| setup | 21.5 | 22.38 |
| test | 73.2 | 73.06 |
| sample | 41.6 | 19.01 |
| check | 0.6 | 0.63 |
| pending | 0.1 | 0.08 |
| signoff-own-sample | 27.5 | 16.69 |
| signoff-hv-sample | 16.4 | 15.49 |
| signoff-hd-sample | 3.9 | 2.41 |

With the halved gain target of `tests/faults/gain_target_half.patch` applied to a copy of the tree of commit c531323, the holdout of inv_svt_r2 gave a worst error of 30.16 mV against 35.381 mV allowed and passed, while that of inv_hv_r2 gave 533.28 mV against 92.351 mV allowed and failed. The 1.8 V holdout alone misses this fault.
