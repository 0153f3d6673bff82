# Configuration array (8 x 8 lsc_cfglatch, decoder, bit-line drivers)

Placed and routed by OpenROAD from `flow/cfgarray.v` (`python -m latchshift.cfgarray run`), Magic-extracted with parasitic capacitance, simulated in ngspice: 16 pseudorandom writes (every address twice, shuffled), each followed by a read of all 64 bits; then 100 ns with no write enable and no clock, and a last read. Every read is compared with the Python model (latchshift.bitstream.ConfigArray) on every written address. Regenerate: `python -m latchshift.cfgarray report`.

| check | result |
|---|---|
| cells (by master) | lsc_bufl_4 x16, lsc_cfglatch x64, lsc_fill_1 x24, lsc_fill_2 x36, lsc_fill_4 x34, lsc_fill_8 x21, lsc_filll_1 x17, lsc_filll_2 x23, lsc_filll_4 x17, lsc_filll_8 x9, lsc_invl_1 x3, lsc_invl_4 x8, lsc_nand2l_1 x16, lsc_nor2l_1 x8, lsc_tap x35, lsc_tapl x21 |
| Magic DRC (full) | 0 errors |
| KLayout deck (feol, beol, offgrid) | 0 errors |
| netgen LVS | Final result: Circuits match uniquely. |
| detailed-router violations | 0 |
| tt: 16 writes, 64 bits | all reads agree with the model; stored 1 >= 1.800 V, stored 0 <= 0.000 V (VDDH 1.8 V) |
| ss: 16 writes, 64 bits | all reads agree with the model; stored 1 >= 1.620 V, stored 0 <= 0.000 V (VDDH 1.62 V) |
