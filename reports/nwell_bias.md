# Nwell bias of VDDL cells: measured

`lsc_invl_1` (VDDL inverter), Magic-extracted with parasitic capacitance, 10f load, 50 ps input ramp 0..VDDL, ngspice. Nwell (VPB) at VDDH (the library's choice) against VDDL. Leakage is the current drawn from VDDL at DC.
Regenerate: `.venv/bin/python -m latchshift.bench_nwell`.

| corner | nwell | tpHL (ps) | tpLH (ps) | VDDL leakage, A high (pA) | VDDL leakage, A low (pA) |
|---|---|---|---|---|---|
| tt | VDDH | 76.7 | 218.1 | 2.5 | 0.9 |
| tt | VDDL | 77.5 | 177.2 | 67.1 | 2.0 |
| ss | VDDH | 128.5 | 295.2 | 68.9 | 4.4 |
| ss | VDDL | 130.1 | 227.0 | 765.4 | 8.5 |

- tt: nwell at VDDH makes tpLH +23.1 % and the PMOS-off leakage (A high) -96.3 % relative to an nwell at VDDL.
- ss: nwell at VDDH makes tpLH +30.0 % and the PMOS-off leakage (A high) -91.0 % relative to an nwell at VDDL.
