# The check's CPU cost

Written by `python -m latchshift.cost report` (`make ci-cost` runs the whole check from an empty build/ and then this) from the run's record in build/cost/; not edited by hand. CPU is user + sys of every process (core-minutes); wall in minutes. The first run recorded and the latest two are shown; every run stays in reports/ci_cost.json.

## Total and per step (core-minutes; wall minutes)

| step | before: f6f2902 (2026-12-17, 8 cores) | e2b974e, taskset 0,1 (2026-12-17, 2 cores) | 41a4244, 8 cores (2026-12-17, 8 cores) |
|---|---|---|---|
| **CPU, all steps** | **252.6** | **131.4** | **155.8** |
| wall, all steps | 52.2 | 67.2 | 43.0 |
| test CPU / wall | 160.8 / 25.3 | 55.7 / 28.5 | 63.5 / 10.6 |
| tile CPU / wall | 36.0 / 26.3 | 40.0 / 37.8 | 49.2 / 31.2 |
| char CPU / wall | 54.9 / 26.3 | 34.9 / 37.8 | 41.7 / 31.2 |
| venv CPU / wall | 0.5 / 0.5 | 0.7 / 0.7 | 0.9 / 0.9 |
| gds CPU / wall | 0.4 / 0.1 | 0.2 / 0.1 | 0.4 / 0.2 |
| summary CPU / wall | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |

## Tests: CPU per file (core-minutes; tests)

| file | before: f6f2902 (2026-12-17, 8 cores) | e2b974e, taskset 0,1 (2026-12-17, 2 cores) | 41a4244, 8 cores (2026-12-17, 8 cores) |
|---|---|---|---|
| tests/test_le.py | 68.1 (47) | 13.8 (49) | 17.2 (49) |
| tests/test_cfgarray.py | 7.2 (5) | 7.8 (5) | 9.2 (5) |
| tests/test_le_views.py | 11.2 (11) | 7.6 (11) | 7.8 (11) |
| tests/test_lut.py | 24.7 (7) | 5.4 (9) | 6.3 (9) |
| tests/test_routability.py | 5.4 (22) | 5.1 (22) | 5.6 (22) |
| tests/test_cells.py | 11.0 (259) | 4.4 (259) | 4.5 (259) |
| tests/test_liberty.py | 21.3 (69) | 4.5 (69) | 4.4 (69) |
| tests/test_lcff.py | 7.7 (29) | 2.9 (29) | 3.0 (29) |
| tests/test_lclayout.py | 0.7 (32) | 1.4 (32) | 1.4 (32) |
| tests/test_originality.py | 1.0 (2) | 0.8 (2) | 1.1 (2) |
| tests/test_route_cells.py | 1.4 (5) | 0.4 (5) | 0.7 (5) |
| tests/test_models.py | - | 0.4 (6) | 0.6 (6) |
| tests/test_block.py | 0.4 (6) | 0.4 (6) | 0.5 (6) |
| tests/test_damaged.py | 0.2 (9) | 0.5 (10) | 0.4 (10) |
| tests/test_fabric.py | 0.0 (22) | 0.0 (22) | 0.1 (22) |
| tests/test_bad_input.py | 0.0 (10) | 0.0 (10) | 0.1 (10) |
| tests/test_extract.py | - | 0.0 (1) | 0.0 (1) |
| tests/test_tile.py | 0.0 (4) | 0.0 (4) | 0.0 (4) |
| tests/test_lef.py | 0.0 (88) | 0.0 (88) | 0.0 (88) |
| tests/test_cost.py | - | 0.0 (12) | 0.0 (22) |
| tests/test_library.py | 0.0 (7) | 0.0 (7) | 0.0 (7) |
| tests/test_bitstream.py | 0.0 (9) | 0.0 (9) | 0.0 (9) |

## Tool processes: count (in make / in make test), CPU core-minutes, most at once

| tool | before: f6f2902 (2026-12-17, 8 cores) | e2b974e, taskset 0,1 (2026-12-17, 2 cores) | 41a4244, 8 cores (2026-12-17, 8 cores) |
|---|---|---|---|
| ngspice | 403 (113 / 290), 191.2, 48 | 391 (107 / 284), 63.5, 2 | 391 (107 / 284), 75.8, 8 |
| openroad | 8 (1 / 7), 41.0, 4 | 8 (1 / 7), 54.8, 2 | 8 (1 / 7), 64.7, 2 |
| magic | 379 (74 / 305), 12.1, 8 | 378 (74 / 304), 6.9, 2 | 378 (74 / 304), 7.6, 8 |
| klayout | 94 (2 / 92), 5.1, 7 | 23 (2 / 21), 2.9, 2 | 23 (2 / 21), 3.0, 3 |
| iverilog | 204 (20 / 184), 0.0, 2 | 203 (38 / 165), 0.1, 2 | 232 (34 / 198), 0.1, 2 |
| netgen | 54 (2 / 52), 0.0, 1 | 54 (2 / 52), 0.0, 1 | 54 (2 / 52), 0.1, 1 |
| vvp | 204 (20 / 184), 0.0, 2 | 203 (38 / 165), 0.0, 2 | 232 (34 / 198), 0.0, 1 |
| sta | 10 (0 / 10), 0.0, 1 | 10 (0 / 10), 0.0, 1 | 10 (0 / 10), 0.0, 1 |
| yosys | 1 (0 / 1), 0.0, 1 | 1 (0 / 1), 0.0, 1 | 1 (0 / 1), 0.0, 1 |
| all tools at once (most) | 48 | 2 | 8 |

## Goals

| goal | target | measured | status |
|---|---|---|---|
| CPU of the whole check (core-minutes) | <= 100 | 155.8 (41a4244, 8 cores) | unmet |
| wall time of the whole check on 2 cores (minutes) | <= 60 | 67.2 (e2b974e, taskset 0,1) | unmet |
| wall time of the whole check on 8 cores (minutes) | <= 20 | 43.0 (41a4244, 8 cores) | unmet |

## The costliest tests of the latest run (41a4244, 8 cores)

| test | CPU s | wall s |
|---|---|---|
| `tests/test_le_views.py::test_delays_resimulated_off_grid_agree` | 348 | 156 |
| `tests/test_routability.py::test_gcd_routes_clean_at_the_table_utilization` | 337 | 325 |
| `tests/test_lut.py::test_extracted_lut_follows_the_model[tt]` | 296 | 94 |
| `tests/test_cfgarray.py::test_array_drc_lvs` | 191 | 165 |
| `tests/test_cfgarray.py::test_word_line_tied_to_neighbour_fails` | 120 | 122 |
| `tests/test_cfgarray.py::test_write_hold_read[ss]` | 120 | 127 |
| `tests/test_cfgarray.py::test_write_hold_read[tt]` | 120 | 120 |
| `tests/test_le_views.py::test_setup_and_hold_hold_when_resimulated` | 119 | 42 |
| `tests/test_originality.py::test_no_cell_equals_a_kit_cell` | 67 | 67 |
| `tests/test_liberty.py::test_latch_constraints_match_tables[lsc_lcff_dcvs-tt]` | 66 | 47 |
| `tests/test_liberty.py::test_latch_constraints_match_tables[lsc_lcff_dcvs-ss]` | 65 | 26 |
| `tests/test_le.py::test_reversed_select_order_is_caught` | 62 | 30 |
| `tests/test_le.py::test_table_step_moves_no_sample[tt]` | 61 | 72 |
| `tests/test_le.py::test_table_step_moves_no_sample[ss]` | 60 | 63 |
| `tests/test_lut.py::test_extracted_lut_follows_the_model[ss]` | 55 | 15 |
