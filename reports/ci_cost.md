# The check's CPU cost

Written by `python -m latchshift.cost report` (`make ci-cost` runs the whole check from an empty build/ and then this) from the run's record in build/cost/; not edited by hand. CPU is user + sys of every process (core-minutes); wall in minutes. Earlier runs stay beside the latest (reports/ci_cost.json).

## Total and per step (core-minutes; wall minutes)

| step | before (main f6f2902) (2026-12-17, 8 cores) |
|---|---|
| **CPU, all steps** | **252.6** |
| wall, all steps | 52.2 |
| test CPU / wall | 160.8 / 25.3 |
| char CPU / wall | 54.9 / 26.3 |
| tile CPU / wall | 36.0 / 26.3 |
| venv CPU / wall | 0.5 / 0.5 |
| gds CPU / wall | 0.4 / 0.1 |
| summary CPU / wall | 0.0 / 0.0 |

## Tests: CPU per file (core-minutes; tests)

| file | before (main f6f2902) (2026-12-17, 8 cores) |
|---|---|
| tests/test_le.py | 68.1 (47) |
| tests/test_lut.py | 24.7 (7) |
| tests/test_liberty.py | 21.3 (69) |
| tests/test_le_views.py | 11.2 (11) |
| tests/test_cells.py | 11.0 (259) |
| tests/test_lcff.py | 7.7 (29) |
| tests/test_cfgarray.py | 7.2 (5) |
| tests/test_routability.py | 5.4 (22) |
| tests/test_route_cells.py | 1.4 (5) |
| tests/test_originality.py | 1.0 (2) |
| tests/test_lclayout.py | 0.7 (32) |
| tests/test_block.py | 0.4 (6) |
| tests/test_damaged.py | 0.2 (9) |
| tests/test_bad_input.py | 0.0 (10) |
| tests/test_fabric.py | 0.0 (22) |
| tests/test_lef.py | 0.0 (88) |
| tests/test_tile.py | 0.0 (4) |
| tests/test_library.py | 0.0 (7) |
| tests/test_bitstream.py | 0.0 (9) |

## Tool processes: count (in make / in make test), CPU core-minutes, most at once

| tool | before (main f6f2902) (2026-12-17, 8 cores) |
|---|---|
| ngspice | 403 (113 / 290), 191.2, 48 |
| openroad | 8 (1 / 7), 41.0, 4 |
| magic | 379 (74 / 305), 12.1, 8 |
| klayout | 94 (2 / 92), 5.1, 7 |
| iverilog | 204 (20 / 184), 0.0, 2 |
| netgen | 54 (2 / 52), 0.0, 1 |
| vvp | 204 (20 / 184), 0.0, 2 |
| sta | 10 (0 / 10), 0.0, 1 |
| yosys | 1 (0 / 1), 0.0, 1 |
| all tools at once (most) | 48 |

## The costliest tests of the latest run (before (main f6f2902))

| test | CPU s | wall s |
|---|---|---|
| `tests/test_lut.py::test_extracted_lut_follows_the_model[tt]` | 571 | 179 |
| `tests/test_lut.py::test_extracted_lut_follows_the_model[ss]` | 568 | 255 |
| `tests/test_le_views.py::test_setup_and_hold_hold_when_resimulated` | 472 | 189 |
| `tests/test_le.py::test_reversed_select_order_is_caught` | 412 | 216 |
| `tests/test_routability.py::test_gcd_routes_clean_at_the_table_utilization` | 322 | 441 |
| `tests/test_lut.py::test_macro_is_drc_and_lvs_clean` | 229 | 121 |
| `tests/test_le_views.py::test_delays_resimulated_off_grid_agree` | 198 | 117 |
| `tests/test_le.py::test_extracted_le_follows_the_model[ss-rand1]` | 160 | 244 |
| `tests/test_le.py::test_extracted_le_follows_the_model[ss-rand0]` | 155 | 244 |
| `tests/test_le.py::test_extracted_le_follows_the_model[ss-rand7]` | 155 | 216 |
| `tests/test_le.py::test_extracted_le_follows_the_model[ss-rand4]` | 153 | 232 |
| `tests/test_le.py::test_extracted_le_follows_the_model[ss-rand3]` | 153 | 232 |
| `tests/test_le.py::test_extracted_le_follows_the_model[ss-rand6]` | 148 | 214 |
| `tests/test_le.py::test_extracted_le_follows_the_model[ss-rand10]` | 146 | 210 |
| `tests/test_le.py::test_extracted_le_follows_the_model[ss-rand5]` | 144 | 211 |
