* lsc_tap: well and substrate tap: N+ tap ties the nwell to VDDH, P+ tap ties the substrate to VSS (no VDDL
* track: a VDDH row; lsc_tapl carries it)
.SUBCKT lsc_tap VDDH VSS
.ENDS
