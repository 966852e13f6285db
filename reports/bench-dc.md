<!-- Copied from build/bench-dc/report.md, which `make bench-dc` wrote at commit b0f2873 on a clean tree. -->

# DC bench benchmark

`unfurl bench-dc --sample config/sample.toml` wrote this report at commit b0f2873 on a clean tree.

Each row is one input pin of the sample. The bench is the pin's whole DC bench in one libngspice session with an empty cache. Its core-seconds are those of the session's worker process and those that the calling process spent in the bench, where the extraction runs. The load-only run is batch `ngspice -b -n` on the same circuit with a control block that holds only `quit`. The `.lib` load-only run is the same with the kit's `.lib` line of the section in place of the section's own lines. Each ran 3 times, the three taking turns. The ratio is the median bench over the median load-only run, and the `.lib` ratio the median bench over the median `.lib` load-only run. A pin passes when its ratio is 1.5 or less. The `.lib` ratio is given for reading and judges nothing.

| Corner | Cell | Pin | Bench core-s (median) | Load-only core-s (median) | Ratio | `.lib` load-only core-s (median) | `.lib` ratio | Result |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | A1 | 1.94 | 0.83 | 2.337 | 7.24 | 0.268 | FAIL |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | A2 | 2.13 | 0.83 | 2.570 | 9.04 | 0.236 | FAIL |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | B1 | 2.03 | 0.94 | 2.165 | 7.82 | 0.260 | FAIL |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | B2 | 1.60 | 0.53 | 3.017 | 7.08 | 0.226 | FAIL |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1 | 1.17 | 0.75 | 1.554 | 9.94 | 0.117 | FAIL |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2 | 0.81 | 0.53 | 1.530 | 6.40 | 0.127 | FAIL |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1 | 1.21 | 0.65 | 1.867 | 7.82 | 0.155 | FAIL |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | A | 0.89 | 0.58 | 1.535 | 8.27 | 0.108 | FAIL |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | B | 0.97 | 0.66 | 1.467 | 8.83 | 0.110 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | C | 0.95 | 0.60 | 1.584 | 9.44 | 0.101 | FAIL |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | A | 0.93 | 0.65 | 1.426 | 8.35 | 0.111 | pass |
| tt_025C_1v80 | inv_svt_r2 | A | 0.52 | 0.28 | 1.848 | 6.41 | 0.081 | FAIL |
| tt_025C_5v00 | inv_hv_r2 | A | 0.54 | 0.29 | 1.862 | 6.86 | 0.079 | FAIL |

These are the samples in the order they were taken.

| Corner | Cell | Pin | Run | Bench core-s | Load-only core-s | `.lib` load-only core-s |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | A1 | 1 | 2.14 | 1.03 | 7.24 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | A1 | 2 | 1.94 | 0.83 | 9.32 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | A1 | 3 | 1.70 | 0.82 | 7.16 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | A2 | 1 | 1.70 | 0.67 | 6.40 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | A2 | 2 | 2.13 | 0.83 | 10.65 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | A2 | 3 | 2.22 | 0.94 | 9.04 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | B1 | 1 | 1.60 | 0.58 | 7.77 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | B1 | 2 | 2.03 | 0.94 | 11.15 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | B1 | 3 | 2.30 | 1.01 | 7.82 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | B2 | 1 | 1.23 | 0.48 | 6.81 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | B2 | 2 | 1.60 | 0.82 | 10.04 |
| tt_025C_1v80 | sky130_fd_sc_hd__o22ai_4 | B2 | 3 | 1.82 | 0.53 | 7.08 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1 | 1 | 1.18 | 0.75 | 7.12 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1 | 2 | 0.80 | 0.81 | 9.94 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1 | 3 | 1.17 | 0.39 | 10.28 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2 | 1 | 0.70 | 0.42 | 6.40 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2 | 2 | 0.81 | 0.78 | 6.32 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2 | 3 | 0.84 | 0.53 | 8.62 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1 | 1 | 0.89 | 0.71 | 7.69 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1 | 2 | 1.27 | 0.61 | 7.82 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1 | 3 | 1.21 | 0.65 | 9.14 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | A | 1 | 0.70 | 0.37 | 6.51 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | A | 2 | 0.89 | 0.59 | 9.85 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | A | 3 | 0.97 | 0.58 | 8.27 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | B | 1 | 0.97 | 0.38 | 8.83 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | B | 2 | 1.04 | 0.66 | 8.92 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | B | 3 | 0.95 | 0.76 | 7.59 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | C | 1 | 0.96 | 0.74 | 10.10 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | C | 2 | 0.80 | 0.58 | 6.91 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | C | 3 | 0.95 | 0.60 | 9.44 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | A | 1 | 0.93 | 0.58 | 7.32 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | A | 2 | 0.66 | 0.66 | 11.22 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | A | 3 | 1.02 | 0.65 | 8.35 |
| tt_025C_1v80 | inv_svt_r2 | A | 1 | 0.78 | 0.26 | 6.30 |
| tt_025C_1v80 | inv_svt_r2 | A | 2 | 0.50 | 0.28 | 6.59 |
| tt_025C_1v80 | inv_svt_r2 | A | 3 | 0.52 | 0.31 | 6.41 |
| tt_025C_5v00 | inv_hv_r2 | A | 1 | 0.72 | 0.41 | 9.67 |
| tt_025C_5v00 | inv_hv_r2 | A | 2 | 0.54 | 0.29 | 6.86 |
| tt_025C_5v00 | inv_hv_r2 | A | 3 | 0.49 | 0.28 | 6.39 |

You find the deck and log of each run under `build/bench-dc/runs`, in one folder per corner, cell and pin.

Simulator: ngspice-45 : Circuit level simulation program.
