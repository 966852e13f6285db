<!-- Copied from build/report/summary.md, which `unfurl report` wrote in the .ci/run of commit 4e56b82 on a clean clone. -->

# DC noise sample summary

Each row is one cell at one corner. VM is the least over the cell's inputs and side vectors. The worst holdout error is the one nearest its allowance.

| Corner | Cell | VM (mV) | Worst holdout error (mV) | Figure | Allowed (mV) | Result | DC core-s | Holdout core-s |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | inv_svt_r2 | 806.47 | 0.00032 | VIL of A liberty | 35.381 | pass | 11.4 | 4.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | 797.22 | 0.00028 | VIH of A liberty | 43.788 | pass | 7.4 | 4.2 |
| tt_025C_5v00 | inv_hv_r2 | 2358.96 | 0.00030 | VIH of A liberty | 139.768 | pass | 7.9 | 4.3 |

Simulator: ngspice-45 : Circuit level simulation program.

The run that made these figures is the `.ci/run` of commit 4e56b82 on a clean clone with an empty HOME. Its stages took these core-seconds.

| Stage | Core-seconds | Wall seconds |
|---|---|---|
| setup | 22.9 | 23.69 |
| test | 37.6 | 36.21 |
| sample | 51.3 | 23.19 |
| check | 0.5 | 0.50 |
| pending | 0.1 | 0.08 |
| signoff-own-sample | 11.7 | 8.08 |
| signoff-hv-sample | 16.4 | 15.39 |
| signoff-hd-sample | 3.8 | 2.28 |

With the halved gain target of `tests/faults/gain_target_half.patch` applied to a copy of the tree of commit c531323, the holdout of inv_svt_r2 gave a worst error of 30.16 mV against 35.381 mV allowed and passed, while that of inv_hv_r2 gave 533.28 mV against 92.351 mV allowed and failed. The 1.8 V holdout alone misses this fault.
