<!-- Copied from build/bench-dc/report.md, which `make bench-dc` wrote at commit 49afe72 on a clean tree. -->

# DC bench benchmark

`unfurl bench-dc --sample config/sample.toml` wrote this report at commit 49afe72 on a clean tree.

Each row is one input pin of the sample. The bench is the pin's whole DC bench in one libngspice session with an empty cache. Its core-seconds are those of the session's worker process and those that the calling process spent in the bench, where the extraction runs. The load-only run is batch `ngspice -b -n` on the same circuit with a control block that holds only `quit`. Each ran 3 times, the two taking turns, and the ratio is the median bench over the median load-only run. A pin passes when its ratio is 1.5 or less.

| Corner | Cell | Pin | Bench core-s (median) | Load-only core-s (median) | Ratio | Result |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | inv_svt_r2 | A | 4.70 | 4.88 | 0.963 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | A | 4.47 | 3.83 | 1.168 | pass |
| tt_025C_5v00 | inv_hv_r2 | A | 4.41 | 4.50 | 0.979 | pass |

These are the samples in the order they were taken.

| Corner | Cell | Pin | Run | Bench core-s | Load-only core-s |
|---|---|---|---|---|---|
| tt_025C_1v80 | inv_svt_r2 | A | 1 | 4.85 | 4.88 |
| tt_025C_1v80 | inv_svt_r2 | A | 2 | 4.70 | 5.06 |
| tt_025C_1v80 | inv_svt_r2 | A | 3 | 3.73 | 4.72 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | A | 1 | 6.24 | 3.83 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | A | 2 | 4.47 | 3.43 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | A | 3 | 3.80 | 4.33 |
| tt_025C_5v00 | inv_hv_r2 | A | 1 | 4.49 | 4.69 |
| tt_025C_5v00 | inv_hv_r2 | A | 2 | 4.16 | 3.90 |
| tt_025C_5v00 | inv_hv_r2 | A | 3 | 4.41 | 4.50 |

You find the deck and log of each run under `build/bench-dc/runs`, in one folder per corner, cell and pin.

Simulator: ngspice-45 : Circuit level simulation program.
