* lsc_fill_2: filler, 2 site(s): rails, nwell and the VDDL track only
.SUBCKT lsc_fill_2 VDDH VDDL VSS VPB VNB
.ENDS
