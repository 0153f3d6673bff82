* lsc_tapl: well and substrate tap for a VDDL row: N+ tap ties the nwell to VDDH, P+ tap ties the substrate to
* VSS; the VDDL met2 track crosses it (lsc_tap has none)
.SUBCKT lsc_tapl VDDH VDDL VSS
.ENDS
