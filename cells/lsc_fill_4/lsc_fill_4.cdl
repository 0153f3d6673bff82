* lsc_fill_4: filler, 4 site(s): rails, nwell and the VDDL track only
.SUBCKT lsc_fill_4 VDDH VDDL VSS VPB VNB
.ENDS
