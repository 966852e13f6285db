<!-- Copied from build/report/summary.md, which `unfurl report` wrote in the .ci/run of commit 3c7c09a on a clean clone. -->

# DC noise sample summary

Each row is one cell at one corner. VM is the least over the cell's inputs and side vectors. The worst holdout error is the one nearest its allowance.

| Corner | Cell | VM (mV) | Worst holdout error (mV) | Figure | Allowed (mV) | Result | DC core-s | Holdout core-s |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | inv_svt_r2 | 806.47 | 0.00068 | VIL of A liberty | 35.381 | pass | 4.0 | 4.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | 797.22 | 0.00090 | VIL of A liberty | 34.796 | pass | 3.9 | 4.3 |
| tt_025C_5v00 | inv_hv_r2 | 2358.96 | 0.00090 | VIL of A liberty | 92.351 | pass | 4.2 | 4.5 |

Simulator: ngspice-45 : Circuit level simulation program.

## Square-law estimate of the own cells

Each row gives the square-law estimate less the bench's level, a figure for reading and not a gate. The cell reports give the device figures and the reason where there is no estimate.

| Corner | Cell | Input | Side vector | VM (mV) | VIL (mV) | VIH (mV) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | inv_svt_r2 | A | none | -38.21 | -15.08 | -47.27 |
| tt_025C_5v00 | inv_hv_r2 | A | none | none | none | none |

## Transient arcs

Each row is one arc. The worst midpoint is the simulated edge midpoint nearest its allowance, half the arc bound. An arc of status miss is left out of the written library and named in `signoff/pending`.

| Corner | Cell | Arc | Grid | Passes | Worst midpoint | Error (ps) | Allowed (ps) | Status | Runs | Core-s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | inv_svt_r2 | A to Y | 11 x 12 | 1 | cell_fall | 1.548 | 1.000 | miss | 746 | 59.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | A to Y | 11 x 12 | 1 | cell_fall | 2.309 | 1.001 | miss | 746 | 77.1 |
| tt_025C_5v00 | inv_hv_r2 | A to Y | 11 x 11 | 1 | rise_transition | 0.961 | 1.000 | pass | 682 | 51.5 |

## Pin capacitance

| Corner | Cell | Pin | Rise (fF) | Fall (fF) | Core-s |
|---|---|---|---|---|---|
| tt_025C_1v80 | inv_svt_r2 | A | 2.3743 | 2.3740 | 3.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | A | 4.1126 | 4.1126 | 3.8 |
| tt_025C_5v00 | inv_hv_r2 | A | 5.2032 | 5.2034 | 3.5 |

The run that made these figures is the `.ci/run` of commit 3c7c09a on a clean clone with an empty HOME. Its stages took these core-seconds.

| Stage | Core-seconds | Wall seconds |
|---|---|---|
| setup | 21.4 | 21.50 |
| test | 113.1 | 102.17 |
| sample | 283.4 | 141.03 |
| check | 0.5 | 0.48 |
| pending | 0.1 | 0.06 |
| signoff-own-sample | 262.7 | 94.46 |
| signoff-hv-sample | 149.9 | 77.12 |
| signoff-hd-sample | 3.2 | 1.74 |

In that run all three signoff configurations ended in SIGNOFF PASS. signoff's faults check passed 5 of 5 in own-sample and 3 of 3 in hv-sample. The arcs of `inv_svt_r2` and `sky130_fd_sc_hd__inv_2` missed their midpoint rule and are left out of the written libraries, so signoff judged only their pin capacitance, and `signoff/pending` names both arcs.
