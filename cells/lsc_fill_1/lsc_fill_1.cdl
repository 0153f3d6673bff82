* lsc_fill_1: filler, 1 site(s): rails, nwell and the VDDL track only
.SUBCKT lsc_fill_1 VDDH VDDL VSS VPB VNB
.ENDS
