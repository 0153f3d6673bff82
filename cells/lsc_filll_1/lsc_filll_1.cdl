* lsc_filll_1: filler for a VDDL row, 1 site(s): rails, nwell and the VDDL met2 track only
.SUBCKT lsc_filll_1 VDDH VDDL VSS VPB VNB
.ENDS
