# Nwell bias of VDDL cells: measured

`lsc_invl_1` (VDDL inverter), Magic-extracted with parasitic capacitance, 10f load, 50 ps input ramp 0..VDDL, ngspice. Nwell (VPB) at VDDH (the library's choice) against VDDL. Leakage is the current drawn from VDDL at DC.
Regenerate: `.venv/bin/python -m latchshift.bench_nwell`.

| corner | nwell | tpHL (ps) | tpLH (ps) | VDDL leakage, A high (pA) | VDDL leakage, A low (pA) |
|---|---|---|---|---|---|
| tt | VDDH | 85.7 | 229.5 | 2.3 | 0.7 |
| tt | VDDL | 86.5 | 187.4 | 60.7 | 1.8 |
| ss | VDDH | 148.0 | 313.3 | 65.7 | 3.1 |
| ss | VDDL | 149.7 | 241.7 | 709.7 | 7.0 |

- tt: nwell at VDDH makes tpLH +22.5 % and the PMOS-off leakage (A high) -96.1 % relative to an nwell at VDDL.
- ss: nwell at VDDH makes tpLH +29.7 % and the PMOS-off leakage (A high) -90.7 % relative to an nwell at VDDL.
