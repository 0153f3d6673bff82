* lsc_tap: well and substrate tap: N+ tap ties the nwell to VDDH, P+ tap ties the substrate to VSS
.SUBCKT lsc_tap VDDH VDDL VSS
.ENDS
