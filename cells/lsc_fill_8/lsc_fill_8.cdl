* lsc_fill_8: filler, 8 site(s): rails, nwell and the VDDL track only
.SUBCKT lsc_fill_8 VDDH VDDL VSS VPB VNB
.ENDS
