# Our cells beside the kit's (one bench, one run per pair)

Input ramp 50 ps, 10f load, delays 50 %-50 %, energy drawn from the cell's supply over one rise and one fall of the input. Ours: Magic-extracted with parasitic capacitance; kit: sky130_fd_sc_hd transistor netlist from PDK_ROOT (no layout parasitics). VDDL cells are compared with the kit cell run on the same VDDL supply. Regenerate: `.venv/bin/python -m latchshift.bench_kit`.

| ours | kit | corner | supply | area um^2 (ours/kit) | delay after A rises, ps (ours/kit) | delay after A falls, ps (ours/kit) | energy fJ (ours/kit) |
|---|---|---|---|---|---|---|---|
| lsc_inv_1 | hd inv_1 | tt | VDDH | 4.80 / 3.75 = 1.28 | 67 / 49 = 1.36 | 91 / 99 = 0.92 | 38.2 / 36.1 = 1.06 |
| lsc_inv_1 | hd inv_1 | ss | VDDH | 4.80 / 3.75 = 1.28 | 100 / 69 = 1.45 | 114 / 129 = 0.88 | 31.2 / 29.4 = 1.06 |
| lsc_inv_2 | hd inv_2 | tt | VDDH | 6.39 / 3.75 = 1.70 | 42 / 33 = 1.28 | 55 / 61 = 0.90 | 40.7 / 39.2 = 1.04 |
| lsc_inv_2 | hd inv_2 | ss | VDDH | 6.39 / 3.75 = 1.70 | 61 / 45 = 1.37 | 68 / 79 = 0.86 | 33.5 / 32.2 = 1.04 |
| lsc_inv_4 | hd inv_4 | tt | VDDH | 9.59 / 6.26 = 1.53 | 31 / 25 = 1.24 | 38 / 42 = 0.91 | 47.8 / 44.7 = 1.07 |
| lsc_inv_4 | hd inv_4 | ss | VDDH | 9.59 / 6.26 = 1.53 | 43 / 33 = 1.33 | 47 / 53 = 0.88 | 40.0 / 37.2 = 1.08 |
| lsc_buf_1 | hd buf_1 | tt | VDDH | 6.39 / 3.75 = 1.70 | 119 / 133 = 0.89 | 111 / 99 = 1.12 | 50.5 / 43.3 = 1.17 |
| lsc_buf_1 | hd buf_1 | ss | VDDH | 6.39 / 3.75 = 1.70 | 161 / 184 = 0.87 | 160 / 141 = 1.14 | 41.6 / 35.2 = 1.18 |
| lsc_buf_2 | hd buf_2 | tt | VDDH | 7.99 / 5.00 = 1.60 | 96 / 98 = 0.98 | 104 / 117 = 0.89 | 59.6 / 54.6 = 1.09 |
| lsc_buf_2 | hd buf_2 | ss | VDDH | 7.99 / 5.00 = 1.60 | 135 / 143 = 0.94 | 147 / 166 = 0.88 | 48.9 / 44.3 = 1.10 |
| lsc_buf_4 | hd buf_4 | tt | VDDH | 11.19 / 7.51 = 1.49 | 103 / 86 = 1.20 | 124 / 121 = 1.03 | 79.0 / 73.9 = 1.07 |
| lsc_buf_4 | hd buf_4 | ss | VDDH | 11.19 / 7.51 = 1.49 | 150 / 122 = 1.22 | 172 / 166 = 1.04 | 64.7 / 60.0 = 1.08 |
| lsc_invl_1 | hd inv_1 | tt | VDDL | 4.80 / 3.75 = 1.28 | 86 / 85 = 1.01 | 230 / 259 = 0.88 | 18.2 / 17.4 = 1.05 |
| lsc_invl_1 | hd inv_1 | ss | VDDL | 4.80 / 3.75 = 1.28 | 148 / 139 = 1.06 | 313 / 396 = 0.79 | 14.8 / 14.1 = 1.05 |
| lsc_invl_2 | hd inv_2 | tt | VDDL | 6.39 / 3.75 = 1.70 | 54 / 55 = 0.97 | 132 / 153 = 0.86 | 19.4 / 19.1 = 1.02 |
| lsc_invl_2 | hd inv_2 | ss | VDDL | 6.39 / 3.75 = 1.70 | 89 / 86 = 1.03 | 178 / 230 = 0.77 | 15.9 / 15.6 = 1.02 |
| lsc_invl_4 | hd inv_4 | tt | VDDL | 9.59 / 6.26 = 1.53 | 39 / 40 = 0.96 | 86 / 99 = 0.87 | 22.9 / 22.2 = 1.03 |
| lsc_invl_4 | hd inv_4 | ss | VDDL | 9.59 / 6.26 = 1.53 | 61 / 60 = 1.03 | 116 / 147 = 0.79 | 19.0 / 18.3 = 1.04 |
| lsc_bufl_1 | hd buf_1 | tt | VDDL | 6.39 / 3.75 = 1.70 | 268 / 342 = 0.78 | 200 / 213 = 0.94 | 23.7 / 20.7 = 1.15 |
| lsc_bufl_1 | hd buf_1 | ss | VDDL | 6.39 / 3.75 = 1.70 | 389 / 541 = 0.72 | 319 / 354 = 0.90 | 19.5 / 16.8 = 1.16 |
| lsc_bufl_2 | hd buf_2 | tt | VDDL | 7.99 / 5.00 = 1.60 | 188 / 229 = 0.82 | 211 / 285 = 0.74 | 27.6 / 25.8 = 1.07 |
| lsc_bufl_2 | hd buf_2 | ss | VDDL | 7.99 / 5.00 = 1.60 | 288 / 389 = 0.74 | 327 / 465 = 0.70 | 22.6 / 20.9 = 1.08 |
| lsc_bufl_4 | hd buf_4 | tt | VDDL | 11.19 / 7.51 = 1.49 | 178 / 189 = 0.94 | 276 / 318 = 0.87 | 36.1 / 34.8 = 1.04 |
| lsc_bufl_4 | hd buf_4 | ss | VDDL | 11.19 / 7.51 = 1.49 | 289 / 308 = 0.94 | 421 / 504 = 0.84 | 29.5 / 28.1 = 1.05 |
