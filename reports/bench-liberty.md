# Liberty parser benchmark

`.venv/bin/python -m unfurl_margins.liberty.benchmark --report reports/bench-liberty.md` wrote this report.

It parsed the file below and wrote it back as text, first with the project's parser `unfurl_margins.liberty` and then with `liberty-parser`, in one Python process. The file was read once before either parser ran, so both read it from the page cache. Parse time includes reading the file, and for the project's parser it also includes building its LALR parser from the grammar, which happens once in a process. The import of `liberty-parser` is not timed. Write time is the making of the whole text in memory, with no file written. Wall seconds come from `time.perf_counter` and CPU seconds from `time.process_time`. The benchmark sets OPENBLAS_NUM_THREADS, OMP_NUM_THREADS and MKL_NUM_THREADS to 1 before it imports `liberty-parser`, which imports numpy, and the table gives the threads of the process when the timing started.

| Setting | Value |
|---|---|
| File | `/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` |
| Size | 12841637 bytes |
| Cells | 428 |
| Python | 3.11.7 |
| unfurl_margins.liberty | unfurl-margins 0.1.0, lark 1.3.1 |
| liberty-parser | 0.0.29 |
| Cores | 8 |
| Load average at the start | 0.72 |
| Threads of the process at the start | 1 |

| Step | unfurl_margins.liberty s | liberty-parser s | Ratio | unfurl_margins.liberty CPU s | liberty-parser CPU s |
|---|---|---|---|---|---|
| parse | 3.246 | 5.392 | 1.661 | 3.246 | 5.391 |
| write | 0.451 | 0.246 | 0.544 | 0.451 | 0.246 |
| total | 3.697 | 5.638 | 1.525 | 3.697 | 5.637 |

The ratio is liberty-parser's wall seconds over the project's. The budget asks that the project's parser be the faster on the same file in one run, so the total ratio must be above 1. This run passes.
