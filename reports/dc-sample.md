<!-- Copied from build/report/summary.md, which `unfurl report` wrote in the .ci/run of commit 2059542 on a clean clone, with the kit comparison of its make report stage. -->

# DC noise sample summary

Each row is one cell at one corner. VM is the least over the cell's inputs and side vectors. The worst holdout error is the one nearest its allowance.

| Corner | Cell | VM (mV) | Worst holdout error (mV) | Figure | Allowed (mV) | Result | DC core-s | Holdout core-s |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | 785.90 | 0.00091 | VIL of A1 liberty | 35.510 | pass | 2.9 | 32.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | 785.24 | 0.00047 | VIL of B1 liberty | 34.208 | pass | 1.3 | 5.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | 799.78 | 0.00093 | VIL of A liberty | 35.377 | pass | 1.0 | 2.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | 797.22 | 0.00090 | VIL of A liberty | 34.796 | pass | 0.4 | 0.7 |
| tt_025C_1v80 | inv_svt_r2 | 806.47 | 0.00068 | VIL of A liberty | 35.381 | pass | 0.2 | 0.4 |
| tt_025C_5v00 | inv_hv_r2 | 2358.96 | 0.00090 | VIL of A liberty | 92.351 | pass | 0.2 | 0.9 |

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
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | A1 to Y | 9 x 8 | 1 | cell_fall | 1.947 | 1.968 | pass | 855 | 193.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | A2 to Y | 10 x 9 | 1 | cell_fall | 4.182 | 4.646 | pass | 1071 | 264.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | B1 to Y | 11 x 9 | 1 | fall_transition | 0.740 | 1.000 | pass | 950 | 223.2 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | B2 to Y | 11 x 10 | 1 | cell_fall | 1.331 | 1.520 | pass | 1058 | 253.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1 to Y | 11 x 10 | 1 | cell_fall | 1.308 | 1.497 | pass | 620 | 47.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2 to Y | 11 x 8 | 1 | cell_fall | 15.691 | 15.854 | pass | 490 | 37.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1 to Y | 12 x 13 | 1 | cell_fall | 2.193 | 2.571 | pass | 1510 | 162.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | A to Y | 11 x 11 | 1 | cell_fall | 0.970 | 1.000 | pass | 682 | 27.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | B to Y | 11 x 11 | 1 | rise_transition | 23.245 | 28.219 | pass | 682 | 29.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | C to Y | 11 x 10 | 1 | cell_fall | 1.380 | 1.492 | pass | 618 | 28.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | A to Y | 11 x 14 | 1 | cell_fall | 1.041 | 1.051 | pass | 874 | 29.8 |
| tt_025C_1v80 | inv_svt_r2 | A to Y | 11 x 15 | 1 | cell_fall | 1.111 | 1.114 | pass | 938 | 21.9 |
| tt_025C_5v00 | inv_hv_r2 | A to Y | 11 x 11 | 1 | rise_transition | 0.961 | 1.000 | pass | 682 | 14.5 |

## Pin capacitance

| Corner | Cell | Pin | Rise (fF) | Fall (fF) | Core-s |
|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | A1 | 7.9504 | 7.9058 | 2.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | A2 | 8.0794 | 7.9838 | 2.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | B1 | 8.0962 | 8.1466 | 2.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | B2 | 8.2251 | 8.2250 | 2.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1 | 4.0467 | 4.0725 | 0.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2 | 3.9774 | 3.9560 | 0.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1 | 4.1127 | 4.1126 | 0.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | A | 2.0564 | 2.0562 | 0.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | B | 2.0216 | 1.9980 | 0.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | C | 2.0174 | 1.9921 | 0.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | A | 4.1126 | 4.1126 | 0.3 |
| tt_025C_1v80 | inv_svt_r2 | A | 2.3743 | 2.3740 | 0.3 |
| tt_025C_5v00 | inv_hv_r2 | A | 5.2032 | 5.2034 | 0.2 |

## Kit comparison of the hd cells

Each row breaks down the kit median of signoff's reference check by cell. The gate is signoff's. The cell reports list each arc and the worst entry.

| Cell | Corner | Entries | Median delay error (%) | Median slew error (%) | Worst arc | Vector |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__o22ai_4 | tt_025C_1v80 | 1484 | 16.47 | 18.98 | B2 to Y | A1=1 A2=0 B1=0 |
| sky130_fd_sc_hd__a21oi_2 | tt_025C_1v80 | 1416 | 7.34 | 6.56 | A1 to Y | A2=1 B1=0 |
| sky130_fd_sc_hd__nand3_1 | tt_025C_1v80 | 1408 | 6.39 | 7.66 | C to Y | A=1 B=1 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | 616 | 10.50 | 3.90 | A to Y | none |

The signoff run in build/signoff/hd-sample gives a kit median of 9.6776% at tt_025C_1v80 over the 4924 entries of its csv.

The run that made these figures is the `.ci/run` of commit 2059542 on a clean clone with an empty HOME, pinned to four cores of an 8-core machine while the `.ci/run` of commit aa8e4d2 ran on the other four. Its stages took these core-seconds.

| Stage | Core-seconds | Wall seconds |
|---|---|---|
| setup | 29.1 | 30.13 |
| test-and-sample | 1951.1 | 505.24 |
| check | 0.9 | 0.88 |
| pending | 0.2 | 0.23 |
| signoff-own-sample | 197.7 | 76.52 |
| signoff-hv-sample | 92.2 | 49.49 |
| signoff-hd-sample | 10.1 | 4.09 |
| report | 0.9 | 0.56 |

In that run all three signoff configurations ended in SIGNOFF PASS, and signoff's faults check passed 6 of 6 in own-sample and 3 of 3 in hv-sample. Every arc passed its midpoint rule. CI printed a 2-core estimate of 19.3 minutes against the budget of 50.
