# Our cells beside the kit's (one bench, one run per pair)

Input ramp 50 ps, 10f load, delays 50 %-50 %, energy drawn from the cell's supply over one rise and one fall of the input. Ours: Magic-extracted with parasitic capacitance; kit: sky130_fd_sc_hd transistor netlist from PDK_ROOT (no layout parasitics). VDDL cells are compared with the kit cell run on the same VDDL supply. Regenerate: `.venv/bin/python -m latchshift.bench_kit`.

| ours | kit | corner | supply | area um^2 (ours/kit) | delay after A rises, ps (ours/kit) | delay after A falls, ps (ours/kit) | energy fJ (ours/kit) |
|---|---|---|---|---|---|---|---|
| lsc_inv_1 | hd inv_1 | tt | VDDH | 4.80 / 3.75 = 1.28 | 61 / 49 = 1.24 | 86 / 99 = 0.87 | 38.6 / 36.1 = 1.07 |
| lsc_inv_1 | hd inv_1 | ss | VDDH | 4.80 / 3.75 = 1.28 | 88 / 69 = 1.27 | 107 / 129 = 0.83 | 31.7 / 29.4 = 1.08 |
| lsc_inv_2 | hd inv_2 | tt | VDDH | 6.39 / 3.75 = 1.70 | 39 / 33 = 1.19 | 53 / 61 = 0.86 | 41.4 / 39.2 = 1.05 |
| lsc_inv_2 | hd inv_2 | ss | VDDH | 6.39 / 3.75 = 1.70 | 55 / 45 = 1.22 | 65 / 79 = 0.82 | 34.1 / 32.2 = 1.06 |
| lsc_inv_4 | hd inv_4 | tt | VDDH | 9.59 / 6.26 = 1.53 | 29 / 25 = 1.17 | 37 / 42 = 0.88 | 49.1 / 44.7 = 1.10 |
| lsc_inv_4 | hd inv_4 | ss | VDDH | 9.59 / 6.26 = 1.53 | 39 / 33 = 1.21 | 45 / 53 = 0.85 | 41.1 / 37.2 = 1.10 |
| lsc_buf_1 | hd buf_1 | tt | VDDH | 6.39 / 3.75 = 1.70 | 113 / 133 = 0.85 | 105 / 99 = 1.06 | 52.1 / 43.3 = 1.20 |
| lsc_buf_1 | hd buf_1 | ss | VDDH | 6.39 / 3.75 = 1.70 | 150 / 184 = 0.82 | 147 / 141 = 1.05 | 42.9 / 35.2 = 1.22 |
| lsc_buf_2 | hd buf_2 | tt | VDDH | 7.99 / 5.00 = 1.60 | 92 / 98 = 0.94 | 102 / 117 = 0.87 | 62.0 / 54.6 = 1.13 |
| lsc_buf_2 | hd buf_2 | ss | VDDH | 7.99 / 5.00 = 1.60 | 127 / 143 = 0.88 | 139 / 166 = 0.84 | 50.9 / 44.3 = 1.15 |
| lsc_buf_4 | hd buf_4 | tt | VDDH | 11.19 / 7.51 = 1.49 | 99 / 86 = 1.16 | 122 / 121 = 1.01 | 83.2 / 73.9 = 1.12 |
| lsc_buf_4 | hd buf_4 | ss | VDDH | 11.19 / 7.51 = 1.49 | 140 / 122 = 1.15 | 166 / 166 = 1.00 | 68.2 / 60.0 = 1.14 |
| lsc_invl_1 | hd inv_1 | tt | VDDL | 4.80 / 3.75 = 1.28 | 77 / 85 = 0.90 | 218 / 259 = 0.84 | 18.4 / 17.4 = 1.06 |
| lsc_invl_1 | hd inv_1 | ss | VDDL | 4.80 / 3.75 = 1.28 | 128 / 139 = 0.92 | 295 / 396 = 0.75 | 15.0 / 14.1 = 1.06 |
| lsc_invl_2 | hd inv_2 | tt | VDDL | 6.39 / 3.75 = 1.70 | 49 / 55 = 0.88 | 126 / 153 = 0.83 | 19.7 / 19.1 = 1.04 |
| lsc_invl_2 | hd inv_2 | ss | VDDL | 6.39 / 3.75 = 1.70 | 78 / 86 = 0.91 | 169 / 230 = 0.74 | 16.2 / 15.6 = 1.04 |
| lsc_invl_4 | hd inv_4 | tt | VDDL | 9.59 / 6.26 = 1.53 | 36 / 40 = 0.90 | 84 / 99 = 0.85 | 23.5 / 22.2 = 1.06 |
| lsc_invl_4 | hd inv_4 | ss | VDDL | 9.59 / 6.26 = 1.53 | 55 / 60 = 0.93 | 111 / 147 = 0.76 | 19.6 / 18.3 = 1.07 |
| lsc_bufl_1 | hd buf_1 | tt | VDDL | 6.39 / 3.75 = 1.70 | 254 / 342 = 0.74 | 191 / 213 = 0.90 | 24.4 / 20.7 = 1.18 |
| lsc_bufl_1 | hd buf_1 | ss | VDDL | 6.39 / 3.75 = 1.70 | 365 / 541 = 0.67 | 300 / 354 = 0.85 | 20.1 / 16.8 = 1.19 |
| lsc_bufl_2 | hd buf_2 | tt | VDDL | 7.99 / 5.00 = 1.60 | 179 / 229 = 0.78 | 207 / 285 = 0.73 | 28.7 / 25.8 = 1.11 |
| lsc_bufl_2 | hd buf_2 | ss | VDDL | 7.99 / 5.00 = 1.60 | 270 / 389 = 0.69 | 316 / 465 = 0.68 | 23.5 / 20.9 = 1.13 |
| lsc_bufl_4 | hd buf_4 | tt | VDDL | 11.19 / 7.51 = 1.49 | 170 / 189 = 0.90 | 274 / 318 = 0.86 | 37.9 / 34.8 = 1.09 |
| lsc_bufl_4 | hd buf_4 | ss | VDDL | 11.19 / 7.51 = 1.49 | 270 / 308 = 0.88 | 414 / 504 = 0.82 | 31.0 / 28.1 = 1.10 |
