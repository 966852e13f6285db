# Reader fuzz

`unfurl fuzz --seed 20261223 --count 10000 --report reports/fuzz.md` wrote this report on commit 26c41182f3450cbef5fff125d074e4b21b98f659, with seed 20261223 and 10000 inputs per reader.

Each input is a seeded mutation of one of the reader's real inputs, written into a temporary folder and read as the product reads it. A reader refused an input when it raised its own error type, accepted it when it returned, and crashed on it when it raised any other exception. Each reader draws its inputs from `random.Random` seeded with the seed and the reader's name, so the same seed gives the same inputs and one reader's inputs do not depend on another's. Seconds are wall seconds of the inputs in one process.

| Reader | Source | Refusal | Inputs | Refused | Accepted | Crashed | Distinct crashes | Seconds |
|---|---|---|---|---|---|---|---|---|
| catalogue.load_cells | cells/catalogue.py | CatalogueError | 10000 | 9114 | 886 | 0 | 0 | 12.5 |
| catalogue.load_corners | cells/catalogue.py | CatalogueError | 10000 | 8485 | 1515 | 0 | 0 | 8.5 |
| catalogue.load_sample | cells/catalogue.py | CatalogueError | 10000 | 6995 | 3005 | 0 | 0 | 5.5 |
| function.side_vectors | cells/function.py | FunctionError | 10000 | 7763 | 2237 | 0 | 0 | 138.7 |
| bench.committed_grid | tran/bench.py | TranError | 10000 | 8467 | 1533 | 0 | 0 | 14.0 |
| bench.write_grids | tran/bench.py | TranError | 10000 | 7877 | 2123 | 0 | 0 | 18.0 |
| bench.read_final_grid | tran/bench.py | TranError | 10000 | 7171 | 2829 | 0 | 0 | 6.4 |
| grid.kit_grid | tran/grid.py | GridError | 10000 | 5958 | 4042 | 0 | 0 | 41.1 |
| pending.check_pending | pending.py | PendingError | 10000 | 4223 | 5777 | 0 | 0 | 5.8 |
| pending.check_misses | pending.py | PendingError | 10000 | 8242 | 1758 | 0 | 0 | 12.4 |
| timing.read_tran | assemble/timing.py | TimingError | 10000 | 9081 | 919 | 0 | 0 | 9.1 |
| timing.read_cap | assemble/timing.py | TimingError | 10000 | 8271 | 1729 | 0 | 0 | 6.8 |
| cell.read_dc | assemble/cell.py | AssemblyError | 10000 | 7739 | 2261 | 0 | 0 | 6.5 |
| holdout.read_dc | dc/holdout.py | HoldoutError | 10000 | 7434 | 2566 | 0 | 0 | 5.5 |
| holdout.read_liberty_levels | dc/holdout.py | HoldoutError | 10000 | 7516 | 2484 | 0 | 0 | 38.8 |
| order.check_library | dc/order.py | OrderError | 10000 | 8068 | 1932 | 0 | 0 | 31.3 |
| summary.write_reports | report/summary.py | ReportError | 10000 | 7725 | 2275 | 0 | 0 | 41.8 |
| reference.compare_corner | report/reference.py | ReportError | 10000 | 8816 | 1184 | 0 | 0 | 17.7 |
| liberty.parse_file | liberty/parse.py | LibertyError | 10000 | 6559 | 3441 | 0 | 0 | 61.8 |
| liberty.read_header | liberty/header.py | LibertyError | 10000 | 6385 | 3615 | 0 | 0 | 57.9 |
| liberty.set_at | liberty/edit.py | LibertyError | 10000 | 8856 | 1144 | 0 | 0 | 19.5 |
| deck.read_columns | spice/deck.py | DeckError | 10000 | 7149 | 2851 | 0 | 0 | 4.7 |
| models.section_cards | spice/models.py | ModelSectionError | 10000 | 3610 | 6390 | 0 | 0 | 2.9 |
| all | | | 230000 | 171504 | 58496 | 0 | 0 | 567.0 |

## Crashes

No reader crashed.
