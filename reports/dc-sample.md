<!-- Copied from build/report/summary.md, which `unfurl report` wrote in the .ci/run of commit bd0c952 on a clean clone, with the kit comparison of its make report stage. -->

# DC noise sample summary

Each row is one cell at one corner. VM is the least over the cell's inputs and side vectors. The worst holdout error is the one nearest its allowance.

| Corner | Cell | VM (mV) | Worst holdout error (mV) | Figure | Allowed (mV) | Result | DC core-s | Holdout core-s |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | inv_svt_r2 | 806.47 | 0.00068 | VIL of A liberty | 35.381 | pass | 5.0 | 4.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | 797.22 | 0.00090 | VIL of A liberty | 34.796 | pass | 4.9 | 5.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | 799.78 | 0.00093 | VIL of A liberty | 35.377 | pass | 13.9 | 17.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | 785.24 | 0.00047 | VIL of B1 liberty | 34.208 | pass | 14.9 | 17.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | 785.90 | 0.00091 | VIL of A1 liberty | 35.510 | pass | 21.5 | 50.6 |
| tt_025C_5v00 | inv_hv_r2 | 2358.96 | 0.00090 | VIL of A liberty | 92.351 | pass | 4.3 | 5.1 |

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
| tt_025C_1v80 | inv_svt_r2 | A to Y | 11 x 12 | 1 | cell_fall | 1.548 | 1.000 | miss | 746 | 61.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | A to Y | 11 x 12 | 1 | cell_fall | 2.309 | 1.001 | miss | 746 | 76.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | A to Y | 11 x 11 | 1 | cell_fall | 0.970 | 1.000 | pass | 682 | 90.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | B to Y | 11 x 11 | 1 | rise_transition | 23.243 | 28.219 | pass | 682 | 87.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | C to Y | 11 x 10 | 1 | cell_fall | 1.380 | 1.492 | pass | 618 | 86.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1 to Y | 11 x 10 | 1 | cell_fall | 1.308 | 1.497 | pass | 618 | 156.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2 to Y | 11 x 8 | 1 | cell_fall | 15.691 | 15.854 | pass | 490 | 119.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1 to Y | 12 x 12 | 1 | cell_fall | 1.040 | 1.000 | miss | 1392 | 425.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | A1 to Y | 9 x 8 | 1 | cell_fall | 1.947 | 1.968 | pass | 855 | 544.2 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | A2 to Y | 10 x 9 | 1 | cell_fall | 4.182 | 4.646 | pass | 1071 | 706.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | B1 to Y | 11 x 9 | 1 | fall_transition | 0.740 | 1.000 | pass | 950 | 592.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | B2 to Y | 11 x 10 | 1 | cell_fall | 1.331 | 1.520 | pass | 1058 | 682.0 |
| tt_025C_5v00 | inv_hv_r2 | A to Y | 11 x 11 | 1 | rise_transition | 0.961 | 1.000 | pass | 682 | 51.4 |

## Pin capacitance

| Corner | Cell | Pin | Rise (fF) | Fall (fF) | Core-s |
|---|---|---|---|---|---|
| tt_025C_1v80 | inv_svt_r2 | A | 2.3743 | 2.3740 | 5.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | A | 4.1126 | 4.1126 | 4.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | A | 2.0564 | 2.0562 | 4.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | B | 2.0216 | 1.9980 | 4.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | C | 2.0174 | 1.9921 | 4.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1 | 4.0467 | 4.0725 | 6.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2 | 3.9774 | 3.9560 | 6.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1 | 4.1127 | 4.1126 | 6.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | A1 | 7.9504 | 7.9058 | 6.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | A2 | 8.0794 | 7.9838 | 6.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | B1 | 8.0962 | 8.1466 | 6.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | B2 | 8.2251 | 8.2250 | 6.8 |
| tt_025C_5v00 | inv_hv_r2 | A | 5.2032 | 5.2034 | 4.2 |

## Kit comparison of the hd cells

Each row breaks down the kit median of signoff's reference check by cell. The gate is signoff's. The cell reports list each arc and the worst entry.

| Cell | Corner | Entries | Median delay error (%) | Median slew error (%) | Worst arc | Vector |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | none | none | none | none | none |
| sky130_fd_sc_hd__nand3_1 | tt_025C_1v80 | 1408 | 6.39 | 7.66 | C to Y | A=1 B=1 |
| sky130_fd_sc_hd__a21oi_2 | tt_025C_1v80 | 792 | 8.71 | 8.30 | A1 to Y | A2=1 B1=0 |
| sky130_fd_sc_hd__o22ai_4 | tt_025C_1v80 | 1484 | 16.47 | 18.98 | B2 to Y | A1=1 A2=0 B1=0 |

The signoff run in build/signoff/hd-sample gives a kit median of 11.2641% at tt_025C_1v80 over the 3684 entries of its csv.
The signoff run compared none of the tables of sky130_fd_sc_hd__inv_2, as the library holds no arc of it. Its only arc, A to Y, missed the midpoint rule and is left out.
The signoff report notes "corner tt_025C_1v80: not compared, for want of a shipped table of the same arc and range: sky130_fd_sc_hd__inv_2".

The run that made these figures is the `.ci/run` of commit bd0c952 on a clean clone with an empty HOME, on an 8-core machine with two make jobs. Its stages took these core-seconds.

| Stage | Core-seconds | Wall seconds |
|---|---|---|
| setup | 30.9 | 31.17 |
| test | 457.1 | 442.68 |
| sample | 4053.5 | 2282.22 |
| check | 0.6 | 0.61 |
| pending | 0.1 | 0.14 |
| signoff-own-sample | 395.9 | 159.39 |
| signoff-hv-sample | 195.5 | 107.41 |
| signoff-hd-sample | 10.9 | 3.98 |
| report | 1.1 | 0.34 |

In that run all three signoff configurations ended in SIGNOFF PASS. signoff's faults check passed 6 of 6 in own-sample and 3 of 3 in hv-sample. The arcs of `inv_svt_r2`, `sky130_fd_sc_hd__inv_2` and `sky130_fd_sc_hd__a21oi_2` B1 missed their midpoint rule and are left out of the written libraries, and `signoff/pending` names each of them. That run stopped each transient run six expected transitions after its ramp, where the bench now stops after four, and listed the cheapest cells first. signoff's rebuilt check held its libraries within 1% of the committed samples.
